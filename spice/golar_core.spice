* GOLAR receptor core

.subckt golar_core vdd vss iref pd pd_amp out ref ibias adapt
Xfeedback vdd pd vf vss golar_feedback
Xamplifier vdd pd_amp vo vcas ibamp vss golar_amplifier
Xdivider vo vf vss adapt_b golar_divider
Xbias vdd iref ibamp vcas ibias vss golar_bias
Xfollower vdd vo out ibias vss golar_follower

* reference follower, equal to the output follower, copies vf for the change detector
Xreference vdd vf ref ibias vss golar_follower

* Adapt inverter. The pull-up is 10 um long so that adapt_b rises over a few ns: a fast
* edge opens the switch before vo and vf have shared its channel charge, which left
* 5 mV of out - ref at ff_hot and 20 nA against 1 mV with this device.
XMadapt_p adapt_b adapt vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down long to keep its leakage off the supply row
XMadapt_n adapt_b adapt vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vo load, six units, sets the loop damping with the amplifier bias
XCload_1 vo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCload_2 vo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCload_3 vo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCload_4 vo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCload_5 vo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCload_6 vo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends golar_core
