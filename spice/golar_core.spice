* GOLAR receptor core

.subckt golar_core vdd vss iref pd pd_amp out
Xfeedback vdd pd vf vss golar_feedback
Xamplifier vdd pd_amp vo vcas ibamp vss golar_amplifier
Xdivider vo vf vss golar_divider
Xbias vdd iref ibamp vcas ibfol vss golar_bias
Xfollower vdd vo out ibfol vss golar_follower

* vo load, six units, sets the loop damping with the amplifier bias
XCload_1 vo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCload_2 vo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCload_3 vo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCload_4 vo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCload_5 vo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCload_6 vo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends golar_core
