* GOLAR event latches

.subckt golar_latches vdd vss set_on set_off adapt on off

* on set gate, on_qb = not(on_q or (set_on and off_qb and adapt_b)), so set_on acts only while
* off is clear and adapt is low
* minimum nfets: a stack of three 0.42 um devices still discharges a few fF in ns
* blanking device next to on_qb, so a blanked set_on never shares charge with it
XMon_blank_n on_qb off_qb on_stack_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon_set_n on_stack_n set_on on_stack_e vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* enable, opened by adapt_b before either reset lets go of the other latch
XMon_enable_n on_stack_e adapt_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, holds on_qb low once on_q is high
XMon_hold_n on_qb on_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Logic pfets are 0.84/0.25 unless noted. At L = 0.15 the pfet_01v8 leaks about 0.1 nA a device at tt,
* and the block drew 0.96 nA at rest at tt and 83 nA at ff_hot, against under 5 pA and
* 42 pA now. 0.84 um is twice the nfet for the hole mobility, as nothing here is ratioed.
XMon_set_p on_stack_p set_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMon_blank_p on_stack_p off_qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMon_enable_p on_stack_p adapt_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hold device next to on_qb, so set_on edges stay off a set state
XMon_hold_p on_qb on_q on_stack_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* on reset NOR
* The loop devices are skewed toward a clear state, its nfet doubled and its pfet a quarter
* as strong, and so are the MOS capacitors at the end. A latch with equal halves sat at its
* balance point through a supply ramp, drawing uA, because the simulator's large steps hold
* an unstable point. The pfet stays fast enough to raise on_q in tens of ns.
XMon_reset_n on_q adapt vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon_loop_n on_q on_qb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMon_reset_p on_nor_p adapt vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMon_loop_p on_q on_qb on_nor_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* on pin buffer
* The pin is taken from on_q through two inverters, since on_qb leads on_q during a set and
* the pin must show the state only.
* first inverter minimum, it sees only the second inverter's gate
XMon_drive_n on_out_b on_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon_drive_p on_out_b on_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Second inverter minimum too. It swings 1 pF in tens of ns even at ss_cold, which a
* wake pin does not notice, and wider devices would only add leakage.
XMon_pin_n on on_out_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon_pin_p on on_out_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* off set gate, off_qb = not(off_q or (set_off and on_qb and adapt_b))
* minimum nfets: a stack of three 0.42 um devices still discharges a few fF in ns
* blanking device next to off_qb, so a blanked set_off never shares charge with it
XMoff_blank_n off_qb on_qb off_stack_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_set_n off_stack_n set_off off_stack_e vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_enable_n off_stack_e adapt_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, holds off_qb low once off_q is high
XMoff_hold_n off_qb off_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.84/0.25 pfets, as for on
XMoff_set_p off_stack_p set_off vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff_blank_p off_stack_p on_qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff_enable_p off_stack_p adapt_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hold device next to off_qb, so set_off edges stay off a set state
XMoff_hold_p off_qb off_q off_stack_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* off reset NOR
* skewed toward clear as the on NOR
XMoff_reset_n off_q adapt vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_loop_n off_q off_qb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff_reset_p off_nor_p adapt vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff_loop_p off_q off_qb off_nor_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off pin buffer
* first inverter minimum, it sees only the second inverter's gate
XMoff_drive_n off_out_b off_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_drive_p off_out_b off_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* second inverter minimum, as for on
XMoff_pin_n off off_out_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_pin_p off off_out_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* adapt inverter
* Strong nfet and weak pfet put its trip near 0.6 V, under the 0.7 to 0.9 V at which the
* reset NORs let go (their nfets are 0.5 long for that). So as adapt rises, both set gates
* close before a reset clears the latch that was blanking the other, and an event still
* pending on the blanked side cannot show on its pin during the edge.
XMadapt_n adapt_b adapt vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMadapt_p adapt_b adapt vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-up skew toward clear: q held to vss and qb lifted with vdd by gate capacitance
XMon_hold_low vss on_q vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMon_lift_high vdd on_qb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMoff_hold_low vss off_q vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMoff_lift_high vdd off_qb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends golar_latches
