* GOLAR capacitive divider with expansive element

.subckt golar_divider vo vf vss adapt_b well
* C2, one 10 x 10 um unit, top plate on vf away from the substrate
XC2 vf vo sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* C1, 12 units, sets A' near 15 with Clead, the element and the wiring, so the gain is near 1 V/dec
XC1_1 vf vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1_2 vf vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1_3 vf vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1_4 vf vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1_5 vf vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1_6 vf vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1_7 vf vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1_8 vf vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1_9 vf vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1_10 vf vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1_11 vf vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1_12 vf vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* Expansive element pair in one n-well of its own (well), tied to nothing. Each diffusion on
* vf or vo sees that well, so neither direction of change forward-biases a vf junction into a
* driven well, and both directions conduct through a channel, e-folding every VT/kappa.
* up: vo to vf, gate on vf, standard threshold so it can still charge vf at ss_cold.
* At ss_cold L = 4 conducts as much as L = 2, and at ff_hot half as much at small drive.
XMel_up vo vf vf well sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* down: vf to vo, gate on vo, sized as the up element
XMel_down vf vo vo well sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Adapt switch: shorts vo to vf while adapt_b is low. It sits in the same well and shares a vf
* and a vo diffusion with the elements, so it adds no junction of its own.
XMadapt vo adapt_b vf well sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends golar_divider
