Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who saw only the specification and the plan. They worked concrete cases through it by hand and reported the faults they could show. A second reading of the plan added one case, and a change to the plan made during the first transistor build (the phase-lead capacitor) was reviewed the same way, as was the plan for drawing, extracting and modelling the core (L1 to L4). This table keeps the findings, what was done about each, and the run or test that covers it. Runs named here are ``signoff run signoff/golar.toml`` on the extracted core at the five corners unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. When hot, the dark current (about 180 pA for 1 pF at 70 C) dilutes a light step. At 20 pA a +10 % step reads 0.15 V per decade of light, and at 1 nA the gain loses 13 %.
     - Serious
     - The gain row stays per decade of light at 1 nA with the loss in its budget. The function row is taken per decade of diode current, with the dark current measured in the bench. The model carries the dark current at every level.
     - Gain bench at ss_hot and ff_hot (0.97 to 1.03 V/dec). Function bench at every corner (0.93 to 1.22 V/dec). The model takes the dark current of the bench photodiode at each corner, and ``make model-sweep`` gives the gain per decade of light and of diode current from 20 pA to 20 nA (datasheet, Curves).
   * - R2. A high-threshold element cannot charge vf at ss_cold, so start-up at 20 nA takes 0.2 to 5 s.
     - Serious
     - Standard-threshold pfet_01v8, 0.42 by 2 um. It passes about 60 pA at ss_cold with 0.65 V of drive. The follower, not a higher vf, carries the low-rail margin.
     - Startup bench at ss_cold (4.4 ms at 20 pA, 3.1 ms at 20 nA). Function bench at ss_cold. The crossing runs at slow and cold with 1.98 V and with capacitors low (4.6 ms and 4.4 ms, doc/crossings.md).
   * - R3. The element's junction and the simulator's gmin set the adaptation time constant, 8 to 30 ms at ff_hot, so a gain read at 2 ms loses up to 16 %.
     - Serious
     - A 200 fF C2 unit, a minimum vf diffusion, ``.option gmin=1e-15`` in every bench, and the gain read 1 ms after the edge.
     - Gain bench at ff_hot and ss_hot, where the +10 % and -10 % steps agree within 3 %. ``tests/test_benches.py`` holds every deck to the low gmin.
   * - R4. The element's capacitance sits across C2 and lowers A' at 0 C.
     - Serious
     - C1 is sized with the element, the phase-lead capacitor and the gate counted in A' (14 units for A' near 16). The element is 0.84 um2 of gate, under 10 fF.
     - Gain bench at ss_cold (0.96 V/dec) and tt (1.06 V/dec).
   * - R5. The overshoot read against the end of the record is biased by the adaptation drift, so 22.6 % reads 25.4 % at ff_cold.
     - Serious
     - The settled level is a fit a + b exp(-t/tau) of the tail after the ringing, taken back to the peak time, with tau held above 5 ms so that a last ring on a flat tail is not fitted.
     - ``tests/test_measure_overshoot.py`` (damped sines on known drifts, both directions, and a real ss_cold tail). Overshoot bench at ff_cold.
   * - R6. The model bench's transistor run and capacitances could come from the schematic and miss the layout capacitance.
     - Serious
     - Once the core is drawn, its layout key goes into signoff/golar.toml so that every bench, the model bench included, simulates the extracted core.
     - Every bench of signoff/golar.toml lists golar_core with its layout, so it simulates the core extracted by Magic, and the model bench, a command bench that lists golar_core, takes its own open-loop runs and its closed-loop .ac from the same extracted netlist. model_bandwidth is met at the five corners (-0.04 % to +0.14 %).
   * - The function staircase cannot wait for full adaptation at ss_cold.
     - Minor
     - Each level starts adapted at a tenth of its light, steps a decade and has 50 ms before its +10 % step.
     - Function bench. The longest run is 0.06 s of simulated time.
   * - On 7 um MIM units the width offset widens the capacitor corner.
     - Minor
     - 10 um units.
     - The divider and core netlists.
   * - At 70 C the 100 pA level runs at about 280 pA of diode current, so Q drops and the dimmest level is not the worst when hot.
     - Minor
     - None needed for Q. In this build the hot corners also have the least bandwidth, because the amplifier pole falls with temperature (see the design notes).
     - Bandwidth bench at ss_hot (528 Hz, the lowest corner).
   * - Overshoot was held only on the rising step. Q grows as the light falls, so a -20 % step ends at the less damped level. At the plan's Q of 1.17 a -20 % step at 100 pA overshoots about 27 %.
     - Serious
     - The overshoot bench also prints the -20 % steps, held to 25 % by the project's own rows overshoot_100p_down and overshoot_20n_down. The phase-lead capacitor keeps Q at 100 pA near 1 at the cold corners.
     - Overshoot bench. Worst case -20 % at 100 pA, ff_cold, 16.7 %. The project's mismatch rows at tt (30 samples) reach 14.6 %.
   * - Change: the phase-lead capacitor. Built as planned, the loop at 20 pA broke into a rail-to-rail limit cycle after the 2 pA to 20 pA step, because the conducting element shunts C2 (design notes). One MIM unit from vf to pd now damps the dim levels. A reviewer outside the change rebuilt it from the plan and confirmed the limit cycle without Clead and none with it at tt, ss 0 C and ff 0 C.
     - Serious
     - Clead of one unit in golar_feedback, C1 of 14 units, six load units on vo.
     - Function and startup benches at every corner. The planted fault ``lead_cap_to_ground`` must fail the function row.
   * - Change review, F1. The plan's Q and f0 equations have no phase-lead term. Moving Clead's 206 fF from vf-pd to pd-vss raised the bandwidth at 100 pA by 9.6 % at tt and the overshoot of a +20 % step at 20 pA from 18 % to 61 %, so a model written from the plan's equations would miss the model row's budget and predict ringing that Clead removes.
     - Serious
     - The model solves the nodal equations with Clead between vf and pd, so Clead is in both Cp and A', and its reduced form has the phase-lead term gm Clead/(A' Co Cp) in omega0/Q. Clead is measured on the extracted core, not taken from block runs (see L3).
     - Model overshoot at 20 pA, the project's rows model_overshoot_20p and model_overshoot_20p_down (19.3 % worst, ff_cold, -20 %). ``make model-sweep`` compares the model with ±20 % steps of the extracted core at every level: within 0.5 points, 20 pA included.
   * - Change review, F2. Contrast noise at 100 pA is 0.35 % at tt and 0.67 % at 70 C, over the plan's budgets of 0.3 % and 0.5 %. The feedback transistor's noise in weak inversion is about 2.5 times 2qI in power. Clead does not change it at equal bandwidth.
     - Minor
     - The budget is read as about 0.7 % at the corners. The specification's 1 % holds. The model takes the feedback transistor's noise from a .noise run instead of assuming 2qI.
     - Noise bench (0.31 % to 0.64 %). The model takes the feedback transistor's noise from a .noise run with pd fed by a noiseless current (about 2.3 times 2qI at tt and 100 pA above the flicker corner), and its contrast noise is within 0.4 % of the extracted core's over the light range (``make model-sweep``).
   * - Change review, F3. The output distance from vss at 20 pA is 305 mV at tt and 283 mV at ff 70 C, under the plan's budgets of 400 mV and 300 mV.
     - Minor
     - None for now. The specification's 200 mV holds with 80 mV to spare, and a wider follower would win about 15 mV.
     - Range bench (280 mV at ff_hot, 276 mV at the sf crossing).
   * - L1. No stability probe fits into the flat extracted core. pd is one net inside the cell, so a probe between the photodiode and the pd port cuts no loop and the row has no figure, and a bench copy of the core is no longer possible once golar_core is the listed cell.
     - Serious
     - The loop is cut at the core's boundary. pd carries the feedback source and Clead, and pd_amp the amplifier gate, both labelled on metal and both ports of the schematic. Every bench joins them at the photodiode, and the stability bench puts Tian's probe between them.
     - Stability bench on the extracted core (50.3 deg worst, ff_cold at 20 pA). On the schematic the new cut read within 0.25 deg of the old probe in the amplifier output. ``tests/test_benches.py`` fails if a bench defines the core or a block of it.
   * - L2. A fault planted in the schematic alone tests nothing once the benches simulate the extracted layout.
     - Serious
     - lead_cap_to_ground is planted in spice/golar_feedback.spice and in the MIM field's slot map alike, and its build step draws the core again. The model's fault, amplifier_bias_half, is planted the same way in spice/golar_bias.spice and the Magic script. The layout has its own fault, cascode_gate_on_mirror_bus, planted in the Magic script alone.
     - Faults of both configurations. lead_cap_to_ground makes the function row read 23 V/dec at tt on the extracted core, and LVS of the patched views still matched in one run outside CI. amplifier_bias_half takes the model's bandwidth at 100 pA to 217 Hz at ss_hot, and LVS of its patched views also matched in one run outside CI. cascode_gate_on_mirror_bus fails LVS.
   * - L3. Block runs of the schematic cannot see the layout capacitance that the model row exists to catch, and the amplifier alone has no Cload.
     - Moderate
     - The model takes every parameter from runs of the flat extracted core. vf and vo are labelled in the top cell so that its probes reach them, also under a layout fault.
     - The model bench rewrites the extracted golar_core with vf and vo as ports and runs every block measurement on it: two DC sweeps with pd held and vf forced, three .ac runs that each drive one of pd, vf and vo with the other two held (the nine admittances, so gm, go, Co and A' too), and a .noise run. model_bandwidth at five corners on the extracted core.
   * - L4. Clead cannot sit symmetric about the centre of the field.
     - Minor
     - Clead sits west of C2 with a dummy in its mirror slot east of C2. The kit's MIM mismatch makes the offset negligible.
     - The slot map in layout/golar_core.tcl and LVS of signoff/golar_core.toml. The gain over 30 mismatch samples spreads 1.038 to 1.067 V/dec.
