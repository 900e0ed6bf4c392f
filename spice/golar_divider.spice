* GOLAR capacitive divider with expansive element

.subckt golar_divider vo vf vss adapt_b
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

* expansive element: standard threshold so it can still charge vf at ss_cold,
* L = 2 keeps its vf-vo capacitance under 10 fF, minimum vf diffusion for low junction leakage
XMel vf vf vo vo sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Adapt switch: shorts vo to vf while adapt_b is low. It sits in the element's well and
* shares the element's vf diffusion, so it adds no junction to vf and no leakage at rest.
XMadapt vf adapt_b vo vo sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends golar_divider
