Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who saw only the specification and the plan. They worked concrete cases through it by hand and reported the faults they could show. A second reading of the plan added one case, and a change to the plan made during the first transistor build (the phase-lead capacitor) was reviewed the same way, as was the plan for drawing, extracting and modelling the core (L1 to L4). The drawn core was later reviewed at a layout review (LR1 to LR3), and the plans for the receptor's margin and the change detector by one more reviewer by hand calculation (M1, S1, D1 to D9), with a 30-sample mismatch run at ss_hot and transient runs of one to two seconds after power-up as evidence. The revised detector plan was then looked at a second time. The first transistor build of the detector added one finding of its own, a race at adapt's rising edge. The plan for flicker, the OFF memory and the slow mode was read by one more reviewer who had no part in it, with the built detector's netlists and figures and scratch runs of the channel as evidence (F1 to F5). This table keeps the findings, what was done about each, and the run or test that covers it. Unless an entry says otherwise, a figure in the last column comes from the last full sign-off run, ``signoff run signoff/golar.toml`` from a clean clone, simulated at the five corners with the core, the comparators and the latches all drawn and extracted by Magic. Figures of the crossing runs come from the last ``make crossings``, which still had the comparators and latches as schematics.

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
     - Gain bench at ss_hot and ff_hot (1.00 to 1.03 V/dec). Function bench at every corner (0.73 to 1.15 V/dec, lowest at 20 pA and ss_cold). The model takes the dark current of the bench photodiode at each corner, and ``make model-sweep`` gives the gain per decade of light and of diode current from 20 pA to 20 nA (datasheet, Curves).
   * - R2. A high-threshold element cannot charge vf at ss_cold, so start-up at 20 nA takes 0.2 to 5 s.
     - Serious
     - Standard-threshold pfet_01v8, 0.42 by 2 um. It passes about 60 pA at ss_cold with 0.65 V of drive. The follower, not a higher vf, carries the low-rail margin. The element is now a pair of 0.42/4 devices in a floating well (F1), and a power-up pulse on the adapt switch starts the receptor adapted (S1).
     - Startup bench at ss_cold (0.79 ms at 20 pA, 0.76 ms at 20 nA). Function bench at ss_cold. The crossing runs at slow and cold with 1.98 V and with capacitors low (2.2 ms and 2.1 ms, ``make crossings``).
   * - R3. The element's junction and the simulator's gmin set the adaptation time constant, 8 to 30 ms at ff_hot, so a gain read at 2 ms loses up to 16 %.
     - Serious
     - A 200 fF C2 unit, a minimum vf diffusion, ``.option gmin=1e-15`` in every bench, and the gain read 1 ms after the edge.
     - Gain bench at ff_hot and ss_hot, where the +10 % and -10 % steps agree within 2 % (1.03 and 1.02 V/dec at ff_hot, 1.02 and 1.00 V/dec at ss_hot). ``tests/test_benches.py`` holds every deck to the low gmin.
   * - R4. The element's capacitance sits across C2 and lowers A' at 0 C.
     - Serious
     - C1 is sized with the element, the phase-lead capacitor and the gate counted in A'. It was 14 units for A' near 16, and is 12 units for A' near 15 since the retune and the met5 plane (M1, LR2). The element was 0.84 um2 of gate, under 10 fF.
     - Gain bench at ss_cold (0.95 to 0.96 V/dec) and tt (1.05 to 1.06 V/dec). The model bench reads A' of 15.3 to 15.6 at 100 pA over the five corners.
   * - R5. The overshoot read against the end of the record is biased by the adaptation drift, so 22.6 % reads 25.4 % at ff_cold.
     - Serious
     - The settled level is a fit a + b exp(-t/tau) of the tail after the ringing, taken back to the peak time, with tau held above 5 ms so that a last ring on a flat tail is not fitted.
     - ``tests/test_measure_overshoot.py`` (damped sines on known drifts, both directions, and a real ss_cold tail). Overshoot bench at ff_cold.
   * - R6. The model bench's transistor run and capacitances could come from the schematic and miss the layout capacitance.
     - Serious
     - Once the core is drawn, its layout key goes into signoff/golar.toml so that every bench, the model bench included, simulates the extracted core.
     - Every bench of signoff/golar.toml lists golar_core with its layout, so it simulates the core extracted by Magic, and the model bench, a command bench that lists golar_core, takes its own open-loop runs and its closed-loop .ac from the same extracted netlist. model_bandwidth is met at the five corners (+0.05 % to +0.24 %).
   * - The function staircase cannot wait for full adaptation at ss_cold.
     - Minor
     - Each level starts adapted at a tenth of its light, steps a decade and has 50 ms before its +10 % step.
     - Function bench. The longest run is 0.06 s of simulated time.
   * - On 7 um MIM units the width offset widens the capacitor corner.
     - Minor
     - 10 um units. Only Clead is smaller, two 8.66 um units since the retune (M1).
     - The divider, feedback and core netlists.
   * - At 70 C the 100 pA level runs at about 280 pA of diode current, so Q drops and the dimmest level is not the worst when hot.
     - Minor
     - None needed for Q. In the first build the hot corners also had the least bandwidth, because the amplifier pole falls with temperature (design notes, The bandwidth fell at 70 C). The retune doubled the bias, and the hot corners are no longer the slowest.
     - Bandwidth bench: 805 Hz at tt and at ss_cold, the lowest corners, against 953 Hz at ss_hot and 1166 Hz at ff_hot.
   * - Overshoot was held only on the rising step. Q grows as the light falls, so a -20 % step ends at the less damped level. At the plan's Q of 1.17 a -20 % step at 100 pA overshoots about 27 %.
     - Serious
     - The overshoot bench also prints the -20 % steps, held to 25 % by the project's own rows overshoot_100p_down and overshoot_20n_down. The phase-lead capacitor keeps Q at 100 pA near 1 at the cold corners.
     - Overshoot bench. Worst case -20 % at 100 pA, ff_cold, 16.2 %. The project's mismatch rows (30 samples) reach 14.2 % at tt and 16.2 % at ff_cold.
   * - Change: the phase-lead capacitor. Built as planned, the loop at 20 pA broke into a rail-to-rail limit cycle after the 2 pA to 20 pA step, because the conducting element shunts C2 (design notes). A MIM capacitor from vf to pd (Clead) damps the dim levels. A reviewer outside the change rebuilt it from the plan and confirmed the limit cycle without Clead and none with it at tt, ss 0 C and ff 0 C.
     - Serious
     - Clead in golar_feedback, first one 10 um unit with C1 of 14 units, and since the retune two 8.66 um units with C1 of 12 units (M1). Six load units on vo.
     - Function and startup benches at every corner. The planted fault ``lead_cap_to_ground`` must fail the model's overshoot row at 20 pA, and takes it to 48.6 % at tt and 50.0 % at ff_cold (it failed the function row until the floating-well element, which conducts too little after the decade step for the loop to oscillate).
   * - Change review, F1. The plan's Q and f0 equations have no phase-lead term. Moving Clead's 206 fF from vf-pd to pd-vss raised the bandwidth at 100 pA by 9.6 % at tt and the overshoot of a +20 % step at 20 pA from 18 % to 61 %, so a model written from the plan's equations would miss the model row's budget and predict ringing that Clead removes.
     - Serious
     - The model solves the nodal equations with Clead between vf and pd, so Clead is in both Cp and A', and its reduced form has the phase-lead term gm Clead/(A' Co Cp) in omega0/Q. Clead is measured on the extracted core, not taken from block runs (see L3).
     - Model overshoot at 20 pA, the project's rows model_overshoot_20p and model_overshoot_20p_down (12.6 % worst, ff_hot, -20 %). ``make model-sweep`` compares the model with ±20 % steps of the extracted core at every level from 20 pA to 20 nA and at every corner, and they agree within 0.3 points.
   * - Change review, F2. Contrast noise at 100 pA is 0.35 % at tt and 0.67 % at 70 C, over the plan's budgets of 0.3 % and 0.5 %. The feedback transistor's noise in weak inversion is about 2.5 times 2qI in power. Clead does not change it at equal bandwidth.
     - Minor
     - The budget is read as about 0.7 % at the corners, and D4 later set a goal of 0.9 %. The specification's 1 % holds. The model takes the feedback transistor's noise from a .noise run instead of assuming 2qI.
     - Noise bench (0.36 % to 0.76 %, ff_hot highest). The model takes the feedback transistor's noise from a .noise run with pd fed by a noiseless current (about 2.3 times 2qI at tt and 100 pA above the flicker corner), and its contrast noise is within 0.5 % of the extracted core's over the light range (``make model-sweep``).
   * - Change review, F3. The output distance from vss at 20 pA is 305 mV at tt and 283 mV at ff 70 C, under the plan's budgets of 400 mV and 300 mV.
     - Minor
     - None for now. The specification's 200 mV holds with 87 mV to spare, and a wider follower would win about 15 mV.
     - Range bench (287 mV at ff_hot). The crossing runs read 274 mV at sf (``make crossings``).
   * - L1. No stability probe fits into the flat extracted core. pd is one net inside the cell, so a probe between the photodiode and the pd port cuts no loop and the row has no figure, and a bench copy of the core is no longer possible once golar_core is the listed cell.
     - Serious
     - The loop is cut at the core's boundary. pd carries the feedback source and Clead, and pd_amp the amplifier gate, both labelled on metal and both ports of the schematic. Every bench joins them at the photodiode, and the stability bench puts Tian's probe between them.
     - Stability bench on the extracted core (54.2 deg worst, ff_cold at 100 pA). On the schematic the new cut read within 0.25 deg of the old probe in the amplifier output. ``tests/test_benches.py`` fails if a bench defines the core or a block of it.
   * - L2. A fault planted in the schematic alone tests nothing once the benches simulate the extracted layout.
     - Serious
     - lead_cap_to_ground is planted in spice/golar_feedback.spice and in the MIM field's slot map alike, and its build step draws the core again. The model's fault, now amplifier_bias_quarter, is planted the same way in spice/golar_bias.spice and the Magic script. The layout has its own fault, cascode_gate_on_mirror_bus, planted in the Magic script alone.
     - Faults of both configurations. lead_cap_to_ground takes the model's overshoot at 20 pA to 48.6 % at tt and 50.0 % at ff_cold on the extracted core (it made the function row read 23 V/dec with the first element), and LVS of the patched views still matched in one run outside CI. amplifier_bias_quarter takes the model's bandwidth at 100 pA to 220 Hz at ss_hot (388 Hz at best, ff_cold), and DRC and LVS of its patched views also passed in one run outside CI. cascode_gate_on_mirror_bus fails LVS.
   * - L3. Block runs of the schematic cannot see the layout capacitance that the model row exists to catch, and the amplifier alone has no Cload.
     - Moderate
     - The model takes every parameter from runs of the flat extracted core. vf and vo are labelled in the top cell so that its probes reach them, also under a layout fault.
     - The model bench rewrites the extracted golar_core with vf and vo as ports and runs every block measurement on it: two DC sweeps with pd held and vf forced, three .ac runs that each drive one of pd, vf and vo with the other two held (the nine admittances, so gm, go, Co and A' too), and a .noise run. model_bandwidth at five corners on the extracted core.
   * - L4. Clead cannot sit symmetric about the centre of the field.
     - Minor
     - At first Clead sat west of C2 with a dummy in its mirror slot east of C2, and the kit's MIM mismatch made the offset negligible. Since the retune Clead is two 8.66 um units in the slots on either side of C2, so their centroid is on C2.
     - The slot map in layout/golar_core.tcl and LVS of signoff/golar_core.toml. The gain over 30 mismatch samples at tt spreads 1.051 to 1.057 V/dec (gain_mismatch).
   * - M1. Bandwidth at 100 pA fails across mismatch at ss_hot: 30 samples on the extracted core gave 459 to 574 Hz, 7 under 500 Hz. Hot, the dark current overdamps the loop, so the bandwidth is the amplifier pole and follows the mirror's mismatch of the 4 nA bias.
     - Serious
     - The retune of the design notes: 8 nA from a larger mirror device, Clead of two 8.66 um units, C1 of 12 units. Project rows on bandwidth over 30 mismatch samples at ss_hot and ss_cold, beside tt, and a goal of 600 Hz on each.
     - bandwidth_mismatch_ss_hot 902 to 1023 Hz, bandwidth_mismatch_ss_cold 768 to 856 Hz, bandwidth_mismatch (tt) 770 to 852 Hz, each over 30 samples. The bandwidth row is 805 Hz worst (tt, and ss_cold within 1 Hz) against its 750 Hz goal, and the crossing runs read 819 Hz at sf (``make crossings``).
   * - LR1. Nothing shields the core from light. No metal covered the transistors, and the element's vo well and vf junction were open, so light above a few nA would add fA to pA to the junction current that sets the adaptation.
     - Serious
     - A vss plane on met5 over the whole core, transistors and MIM field alike, as in the thesis's own receptor (chapter 2, figure 2.16).
     - The shield bench of signoff/golar_core.toml (layout/shield.py, KLayout) prints the device area not under the vss plane, held to 0 um2 by the row light_shield. ``tests/test_layout.py`` draws the planted case tests/cases/layout_plane_hole.patch and must find the hole.
   * - LR2. vf lay open on the top metals. Its top plates and two met5 bars had nothing above them, and a met5 line across a row of C1 units would add about 8 fF and couple its edges into vo.
     - Serious
     - vf on met4 and below, joined by one met4 bar north of C2, with the plane over it. The vo lines are joined on met3 outside the ring. C1 came down to 12 units with the plane's 135 fF on vf counted.
     - The row met5_vss_only (no met5 off the vss plane) and the gain row on the extracted core, which counts the plane in A' (0.95 to 1.06 V/dec). The extracted vo to vf coupling outside C2 is 1.7 fF.
   * - LR3. The core could not be placed as IP. It had no prBoundary, four ports were labels inside the cell, and only vdd and iref reached the edge.
     - Serious
     - A prBoundary (235/4) on the outline and a pin shape at the boundary for every port: pd and pd_amp side by side on the north edge that faces the photodiode, out and ref together in the south-west corner, iref, ibias and adapt on the west edge, vdd and vss as straps on met4.
     - LVS of signoff/golar_core.toml on the nine ports, and the row pins_on_boundary of the shield bench. ``tests/test_layout.py`` draws tests/cases/layout_pin_inside.patch, in which adapt's pin stops short of the edge, and must name it.
   * - D4. The fastest retune fails noise at ff_hot. Four times the bias with three Cload units speeds the hot corners most, and contrast noise reaches 0.95 to 1.2 %.
     - Serious
     - Noise is budgeted at each corner's own Q and f0, with a goal of 0.9 %. The bias went up 2 times, not 4, and Cload stays at six units.
     - The noise row and its goal at every corner: 0.76 % worst (ff_hot). The model's contrast noise is within 0.5 % of the extracted core's from 20 pA to 20 nA (``make model-sweep``).
   * - S1. After power-up the receptor stays unadapted for seconds to minutes. One second after a supply ramp vo - vf was still up to +356 mV at ss_cold, because the element carries vo above vf only through its channel, whose gate drive is vo - vf itself.
     - Serious
     - An adapt input on the core. While it is high, a pfet in the element's own well shorts vo to vf. It shares the element's vf diffusion, so at rest it adds no junction and no leakage to vf. A microcontroller raises adapt once the receptor has started and to re-arm after an event.
     - The adapt bench: after a 100 us supply ramp, adapt held high from 30 ms to 35 ms, out - ref 1 ms after adapt falls is 2.41 mV worst (ff_hot, 20 pA) against the 5 mV row at every corner, and the crossing runs read 2.44 mV worst (sf). The extracted netlist shows the element and the switch sharing one vf diffusion. The detector_startup row: after a 100 us supply ramp at 20 pA and 20 nA and adapt high from 30 to 35 ms, on and off stay low from 40 to 100 ms at every corner. At every corner on came up set within 0.3 ms of the ramp, because the receptor is not yet adapted and out - ref reads as a rise, and at ff_cold and 20 pA off came up set as well. The adapt pulse cleared both. The rearm row: adapt high from 15 to 20 ms clears on after a +40 % step at 1 nA in 0.49 to 0.54 us, and neither output rises in the 100 ms after, at every corner.
   * - D7. A 1 ms adapt pulse leaves about 20 mV at dim light. Closing the switch merges vo with vf, and the loop then settles with about VT Clead/(kappa I), 0.65 ms at 20 pA, so vf is still 2 mV off when the switch opens and the divider turns that into 19 to 25 mV of out - ref.
     - Serious
     - adapt is held 5 ms and raised 30 ms after power-up. The switch's inverter has a 10 um pull-up, because a fast turn-off left 5 mV at ff_hot and 20 nA (design notes).
     - The adapt row at 20 pA and 20 nA at every corner, read 1 ms after adapt falls (2.41 mV worst, ff_hot). The rearm and detector_startup rows, in which the channel stays quiet after every 5 ms adapt pulse at every corner.
   * - D1. A reset differencer behind an adaptive receptor reads the adaptation after every event as a change the other way. Once the differencer is reset after an ON event, the receptor relaxes back toward its adapted level, and that relaxation reaches the differencer as a fall of light.
     - Serious
     - No differencer. ref is vf through a follower equal to the output follower, and the comparators watch out - ref, which returns to zero as the receptor adapts. The receptor's adaptation is the detector's memory, and adapt re-arms both together.
     - The rearm row: after a +40 % step at 1 nA raises on and adapt clears it, neither output rises in the 100 ms after, at every corner. The events rows (0 wrong outputs at every corner).
   * - D2. ON and OFF outputs taken from alike common-source stages rest at opposite levels, so one of the two is asserted while nothing happens.
     - Serious
     - Two differential comparators on out - ref, each active high. ON has three input units on out and one on ref, OFF five on ref and one on out, so both outputs rest low.
     - The events rows: the +5 % and -5 % pulses raise nothing, and both outputs hold within 10 % of vss until a large pulse, at every corner. The threshold rows (ON 19.0 to 23.5 %, OFF 18.9 to 23.3 % over the corners).
   * - D3. The reset switch on the differencer could not close.
     - Serious
     - Removed with D1. There is no switch on the detector's analog path.
     - The netlists spice/golar_comparators.spice and spice/golar_latches.spice, and the rearm row.
   * - D5. The leakage of the differencer's reset switch set how slow a change could be and still fire, and left that window a factor of 22 wide.
     - Serious
     - Removed with D1. The receptor's adaptation sets the memory, and the ramp row sets the slowest change that must fire.
     - The ramp row: ±40 % over 5 ms at 1 nA raises the right output, 0 wrong outputs at every corner. The datasheet (Change detector) gives the memory's dependence on direction and temperature.
   * - D6. The output of a pfet pair only rises to its tail, 0.8 to 1.1 V, which is an inverter's trip point at 1.98 V, so the comparator's high level is not a logic high at the fast corners.
     - Serious
     - A gain stage referenced to vss (nfet 2/2 with a 1 nA pfet load) after the pair, and an inverter (0.42/0.5) to full levels.
     - The events rows at ff_cold and ff_hot (1.98 V), 0 wrong outputs. The latency row, 0.23 to 0.39 ms against 3 ms (ss_hot slowest).
   * - D8. At 70 C the return of light after a short shadow reads as a rise, so a -40 % pulse that raises off would also raise on when the light comes back.
     - Serious
     - Each comparator sets a latch, and the first event blanks the other polarity until adapt is raised.
     - The events rows at ss_hot and ff_hot: after the -40 % pulse at 1 nA and 20 nA, on stays low until adapt and off stays high, 0 wrong outputs.
   * - D9. 5 mV of hysteresis on the comparators is about two sigma of the receptor's noise on out - ref, too little to stop an output from chattering at its threshold.
     - Serious
     - The latch keeps the first edge, so chatter cannot toggle an output. The comparators have no hysteresis, and the hysteresis row was dropped.
     - The events rows (0 wrong outputs at every corner). Transient runs are noiseless, so chatter itself is not simulated (datasheet, What is not covered).
   * - Detector build. A glitch of 0.1 to 0.2 us on on at adapt's rising edge, at ss_hot and ff_hot and 20 nA in the events bench. off was set and set_on was high, because the return of light after the -40 % pulse reads as a rise when hot (D8). As adapt rose, the OFF reset released the blanking at the same level of adapt at which the ON reset takes hold.
     - Serious
     - The set gates are enabled by adapt_b from an inverter that trips lower than the resets let go, so both set gates close before the blanking is released. In scratch runs of the latches alone with a slow adapt ramp (not kept), adapt_b crosses mid supply at 0.59 to 0.66 V, and a reset lets go at 0.70 to 0.91 V.
     - The events and events_tt rows, ss_hot and ff_hot at 20 nA included: 0 wrong outputs at every corner. Design notes, A glitch on on at adapt's rising edge.
   * - F1. In slow mode, OFF never fires at 70 C. At ss_hot and ff_hot and 1 nA, a -40 % step of the mean relaxed through the element's forward-biased vf junction from -224 mV of out - ref to about -101 mV within 17 ms, so a path that averages over about 15 ms never reached the OFF trip near -110 mV.
     - Serious
     - A longer OFF memory when hot. The two expansive elements (one for each direction, 0.42/4) and the adapt switch sit in an n-well of their own that is tied to nothing, so no vf diffusion sits in a driven well. The slow mode also divides every mirror by ten, so the followers rest higher and a darkening is not clipped near vss (design notes, The slow mode).
     - The memory bench, -40 % and +40 % steps at 1 nA: the share of out - ref left after 50 ms is 77.2 % (ff_hot) to 99.9 % for the darkening and 83.0 % to 99.9 % for the brightening, against 30.0 % and 33.2 % at ff_hot and ss_hot with the first element. The events_slow row, ±40 % and decade steps at 1 nA and 20 nA in slow mode, 0 wrong outputs at every corner, ss_hot and ff_hot included.
   * - F2. adapt stores the light at the instant it falls. While adapt is high the loop follows a 100 Hz flicker, so C2 keeps a trough or a peak, and a 10 % flicker reads +22 % at the next peak after a release at a trough.
     - Serious
     - Every flicker bench releases adapt at a trough and at a peak. The default mode's row is 5 % with a 10 % goal, and the slow mode's 30 % with a 60 % goal. Three releases that store the mean were tried on scratch copies (a replica-biased weak switch and a switch held at zero drive for a few ms before a fast edge) and none met the 10 % goal at every corner without breaking an existing row (design notes, A release that stores the mean).
     - The flicker_default row (5 %, 0 wrong outputs at every corner) and the flicker_slow row (30 %, 0 wrong outputs at every corner). The stretch rows flicker_default_goal (10 %) and flicker_slow_goal (60 %) are missed and printed, the first at every corner and the second at ff_cold. ``make characterise`` on the drawn channel finds the largest flicker that raises nothing at 8.6 % in the default mode (tt, ss_hot and ff_hot) and 40 % in slow mode (ff_cold), each the worst of a release at a peak and at a trough at 100 pA and 20 nA.
   * - F3. A filter on out alone leaves ref unfiltered, so in slow mode a brightening of two decades moves ref by 130 mV within 0.2 ms while the filtered out has moved 2 mV, and OFF fires on a brightening.
     - Serious
     - No separate filter. slow lowers the amplifier's bias through a second leg of the bias mirror and divides every mirror by ten, so out and ref both come from the slowed receptor.
     - The events_slow row, whose decade step up must raise on and whose decade step down must raise off, at 1 nA and 20 nA, 0 wrong outputs at every corner. The slow_bandwidth row, 4.9 to 11.3 Hz on ref against 3 to 30 Hz.
   * - F4. Layout cannot buy the 0.75 % sigma goal, because the kit draws each device's mismatch from its area alone. The comparator gives about 1.0 % of contrast and the two followers 0.74 %.
     - Moderate
     - The followers were drawn again as one interdigitated pair with dummies at four times the area (nfet_01v8_lvt 20/2, two 10/2 fingers each), which took their offset to 1.14 mV sigma over 30 samples at tt (0.27 % of contrast, a scratch deck of the two followers on the schematic). The comparators were resized when they were drawn: input units 21.6/0.9 and mirror units 3.5/7, at the W/L of the first sizes so the trip points stay put. The four threshold sigma rows carry a goal of 0.75 %.
     - The threshold sigma rows at tt over 30 samples, each light level under its own name: on 0.58 % at 1 nA and 0.54 % at 20 nA, off 0.35 % and 0.33 %, against 1.5 % and the 0.75 % goal. The range goal, 287 mV worst (ff_hot) against 250 mV.
   * - F5. A filter's capacitor of 4.5 pF on out slows its falling edge to about 1.1 V/ms in the default mode.
     - Minor
     - Gone with F3, since there is no filter.
     - The netlists: out carries only the follower, the comparators' inputs and the bench's 0.5 pF. The bandwidth and latency rows in the default mode (805 Hz and 0.39 ms worst).
   * - Detector drawing. With the comparators and latches as schematics, no bench of the channel saw their wiring or their drawn mismatch, and nothing held their devices under the light shield.
     - Moderate
     - golar_comparators and golar_latches are drawn under a vss plane on met5, each with its own LEF view. signoff/golar.toml lists both with their layout keys, so every bench of the channel simulates them extracted. Each block also has a configuration of its own, signoff/golar_comparators.toml and signoff/golar_latches.toml, with DRC, LVS, LEF, the shield rows and one bench of the block alone.
     - Both block configurations pass. The comparators' trip bench, with ref at 0.45 V, reads ON at 72.6 to 86.7 mV and OFF at 88.6 to 106.5 mV over the corners, and 74.6 to 80.3 mV and 91.8 to 98.6 mV over 30 mismatch samples at tt. The planted fault off_reference_finger_on_out puts one finger of an OFF reference unit on out in the Magic script alone, and trip_off fails at every corner. The latches' sequence row (set, blank and clear from the set inputs and adapt) reads 0 wrong outputs at every corner.
   * - The threshold is a share of light plus dark current, a 10 ms supply ramp ends the power-up pulse early, and a temperature change after adapt reads as light.
     - Minor
     - README and datasheet say so.
     - Scratch runs only, no bench.
