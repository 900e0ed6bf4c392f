Design notes
============

Each entry is a failure met while building the channel, with its cause and its fix. Figures are from ngspice on the schematic unless an entry says otherwise.

The .ac gain came out 11 times low
----------------------------------

The first bench photodiode set the bias of its light junction with ``ln(1 + v(light) * 1e-9 / 1e-18)``. The operating point and the transients were right, but the .ac transfer from the light node to the photocurrent was 0.091 nA/V instead of 1 nA/V at 100 pA. ngspice differentiates a division by a constant in a B-source expression wrongly. The expression now uses one factor (``* 1e9``), and ``tests/test_photodiode.py`` checks the .ac transfer, the dark current and the 2qI shot noise of the model in ngspice.

The gain was 1.25 V/dec at typical
----------------------------------

With A' near 19 as first planned, the +10 % step at 1 nA gave 1.25 V/dec at tt. The feedback nfet moves vf by 81 mV a decade and the low-threshold follower passes about 0.85 of vo, both more than the plan assumed. At ff_hot the gain per decade of diode current would have come within 5 % of the 1.5 V/dec limit. C1 went from 18 to 15 units, and to 14 once the phase-lead capacitor (below) added to A'. The gain is now 1.07 V/dec at tt and 0.96 to 1.04 at the other corners.

A limit cycle at 20 pA after a decade step
------------------------------------------

The function bench steps the light from 2 pA to 20 pA and waits 50 ms. Built as planned, vo never settled: it swung from 30 mV to 1.35 V every 4 ms for the whole 50 ms, and the +10 % step then read -18 V/dec. A +10 % step from an adapted 20 pA rang down normally, so the small-signal loop (Q near 2 at 20 pA) was stable.

The cause is the expansive element. After the step vo rails, the element conducts nA, and its conductance shunts C2. The divider stops attenuating vo, the loop gain rises toward A' times its small-signal value, and the loop stays unstable as long as the swing keeps the element conducting. Replacing the element by a fixed resistor across C2 showed the threshold: 10 GOhm was stable, 3 GOhm oscillated, 1 GOhm diverged, so the loop at 20 pA tolerates only a few pA through the element. A longer element (L = 8 um), an element without its vf junction and twice the vo load all still oscillated.

The fix is one MIM unit (Clead, about 206 fF) from vf to pd, in the feedback block. It puts a zero at kappa (I + Id) / (UT Clead) into the loop, which tracks the light, so it damps the dim levels where Q is high and does little at 20 nA. The peaking at 20 pA fell from 2.0 to 1.2, and the decade step at 20 pA now settles within about 10 ms at every corner. The vo load went from 8 to 6 units to win back the bandwidth that the phase-lead capacitor took from pd. The planted fault ``tests/faults/lead_cap_to_ground.patch`` moves Clead's bottom plate to vss and must fail the function row.

The function gain read 20 % low above 1 nA
-------------------------------------------

The function bench first read out 8 ms after the +10 % edge and gave 0.79 V/dec at 2 nA. After a decade step and 50 ms of adaptation, vo still sits about 0.35 V above vf, where the element's current is exponential in the offset and its local time constant is about the time already spent, near 50 ms. 8 ms then loses about 16 % of the step. A read 2 ms after the edge fixed that but fell on the overshoot at 20 pA, where the step peaks 2.5 ms after the edge, and gave 1.24 V/dec against 1.06 settled. The bench now reads once the loop has settled at each level: 6 ms after the edge at 20 pA, 3 ms at 200 pA and 2 ms at 2 nA and 20 nA.

The bandwidth fell at 70 C
--------------------------

With eight load units the bandwidth at 100 pA was 514 Hz at ss_hot against 685 Hz at ss_cold. When hot, the dark current (180 pA) overdamps the loop and the response is limited by the amplifier pole, kappa gm / (A' Co), and gm = kappa Ib / UT falls with temperature. The phase-lead capacitor damps the cold corners, so the load could come down to six units. ss_hot is now the lowest corner at 575 Hz and ff_cold has the most overshoot (18.4 % on the -20 % step).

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

The vf top plates are joined on met5 across the rows beside C2. Magic refuses a via4 on a top plate over the plate's own via3 contacts ("Can't overlap those layers"), although the KLayout deck allows it. The met5 bars land on met4 tabs and bridges outside the capacitor area instead.

vo coupled into vf at the field's corners
-----------------------------------------

The first field put a Cload plate 2 um from a C1 plate at each corner of the active array, which added 0.35 fF of vo to vf at each place, all of it across C2 in effect. A met4 line on vss now runs between the two plates. The field's vo to vf coupling outside C2 is 0.72 fF, and the whole core's about 1.8 fF, under the 2 fF (1 % of C2) that the layout allows. Most of what the transistor side adds is the element's own gate contacts over its vo well.

The bandwidth margin shrank on the extracted core
-------------------------------------------------

On the schematic with estimated wire loads the bandwidth at 100 pA was 575 Hz at ss_hot. On the extracted core it is 528 Hz, 5.5 % above the 500 Hz limit, and the tt mismatch samples reach down to 525 Hz. The drawn core has 126 fF from vo to vss and 163 fF from vf to vss, where the schematic estimated 10 fF and 5 fF. About 9.5 fF of that comes from every MIM unit: Magic's extraction counts met4 over the unit's met3 bottom plate (84 aF/um2 and its fringe), although the capm plate lies between them on the same net as the met4. That is 57 fF on vo and 133 fF on vf, and 9.5 fF more across C2 and across Clead. We keep the extraction as signoff makes it, which errs on the slow side, and leave the circuit as it is, because raising the amplifier bias to win the margin back would move the overshoot at ff_cold (16.7 % on the -20 % step) toward its 25 % limit.

The model bench read the feedback transistor's noise eight decades low
-----------------------------------------------------------------------

The first noise fixture fed pd its operating current from vdd instead of drawing it to ground. With two sources pushing current into pd and nothing pulling it down, pd rose until the feedback transistor was off, and the short-circuit noise current at pd came out near 1e-36 A2/Hz and rising with frequency, the signature of a capacitor and not of a channel. The fixture now sinks the current from pd as the photodiode does, and reads about 7.5e-29 A2/Hz at tt and 100 pA above the flicker corner, 2.3 times 2q(I + Id). The extraction's tests build a circuit that is exactly the model and check that every parameter comes back with its sign.

vo is not one element near 10 kHz
---------------------------------

The first fit of each admittance as g + j omega C used the plain least squares, and the vo node missed by 12 %. The follower gives vo a small negative input conductance at high frequency (its source sees 0.5 pF), which dragged the fitted g of 87 pS toward zero, although it is three orders below omega C there. The fit now weights each frequency by 1/|y|^2, so the conductance is taken where it shows, and every element is still held to 5 % over 10 Hz to 10 kHz.

The slope of an exponential from a quadratic
--------------------------------------------

gmf and gs first came from a quadratic over the whole DC sweep, ±5 mV around the operating point. The cubic term of an exponential with a 32 mV scale leans on the fitted slope by about 0.3 %. The fit now uses the seven points nearest the operating point (±1.5 mV), which leaves about 0.03 %.

Why the model's fault moves bandwidth and not the dim-light overshoot
----------------------------------------------------------------------

The model at 20 pA shows how little the damping there depends on the amplifier. Halving or doubling gm, or Co, or C1, moves Q at 20 pA by under 10 %, because the source conductance term and the phase-lead term of omega0/Q trade against each other. Only Clead and the photodiode node's capacitance move it much (Clead left out gives Q of 2 and 40 to 50 % overshoot, and Cp 1.5 times larger gives 24 %). A slip in the amplifier bias therefore shows first in the bandwidth at 100 pA, and the planted fault amplifier_bias_half is held to the model's bandwidth row.
