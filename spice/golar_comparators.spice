* GOLAR change comparators, ON and OFF on out - ref

.subckt golar_comparators vdd vss out ref ibias set_on set_off
* bias
* 2/5 of the bench current from the ibias line
XMsink pbias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two units of the 1 nA pfet unit that every tail and load copies
XMpdiode_1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdiode_2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ON input pair
* The pair's n-well is tied to its tail. Without body effect the source-gate drop is about
* 0.15 V smaller, which keeps the tail source in saturation with ref at 0.9 V at 1.62 V and
* 0 C, and the slope factor, hence the trip point, does not move with common mode.
* The wide side feeds the mirror diode, so the pair balances at out - ref = n VT ln(3 * 3).
* Units are 21.6/0.9 (19.4 um2), 3.2 times the area of the first 12/0.5, because the kit draws
* each device's mismatch from its area alone and the pair's offset adds to every threshold.
* W/L stays at 24 for the trip point, and L stays short to keep the tail low. Each unit is
* drawn as two 10.8/0.9 fingers, and 0.9 puts half the gate length on the 5 nm grid.
XMon_out_1 on_diode out on_tail on_tail sky130_fd_pr__pfet_01v8 W=21.6 L=0.9 nf=1 ad=6.264 as=6.264 pd=43.78 ps=43.78
XMon_out_2 on_diode out on_tail on_tail sky130_fd_pr__pfet_01v8 W=21.6 L=0.9 nf=1 ad=6.264 as=6.264 pd=43.78 ps=43.78
XMon_out_3 on_diode out on_tail on_tail sky130_fd_pr__pfet_01v8 W=21.6 L=0.9 nf=1 ad=6.264 as=6.264 pd=43.78 ps=43.78
XMon_ref on_first ref on_tail on_tail sky130_fd_pr__pfet_01v8 W=21.6 L=0.9 nf=1 ad=6.264 as=6.264 pd=43.78 ps=43.78

* ON tail
* three 1 nA units of the bias mirror, for under 50 us at 20 mV of overdrive
XMon_tail_1 on_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMon_tail_2 on_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMon_tail_3 on_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ON mirror load
* Six output units on two diode units give a 3:1 current ratio, which carries part of the
* offset so that the wide side of the pair needs fewer units on the input nets. The mirror's
* mismatch adds to the pair's one for one, so its units grew with the pair's to 3.5/7 (24.5 um2).
XMon_diode_1 on_diode on_diode vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=7 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMon_diode_2 on_diode on_diode vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=7 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMon_mirror_1 on_first on_diode vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=7 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMon_mirror_2 on_first on_diode vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=7 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMon_mirror_3 on_first on_diode vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=7 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMon_mirror_4 on_first on_diode vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=7 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMon_mirror_5 on_first on_diode vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=7 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMon_mirror_6 on_first on_diode vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=7 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* ON gain stage
* About the mirror diode's W/L, so it trips near the diode's gate voltage. Its offset reaches
* the input divided by the first stage's gain, so it kept its size when the pair grew.
XMon_gain on_second on_first vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one 1 nA unit of the bias mirror, drawn only while set_on is high
XMon_load on_second pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Gate capacitance to vdd, so that on_second follows a supply ramp and set_on stays low
* while the bias starts. Without it both set inputs rose with vdd, the two latches raced
* against each other's blanking, and the simulator held them at their balance point.
XMon_lift vdd on_second vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ON output inverter
* narrow and 0.5 long to keep leakage and the crowbar current of the slow edge small
XMon_inv_p set_on on_second vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon_inv_n set_on on_second vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OFF input pair
* As the ON pair with out and ref swapped. Five units on ref set the larger threshold, and
* the pair balances at ref - out = n VT ln(5 * 3).
XMoff_ref_1 off_diode ref off_tail off_tail sky130_fd_pr__pfet_01v8 W=21.6 L=0.9 nf=1 ad=6.264 as=6.264 pd=43.78 ps=43.78
XMoff_ref_2 off_diode ref off_tail off_tail sky130_fd_pr__pfet_01v8 W=21.6 L=0.9 nf=1 ad=6.264 as=6.264 pd=43.78 ps=43.78
XMoff_ref_3 off_diode ref off_tail off_tail sky130_fd_pr__pfet_01v8 W=21.6 L=0.9 nf=1 ad=6.264 as=6.264 pd=43.78 ps=43.78
XMoff_ref_4 off_diode ref off_tail off_tail sky130_fd_pr__pfet_01v8 W=21.6 L=0.9 nf=1 ad=6.264 as=6.264 pd=43.78 ps=43.78
XMoff_ref_5 off_diode ref off_tail off_tail sky130_fd_pr__pfet_01v8 W=21.6 L=0.9 nf=1 ad=6.264 as=6.264 pd=43.78 ps=43.78
XMoff_out off_first out off_tail off_tail sky130_fd_pr__pfet_01v8 W=21.6 L=0.9 nf=1 ad=6.264 as=6.264 pd=43.78 ps=43.78

* OFF tail
* as the ON tail
XMoff_tail_1 off_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_tail_2 off_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_tail_3 off_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OFF mirror load
* 3:1 as the ON mirror
XMoff_diode_1 off_diode off_diode vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=7 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMoff_diode_2 off_diode off_diode vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=7 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMoff_mirror_1 off_first off_diode vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=7 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMoff_mirror_2 off_first off_diode vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=7 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMoff_mirror_3 off_first off_diode vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=7 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMoff_mirror_4 off_first off_diode vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=7 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMoff_mirror_5 off_first off_diode vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=7 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMoff_mirror_6 off_first off_diode vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=7 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* OFF gain stage
* sized as the ON gain stage
XMoff_gain off_second off_first vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one 1 nA unit of the bias mirror, drawn only while set_off is high
XMoff_load off_second pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as on_second
XMoff_lift vdd off_second vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OFF output inverter
* sized as the ON inverter
XMoff_inv_p set_off off_second vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_inv_n set_off off_second vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends golar_comparators
