* GOLAR receptor core

.subckt golar_core vdd vss iref pd pd_amp out ref ibias adapt slow
Xfeedback vdd pd vf vss golar_feedback
Xamplifier vdd pd_amp vo vcas ibamp vss golar_amplifier
Xdivider vo vf vss adapt_b well golar_divider
Xbias vdd iref ibamp vcas ibias vss slow golar_bias
Xfollower vdd vo out ibias vss golar_follower

* reference follower, equal to the output follower, copies vf for the change detector
Xreference vdd vf ref ibias vss golar_follower

* adapt_b = nor(adapt, start), so the adapt switch is closed while adapt is high and for a
* few ms after power-up. The adapt pull-up is 10 um long so that adapt_b rises over a few ns:
* a fast edge opens the switch before vo and vf have shared its channel charge, which left
* 5 mV of out - ref at ff_hot and 20 nA against 1 mV with this device.
XMadapt_p adapt_b adapt nor_mid vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMstart_p nor_mid start vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-downs long to keep their leakage off the supply row
XMadapt_n adapt_b adapt vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMstart_n adapt_b start vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Power-up pulse. The elements conduct a darkening only through a channel, so the vf overshoot
* of a supply ramp would take seconds to leave when cold. start rises with vdd through an
* accumulation capacitor (gate on vdd, well on start, about 0.85 pF) and a 0.2 nA sink from the
* mirror pulls it below the NOR's trip after about 3 ms, with the receptor adapted meanwhile.
XMstart_cap start vdd start start sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMstart_sink start ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vo load, six units, sets the loop damping with the amplifier bias
XCload_1 vo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCload_2 vo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCload_3 vo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCload_4 vo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCload_5 vo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCload_6 vo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends golar_core
