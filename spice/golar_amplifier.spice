* GOLAR cascoded inverting amplifier

.subckt golar_amplifier vdd in out vcas ibias vss
* load mirror, long for output resistance, wide for matching at 8 nA
XMref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload out ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode keeps the Miller capacitance off pd, widened with the bias to hold mid near 100 mV
XMcas out vcas mid vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input, widened with the bias so that pd and vf stay where they were at 4 nA
XMin mid in vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends golar_amplifier
