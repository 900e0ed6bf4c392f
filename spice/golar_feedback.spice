* GOLAR feedback transistor with its lead capacitor

.subckt golar_feedback vdd pd vf vss
* wide and short so that vf(20 nA) stays 0.65 V below vdd at ss_cold
XMfb vdd vf pd vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Clead from vf to pd puts a zero at kappa*I/(UT*Clead) into the loop, which tracks light
* and damps the dim levels, where the loop would otherwise ring at Q near 2 and break into a
* limit cycle whenever the expansive element conducts after a large step. Its damping term
* grows with the amplifier bias too. Two 8.66 um units, about 1.5 of the field's unit, in
* mirror slots about C2: two full units leave vo 0.3 V below vf after power-up at ss_cold,
* where only the element's junction can pull it back. Top plate vf, bottom plate pd.
XClead_1 vf pd sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XClead_2 vf pd sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
.ends golar_feedback
