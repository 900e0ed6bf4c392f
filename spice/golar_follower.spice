* GOLAR output source follower

.subckt golar_follower vdd vo out ibfol vss
* Low threshold carries the low-rail margin at 20 pA. The two followers' offset adds to every
* threshold, and it is set by this device's area, so it is 20/2 (40 um2) at the W/L of 10/1.
XMfol vdd vo out vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sink mirrors the bias reference 1:1
XMsink out ibfol vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends golar_follower
