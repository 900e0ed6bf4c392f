Design notes
============

Each entry is a failure met while building the channel, with its cause and its fix. Figures are from ngspice on the schematic unless an entry says otherwise. The last full sign-off run is ``signoff run signoff/golar.toml`` from a clean clone, with the core, the comparators and the latches all drawn and extracted, and entries that quote it describe the present design.

The .ac gain came out 11 times low
----------------------------------

The first bench photodiode set the bias of its light junction with ``ln(1 + v(light) * 1e-9 / 1e-18)``. The operating point and the transients were right, but the .ac transfer from the light node to the photocurrent was 0.091 nA/V instead of 1 nA/V at 100 pA. ngspice differentiates a division by a constant in a B-source expression wrongly. The expression now uses one factor (``* 1e9``), and ``tests/test_photodiode.py`` checks the .ac transfer, the dark current and the 2qI shot noise of the model in ngspice.

The gain was 1.25 V/dec at typical
----------------------------------

With A' near 19 as first planned, the +10 % step at 1 nA gave 1.25 V/dec at tt. The feedback nfet moves vf by 81 mV a decade and the low-threshold follower passes about 0.85 of vo, both more than the plan assumed. At ff_hot the gain per decade of diode current would have come within 5 % of the 1.5 V/dec limit. C1 went from 18 to 15 units, and to 14 once the phase-lead capacitor (below) added to A'. The retune later took it to 12 units, with the larger Clead and the met5 plane on vf counted (Receptor margin retune). On the extracted core the gain bench of the last full sign-off run reads 1.05 to 1.06 V/dec at tt and 0.95 to 1.03 V/dec at the other corners.

A limit cycle at 20 pA after a decade step
------------------------------------------

The function bench steps the light from 2 pA to 20 pA and waits 50 ms. Built as planned, vo never settled: it swung from 30 mV to 1.35 V every 4 ms for the whole 50 ms, and the +10 % step then read -18 V/dec. A +10 % step from an adapted 20 pA rang down normally, so the small-signal loop (Q near 2 at 20 pA) was stable.

The cause is the expansive element. After the step vo rails, the element conducts nA, and its conductance shunts C2. The divider stops attenuating vo, the loop gain rises toward A' times its small-signal value, and the loop stays unstable as long as the swing keeps the element conducting. Replacing the element by a fixed resistor across C2 showed the threshold: 10 GOhm was stable, 3 GOhm oscillated, 1 GOhm diverged, so the loop at 20 pA tolerates only a few pA through the element. A longer element (L = 8 um), an element without its vf junction and twice the vo load all still oscillated.

The fix was one MIM unit (Clead, about 206 fF) from vf to pd, in the feedback block. It puts a zero at kappa (I + Id) / (UT Clead) into the loop, which tracks the light, so it damps the dim levels where Q is high and does little at 20 nA. The peaking at 20 pA fell from 2.0 to 1.2, and the decade step at 20 pA then settled within about 10 ms at every corner. The vo load went from 8 to 6 units to win back the bandwidth that the phase-lead capacitor took from pd. The retune later made Clead two 8.66 um units, about 1.5 units of the field (Receptor margin retune). The planted fault ``tests/faults/lead_cap_to_ground.patch`` moves Clead's bottom plate to vss. It failed the function row until the floating-well element, and now fails the model's overshoot row at 20 pA (below, The Clead fault no longer failed the function row).

The function gain read 20 % low above 1 nA
-------------------------------------------

The function bench first read out 8 ms after the +10 % edge and gave 0.79 V/dec at 2 nA. After a decade step and 50 ms of adaptation, vo still sits about 0.35 V above vf, where the element's current is exponential in the offset and its local time constant is about the time already spent, near 50 ms. 8 ms then loses about 16 % of the step. A read 2 ms after the edge fixed that but fell on the overshoot at 20 pA, where the step peaks 2.5 ms after the edge, and gave 1.24 V/dec against 1.06 settled. The bench now reads once the loop has settled at each level: 6 ms after the edge at 20 pA, 3 ms at 200 pA and 2 ms at 2 nA and 20 nA.

The bandwidth fell at 70 C
--------------------------

With eight load units the bandwidth at 100 pA was 514 Hz at ss_hot against 685 Hz at ss_cold. When hot, the dark current (180 pA) overdamps the loop and the response is limited by the amplifier pole, kappa gm / (A' Co), and gm = kappa Ib / UT falls with temperature. The phase-lead capacitor damps the cold corners, so the load could come down to six units. ss_hot was then the lowest corner at 575 Hz and ff_cold had the most overshoot (18.4 % on the -20 % step), both on the schematic. The retune doubled the bias, and in the last full sign-off run the hot corners are no longer the slowest (953 Hz at ss_hot, 1166 Hz at ff_hot), while tt and ss_cold are the lowest at 805 Hz. ff_cold still has the most overshoot, 16.2 % on the -20 % step.

The start-up reference was taken at 0 V
---------------------------------------

The start-up bench ramps the supply with a PWL source and took the adapted pd from an operating point, which ngspice solved with the PWL at its first point, 0 V. The supply and the bench current now carry a dc value for the operating point and the ramp for the transient with ``uic``.

The tail fit failed on a flat tail
----------------------------------

At ss_cold nothing drifts after a step, and at 6 ms the last undershoot of the -20 % step at 100 pA is still recovering by 0.2 mV. The unbounded exponential fit took that for the tail and extrapolated it back to the peak, which gave -86 %. The fit now takes a shortest time constant (``--tau-min 5m``). The adaptation time constant is at least 20 ms by design, and the ringing decays in about 0.5 ms. That record is kept in ``tests/cases`` as a test.

Guard-ring contacts too close at the corner
-------------------------------------------

Drawn with contacts on two sides of its guard ring (bottom and right), every generated transistor gave Magic mcon.2 spacing errors where the two sides meet, twelve in all. The generator places the last contact of each side independently. The rings now have contacts on the bottom side only, and each source that must reach its ring (the mirror devices, the amplifier input, the load pair and the element) is tied to it on local interconnect.

Generated transistors landed off their place
--------------------------------------------

The transistor generator places a new device by its guard ring's centreline and not by the point the box gives, so the first placement was off by a fraction of a micron in both axes and the straight wires missed their contacts. The layout script now reads each device's bounding box, which is symmetric about the device, and moves it onto the intended centre.

No via4 on a MIM top plate
--------------------------

The first drawing joined the vf top plates on met5 across the rows beside C2. Magic refuses a via4 on a top plate over the plate's own via3 contacts ("Can't overlap those layers"), although the KLayout deck allows it, so the met5 bars landed on met4 tabs and bridges outside the capacitor area. Those bars went when the vss plane took met5, and vf now runs on met4 and below (No met5 left for vf in the field).

vo coupled into vf at the field's corners
-----------------------------------------

The first field put a Cload plate 2 um from a C1 plate at each corner of the active array, which added 0.35 fF of vo to vf at each place, all of it across C2 in effect. A met4 line on vss now runs between the two plates. That field's vo to vf coupling outside C2 was 0.72 fF, and the whole core's about 1.8 fF, under the 2 fF (1 % of C2) that the layout allows. The present core, under the plane, has 1.7 fF (pd has to go round C2's vo line). Most of what the transistor side adds is the element's own gate contacts over its vo well.

The bandwidth margin shrank on the extracted core
-------------------------------------------------

On the schematic with estimated wire loads the bandwidth at 100 pA was 575 Hz at ss_hot. On the first drawn core, before the light shield and the retune, it was 528 Hz, 5.5 % above the 500 Hz limit, and the tt mismatch samples reached down to 525 Hz. That core had 126 fF from vo to vss and 163 fF from vf to vss, where the schematic estimated 10 fF and 5 fF. About 9.5 fF of that comes from every MIM unit: Magic's extraction counts met4 over the unit's met3 bottom plate (84 aF/um2 and its fringe), although the capm plate lies between them on the same net as the met4. With the 14 C1 units of that build it was 57 fF on vo and 133 fF on vf, and 9.5 fF more across C2 and across Clead. We keep the extraction as signoff makes it, which errs on the slow side. At the time we left the circuit as it was, because raising the amplifier bias would have moved the overshoot at ff_cold (16.7 % on the -20 % step) toward its 25 % limit. The mismatch runs at ss_hot then showed the margin was too thin, and the retune below raised the bias with a larger Clead to hold the overshoot. The plane since added about 135 fF to vf (The plane adds about 135 fF to vf).

The model bench read the feedback transistor's noise eight decades low
-----------------------------------------------------------------------

The first noise fixture fed pd its operating current from vdd instead of drawing it to ground. With two sources pushing current into pd and nothing pulling it down, pd rose until the feedback transistor was off, and the short-circuit noise current at pd came out near 1e-36 A2/Hz and rising with frequency, the signature of a capacitor and not of a channel. The fixture now sinks the current from pd as the photodiode does, and reads about 7.5e-29 A2/Hz at tt and 100 pA above the flicker corner, 2.3 times 2q(I + Id). The extraction's tests build a circuit that is exactly the model and check that every parameter comes back with its sign.

vo is not one element near 10 kHz
---------------------------------

The first fit of each admittance as g + j omega C used the plain least squares, and the vo node missed by 12 %. The follower gives vo a small negative input conductance at high frequency (its source sees 0.5 pF), which dragged the fitted g of 87 pS toward zero, although it is three orders below omega C there. The fit now weights each frequency by ``1/|y|^2``, so the conductance is taken where it shows, and every element is still held to 5 % over 10 Hz to 10 kHz.

The slope of an exponential from a quadratic
--------------------------------------------

gmf and gs first came from a quadratic over the whole DC sweep, ±5 mV around the operating point. The cubic term of an exponential with a 32 mV scale leans on the fitted slope by about 0.3 %. The fit now uses the seven points nearest the operating point (±1.5 mV), which leaves about 0.03 %.

Why the model's fault moves bandwidth and not the dim-light overshoot
----------------------------------------------------------------------

The model at 20 pA shows how little the damping there depends on the amplifier. Halving or doubling gm, or Co, or C1, moves Q at 20 pA by under 10 %, because the source conductance term and the phase-lead term of omega0/Q trade against each other. Only Clead and the photodiode node's capacitance move it much (Clead left out gives Q of 2 and 40 to 50 % overshoot, and Cp 1.5 times larger gives 24 %). A slip in the amplifier bias therefore shows first in the bandwidth at 100 pA, and the planted bias fault is held to the model's bandwidth row.

Receptor margin retune
----------------------

The bandwidth at 100 pA had 5.5 % margin on the extracted core (528 Hz at ss_hot), and 7 of 30 mismatch samples at ss_hot fell under 500 Hz. At 70 C the dark current overdamps the loop and the bandwidth is the amplifier pole, so it follows Ib one for one. At 0 C the loop is underdamped, and more bias alone would buy the hot corners at the price of overshoot when cold. The phase-lead term gm Clead/(A' Co Cp) grows with the bias too, so a larger Clead keeps Q at 100 pA near 0.9 at every corner. The retune took two attempts, each recorded below, and ended with these sizes (the adapt inverter's pull-up came from the note after them):

.. list-table::
   :header-rows: 1

   * - Device
     - Was
     - Now
     - Why
   * - XMamp (golar_bias)
     - nfet 4/4, 4 nA
     - nfet 8/4, 8 nA
     - bandwidth margin, and more area against mismatch
   * - XMref, XMload (golar_amplifier)
     - pfet 1/8
     - pfet 2/8
     - same current density at 8 nA
   * - XMcas (golar_amplifier)
     - nfet 1/1
     - nfet 2/1
     - holds mid near 100 mV
   * - XMin (golar_amplifier)
     - nfet 5/2
     - nfet 10/2
     - holds pd, and with it vf and the element's upward drive, where they were
   * - Clead (golar_feedback)
     - one 10 um unit
     - two 8.66 um units
     - phase lead that grows with the bias, point-symmetric about C2
   * - C1 (golar_divider)
     - 14 units
     - 12 units
     - holds A' near 15 with the larger Clead and the met5 plane on vf
   * - XMadapt_p (golar_core)
     - (new)
     - pfet 0.42/10
     - slow turn-off of the adapt switch

Every device of the amplifier's current path scales with the bias, so each runs at the current density it had at 4 nA. The follower sinks and the cascode follower's sink still mirror the unchanged 5 nA reference. In the last full sign-off run the result is 805 Hz worst at 100 pA (tt, with ss_cold within 1 Hz), 768 to 1023 Hz over the mismatch runs at tt, ss_hot and ss_cold, 16.2 % worst overshoot (ff_cold, -20 % step, also over mismatch) and 0.76 % contrast noise at ff_hot. Every goal of the receptor is met.

Attempt 1: 10 nA and two full Clead units
-----------------------------------------

We took the model's parameters from the extracted core of the last signed-off layout at each corner (``signoff sim signoff/golar.toml model --corner C --samples 0``), scaled gm, go and the amplifier's noise current with the bias ratio r, doubled Clead and took two units off C1. The table gives the model's figures at 100 pA (bandwidth, overshoot on +20 % and -20 % steps, contrast noise) and its overshoot at 20 pA.

.. list-table::
   :header-rows: 1

   * - r
     - Corner
     - Bandwidth (Hz)
     - Overshoot 100 pA up/down (%)
     - Overshoot 20 pA up/down (%)
     - Noise (%)
   * - 2.0
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 764, 739, 937, 941, 1214
     - 9.3/9.2, 8.2/8.2, 5.2/6.2, 10.9/10.8, 8.2/9.3
     - 1.2/0.0, 0.8/0.0, 7.1/7.3, 1.6/0.1, 10.2/10.4
     - 0.35, 0.34, 0.66, 0.38, 0.75
   * - 2.5
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 842, 815, 1081, 1037, 1389
     - 8.9/8.2, 7.9/7.2, 6.4/7.2, 10.5/9.6, 9.4/10.3
     - 0.3/0.0, 0.1/0.0, 7.8/7.9, 0.5/0.0, 10.7/10.9
     - 0.36, 0.35, 0.69, 0.40, 0.79
   * - 3.0
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 906, 877, 1205, 1116, 1539
     - 8.3/7.1, 7.4/6.2, 7.2/7.8, 9.8/8.4, 10.1/10.8
     - 0.0/0.0, 0.0/0.0, 8.0/8.1, 0.1/0.0, 10.9/11.0
     - 0.37, 0.36, 0.72, 0.41, 0.83

r = 2 leaves ss_cold at 739 Hz, under the 750 Hz goal, and at 720 Hz once 50 fF of the met5 plane is put on vf and vo and 60 fF of the wider input gate on pd. r = 3 gains 60 Hz at ss_cold but moves the noise at ff_hot toward 0.9 %, and the schematic shows that the amplifier's noise grows faster than r (below). We took r = 2.5 first, a 2:1 mirror from the 5 nA reference. With the same plane and gate estimates it still gives 796 Hz at ss_cold and 0.78 % noise at ff_hot.

Every figure below is from ``signoff sim signoff/golar.toml BENCH --corner C --schematic`` (one sample, or 30 where stated). The schematic has no wiring capacitance, and the extracted core had about 186 fF more on vf and 143 fF more on vo, so these figures are faster than the drawn core will be. The old sizes on the same schematic gave 579 to 812 Hz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Bandwidth at 100 pA (Hz)
     - 928
     - 910
     - 1206
     - 1143
     - 1520
   * - Overshoot 100 pA, +20 % / -20 % (%)
     - 10.7 / 9.5
     - 9.3 / 8.1
     - 8.2 / 9.2
     - 12.6 / 11.3
     - 11.6 / 12.9
   * - Overshoot 20 nA, +20 % / -20 % (%)
     - 0 / 0
     - 0 / 0
     - 0 / 3.7
     - 0 / 0
     - 0 / 6.1
   * - Contrast noise at 100 pA (%)
     - 0.39
     - 0.38
     - 0.76
     - 0.44
     - 0.87
   * - Gain at 1 nA (V/dec)
     - 1.02 to 1.03
     - 0.93
     - 0.96 to 0.99
     - 0.93 to 0.94
     - 0.96 to 0.99
   * - Function gain (V/dec)
     - 0.77 to 1.03
     - 0.70 to 0.89
     - 0.76 to 1.14
     - 0.70 to 0.94
     - 0.68 to 1.14
   * - Output range margin (mV)
     - 301
     - 366
     - 298
     - 345
     - 278
   * - Phase margin, least (deg)
     - 60.9
     - 62.9
     - 62.1
     - 58.4
     - 57.5
   * - Start-up (ms)
     - 0.5 to 2.0
     - fails at 20 pA
     - 0.5 to 1.2
     - 0.5 to 1.6
     - 0.5 to 1.0
   * - out - ref after adapt (mV)
     - 0.46
     - 0.37
     - 0.34
     - 0.62
     - 0.57
   * - Model bandwidth, 100 pA (Hz)
     - 932
     - 913
     - 1211
     - 1149
     - 1531
   * - Model against the channel's .ac (%)
     - 0.6
     - 0.4
     - 0.7
     - 0.5
     - 0.9
   * - Model overshoot 20 pA, up / down (%)
     - 0.5 / 0
     - 0.1 / 0
     - 9.4 / 9.5
     - 0.9 / 0
     - 12.8 / 12.9

The supply current at tt with the bench bias is 57.4 nA (44.0 nA before).

Over 30 mismatch samples the bandwidth at 100 pA is 1164 to 1257 Hz at ss_hot (sigma 22.5 Hz), 885 to 943 Hz at ss_cold and 904 to 959 Hz at tt. The old sizes gave 515 to 642 Hz at ss_hot on the same schematic (sigma 33.6 Hz). Part of the gain is the larger mirror devices, and part is that ss_hot is no longer purely amplifier-limited, so its bandwidth follows Ib less than one for one. The overshoot over 30 samples is 12.3 to 12.8 % (+20 %) and 10.8 to 11.8 % (-20 %) at ff_cold, and 10.5 to 10.9 % and 9.0 to 9.9 % at tt.

The input device's drain fell to 70 mV
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With only the bias, the input and the loads scaled, mid (the node between the input device and the cascode) came down from about 100 mV to 66 to 76 mV at the cold corners and tt. The cascode then ran at 2.5 times its old current density and its source fell by about UT ln 2.5 / kappa. Less than three UT of drain voltage leaves the input device near the edge of saturation, where its gm falls and its output conductance rises. In this attempt the cascode went from 1/1 to 2.5/1, which put mid back at 89 to 122 mV. At the 8 nA of attempt 2 the same current density gives the 2/1 that the core now has.

The model bench failed on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the schematic the model bench stopped with ``Y(pd, vo) is not g + j omega C over the band: misses by 7.3%``. Without wiring, pd couples to vo by only 0.07 fF, and the path through the cascode's source adds a real part that rises as f^2 (0.34 pS at 10 kHz). That is 7 % of the element, but a few parts per million of pd's own admittance, so it changes nothing the model solves for. The fit now keeps an off-diagonal element whose misfit is below 0.1 % of its node's own admittance. An element with a pole of its own, such as a gm that rolls off at 300 Hz, still fails, and ``tests/test_model_extract.py`` checks both cases and a missing node admittance.

The amplifier's noise grows faster than its bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic's model gave 0.88 % contrast noise at ff_hot, where the scaled extracted parameters had predicted 0.79 %. Part of the difference is the missing wiring (the schematic's vo load is 11 % lighter), and part is the amplifier's noise current at vo, 1.3 times the linear scaling. The .noise contributions at vo with all three loop nodes held show why. The 5 nA mirror reference gives 43 % of the amplifier's noise power, XMamp and the input device 22 % each, and the pfet pair 13 %. The reference's noise reaches Ib through the 2:1 mirror, so its share grows as r squared. The noise bench read 0.873 % at ff_hot, under the 0.9 % goal. A capacitor on the mirror's gate line to filter the reference was kept in hand in case the drawn core did not take that back with its wiring capacitance. It did not come to that, since the drawn core of the final sizes reads 0.76 % at ff_hot in the last full sign-off run.

Start-up lands out below its window at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up bench at ss_cold and 20 pA ends with out at 0.14 V, rising by about 1 mV per millisecond, so the row gives no value. During the supply ramp vo sits at the rail and charges vf through the element. When pd reaches its level, vf stands about 100 mV above its final value, and vo can remove only 1.3 V / A' of that through C2 before it reaches its lower limit. The rest leaves through the element's vf junction until vf - vo is about 0.3 V, where the junction is too slow at 0 C. vo then sits 0.3 V below vf.

The second Clead unit causes this, not the bias. With two units, every bias ratio from 1.5 to 3.5 ends with out between 0.14 and 0.20 V, and the old 4 nA gives 0.27 V, just inside the window. With one Clead unit and 10 nA out ends at 0.57 V (C1 at 13 units) or 0.51 V (C1 at 12 units). One Clead unit is not an option, because the model on the scaled extracted parameters then gives 21.5 % overshoot on the -20 % step at ff_cold.

The adapt switch would hide this, because a 5 ms adapt pulse at 30 ms puts out at 0.365 V at 20 pA and 0.554 V at 20 nA at ss_cold. The receptor must start on its own with adapt low, though, so the fix has to be in the loop.

Attempt 2: smaller Clead units and 8 nA
---------------------------------------

The end state after power-up moves smoothly with Clead and the bias. We ran the start-up deck at ss_cold and 20 pA with Clead as two units of side 10, 8.66 and 7.07 um and with the amplifier bias device at 7, 8, 10 and 12 um (7 to 12 nA, the amplifier scaled with it), and read vo - vf 50 ms after the ramp:

.. list-table::
   :header-rows: 1

   * - Clead units
     - 7 nA
     - 8 nA
     - 10 nA
     - 12 nA
   * - two of 10 um
     - -237 mV
     - -258 mV
     - -274 mV
     - -277 mV
   * - two of 8.66 um
     - -64 mV
     - -102 mV
     - -166 mV
     - -214 mV
   * - two of 7.07 um
     - +267 mV
     - +228 mV
     - +155 mV
     - +92 mV

out leaves the window below about -170 mV. Two 8.66 um units (about 1.5 units of the field) with 8 nA end at -102 mV, so out sits at 0.28 V, 80 mV inside the window, and at 0.45 V or more at the cold crossings (1.98 V, capacitors low). Two 8 um units would start with more room but overshoot 20.0 % on the -20 % step at ff_cold on the schematic, against the 20 % goal. With two 8.66 um units and 8 nA the schematic gives 922 to 1434 Hz at 100 pA over the five corners, 16.6 % and 17.3 % overshoot at ff_cold and 0.85 % contrast noise at ff_hot (``signoff sim signoff/golar.toml BENCH --corner C --schematic --samples 0``). The amplifier keeps the current density of the first attempt: input 10/2, cascode 2/1, load pair 2/8, bias device 8/4 from the 5/4 reference.

The two smaller units sit in the two slots beside C2, so Clead stays point-symmetric about the centre of the field.

The start-up row read the hot corners as a unit error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_hot and ff_hot the start-up bench then printed about 1.2 ms and 1.0 ms on the schematic, and the last full sign-off run prints 0.62 to 0.65 ms and 0.49 to 0.53 ms on the extracted core. signoff took a value that far below the 50 ms limit for a figure printed in the wrong unit and did not judge it. The figures are in milliseconds, so the start-up bench lists ``ready_ms`` under ``as_printed``.

A half-width bias slip stays above 500 Hz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the larger bias the loop has so much bandwidth that the planted fault of the first build, the bias device at half its width, left the model at 513 Hz or more on the extracted core, and signoff's fault check found no row that failed. The planted fault is now amplifier_bias_quarter, the bias device drawn 2 um wide instead of 8 um (the load pair's width), which gives the model 220 to 388 Hz at the five corners (the fault run of the last full sign-off run).

The adapt switch left 5 mV at ff_hot
------------------------------------

On the extracted core the adapt row read 4.92 mV at ff_hot and 20 nA against its 5 mV limit, where the schematic gave 0.6 mV. After the switch opens, vo falls 5.7 mV below vf over about 0.3 ms, the time of the loop's amplifier-limited pole at 20 nA, so about 1.1 fC has landed on vf. Wiring does not carry it: taking out each extracted coupling to adapt_b, and swapping the switch's drain and source, changed it by less than 0.5 mV. The speed of the turn-off does. The inverter's 1 um pull-up drives adapt_b up in well under a nanosecond, which opens the switch before vo and vf have shared its channel charge. A 10 um pull-up cut the residue to 1.1 mV in the same run. XMadapt_p is now 0.42/10 in both views. The adapt row reads 2.41 mV worst (ff_hot, 20 pA) at the five corners in the last full sign-off run, and 2.44 mV worst (sf) at the ten crossings (``make crossings``, comparators and latches as schematics).

Drawing the core under a light shield
-------------------------------------

The drawn core is 138.8 x 98.8 um inside its prBoundary. The MIM field fills the east, and the transistors sit west of it in three rows (mirror, amplifier and followers, load pair) with the feedback transistor, the element and its adapt switch beside the field's vf and pd lines. A vss plane on met5 covers the whole boundary, and vf stays on met4 and below. The photodiode faces the north edge, where pd and pd_amp leave side by side next to the field's north-west corner.

.. list-table:: Pins
   :header-rows: 1

   * - Edge
     - Pins
   * - North
     - pd (met3), pd_amp (met4), vdd strap on met4 along the west part of the edge
   * - West
     - ibias and iref (met3) beside the mirror row, adapt (met3) at the inverter
   * - South
     - out and ref (met4) at the south-west corner, vss strap on met4 along the rest of the edge

Each entry below is a failure met while drawing the core, with its cause and its fix.

Via4 to the plane did not connect
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first LVS run reported the amplifier input and the adapt inverter's nfet as reaching ground only through the substrate. Both rows reach vss through via stacks up to the met5 plane, and the GDS held no via4 at all. There were two causes. Painting met5 over a via4 in Magic replaces the cut, so the plane is now painted before any via. And Magic draws the via4 cut 0.19 um inside the contact area, so a 0.8 um square gives no cut. The via4 area is now 1.18 um with 1.6 um pads.

No met5 left for vf in the field
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the plane on met5, vf's top plates can only be joined on met4 or met3. A met4 wire across a column meets the bottom-plate strips that the kit unit brings up on its east side. We run one met4 bar for vf across the row gap north of C2 and break the vss strip chains where it crosses. Each half of a broken chain still reaches the north or south ring row, which are joined on met3. The two vo lines are joined by a met3 line just outside the east ring instead of met5. That line must stay 0.4 um from the ring's wide bottom plates (met3.3d), not 0.3 um.

pd has to go round C2's vo line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

C2's bottom plate (vo) leaves the centre down the column gap east of it to the south vo line. The east Clead unit lies beyond that line, so its pd connection goes north of C2 instead. Both Clead plates join one met3 pd line on the north side of a 5.6 um row gap, with the vf bar in the same gap 0.4 um to the south of it. The 4.4 um column gaps keep the vo line 2.7 um from the east Clead plate. The Clead units are 8.66 um and sit centred in their slots, so their pair keeps its centroid on C2.

The extracted core has 1.7 fF from vo to vf outside C2 (11.2 fF as extracted, less the 9.5 fF that Magic counts between a unit's own plates) and 0.56 fF from vo to pd.

The plane adds about 135 fF to vf
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Drawn with the plane cut back to the transistor side, the extracted vf to vss capacitance falls from 277 fF to 142 fF. So the plane over the MIM field adds about 135 fF to vf and 63 fF to vo. Of the 277 fF, 114 fF is Magic's count between the twelve C1 units' own plates, and the rest is real. The plane's share raises A' by about 4 %, which the gain row on the extracted core covers.

Switch gate contact too close to the element gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The element and the adapt switch are generated without guard rings and flattened, with the switch's drain contacts placed on the element's, so that the two diffusions merge into one vf diffusion. The switch's gate contact pad then came 0.20 um from the corner of the element's gate poly, under the 0.21 um spacing (poly.2). Its west edge is trimmed by 0.02 um in the script, which leaves 0.06 um of poly round the contact.

Smaller drawing rules met on the way
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's full rules flagged four more things, each fixed in the script:

- The two load pfets' wells were 1.2 um apart (nwell.2a), so the pair is now 2 um apart.
- Terminals 0.36 um and 0.62 um apart on one bus each had their own via2, too close for the cuts and their met2 pads (via2.2, met2.2). Terminals closer than 0.8 um now share one via2.
- The element's well tap needs local interconnect 0.08 um past its contact on two sides (li.5).
- A vss line from the field's ring passed 1.3 um from a ring unit's capm (capm.11, 1.34 um).

Half the amplifier bias moved the field onto the strap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The buses over the mirror row start above its tallest device, and the field is placed so that its south vo line is level with the highest bus. With the planted fault of that time, which halved the amplifier's bias device, the mirror row lost 4 um and the field came down onto the south vss strap. The buses now start at least 6.6 um up.

The change detector
-------------------

The detector is two comparators on out - ref and two latches (golar_comparators and golar_latches), joined to the core in golar_channel. Both blocks were schematics with estimated wire loads until they were drawn (Drawing the detector), and the detector figures of the entries before that section come from the schematics. The figures of the first four entries below come from runs of each block alone in scratch testbenches, which are not kept in the project, and the later ones from the channel's benches unless an entry says otherwise. Every bench of the channel now simulates both blocks as drawn and extracted. The sizes and the operation of the blocks are described in the README, section Change detector.

The comparators tripped at 103 and 121 mV
-----------------------------------------

We first sized the input ratios for kappa = 0.7, with 10 for ON and 16 for OFF, and the comparators tripped at 103 and 121 mV. The kit's pfet_01v8 has a subthreshold slope factor of about 1.7, not 1/0.7, and about 1.4 for the pair at L = 0.5. With n = 1.4 the ratios became 9 and 15 (three units against one on a 3:1 mirror, and five against one), which put the trip points at about +78 mV and -96 mV at tt.

The input pair starved its tail at ss_cold
------------------------------------------

The first input units were 3/2. At ss_cold, with ref at 0.83 to 0.9 V, the pair's source sat at 1.60 V on a 1.62 V supply, which left the tail pfet 20 mV and out of saturation. The trip point fell by 9 % and the delay rose to 74 to 102 us. Units of 12/0.5 have the same 6 um2 of gate for matching and need less source-gate drop, so they left 70 mV for the tail. The units are now 21.6/0.9 for matching (Comparator area for the threshold spread), at the same W/L. The pair's n-well is also tied to its tail, which removes the body effect and keeps the slope factor from moving with common mode.

Long input units held the trip constant in mV
---------------------------------------------

The receptor's gain per e-fold of light is proportional to VT, so the comparator's trip must track VT as well for the threshold in contrast to stay put over temperature. With input units 2 um long the ON trip went from 3.30 VT at 0 C to 2.73 VT at 70 C, nearly constant in mV. The slope factor of the long device falls as it warms. The pair at L = 0.5 tracks VT within about ±3 % (3.12 to 2.94 VT for ON over the same range), and we kept a short pair. The resize for matching went to L = 0.9 (Comparator area for the threshold spread), and the threshold rows of the last full sign-off run still read ON at 19.0 to 23.5 % and OFF at 18.9 to 23.3 % over the five corners.

The latch pfets leaked at L = 0.15
----------------------------------

At minimum length the pfet_01v8 leaks about 0.1 nA a device at tt, and the latches drew 0.96 nA at rest at tt and 83 nA at ff_hot. Every logic pfet is now 0.84/0.25, which brings the block under 5 pA at tt and to 42 pA at ff_hot.

The supply bench drew 11.8 uA
-----------------------------

Once the detector was on the channel, the supply bench read 11.8 uA at tt. After the supply ramp the blanked OFF latch sat at its balance point (off_q at 0.785 V, off_qb at 0.779 V) for the whole 30 ms of the run, with both halves conducting. A real latch leaves that point in ns, but an implicit integrator taking steps of tens of us damps the unstable mode of the latch instead of growing it, so the simulator holds the latch there. The same freeze read 4.6 uA at the ss_cold_cap_low crossing.

We fixed it in three places. The latches are skewed toward the clear state: the loop nfet is doubled, the loop pfet is a quarter as strong, and 4/4 MOS gate capacitors hold q to vss and lift qb with vdd. Every channel bench sets ``.option chgtol=1e-17``, so that the latch nodes, which hold about 1 fC, count in the step control. With the default of 10 fC the simulator ignored them. The crossing's freeze went away with chgtol, but the next crossing run froze both latches at ss_cold_high_vdd (20 uA). There both set_on and set_off rose with vdd during the ramp, because each comparator's gain-stage output started at zero and its 1 nA load could not lift it while the bias was starting. The two latches then raced against each other's blanking and stopped halfway. A 2/2 pfet gate capacitor from each gain-stage output to vdd now makes that node follow the ramp, so both set inputs stay low at power-up. The supply bench then read 59.9 to 62.7 nA at the five corners and the ten crossings (``signoff sim crossings/golar_crossings.toml supply``).

A stress run of the latches alone, with set_on held at vdd through the supply ramp, still froze a few mismatch samples. The power-up state of a latch in simulation is therefore not fully trusted, and the datasheet says so. In use the adapt pulse after power-up clears both latches whatever state they come up in.

The threshold search missed an OFF event
----------------------------------------

With default options, the threshold search at one tt mismatch sample read no OFF event for a -50 % step at 20 nA. The ON latch had changed state inside one long time step and blanked off. We tried Gear integration, and other samples froze at a false balance point instead. A latch-only bench at 20 us steps also showed a glitch on on at adapt's rising edge. Runs with steps of 1 to 5 ns showed none of these, so the failures were the integrator's and not the circuit's. The fix is the same chgtol=1e-17 in every channel bench, with the default trapezoidal integration kept.

A glitch on on at adapt's rising edge
-------------------------------------

The events bench showed a pulse of 0.1 to 0.2 us on on at adapt's rising edge, at ss_hot and ff_hot and 20 nA. off had been set by the -40 % pulse, and set_on was high because the return of light after that pulse reads as a rise when hot (design review, D8). As adapt rose, the OFF reset released the blanking at the same level of adapt at which the ON reset took hold, so for a moment the ON set gate was open with set_on high and its reset not yet holding.

The set gates are now enabled by adapt_b from an inverter with a strong nfet and a weak pfet, which trips lower than the resets let go. In scratch runs of the latches alone with a slow adapt ramp, adapt_b crosses mid supply at 0.59 to 0.66 V, while a reset lets go at 0.70 to 0.91 V, so both set gates are closed before either latch releases the other. The reset nfets are 0.5 long to keep their release that high.

Comparisons in ngspice's control language
-----------------------------------------

The first threshold search read every 5 % step as firing. In ngspice's control language ``let fired = peak > supply / 2`` redirects the output to a file instead of comparing, so every step read as firing. The deck uses ``gt``. Also, ``if $polarity eq on`` does not compare strings, so the deck loops over a numeric sign and sets the polarity from it.

The OFF memory when hot
-----------------------

The element of the first build was one pfet_01v8 0.42/2 in an n-well tied to vo, with the adapt switch in the same well sharing its vf diffusion. A darkening takes vf above vo, so that vf diffusion forward-biases into the well at vo, and at 70 C the junction forgets the change in tens of ms. The memory bench (a -40 % and a +40 % step at 1 nA from the adapted state, out - ref 50 ms after the step against 1 ms after it) read on the extracted core of that build:

.. list-table::
   :header-rows: 1

   * - Corner
     - off_kept_pct
     - on_kept_pct
   * - tt
     - 82.5
     - 99.9
   * - ss_cold
     - 99.2
     - 99.97
   * - ss_hot
     - 33.2
     - 94.6
   * - ff_cold
     - 98.8
     - 99.95
   * - ff_hot
     - 30.0
     - 90.6

A second element in series halves the voltage on each junction but keeps one vf diffusion in a driven well. We instead put both directions of conduction in one n-well of their own that is tied to nothing (the net ``well``). The up element (vo to vf, gate on vf) charges vf after a brightening and the down element (vf to vo, gate on vo) discharges it after a darkening, both through a channel. Every vf and vo diffusion, the adapt switch's included, sees the floating well, which settles between vo and vf, so no junction carries the full vo - vf in either direction. The well's junction to the substrate is not extracted by Magic, so golar_channel adds it as a diode at the drawn well's area and perimeter.

With both elements 0.42/2 the extracted core kept 73.6 % of the darkening at ff_hot, just over the 70 % goal. The leak left at ff_hot is the channel's own conduction at small drive, which a longer device lowers. A DC scratch run put it at 0.54 pA at 0.2 V for 0.42/2 against 0.27 pA for 0.42/4 at ff_hot, while at ss_cold both pass the same 3.8 pA at 0.6 V, so the longer element still charges vf after a brightening when cold. With 0.42/4 the extracted core kept:

.. list-table::
   :header-rows: 1

   * - Corner
     - off_kept_pct
     - on_kept_pct
   * - tt
     - 99.4
     - 99.3
   * - ss_cold
     - 99.9
     - 99.9
   * - ss_hot
     - 83.3
     - 86.9
   * - ff_cold
     - 99.9
     - 99.9
   * - ff_hot
     - 77.4
     - 82.9

These are scratch runs of the memory bench on the extracted core before the slow leg and the follower pair were drawn. The figures of the present build are in the README's results.

The floating-well element stalled start-up
------------------------------------------

Without a junction into a driven well, vf overshoots during the supply ramp and only a channel brings it back, which takes seconds when cold. On the schematic at 20 pA, out was still at 11 mV 60 ms after the ramp at tt and at 48 mV at ss_cold. The core now holds the adapt switch closed for a few ms after power-up. adapt_b is a NOR of adapt and a node start, which rises with vdd through a 10/10 pfet used as an accumulation capacitor (gate on vdd, its source, drain and well on start, about 0.85 pF) and is pulled down by a 0.2 nA sink from the bias mirror. The switch opens 2.45 to 3.15 ms after the ramp in the last full sign-off run, and the startup_release row holds it between 1 and 20 ms.

The first power-up capacitor had its gate on start and its well on vdd. In depletion it held start at only 1.04 V and let go within 0.5 ms, before the loop had settled. The accumulation connection keeps the full capacitance while start is high.

The untapped well failed DRC
----------------------------

Magic's rules ask every n-well for a tap (nwell.4, and the latch-up rule LU.3). The floating well carries an n-tap with its contact and a metal pad that is joined to nothing, which meets both rules and leaves the well floating. The pad carries the ``well`` label, so the channel's junction and the memory bench can reach the net.

The operating point failed at the cold corners
----------------------------------------------

With the floating well, the first full sign-off run failed at cold corners only. The startup bench's operating point at ff_cold gave pd = -1.9 uV at 20 pA, the model bench read a negative feedback transconductance at ss_cold and a bandwidth error of 69 % at ff_cold, and one mismatch sample of the bandwidth bench read 74.8 Hz at ss_cold. In each case ngspice's Newton iteration, gmin stepping and source stepping had all failed, and its transient fallback left a state that was no operating point. At zero drive the elements conduct about 1e-19 A, far less than gmin, so with adapt low the DC of vf and of the well is set by gmin alone. The model's fixtures each converged alone and failed two at a time, and a 1e12 Ohm resistor from the well to vf made them converge.

The benches that rest on an operating point with adapt low (bandwidth, noise, stability, range and the startup bench's adapted pd) and the model's decks now put the receptor in its adapted state at DC with two 1e15 H inductors, vo to vf and the well to vf. They are shorts at DC and 6e15 Ohm at 1 Hz, so no .ac or transient sees them. The model's whole-channel .ac and .noise also run in a deck of their own, and the model bench now fails on any log in which source stepping failed, instead of reading the transient fallback. With these changes the model bench's bandwidth agreement at 100 pA is 0.43 % at ss_cold and 0.49 % at ff_cold on the schematic, and the bandwidth bench holds at ss_cold over 30 mismatch samples (887 to 964 Hz, schematic).

The slow mode
-------------

slow lowers the amplifier's bias from 8 nA to tens of pA, so the receptor itself averages the light and out and ref both come from the slowed loop. The first cut switched the amplifier from its 8/4 mirror device to a stack of five 0.42/8 devices. It set the loop near 10 Hz, but at ss_hot and ff_hot a -40 % step at 1 nA raised no off. With the amplifier at tens of pA its input needs about 200 mV less gate voltage, so the whole receptor sits lower and out rested 126 mV above vss at 1 nA and 70 C. The darkening clipped out at -102 to -114 mV of out - ref, against an OFF trip near -112 mV (the same step in the default mode reaches -190 mV). Slow mode now switches nine more units equal to the reference in beside it, so every mirror on ibfol carries a tenth of its current, the followers and the comparators included, and the followers sit about 60 mV higher. The step then reaches -137 mV and off fires. The amplifier takes its slow bias from one 0.84/8 device on the divided reference, and the default leg's switch is 0.42/2, which leaks under 2 pA at 70 C when open.

The slow bandwidth read high when hot
-------------------------------------

The slow_bandwidth bench first read the -3 dB point on out against a 0.5 Hz reference and gave 36 Hz at ss_hot and 94 Hz at ff_hot, against 9 to 12 Hz when cold. At 70 C the element's own high-pass sits at 1 to 3 Hz, so out has no flat band below the slowed loop's corner. vf follows the light from DC, so the row is read on ref. Without the adapted-state inductors (above) the bench also read 54 Hz at ss_cold, from a wrong operating point.

A latch rang at a decade step in slow mode
------------------------------------------

At ff_cold and 20 nA, a decade step down in slow mode set off and then on as well, with set_on low throughout. The trapezoidal rule rang on the latch nodes at 20 us and at 1 us steps alike. The events_slow bench uses Gear integration, which keeps on low.

The slow threshold came near its limit when hot
-----------------------------------------------

With the slow leg at 0.84/8, the slow threshold at 1 nA read 33.8 % for on and 34.9 % for off at ss_hot, and 32.1 % and 34.5 % at ff_hot, against the 35 % row and the 28 % goal (threshold_slow bench, schematic). The element's high-pass takes back part of the step while the slowed loop rises, and at 1 nA the dark current adds to it. On the extracted core the same leg read 28.9 % and 31.7 % at ss_hot (the first full run of both configurations). Three slow-leg currents were tried for the goal:

1. 0.84/8, the figures above.
2. 1.26/8, half as much current again: the loop at 9.7 to 20 Hz (ss_hot to ff_cold) and the threshold at 30.7 % and 31.4 % at ss_hot and 29.6 % and 31.7 % at ff_hot on the schematic. It let a 30 % flicker raise an output at ff_cold in three of the four flicker_slow runs, because a 20 Hz loop passes a fifth of the 100 Hz ripple, so the flicker row failed.
3. 1.05/8: on the extracted core 27.9 % for on and 30.3 % for off at ss_hot, with the slow bandwidth at 13.6 Hz and a 30 % flicker raising nothing at ff_cold. On that redrawn core, though, the full run failed the events row at ss_cold and events_slow at ff_cold (below, A latch settled the wrong way inside one step).

The leg is back at 0.84/8, the build of the first full run that passed every row. With the comparators and latches drawn, the last full sign-off run reads 29.0 % for on and 32.2 % for off at ss_hot, and 27.8 % and 31.7 % at ff_hot. Both slow-threshold goals stay open: the ON goal would be met by attempt 3 once the latch artefact is out of the benches, and the OFF goal waits on an element with a lower high-pass when hot.

A release that stores the mean
------------------------------

adapt stores the light of the instant it falls, so in the default mode a 10 % flicker at 100 Hz raises on after a release at a trough (out - ref reaches +80 mV at 100 pA and +85 mV at 20 nA at tt, against an ON trip near +78 mV). A release that averages vo over a few flicker periods would store the mean. Driving adapt_b from an ideal source first showed what shape works. A slow release after adapt falls met 10 % at tt but broke the ramp, events and threshold rows, because those benches step the light 2 ms after adapt falls and a release slow against 10 ms is still adapting then. Holding the switch at about zero gate drive for the last few ms of the pulse, then opening it fast, met 10 % at tt with rearm passing and the adapt row at 4.24 mV against 5 mV, but only within a gate-voltage window about 50 mV wide. Three transistor versions were tried on scratch copies, each timing the strong phase with a 0.2 nA sink into a 0.3 pF pfet capacitor. The figures are out - ref after a trough release at 100 pA (+79 mV at tt, +72 mV at ss_cold and ff_cold and +31 mV hot with the present circuit).

1. A pfet diode replica on vo with four 0.42/8 sinks (about 50 pA) setting the switch's gate: +82 mV at tt and +73 mV at ff_hot. The narrow 0.42 um switch conducts about ten times what the width ratio predicts (the kit's pfet bins have a reverse narrow-width effect), so it sat at 65 to 125 mV of gate drive and its time constant stayed under 1 ms.
2. The switch's gate tied to vo for the weak phase: +59 mV at tt, but +74 mV at ss_cold and +106 mV at ff_cold, and at tt a peak release at 20 nA raised off under a 5 % flicker. The switch's leakage at zero drive sets the time constant, and it spans decades over the corners.
3. A 0.42/0.5 switch with a 20/0.5 replica and a gated 70 pA sink: +84 mV at tt and +79 mV at ff_cold, from the same narrow-width effect, and the sink would take more than the slowed amplifier's whole bias in slow mode.

None met the goal, so the release is as before, and the default mode holds a 5 % flicker at every corner with the 10 % goal missed and printed. A replica built from fingers of the switch's own width with a few pA of reference, with its weak phase disabled in slow mode, is the next candidate.

Phase names in the flicker benches
----------------------------------

The first flicker benches looped over ``peak`` and ``trough`` and tested ``if $phase eq peak``, which compares against a vector that does not exist, so every case failed to run. The decks loop over a numeric sign instead, as the threshold bench does.

The Clead fault no longer failed the function row
-------------------------------------------------

With Clead's bottom plate on vss, the first core's loop oscillated at 20 pA after the decade step, and the function row read 23 V/dec. With the floating-well pair of 0.42/4 the element conducts too little after the step to raise the loop gain that far, and the faulted core read 0.758 V/dec at 20 pA at tt (0.800 without the fault), inside the row. Its small-signal effect is unchanged: in the last full sign-off run the model's overshoot at 20 pA reads 48.6 % at tt and 50.0 % at ff_cold with the fault, against 25 % allowed and 6.3 % and 7.5 % without it. The fault is now held to that row.

The rearm bench set off on a rise at ff_cold
--------------------------------------------

On the redrawn core the rearm bench at ff_cold read off high after the +40 % step, with set_on high and set_off low throughout. The same deck at 1 us steps, at 5 us steps and with Gear integration set on, and only the trapezoidal rule at 20 us steps rang on the latch nodes, so the failure was the integrator's. The rearm bench now holds its step to 5 us, which costs about 12 s a run, and so does the adapt-pulse characterisation bench, which failed the same way at ss_cold.

Drawing the slow leg and the follower pair
------------------------------------------

The first drawing of the slow leg followed an earlier version of the bias schematic (a stack of five devices), which was changed to the nine reference units meanwhile, so it was drawn again. The first LVS of the follower pair reported the out and ref ports short of one lvt source and drain each, because the riser up the west edge had no via onto the new out and ref buses. The nine units first stood 0.4 um apart ring to ring, and the generator's tap reaches past the ring outline that the script assumed, which gave 396 difftap.3 errors in Magic. The gaps are now 1.2 um across and 0.8 um up. A ring via of slow's inverter also stood on the path that the slow-leg fault needs for the default switch's gate, so that the fault would have shorted slow to vss, and the via moved east of the ring.

A latch settled the wrong way inside one step
---------------------------------------------

With the slow leg at 1.05/8, the redrawn core's events bench at ss_cold read off high after the +40 % pulse at 1 nA, with set_on high and set_off low throughout, and events_slow failed the same way at ff_cold and 20 nA, under Gear integration too. A run of the events deck at 2 us steps set on, as it must. At 20 us steps the latch's edge fell inside one step and the trapezoidal rule let the two latches settle the wrong way, as in the rearm bench above. Setting ``.option trtol=1`` in every channel bench made the events deck set on at 20 us steps, but the full run then failed elsewhere: the function bench stopped with a time step too small at tt, two slow benches wrote repeated time points that the logic windows reject, and the threshold search read no OFF event for a 50 % step at 20 nA at tt. The benches went back to the default trtol and the leg back to 0.84/8, the last build on which every row passed. A bench that holds the latch's edge without this artefact (a bounded step near each light edge, or a latch whose nodes the step control sees) is still to be found, and until then a change of the core's parasitics can move where the artefact appears.

The model read the gain low
---------------------------

After the retune the model read the gain about 4 % low at every level and the bandwidth 2.0 to 3.5 % high at 100 pA. A closed-loop .ac of the extracted core at tt and 100 pA with vf and vo probed showed vf within 0.02 % of the model and vo/vf at 15.42 against the model's A' of 14.76. The nine open-loop admittances are not reciprocal: vo couples into vf through 220 fF, while vf couples into vo through 229 fF, the difference being the element pair's and the adapt switch's transcapacitance, and the amplifier's vo row sees pd through 37.6 fF where pd sees vo through 0.85 fF. The model took C2 from the vo row and used it in both, so A' came out 4 % low. The retune had doubled gm and lengthened the element, which made both terms larger than before.

The model now takes each coupling as the node it enters sees it and carries the reverse directions as transcapacitances (cm_fb, cm_amp, cm_el) and one transconductance (gm_el). Built from all nine fitted admittances, the model meets the core's closed-loop .ac within 0.001 % on the gain at 20 Hz and 0.06 % on the bandwidth at tt and 100 pA. In the last full sign-off run the model bench reads bw_error_pct of +0.05 % at tt and +0.07 % at ss_cold, and +0.24 % at worst (ss_hot), on the extracted core. ``make model-sweep`` on the same core agrees with the extracted transistors from 20 pA to 20 nA at every corner within 0.2 % on the gain, 0.3 % on the bandwidth, 0.3 points on the overshoot and 0.5 % on the contrast noise.

The function gain at 20 pA reads low
------------------------------------

The function row reads its lowest figure at 20 pA. The bench adapts at 2 pA, steps a decade up to 20 pA, waits 50 ms and then steps +10 %, reading out 6 ms after that edge. 50 ms is not long enough at 20 pA for the element pair to finish taking up the decade step, so it still conducts and drags vo down while the +10 % step settles. A trace of the same deck at tt (the function bench's deck with out recorded to 60 ms after the +10 % edge, extracted core) shows the +10 % step peaking at 1.05 V/dec 2 ms after its edge, then 0.80 V/dec at the bench's read 6 ms after it, 0.52 V/dec at 15 ms and below zero by 60 ms, where the decade step's own adaptation has carried out below its level before the edge. The transient gain itself is the 1.05 V/dec of the peak, and the gain bench at 1 nA, where the element has settled, reads about 1 V/dec. The row's 0.5 V/dec floor holds with margin, so the bench keeps its schedule.

Drawing the detector
--------------------

The drawn latches failed the met1 minimum area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing of golar_latches gave 29 m1.6 errors in KLayout and 87 met1.6 errors in Magic. On a 0.42 um device the generator's gate contact pad is 0.29 x 0.23 um, 0.067 um2 against the 0.083 um2 minimum, and each device leaves one of its two gate contacts unwired, so that pad stood alone. The script now widens the unwired pad outward to 0.29 x 0.315 um. The wired gate's via sits 0.1 um out from its contact, because a via centred on the contact came 0.115 um from the source and drain metal (m1.2).

The two qb nodes first saw different wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first drawing on_qb's track lay next to adapt, and extraction gave it 6.08 fF to vss and 3.45 fF to adapt against 6.81 fF and 1.36 fF on off_qb. A latch pair that must blank either way should not lean one way through its wiring, so the tracks were reordered with each latch's own q on the far side of its qb. Both qb nodes now carry 21.1 fF of wiring and the q nodes 17.3 fF (on) and 17.9 fF (off), differing only in their outer neighbour (adapt for on_q, set_off for off_q), which is small beside the 4/4 skew capacitors.

Comparator area for the threshold spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A first resize of the comparators to 2.25 times the area (an 18/0.75 pair and 3/6 mirror units) gave a sigma of 0.69 % for on at 1 nA on the schematic, too close to the 0.75 % goal for an estimate from 30 samples, and that run still stopped its search at 0.5 %. The followers and the search step leave a floor of about 0.4 %, so the comparator's own share was still about 0.5 %. The input units went to 21.6/0.9, 3.2 times the first 12/0.5, and the mirror units to 3.5/7, three times the first 2/4, all at the same W/L so the trip points stayed where they were. The gain stage kept its 2/2, because its offset reaches the input divided by the first stage's gain. With the comparators drawn and extracted, the last full sign-off run reads a threshold sigma at tt of 0.58 % (on) and 0.35 % (off) at 1 nA and 0.54 % and 0.33 % at 20 nA (threshold bench, 30 samples, core, comparators and latches extracted), under the 0.75 % goal on all four rows.

Gate length off the drawing grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each input unit is drawn as two fingers so that a single unit can sit at the centroid of its row. With 21/0.875 units, half the gate length (0.4375 um) fell off Magic's 5 nm grid, Magic drew the poly 0.88 um wide and dropped the via1 and via2 cuts at two fingers' gate contacts, and LVS reported those gates unmatched. The units moved to 21.6/0.9 (the same W/L of 24), which puts every centre and contact on the grid.

Tap spacing in merged-well rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the comparators' pfet rows whose wells share one net, a 0.4 um gap between ring centre lines left the tap rings 0.23 um apart, under difftap.3 (0.27 um). The gap is now 0.48 um, so the taps are 0.31 um apart while the n-wells still overlap, which avoids the 1.27 um well spacing.

A re-arm in slow mode set the other latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the latches drawn and extracted, events_slow at ff_cold and 20 nA read off high after the re-arm that follows the decade step up, with set_off low throughout. A trace with the latch nodes probed showed on_q, on_qb, off_q and off_qb all changing state inside one 40 ns step while adapt rose from 0.39 to 0.47 V, below the level at which any reset acts, and off was cleared again 0.2 us later. Nothing but the integrator can flip the off latch there, because its set input was low and its only other path is its own loop. events_slow now sets ``trtol=1``, which holds each latch edge to steps it can resolve, and the run at ff_cold keeps off low, at the same run time. The steps near the re-arm then come closer than the nine digits that wrdata prints by default, so the deck also sets ``numdgt=15``, because the logic windows refuse a record whose time repeats. The other channel benches keep the default tolerance, which the earlier trial of ``trtol=1`` everywhere showed they need (above).
