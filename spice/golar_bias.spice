* GOLAR bias mirror and cascode reference

.subckt golar_bias vdd iref ibamp vcas ibfol vss slow
* mirror reference at the bench current, shared with both follower sinks
XMref ibfol ibfol vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* narrow long diode stacked on the reference lifts iref for the cascode follower
XMstack iref iref ibfol vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Slow mode puts nine more units beside XMref, so every mirror on ibfol carries a tenth of
* its current, the followers and comparators included. With the followers at 5 nA, out sat
* 126 mV above vss at 1 nA and 70 C and clipped there before off tripped on a -40 % step.
* At a tenth the followers sit 60 mV higher and off fires.
* units equal to XMref, so the division is set by geometry
XMref_slow_1 ref_slow ibfol vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMref_slow_2 ref_slow ibfol vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMref_slow_3 ref_slow ibfol vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMref_slow_4 ref_slow ibfol vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMref_slow_5 ref_slow ibfol vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMref_slow_6 ref_slow ibfol vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMref_slow_7 ref_slow ibfol vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMref_slow_8 ref_slow ibfol vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMref_slow_9 ref_slow ibfol vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* narrow and long: off, it takes 1.2 pA of the reference at ff_hot; on, it drops 0.2 mV
XMref_sw ibfol slow ref_slow vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* amplifier bias, 8/5 of the bench current, for bandwidth margin at the slow corners
XMamp amp_fast ibfol vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* narrow and long: off, it leaks under 2 pA at 70 C against the slow leg's 40 pA;
* on, it drops under 2 mV at 8 nA, which XMamp at L = 4 does not see
XMamp_sw ibamp slow_b amp_fast vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slow leg
* 0.84/8 takes 42 to 64 pA of the divided reference over the corners, which sets the slowed
* loop at 5 to 11 Hz on the extracted core. Half as much again cut the slow threshold at
* 70 C by 3 points but let a 30 % flicker through at ff_cold.
XMslow amp_slow ibfol vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum size, it drops 1.3 mV at most, far from pulling XMslow out of saturation
XMslow_sw ibamp slow amp_slow vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slow's complement for the default leg's switch, long so its leakage stays off the supply row
XMslow_p slow_b slow vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMslow_n slow_b slow vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode gate, one threshold below iref, 1/5 of the bench current
XMsf vdd iref vcas vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsfsink vcas ibfol vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends golar_bias
