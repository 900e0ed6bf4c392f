Receptor margin retune
======================

The amplifier bias goes from 4 nA to 10 nA, and Clead from one MIM unit to two, with C1 down from 14 units to 12. C2 stays at one unit and Cload at six. At 70 C the dark current overdamps the loop and the bandwidth at 100 pA is the amplifier pole, so it follows Ib one for one. At 0 C the loop is underdamped, and more bias alone would buy the hot corners at the price of overshoot when cold. The phase-lead term gm Clead/(A' Co Cp) grows with the bias too, so the second Clead unit keeps Q near 0.8 to 0.9 at 100 pA at every corner (design review, M1 and D4).

Sizes
-----

Every device of the amplifier's current path scales with the bias, so each runs at the current density it had at 4 nA. That keeps pd, and with it vf and the element's upward drive at ss_cold, where they were. The follower sinks and the cascode follower's sink still mirror the unchanged 5 nA reference.

.. list-table::
   :header-rows: 1

   * - Device
     - Was
     - Now
     - Why
   * - XMamp (golar_bias)
     - nfet 4/4, 4 nA
     - nfet 10/4, 10 nA
     - twice the reference's width, more area against mismatch
   * - XMref, XMload (golar_amplifier)
     - pfet 1/8
     - pfet 2.5/8
     - same density at 10 nA, and 2.5 times the area of the load pair
   * - XMcas (golar_amplifier)
     - nfet 1/1
     - nfet 2.5/1
     - holds mid near 100 mV (see below)
   * - XMin (golar_amplifier)
     - nfet 5/2
     - nfet 12.5/2
     - holds pd within 2 mV of its old level
   * - Clead (golar_feedback)
     - 1 unit
     - 2 units
     - phase lead that grows with the bias
   * - C1 (golar_divider)
     - 14 units
     - 12 units
     - holds A' near 15 with the second Clead unit and the met5 plane on vf

Choosing the bias
-----------------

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

r = 2 leaves ss_cold at 739 Hz, under the 750 Hz goal, and at 720 Hz once 50 fF of the met5 plane is put on vf and vo and 60 fF of the wider input gate on pd. r = 3 gains 60 Hz at ss_cold but moves the noise at ff_hot toward 0.9 %, and the schematic shows that the amplifier's noise grows faster than r (below). We chose r = 2.5, which is a 2:1 mirror from the 5 nA reference. With the same plane and gate estimates it still gives 796 Hz at ss_cold and 0.78 % noise at ff_hot.

Results on the schematic
------------------------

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
--------------------------------------

With only the bias, the input and the loads scaled, mid (the node between the input device and the cascode) came down from about 100 mV to 66 to 76 mV at the cold corners and tt. The cascode then ran at 2.5 times its old current density and its source fell by about UT ln 2.5 / kappa. Less than three UT of drain voltage leaves the input device near the edge of saturation, where its gm falls and its output conductance rises. The cascode went from 1/1 to 2.5/1, which put mid back at 89 to 122 mV.

The model bench failed on the schematic
---------------------------------------

On the schematic the model bench stopped with ``Y(pd, vo) is not g + j omega C over the band: misses by 7.3%``. Without wiring, pd couples to vo by only 0.07 fF, and the path through the cascode's source adds a real part that rises as f^2 (0.34 pS at 10 kHz). That is 7 % of the element, but a few parts per million of pd's own admittance, so it changes nothing the model solves for. The fit now keeps an off-diagonal element whose misfit is below 0.1 % of its node's own admittance. An element with a pole of its own, such as a gm that rolls off at 300 Hz, still fails, and ``tests/test_model_extract.py`` checks both cases and a missing node admittance.

The amplifier's noise grows faster than its bias
------------------------------------------------

The schematic's model gave 0.88 % contrast noise at ff_hot, where the scaled extracted parameters had predicted 0.79 %. Part of the difference is the missing wiring (the schematic's vo load is 11 % lighter), and part is the amplifier's noise current at vo, 1.3 times the linear scaling. The .noise contributions at vo with all three loop nodes held show why. The 5 nA mirror reference gives 43 % of the amplifier's noise power, XMamp and the input device 22 % each, and the pfet pair 13 %. The reference's noise reaches Ib through the 2:1 mirror, so its share grows as r squared. The noise bench reads 0.873 % at ff_hot, under the 0.9 % goal. If the drawn core does not take that back with its wiring capacitance, a capacitor on the mirror's gate line to filter the reference is the next step.

Start-up lands out below its window at ss_cold
----------------------------------------------

The start-up bench at ss_cold and 20 pA ends with out at 0.14 V, rising by about 1 mV per millisecond, so the row gives no value. During the supply ramp vo sits at the rail and charges vf through the element. When pd reaches its level, vf stands about 100 mV above its final value, and vo can remove only 1.3 V / A' of that through C2 before it reaches its lower limit. The rest leaves through the element's vf junction until vf - vo is about 0.3 V, where the junction is too slow at 0 C. vo then sits 0.3 V below vf.

The second Clead unit causes this, not the bias. With two units, every bias ratio from 1.5 to 3.5 ends with out between 0.14 and 0.20 V, and the old 4 nA gives 0.27 V, just inside the window. With one Clead unit and 10 nA out ends at 0.57 V (C1 at 13 units) or 0.51 V (C1 at 12 units). One Clead unit is not an option, because the model on the scaled extracted parameters then gives 21.5 % overshoot on the -20 % step at ff_cold.

The adapt switch would hide this, because a 5 ms adapt pulse at 30 ms puts out at 0.365 V at 20 pA and 0.554 V at 20 nA at ss_cold. The receptor must start on its own with adapt low, though, so the fix has to be in the loop.

Smaller Clead units and 8 nA
----------------------------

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

The start-up row reads fast corners as a unit error
---------------------------------------------------

At ss_hot and ff_hot the start-up bench prints 1.20 ms and 1.02 ms. signoff takes a value that far below the 50 ms limit for a figure printed in the wrong unit and does not judge it. The figures are in milliseconds. The start-up bench in signoff/golar.toml needs ``as_printed = ["ready_ms"]``.

A half-width bias slip stays above 500 Hz
-----------------------------------------

With 10 nA of bias the loop has so much bandwidth that halving XMamp's width (5 nA) leaves the model at 582 to 881 Hz on the scaled extracted parameters, above the 500 Hz of the model's bandwidth row, and even a slip back to 4 um (4 nA) leaves 513 to 740 Hz. A bias slip planted as a test must now be larger. XMamp at 2 um (2 nA) gives 277 to 426 Hz at every corner.
