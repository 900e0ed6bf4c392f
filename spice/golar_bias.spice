* GOLAR bias mirror and cascode reference

.subckt golar_bias vdd iref ibamp vcas ibfol vss
* mirror reference at the bench current, shared with both follower sinks
XMref ibfol ibfol vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* narrow long diode stacked on the reference lifts iref for the cascode follower
XMstack iref iref ibfol vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* amplifier bias, 8/5 of the bench current, for bandwidth margin at the slow corners
XMamp ibamp ibfol vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode gate, one threshold below iref, 1/5 of the bench current
XMsf vdd iref vcas vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsfsink vcas ibfol vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends golar_bias
