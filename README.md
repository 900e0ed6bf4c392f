# GOLAR

GOLAR is one channel of a light-change detector for SKY130, built from 1.8 V devices and specified from 1.62 to 1.98 V and 0 to 70 C. A continuous-time adaptive logarithmic photoreceptor turns the current of an on-die n-well photodiode into a voltage that moves about 1 V for each decade of light on short time scales, while an expansive adaptive element pulls the operating point back on long ones. A change detector behind it raises the output on when the light rises by about 20 % of the photodiode current and off when it falls by about as much, and holds that output until the adapt input is raised. The channel is a wake line for a microcontroller, which sleeps until on or off rises, reads which of the two it was, and raises adapt to re-arm the channel at the present light.

The receptor is the adaptive circuit of Delbruck's thesis (Investigations of Analog VLSI Visual Transduction and Motion Processing, chapter 2): a feedback transistor from the photodiode node, a cascoded inverting amplifier, and a MIM capacitive divider with the expansive element across its upper capacitor, which sets the gain. The detector needs no memory of its own. It compares the output with a copy of the receptor's adapted level, so the receptor's adaptation is what it remembers, and two comparators and two latches turn the difference into events.

The channel is hand-written SPICE for ngspice. The receptor core, the comparators and the latches are each drawn in Magic from the kit's device generators, with a LEF abstract of each. Every channel bench simulates all three as extracted at five corners. The adapt bench, the model bench and the core's own gain bench take the core alone, and the comparators and the latches each have a bench of their own. A slow mode, selected by the input slow, lowers the receptor's bandwidth to about 10 Hz so that the channel tolerates the flicker of mains lighting. A Python model of the receptor loop takes its parameters from open-loop runs of the same extracted core and agrees with it within 0.3 % on bandwidth and 0.2 % on gain from 20 pA to 20 nA. The datasheet is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
               vdd                             vdd
                |                               |
        [feedback nfet]<--- vf ---+      [amplifier: nfet in, nfet cascode, pfet load]
                |        |        |             |
 bench --- pd --+--------|--------|--- pd_amp -> in          out --- vo ---+---> [follower] ---------> out
 photodiode     |        |        |                                        |         (0.5 pF)
 (1 pF, light,  |      Clead      +---- C1 (12 units) ---- vss             |
  dark, shot)   |  (2 x 8.66 um)  +---- C2 (1 unit) -----------------------+
                +--------+        +---- expansive pair (floating n-well) --+---- Cload (6 units) ---- vss
                                  +---- adapt switch (same well) ----------+   (closed while adapt is high
                                                                                and for ~3 ms after power-up)
                                  +---------------------------------------------> [reference follower] --> ref
 bench iref --> [bias: nfet mirror] --> amplifier bias, cascode gate, ibias (both follower sinks, comparator bias)
 slow -------> [slow leg: nine more reference units, weak amplifier leg] (slow high: every mirror at a tenth,
                                                                          amplifier at tens of pA)

                     golar_comparators                                golar_latches
 out, ref --+--> [ON:  trips at out - ref = n VT ln 9 ] -- set_on ---> [on latch ] --> [2 inverters] --> on (1 pF)
            |                                                             ^    |
            |                                                             |    |  each latch blanks the
            |                                                             |    v  other through its qb node
            +--> [OFF: trips at ref - out = n VT ln 15] -- set_off --> [off latch] --> [2 inverters] --> off (1 pF)
 ibias ---> [comparator bias, 2/5 of iref]                                  ^
 adapt ---------------------------------------------------------------------+  clears both, set gates closed
   (also closes the core's adapt switch)                                         through adapt_b
```

The loop is cut at the core's boundary. pd carries the feedback source and Clead, and pd_amp is the amplifier gate alone. Every bench joins the two at the photodiode, except the stability bench, which puts Tian's probe between them.

Every receptor bench instantiates golar_channel with adapt held low and 1 pF on on and off, so each receptor row is judged with the detector attached and the supply row counts the whole channel. Three benches keep the core alone: the adapt bench, the model bench and the drawn core's own gain bench (benches/gain_core.sp, run by signoff/golar_core.toml). The comparators' trip bench and the latches' sequence bench take their own block alone, in signoff/golar_comparators.toml and signoff/golar_latches.toml.

## Change detector

ref is vf through a follower equal to the output follower, so out - ref is the change of light on the short time scale and returns to zero as the receptor adapts. There is no differencer and no reset switch on the analog side. While adapt is high, the core's adapt switch shorts vo to vf, and the receptor takes the present light as adapted.

Two comparators watch out - ref. Each has a pfet_01v8 input pair of 21.6/0.9 units with its n-well tied to its own tail, a tail of three 1 nA pfet units (1/4), an nfet mirror load with a 3:1 ratio (3.5/7 units), a gain stage referenced to vss (an nfet 2/2 with a 1 nA pfet load) and an inverter (0.42/0.5) to full logic levels. We need the gain stage because the high level of a pfet pair's output only reaches its tail, 0.8 to 1.1 V, which is about an inverter's trip point at 1.98 V. The ON pair has three input units on out and one on ref, and the OFF pair five on ref and one on out. With the 3:1 mirror the effective ratios are 9 and 15, so ON trips at out - ref = n VT ln 9 and OFF at ref - out = n VT ln 15, with n about 1.4 for this pair. At tt that is about +78 mV and -96 mV. The receptor's gain is proportional to VT as well, so the threshold in contrast holds over temperature without trim. The bias is an nfet 2/4 on ibias, which takes 2/5 of the 5 nA bench current, into a pfet diode of two 1/4 units. A 2/2 pfet gate capacitor from each gain-stage output to vdd keeps set_on and set_off low while the supply ramps up, so the two latches never race each other at power-up.

Each comparator sets a latch, and the first event wins. For on, the set gate is on_qb = not(on_q or (set_on and off_qb and adapt_b)), the reset is a NOR, on_q = nor(adapt, on_qb), and the pin is driven from on_q through two inverters. off is built the same way. Blanking is taken from the other latch's qb node, not from its loaded pin, so once on is set, off cannot be set until adapt has cleared both. adapt_b comes from one inverter with a low trip point (about 0.6 V), below the 0.7 to 0.9 V at which the reset NORs let go. As adapt rises, both set gates close before either reset releases the blanking (design notes, A glitch on on at adapt's rising edge). The logic pfets are 0.84/0.25 to keep leakage down. The latches are skewed toward the clear state at power-up: the loop nfet is doubled, the loop pfet is a quarter as strong, and 4/4 MOS gate capacitors hold q to vss and lift qb with vdd. The two latches have 38 MOS devices and leak a few pA at tt.

## Using on, off and adapt

on and off are active high, swing rail to rail and stay high until adapt is raised. A microcontroller uses them as follows:

1. After power-up, wait until the receptor has started (30 ms in the benches) and raise adapt once for 5 ms. After a supply ramp of 100 us the core holds its own adapt switch closed for the next 2.45 to 3.15 ms, so the receptor is adapted by then, but the latches can come up in either state and this pulse clears them. A slow ramp (10 ms) ends that pulse before the supply is up, and the receptor is then adapted only by this adapt pulse.
2. Sleep with a wake on the rising edge of on or off.
3. After waking, read on and off. on means the light rose and off means it fell. The other output stays low, because the first event blanks it.
4. Raise adapt again. This clears both latches, holds them clear while adapt is high, and re-arms the channel at the present light.

A change of about 20 % of the photodiode current (light plus dark current) in either direction fires. The threshold rows hold at 1 nA and 20 nA. When hot, the dark current (about 180 pA at 70 C) dilutes the change of a dim light, so below 1 nA a larger step is needed, and at 20 pA a fall of light does not raise off.

A change slower than the receptor's memory does not fire. The memory bench reads how much of a ±40 % step at 1 nA is left 50 ms after it, and it is at least 70 % at every corner in both directions (README results, memory rows). The element that forgets a change sits in a floating n-well, so a darkening is held about as long as a brightening, also at 70 C. adapt also stores the receptor's state at the present die temperature. A change of temperature after adapt moves out - ref as a change of light does, so a warming or cooling of a few kelvin that is quicker than the receptor's memory raises on or off with no change of light.

### Electrical interface

on, off and adapt are logic at the channel's own supply, 1.62 to 1.98 V. A microcontroller on a 3.3 V supply needs a level shifter in each direction: its input may not read 1.62 V as high, and adapt drives thin-oxide 1.8 V gates that must not see more than the channel's supply.

| Pin | Level | Notes |
|---|---|---|
| on, off | vss to vdd | driven from the latch through two inverters, the last one nfet 0.42/0.15 and pfet 0.84/0.25. Every bench loads each pin with 1 pF, and a larger load slows the edges in proportion. Nothing above 1 pF is simulated. |
| adapt, low | below 0.5 V | the core's adapt NOR trips at 0.55 to 0.62 V and the latches' adapt inverter at 0.59 to 0.66 V |
| adapt, high | above 1.0 V | a set latch is cleared once adapt passes 0.70 to 0.91 V, where the reset NOR lets go of it |

While adapt is high the channel is blind. The adapt switch holds vo on vf and both latches are held clear, so a change of light while adapt is high is lost in either mode, and the channel re-arms at whatever light there is when adapt falls.

The adapt levels come from `signoff sim datasheet/golar_datasheet.toml adapt_threshold --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` (benches/adapt_threshold.sp, the extracted core with the comparators and latches as schematics). The bench sets on with a +40 % step at 1 nA, then ramps adapt from 0 to vdd over 10 ms and back, and reads the level of adapt at which each gate's output crosses half the supply. A ramp is used instead of a DC sweep, so that the latch holds its state until adapt clears it. Both gates trip at the same level on the way up and the way down. The lowest trip points are at ss_hot and the highest at ff_cold, and the clearing level is highest at ff_hot:

| Corner | Core's adapt NOR | Latches' adapt inverter | on cleared |
|---|---|---|---|
| tt | 0.59 V | 0.63 V | 0.80 V |
| ss_cold | 0.57 V | 0.60 V | 0.70 V |
| ss_hot | 0.55 V | 0.59 V | 0.74 V |
| ff_cold | 0.62 V | 0.66 V | 0.86 V |
| ff_hot | 0.60 V | 0.64 V | 0.91 V |

### Default and slow mode

slow selects between two modes. Change it only while adapt is high.

| | Default mode (slow low) | Slow mode (slow high) |
|---|---|---|
| Receptor bandwidth | about 1 kHz at 100 pA | 3 to 30 Hz at every light level (slow_bandwidth row) |
| Adapt pulse | 5 ms | 40 ms, and 40 ms after slow rises |
| 100 Hz flicker that raises nothing, every corner | 5 % (flicker_default row) | 30 % (flicker_slow row) |
| Step that fires, every corner | 10 to 35 % (threshold rows) | 10 to 35 % (threshold_slow rows) |
| Time to an event after a ±40 % step | well under 3 ms (latency row) | within 60 ms (events_slow row) |

Use the default mode under daylight or steady light, where its sub-ms latency is worth having. Under mains lighting the light flickers at twice the mains frequency. About 10 % of flicker is usual under incandescent lamps, 30 % under fluorescent lamps on magnetic ballasts, and up to 100 % under cheap LED lamps. adapt stores the light of the instant it falls, so in the default mode a flicker near 10 % can raise an output when adapt falls at a trough or a peak. In slow mode the receptor itself averages the light, and out and ref both come from the slowed loop. `make characterise` records each mode's largest flicker that raises nothing, the slowest ramp that still fires and the shortest adapt pulse that re-arms, at every corner, into doc/characterisation.md. On the drawn channel (all three blocks extracted) the largest flicker that raises nothing is 8.6 % in the default mode (tt, ss_hot and ff_hot) and 40.2 % in slow mode (ff_cold, 63 to 95 % at the other corners), the worst of the two release phases and light levels. A ±40 % ramp fires up to 3 s long at tt and when cold, and up to 191 ms (default) and 140 ms (slow) long at ff_hot, where the element forgets fastest. The shortest adapt pulse that re-arms is 81 to 105 us in the default mode and 3.9 to 6.5 ms in slow mode, so the 5 ms and 40 ms of the benches leave margin in both.

In slow mode every mirror of the core runs at a tenth of its current and the amplifier at tens of pA, so the loop settles in tens of ms. adapt must then stay high for 40 ms, both for a re-arm and after slow rises, and 10 ms after slow falls.

## Blocks

| Cell | File | Ports | Contents |
|---|---|---|---|
| golar_feedback | spice/golar_feedback.spice | vdd pd vf vss | nfet_01v8 8/1 from vdd to pd, and Clead from vf to pd (two 8.66 um MIM units, the phase-lead capacitor) |
| golar_amplifier | spice/golar_amplifier.spice | vdd in out vcas ibias vss | nfet_01v8 input 10/2, nfet cascode 2/1, pfet_01v8 load mirror 2/8, at 8 nA |
| golar_divider | spice/golar_divider.spice | vo vf vss adapt_b well | C2 of one cap_mim_m3_1 10 x 10 um unit, C1 of 12 units, the expansive pair (pfet_01v8 0.42/4 from vo to vf with its gate on vf, and one from vf to vo with its gate on vo) and the adapt switch, pfet_01v8 0.42/0.15, all three in one n-well (well) that is tied to nothing |
| golar_bias | spice/golar_bias.spice | vdd iref ibamp vcas ibfol vss slow | nfet mirror on the 5 nA bench current, 8 nA for the amplifier, cascode gate from a source follower on a diode stack; in slow mode nine more reference units divide every mirror by ten and a weak leg (0.84/8) replaces the amplifier's |
| golar_follower | spice/golar_follower.spice | vdd vo out ibfol vss | nfet_01v8_lvt 20/2 source follower and its 5 nA sink |
| golar_core | spice/golar_core.spice, layout/golar_core.tcl | vdd vss iref pd pd_amp out ref ibias adapt slow | the five blocks, a second golar_follower from vf to ref, the adapt NOR with its power-up pulse and six MIM units of load on vo; vf, vo and well are labelled in the layout for probes |
| golar_comparators | spice/golar_comparators.spice | vdd vss out ref ibias set_on set_off | the ON and OFF comparators on out - ref and their bias |
| golar_latches | spice/golar_latches.spice | vdd vss set_on set_off adapt on off | the on and off latches with blanking, their reset by adapt, the pin buffers, the adapt_b inverter and the power-up skew capacitors |
| golar_channel | spice/golar_channel.spice | vdd vss iref pd pd_amp adapt slow out on off | golar_core, golar_comparators and golar_latches, joined, and the element well's junction to the substrate |

golar_core, golar_comparators and golar_latches are drawn, and the channel benches simulate each as extracted by Magic. The comparators' units are 3.2 times the area of the first 12/0.5 pair and their mirror units three times the first 2/4, because the kit draws each device's mismatch from its area alone and the threshold sigma goal is 0.75 % of contrast. golar_channel only joins the three cells and is not listed in signoff, which supplies each cell's netlist to the benches that include it.

ibias is the gate line of the mirror, which sets both follower sinks and the comparator bias. The photodiode is a bench model (benches/photodiode.spice) and is never part of the channel: an ideal 1 pF, the light current through an ideal junction so that .noise sees its 2qI shot noise, and the dark current of the kit's n-well photodiode law for 110 x 110 um (0.7 pA at 27 C, 180 pA at 70 C) with its own shot noise.

| Port | Use |
|---|---|
| vdd, vss | supply, 1.62 to 1.98 V; on the core, straps on met4 along the north and south edges |
| iref | bench bias current, 5 nA into the mirror |
| pd, pd_amp | the photodiode's cathode, joined to both outside the channel |
| out | the receptor's output, about 1 V per decade of light on short time scales |
| on | logic output, active high, set by a rise of light of about 20 % and held until adapt |
| off | logic output, active high, set by a fall of light of about 20 % and held until adapt |
| adapt | logic input, active high: vo is shorted to vf, and both latches are cleared and held clear |
| slow | logic input, active high: slow mode, the receptor's bandwidth falls to about 10 Hz (change it only while adapt is high) |

ref and ibias are ports of golar_core and nets inside the channel. ref is vf through the reference follower, and ibias is the mirror's gate line.

## Layout

![golar_core as drawn, 138.8 x 98.8 um](doc/golar_core_layout.png)

The core is 138.8 x 98.8 um inside its prBoundary, the comparators 67 x 84 um and the latches 65.0 x 25.2 um. The pictures are generated by `make plot-layout` (layout/plot.py) from the GDS that `make layout` draws, with the pins at the edge and a 20 um scale bar.

The photodiode is meant to sit north of the core, where pd and pd_amp leave side by side at the north-west corner of the MIM field. out and ref leave together at the south-west corner, away from the bias pins, and iref, ibias, adapt and slow leave on the west edge beside the mirror and the adapt gate. vdd and vss are straps on met4 along the north and south edges.

A vss plane on met5 covers the whole core, because the photodiode is the only part of the die meant to see light. Light on the element's vf junction would add to the current that sets the adaptation. Nothing else is on met5, and vf stays on met4 and below, under the plane. The plane adds about 135 fF to vf and 63 fF to vo, which C1 of 12 units allows for. layout/shield.py (KLayout's Python module) reports any device, well or MIM area that the plane leaves uncovered, any met5 off the vss plane, and any port whose pin does not reach the boundary, and the drawn block's configuration holds all three to zero.

The MIM field on the east is a 7 x 7 array. The inner 5 x 5 are active, with C2 at the centre, C1 in six point-symmetric pairs and Cload in three (the corners and the middles of the north and south edges), so that the centroids of C1 and Cload fall on C2's. The two Clead units (8.66 um, each centred in its slot) sit west and east of C2. A full ring of dummies surrounds the active units, and every dummy has both plates on vss. vf joins the top plates by one met4 bar in the row gap north of C2, and vo runs round the outside of the field on met3, so no vf wire crosses vo. The bottom plates of C1 and Cload are on vss, C2's on vo and Clead's on pd.

```
D D D D D D D      2  C2          (vf over vo)
D L 1 L 1 L D      1  C1          (vf over vss)
D 1 1 D 1 1 D      L  Cload       (vo over vss)
D 1 P 2 P 1 D      P  Clead       (vf over pd)
D 1 1 D 1 1 D      D  dummy       (vss over vss)
D L 1 L 1 L D
D D D D D D D      north row first
```

The transistors sit west of the field. The mirror row holds the bias reference, the amplifier bias, the cascode sink and the two follower sinks side by side with one orientation. The row above holds the amplifier input and cascode, the cascode follower, the stack and the slow leg's amplifier device, and the pfet load pair sits above it with the two bias switches and slow's inverter to its east. The output and reference followers are one row above the load pair, drawn as one interdigitated pair with a shorted dummy at each end (dummy, out, ref, ref, out, dummy, each follower two 10/2 fingers), because their offset adds to every threshold. The nine reference units that slow switches in form a 3 x 3 block with one orientation east of the power-up capacitor. They are not beside the reference, for lack of room in the mirror row, so a gradient along the die would act on the 1:10 division, which the kit's mismatch model does not see. The feedback transistor sits on the field's vf line, and the two expansive elements and the adapt switch sit above it in an n-well of their own, which carries a tap with a metal pad joined to nothing (the net well). The adapt NOR, the power-up capacitor and its sink are in the north-west corner. Every ptap is on vss, and nothing is drawn outside the prBoundary.

Extraction is capacitance only. The drawn core puts these loads on the loop nodes (`signoff extract signoff/golar_core.toml`):

| Net | Total wiring | To vss |
|---|---|---|
| pd | 49.0 fF | 26.1 fF |
| pd_amp | 23.9 fF | 17.6 fF |
| vf | 321 fF | 283 fF |
| vo | 212 fF | 186 fF |
| out | 24.8 fF | 10.2 fF |
| ref | 25.9 fF | 8.9 fF |

Magic counts about 9.5 fF between the plates of every 10 um MIM unit (met4 over the unit's own met3 bottom plate, with the capm plate between them; see doc/design_notes.rst). Of the 11.2 fF from vo to vf, 1.7 fF lies outside C2, under the 2 fF that the layout rules allow.

## Results

The table below is generated by `make results` (datasheet/rows.py) from the spec table and report that `signoff run` leaves in build/signoff/, so it shows what the last run judged. Each row runs at the five corners tt, ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 70 C), ff_cold (1.98 V, 0 C) and ff_hot (1.98 V, 70 C) unless its text says typical, and the mismatch rows run 30 fixed-seed samples. Worst is signoff's own worst figure, the one nearest its limit, and Where is its corner or sample. Margin is that figure's distance inside the limit in the limit's unit (points for a row in percent). Range is the least and greatest figure over the corners or samples. Source says where the figure comes from: the extracted core (with golar_comparators and golar_latches as schematics on the channel benches), the drawn geometry or the model. The goals are design targets with margin over the rows, and signoff's goals check judges them.

<!-- results: generated by make results (datasheet/rows.py) from signoff run; do not edit -->
| Row | Limit | Worst | Where | Margin | Range | Source | Status |
|---|---|---|---|---|---|---|---|
| Whole channel adapts and responds from 20 pA to 20 nA, per decade of diode current, typical | 0.5 to 1.5 V/dec | 0.800 V/dec | tt | 0.300 V/dec | 0.800 to 1.05 | extracted layout | met |
| Whole channel adapts and responds from 20 pA to 20 nA, per decade of diode current | 0.5 to 1.5 V/dec | 0.725 V/dec | ss_cold | 0.225 V/dec | 0.725 to 1.15 | extracted layout | met |
| Transient gain at 1 nA per decade of light, extracted layout | 0.5 to 1.5 V/dec | 1.06 V/dec | tt | 0.444 V/dec | 0.954 to 1.06 | extracted layout | met |
| Transient gain at 1 nA per decade of light, mismatch | 0.5 to 1.5 V/dec | 1.06 V/dec | tt sample 7 | 0.443 V/dec | 1.05 to 1.06 | extracted layout | met |
| Small-signal -3 dB bandwidth at 100 pA, extracted layout | 500 Hz or more | 805 Hz | tt | 305 Hz | 805 to 1166 | extracted layout | met |
| Overshoot on a +20 % step at 100 pA | 25 % or less | 15.0 % | ff_cold | 9.95 points | 6.21 to 15.0 | extracted layout | met |
| Overshoot on a +20 % step at 20 nA | 25 % or less | 0.161 % | ff_hot | 24.8 points | 0 to 0.161 | extracted layout | met |
| RMS contrast noise, 1 Hz to 10 kHz, at 100 pA | 1 % or less | 0.755 % | ff_hot | 0.245 points | 0.363 to 0.755 | extracted layout | met |
| Adapted output distance from either rail, 20 pA to 20 nA | 200 mV or more | 287 mV | ff_hot | 86.6 mV | 287 to 1535 | extracted layout | met |
| Supply current with the bench bias, typical | 1000 nA or less | 60.2 nA | tt | 940 nA | 60.2 | extracted layout | met |
| Receptor loop phase margin at 20 pA, 100 pA, 1 nA and 20 nA | 15 deg or more | 54.2 deg | ff_cold | 39.2 deg | 54.2 to 89.8 | extracted layout | met |
| Time from a supply ramp until the channel is in its operating window, at 20 pA and 20 nA | 50 ms or less | 0.790 ms | ss_cold | 49.2 ms | 0.488 to 0.790 | extracted layout | met |
| Model bandwidth at 100 pA against the extracted transistors | -20 to 20 % | 0.242 % | ss_hot | 19.8 points | 0.0500 to 0.242 | model against extracted layout | met |
| Overshoot on a -20 % step at 100 pA | 25 % or less | 16.2 % | ff_cold | 8.84 points | 7.47 to 16.2 | extracted layout | met |
| Overshoot on a -20 % step at 20 nA | 25 % or less | 0 % | tt | 25.0 points | 0 | extracted layout | met |
| Small-signal -3 dB bandwidth at 100 pA, mismatch | 500 Hz or more | 770 Hz | tt sample 21 | 270 Hz | 770 to 852 | extracted layout | met |
| Small-signal -3 dB bandwidth at 100 pA, mismatch at ss_hot | 500 Hz or more | 902 Hz | ss_hot sample 23 | 402 Hz | 902 to 1023 | extracted layout | met |
| Small-signal -3 dB bandwidth at 100 pA, mismatch at ss_cold | 500 Hz or more | 768 Hz | ss_cold sample 21 | 268 Hz | 768 to 856 | extracted layout | met |
| Overshoot on a -20 % step at 100 pA, mismatch at ff_cold | 25 % or less | 16.2 % | ff_cold sample 22 | 8.77 points | 15.9 to 16.2 | extracted layout | met |
| Overshoot on a +20 % step at 100 pA, mismatch | 25 % or less | 13.4 % | tt sample 10 | 11.6 points | 12.9 to 13.4 | extracted layout | met |
| Overshoot on a -20 % step at 100 pA, mismatch | 25 % or less | 14.2 % | tt sample 6 | 10.8 points | 14.0 to 14.2 | extracted layout | met |
| Model bandwidth at 100 pA | 500 Hz or more | 807 Hz | tt | 307 Hz | 807 to 1179 | model, from the extracted layout | met |
| Model overshoot on a +20 % step at 20 pA | 25 % or less | 12.2 % | ff_hot | 12.8 points | 4.93 to 12.2 | model, from the extracted layout | met |
| Model overshoot on a -20 % step at 20 pA | 25 % or less | 12.6 % | ff_hot | 12.4 points | 2.36 to 12.6 | model, from the extracted layout | met |
| out - ref 1 ms after a 5 ms adapt pulse, from power-up, at 20 pA and 20 nA | 5 mV or less | 2.41 mV | ff_hot | 2.59 mV | 0.546 to 2.41 | extracted layout | met |
| Power-up pulse: adapt_b rises after a 100 us supply ramp, at 20 pA and 20 nA | 1 to 20 ms | 2.45 ms | ff_cold | 1.45 ms | 2.45 to 3.15 | extracted layout | met |
| -40 % light step at 1 nA, share of the transient left after 50 ms | 70 % or more | 77.2 % | ff_hot | 7.23 points | 77.2 to 99.9 | extracted layout | met (stretch) |
| +40 % light step at 1 nA, share of the transient left after 50 ms | 70 % or more | 83.0 % | ff_hot | 13.0 points | 83.0 to 99.9 | extracted layout | met (stretch) |
| +-40 % pulses raise the right output until adapt, +-5 % raise nothing, at 1 nA and 20 nA, typical | 0 or less | 0 | tt | 0 | 0 | extracted layout | met |
| +-40 % pulses raise the right output until adapt, +-5 % raise nothing, at 1 nA and 20 nA | 0 or less | 0 | tt | 0 | 0 | extracted layout | met |
| Smallest light step that raises on, at 1 nA and 20 nA | 10 to 35 % | 19.0 % | ff_hot | 8.98 points | 19.0 to 23.5 | extracted layout | met |
| Smallest light step down that raises off, in magnitude, at 1 nA and 20 nA | 10 to 35 % | 18.9 % | ff_hot | 8.89 points | 18.9 to 23.3 | extracted layout | met |
| Smallest light step that raises on, at 1 nA and 20 nA, mismatch | 10 to 35 % | 18.0 % | tt sample 7 | 8.01 points | 18.0 to 21.3 | extracted layout | met |
| Smallest light step down that raises off, in magnitude, at 1 nA and 20 nA, mismatch | 10 to 35 % | 18.3 % | tt sample 6 | 8.27 points | 18.3 to 20.6 | extracted layout | met |
| Threshold of on at 1 nA, sigma over mismatch at typical | 1.5 % or less | 0.579 % | tt, sigma of 30 samples | 0.921 points | 0.579 | extracted layout | met |
| Threshold of on at 20 nA, sigma over mismatch at typical | 1.5 % or less | 0.543 % | tt, sigma of 30 samples | 0.957 points | 0.543 | extracted layout | met |
| Threshold of off at 1 nA, sigma over mismatch at typical | 1.5 % or less | 0.349 % | tt, sigma of 30 samples | 1.15 points | 0.349 | extracted layout | met |
| Threshold of off at 20 nA, sigma over mismatch at typical | 1.5 % or less | 0.333 % | tt, sigma of 30 samples | 1.17 points | 0.333 | extracted layout | met |
| A +-40 % change of light over 5 ms at 1 nA raises the right output | 0 or less | 0 | tt | 0 | 0 | extracted layout | met |
| Latency from a +100 % light step at 100 pA to on | 3 ms or less | 0.386 ms | ss_hot | 2.61 ms | 0.226 to 0.386 | extracted layout | met |
| A +-50 mV supply step with 10 us edges, at 1 nA and 20 pA, raises neither output | 0 or less | 0 | tt | 0 | 0 | extracted layout | met |
| After a 100 us supply ramp and adapt held 5 ms from 30 ms, on and off low from 40 to 100 ms, at 20 pA and 20 nA | 0 or less | 0 | tt | 0 | 0 | extracted layout | met |
| Adapt held 5 ms clears on after a +40 % step at 1 nA, and neither output rises in the 100 ms after | 0 or less | 0 | tt | 0 | 0 | extracted layout | met |
| Small-signal -3 dB bandwidth in slow mode at 100 pA and 20 nA | 3 to 30 Hz | 4.86 Hz | ss_hot | 1.86 Hz | 4.86 to 11.3 | extracted layout | met |
| In slow mode, +-40 % and decade steps raise the right output within 60 ms until adapt, +-5 % raise nothing, at 1 nA and 20 nA | 0 or less | 0 | tt | 0 | 0 | extracted layout | met |
| Smallest light step that raises on in slow mode, at 1 nA and 20 nA | 10 to 35 % | 29.0 % | ss_hot | 6.01 points | 18.1 to 29.0 | extracted layout | met |
| Smallest light step down that raises off in slow mode, in magnitude, at 1 nA and 20 nA | 10 to 35 % | 32.2 % | ss_hot | 2.84 points | 18.0 to 32.2 | extracted layout | met |
| slow raised and lowered while adapt is high at 1 nA, and neither output rises in the 100 ms after adapt falls | 0 or less | 0 | tt | 0 | 0 | extracted layout | met |
| 100 Hz flicker of 5 % raises neither output for 300 ms after adapt falls at a trough or a peak, at 100 pA and 20 nA | 0 or less | 0 | tt | 0 | 0 | extracted layout | met |
| 100 Hz flicker of 10 % raises neither output for 300 ms after adapt falls at a trough or a peak, at 100 pA and 20 nA | 0 or less | 2.00 | ff_cold | -2.00 | 0 to 2.00 | extracted layout | missed (stretch) |
| Slow mode, 100 Hz flicker of 30 % raises neither output for 300 ms after adapt falls at a trough or a peak, at 100 pA and 20 nA | 0 or less | 0 | tt | 0 | 0 | extracted layout | met |
| Slow mode, 100 Hz flicker of 60 % raises neither output for 300 ms after adapt falls at a trough or a peak, at 100 pA and 20 nA | 0 or less | 1.00 | ff_cold | -1.00 | 0 to 1.00 | extracted layout | missed (stretch) |

From `signoff run signoff/golar.toml`.

Goals of `signoff run signoff/golar.toml` (31 of 33 met):

| Goal on the row | Target | Figure | Margin | Status |
|---|---|---|---|---|
| Small-signal -3 dB bandwidth at 100 pA, extracted layout | 750 Hz or more | 805 Hz | 54.9 Hz | pass |
| Small-signal -3 dB bandwidth at 100 pA, mismatch | 600 Hz or more | 770 Hz | 170 Hz | pass |
| Small-signal -3 dB bandwidth at 100 pA, mismatch at ss_hot | 600 Hz or more | 902 Hz | 302 Hz | pass |
| Small-signal -3 dB bandwidth at 100 pA, mismatch at ss_cold | 600 Hz or more | 768 Hz | 168 Hz | pass |
| Overshoot on a +20 % step at 100 pA | 20 % or less | 15.0 % | 4.95 points | pass |
| Overshoot on a -20 % step at 100 pA | 20 % or less | 16.2 % | 3.84 points | pass |
| Overshoot on a +20 % step at 20 nA | 20 % or less | 0.161 % | 19.8 points | pass |
| Overshoot on a -20 % step at 20 nA | 20 % or less | 0 % | 20.0 points | pass |
| Overshoot on a +20 % step at 100 pA, mismatch | 20 % or less | 13.4 % | 6.60 points | pass |
| Overshoot on a -20 % step at 100 pA, mismatch | 20 % or less | 14.2 % | 5.76 points | pass |
| Overshoot on a -20 % step at 100 pA, mismatch at ff_cold | 20 % or less | 16.2 % | 3.77 points | pass |
| Model overshoot on a +20 % step at 20 pA | 20 % or less | 12.2 % | 7.75 points | pass |
| Model overshoot on a -20 % step at 20 pA | 20 % or less | 12.6 % | 7.38 points | pass |
| RMS contrast noise, 1 Hz to 10 kHz, at 100 pA | 0.9 % or less | 0.755 % | 0.145 points | pass |
| Adapted output distance from either rail, 20 pA to 20 nA | 250 mV or more | 287 mV | 36.6 mV | pass |
| Supply current with the bench bias, typical | 100 nA or less | 60.2 nA | 39.8 nA | pass |
| -40 % light step at 1 nA, share of the transient left after 50 ms | 70 % or more | 77.2 % | 7.23 points | pass |
| Smallest light step that raises on, at 1 nA and 20 nA | 14 % or more | 19.0 % | 4.98 points | pass |
| Smallest light step that raises on, at 1 nA and 20 nA | 28 % or less | 19.0 % | 9.02 points | pass |
| Smallest light step down that raises off, in magnitude, at 1 nA and 20 nA | 14 % or more | 18.9 % | 4.89 points | pass |
| Smallest light step down that raises off, in magnitude, at 1 nA and 20 nA | 28 % or less | 18.9 % | 9.11 points | pass |
| Smallest light step that raises on, at 1 nA and 20 nA, mismatch | 14 % or more | 18.0 % | 4.01 points | pass |
| Smallest light step that raises on, at 1 nA and 20 nA, mismatch | 28 % or less | 18.0 % | 9.99 points | pass |
| Smallest light step down that raises off, in magnitude, at 1 nA and 20 nA, mismatch | 14 % or more | 18.3 % | 4.27 points | pass |
| Smallest light step down that raises off, in magnitude, at 1 nA and 20 nA, mismatch | 28 % or less | 18.3 % | 9.73 points | pass |
| Threshold of on at 1 nA, sigma over mismatch at typical | 0.75 % or less | 0.579 % | 0.171 points | pass |
| Threshold of on at 20 nA, sigma over mismatch at typical | 0.75 % or less | 0.543 % | 0.207 points | pass |
| Threshold of off at 1 nA, sigma over mismatch at typical | 0.75 % or less | 0.349 % | 0.401 points | pass |
| Threshold of off at 20 nA, sigma over mismatch at typical | 0.75 % or less | 0.333 % | 0.417 points | pass |
| Smallest light step that raises on in slow mode, at 1 nA and 20 nA | 14 % or more | 29.0 % | 15.0 points | pass |
| Smallest light step that raises on in slow mode, at 1 nA and 20 nA | 28 % or less | 29.0 % | -0.994 points | fail |
| Smallest light step down that raises off in slow mode, in magnitude, at 1 nA and 20 nA | 14 % or more | 32.2 % | 18.2 points | pass |
| Smallest light step down that raises off in slow mode, in magnitude, at 1 nA and 20 nA | 28 % or less | 32.2 % | -4.16 points | fail |

| Row | Limit | Worst | Where | Margin | Range | Source | Status |
|---|---|---|---|---|---|---|---|
| Device and well area not covered by the vss plane on met5 | 0 um2 or less | 0 um2 | tt | 0 um2 | 0 | drawn layout, geometry | met |
| Area on met5 that is not the vss plane | 0 um2 or less | 0 um2 | tt | 0 um2 | 0 | drawn layout, geometry | met |
| Ports whose pin shape does not reach the prBoundary | 0 or less | 0 | tt | 0 | 0 | drawn layout, geometry | met |
| ON trip point, out - ref, with ref at 0.45 V | 44 to 123 mV | 72.5 mV | ss_cold | 28.5 mV | 72.5 to 86.7 | extracted layout | met |
| OFF trip point, ref - out, with ref at 0.45 V | 49 to 177 mV | 88.5 mV | ss_cold | 39.5 mV | 88.5 to 106 | extracted layout | met |
| ON trip point, out - ref, with ref at 0.45 V, mismatch | 44 to 123 mV | 74.5 mV | tt sample 22 | 30.5 mV | 74.5 to 80.2 | extracted layout | met |
| OFF trip point, ref - out, with ref at 0.45 V, mismatch | 49 to 177 mV | 91.8 mV | tt sample 21 | 42.8 mV | 91.8 to 98.5 | extracted layout | met |

From `signoff run signoff/golar_comparators.toml`.

| Row | Limit | Worst | Where | Margin | Range | Source | Status |
|---|---|---|---|---|---|---|---|
| Transient gain at 1 nA per decade of light, extracted core | 0.5 to 1.5 V/dec | 1.05 V/dec | tt | 0.449 V/dec | 0.950 to 1.05 | extracted layout | met |
| Device, well and MIM area not covered by the vss plane on met5 | 0 um2 or less | 0 um2 | tt | 0 um2 | 0 | drawn layout, geometry | met |
| Area on met5 that is not the vss plane | 0 um2 or less | 0 um2 | tt | 0 um2 | 0 | drawn layout, geometry | met |
| Ports whose pin shape does not reach the prBoundary | 0 or less | 0 | tt | 0 | 0 | drawn layout, geometry | met |

From `signoff run signoff/golar_core.toml`.

| Row | Limit | Worst | Where | Margin | Range | Source | Status |
|---|---|---|---|---|---|---|---|
| Set, blank and clear sequence of both latches from the set inputs and adapt, 1 pF on on and off | 0 or less | 0 | tt | 0 | 0 | extracted layout | met |
| Device and well area not covered by the vss plane on met5 | 0 um2 or less | 0 um2 | tt | 0 um2 | 0 | drawn layout, geometry | met |
| Area on met5 that is not the vss plane | 0 um2 or less | 0 um2 | tt | 0 um2 | 0 | drawn layout, geometry | met |
| Ports whose pin shape does not reach the prBoundary | 0 or less | 0 | tt | 0 | 0 | drawn layout, geometry | met |

From `signoff run signoff/golar_latches.toml`.
<!-- end of results -->

The -20 % overshoot rows, the mismatch rows on bandwidth and overshoot, and the model's bandwidth and 20 pA overshoot rows are the project's own. The specification's overshoot rows take the +20 % step, but Q rises as the light falls, so the falling step is the less damped one. Q at 100 pA also sits in a narrow window between the bandwidth and overshoot rows and is set by mirror ratios and capacitor units, so those rows run mismatch as well.

The detector's rows are the project's own too. Each logic bench writes on, off and vdd with a list of windows in which an output must sit within 10 % of a given rail into 1 pF, and measure/logic.py counts the windows that an output misses.

| Bench | What it does | Row |
|---|---|---|
| events | From the adapted state at 1 nA and 20 nA, 5 ms pulses of +5 %, -5 %, +40 % and -40 %, with adapt held 5 ms after each | events_tt and events, no wrong output |
| threshold | Bisects the step size to 0.1 % of contrast at 1 nA and 20 nA, from a 5 % step that must not fire and a 50 % step that must | threshold_on and threshold_off, 10 to 35 %, also over 30 mismatch samples at tt |
| ramp | ±40 % over 5 ms at 1 nA | ramp, no wrong output |
| latency | +100 % step at 100 pA, from the middle of the light edge to on at half the supply | latency, 3 ms or less |
| supply_step | ±50 mV on vdd with 10 us edges at 1 nA and 20 pA | supply_step, no output |
| detector_startup | 100 us supply ramp at 20 pA and 20 nA, adapt high from 30 to 35 ms | detector_startup, on and off low from 40 to 100 ms |
| rearm | +40 % step at 1 nA, adapt high from 15 to 20 ms | rearm, on cleared and neither output high for 100 ms after |

A threshold search that cannot start prints its bound (0, 5 or 50) instead of a threshold, so the row fails rather than losing one light level. The threshold goals of 14 to 28 % are judged by signoff on each row's worst figure, the one nearest the row's limits, so their upper bound does not see the greatest threshold. The greatest, 24.0 % at the corners, is in the table's Range column. Every channel bench sets `.option chgtol=1e-17`, because the latch nodes hold about 1 fC and the default step control ignores them (design notes, The supply bench drew 11.8 uA).

### Model

model/receptor.py writes the loop as Kirchhoff's current law at pd, vf and vo, with the phase-lead capacitor between vf and pd, the dark current at every level, the follower as one pole, and the noise of the light and dark currents, the feedback transistor and the amplifier. model/extract.py takes every parameter from open-loop runs of the extracted core at the corner and light level: two DC sweeps of the feedback transistor with pd held and vf forced, three .ac runs that drive one of pd, vf and vo with the other two held, and a .noise run with pd fed by a noiseless current. The model bench (`python3 -m model.bench`, a command bench of signoff/golar.toml) runs them at 100 pA and 20 pA with its own closed-loop .ac of the extracted core at 100 pA, without the detector. The model's bandwidth is 0.05 % to 0.24 % above the core's at the five corners (last full run). `make model-sweep` runs the model and the extracted core at ten levels from 20 pA to 20 nA at each corner, outside CI, into build/model/. On the present core, at all 50 levels, gain agrees within 0.17 %, bandwidth within 0.29 %, overshoot within 0.3 points and contrast noise within 0.5 %. The model once read the gain 4 % low at every level, because it took C2 from the wrong direction of a coupling that is not reciprocal, and it now carries each device's transcapacitance (design notes, The model read the gain low). The datasheet's Model section gives the equations, the parameters and what the model leaves out.

### Crossings

Each bench is also run once, outside CI, at ten crossings of process, supply, temperature and capacitor corner that the five corners leave out (slow at 1.98 V, fast at 1.62 V, fast transistors with capacitors high and slow with capacitors low at both temperatures, and sf and fs at typical conditions). `make crossings` runs them on the channel with the extracted core and the schematic detector, writes the full table to doc/crossings.md and the summary below, and compares every figure with the worst of the five CI corners in signoff's own table, so `make signoff` must have run first. A figure nearer its limit than any CI corner is listed here.

<!-- crossings: generated by make crossings (crossings/run.py); do not edit -->
Every bench of crossings/golar_crossings.toml at each of its crossing corners on golar_core, extracted by Magic; golar_comparators as schematic; golar_latches as schematic, judged by `signoff sim`: 180 runs, 0 missed rows, 0 failed runs.

Figures nearer their limit than the worst of the CI corners (signoff's table, build/signoff/golar/spec/table.md):

| Row | Crossing | Figure | Margin | Worst at the CI corners | Where | Margin there |
|---|---|---|---|---|---|---|
| bandwidth | sf | 818.8 Hz | 318.8 Hz | 825.5 Hz | ss_cold | 325.5 Hz |
| overshoot_100p | ss_cold_cap_low | 15.40 % | 9.604 points | 15.38 % | ff_cold | 9.618 points |
| range | ff_hot_low_vdd | 275.1 mV | 75.10 mV | 278.0 mV | ff_hot | 78.00 mV |
| range | sf | 273.5 mV | 73.53 mV | 278.0 mV | ff_hot | 78.00 mV |
| stability | ss_cold_cap_low | 53.73 deg | 38.73 deg | 53.84 deg | ff_cold | 38.84 deg |
| startup | sf | 3.330 ms | 46.67 ms | 2.906 ms | ss_cold | 47.09 ms |
| overshoot_100p_down | ff_cold_low_vdd | 16.47 % | 8.526 points | 16.43 % | ff_cold | 8.568 points |
| overshoot_100p_down | ss_cold_cap_low | 16.58 % | 8.417 points | 16.43 % | ff_cold | 8.568 points |
| model_bandwidth_100p | sf | 832.3 Hz | 332.3 Hz | 837.4 Hz | ss_cold | 337.4 Hz |
| adapt | sf | 2.438 mV | 2.562 mV | 2.351 mV | tt | 2.649 mV |
| adapt | ss_cold_high_vdd | 2.352 mV | 2.648 mV | 2.351 mV | tt | 2.649 mV |
| threshold_on | ff_hot_low_vdd | 19.06 % | 9.062 points | 19.41 % | ss_hot | 9.414 points |
| threshold_on | ss_hot_cap_low | 19.06 % | 9.062 points | 19.41 % | ss_hot | 9.414 points |
| threshold_off | fs | 19.41 % | 9.414 points | 19.77 % | tt | 9.766 points |

Rows held at some corners only are not compared: function_tt, supply, events_tt.
<!-- end of crossings -->

## Running it

The project needs ngspice, Magic, netgen and KLayout, the sky130A kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and the sign-off command `signoff`, which is installed on the project's machines and is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. A configuration whose only failures are items listed in signoff/pending ends in SIGNOFF OPEN, which exits 0 but is not signed off, and a row of signoff/pending under which nothing fails is an error that must be removed.

On a fresh machine, the first two commands need nothing run before them. Each installs the packages of requirements.txt (once, recorded in build/packages.stamp) and draws the core it reads.

```
make channel     # every bench of signoff/golar.toml at the typical corner, figures printed
make check       # the tests: measurement scripts, model, datasheet and crossing scripts, layout picture, netlists
make layout      # draw the core, the comparators and the latches in Magic into build/layout/ (GDS and LEF)
make signoff     # signoff run on every configuration in signoff/, as CI does, then each one's verdict
make results     # the README's results table, from what make signoff left in build/signoff/
make crossings   # every bench once at each crossing, outside CI, into doc/crossings.md and the README
make model-sweep # the model and the extracted core from 20 pA to 20 nA at each corner, into build/model/
make datasheet   # the datasheet's curves, its row table and the README's results, after make signoff and make model-sweep
make datasheet-events # the events sequence at ss_hot and ff_cold into doc/golar_events.png (part of make datasheet)
make datasheet-memory # out - ref after a +-40 % step in each mode at 0, 27 and 70 C into doc/golar_memory.png (likewise)
make plot-layout # the layout pictures of the three blocks, with $PYTHON_EXE (KLayout's Python module)
make characterise # flicker, ramp and adapt-pulse limits of each mode at each corner, outside CI, into doc/characterisation.md
```

The last line of each configuration's `signoff run` is its verdict, and only SIGNOFF PASS is signed off. `make signoff` prints every configuration's verdict line at the end (for example `signoff/golar.toml: SIGNOFF PASS golar: ...`) and fails unless every one is SIGNOFF PASS, so SIGNOFF OPEN, FAIL, ERROR or a run with no verdict line fails it although `signoff run` exits 0 on OPEN. The full output of each run is kept in build/logs/.

The long targets print one line per finished run (bench, corner, ok or failed, seconds) and keep signoff's output in each run's folder. `make crossings` runs `CROSSING_WORKERS` runs at a time (4 by default) and `make model-sweep` runs `MODEL_WORKERS` corners at a time (3 by default), for example `make crossings CROSSING_WORKERS=2` on a shared machine. `make characterise` takes `CHARACTERISE_WORKERS` (3 by default), and `signoff run` itself takes `-j N` for the number of simulations at once, for example `signoff run signoff/golar.toml -j 3`.

`.ci/run` installs the packages, runs `make check`, draws the three blocks, runs `signoff run` on each configuration and prints signoff/pending. It uses `$PYTHON_EXE` for KLayout's Python module, or python3 when that imports it, and stops with a message when neither does. Run make from the project's root (or with `make -C`), because the Makefile stops at once anywhere else.

The run times below were measured on this project's 8-core machine, some with other jobs sharing it.

| Command | Time | Source |
|---|---|---|
| `make check` | about 50 s for the tests | a single run |
| `make layout` | about 4 s for the three blocks in Magic | a single run |
| `signoff run signoff/golar_core.toml` | 16 s with `-j 2` | a single run |
| `signoff run signoff/golar.toml` | about 13 minutes, 715 s of it in the spec check and 44 s in the faults | the last clean-clone run, on 8 cores |
| `signoff run signoff/golar_comparators.toml` | about 4 minutes (186 s spec, 49 s faults) | the last clean-clone run, on 8 cores |
| `signoff run signoff/golar_latches.toml` | about 1 minute | the last clean-clone run, on 8 cores |
| `.ci/run` | 1121 s, about 19 minutes | the last clean-clone run, on 8 cores with an empty HOME |
| `make datasheet-events`, `make datasheet-memory` | about 15 s and 2.5 minutes | a single run, one simulation at a time |

By default `signoff run` uses every core. On a shared machine, `signoff run CONFIG -j N` runs at most N simulations at once, for example `signoff run signoff/golar.toml -j 2`, at the cost of a proportionally longer run.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/golar.toml | models | every row of the specification and the project's own rows, on benches of the whole channel (the core, comparators and latches extracted), the adapt bench and the model bench; the faults lead_cap_to_ground, amplifier_bias_quarter, on_ratio_on_wrong_side and slow_leg_switch_inverted |
| signoff/golar_core.toml | analog | the drawn core alone: DRC, LVS, LEF, extraction, the gain row on benches/gain_core.sp without the detector, and the shield and pin rows of layout/shield.py; the fault cascode_gate_on_mirror_bus |
| signoff/golar_comparators.toml | analog | the drawn comparators alone: DRC, LVS, LEF, extraction, the trip points from a DC sweep of out - ref (benches/comparators_trip.sp) at every corner and over 30 mismatch samples, and the shield and pin rows; the fault off_reference_finger_on_out |
| signoff/golar_latches.toml | analog | the drawn latches alone: DRC, LVS, LEF, extraction, the set, blank and clear sequence (benches/latches_sequence.sp), and the shield and pin rows |

The six planted faults are patches in tests/faults/. lead_cap_to_ground moves both Clead units' bottom plates from pd to vss in the schematic and in the MIM field alike, so the core is drawn again and still matches, and the model's overshoot row at 20 pA must fail on the extracted circuit. It once failed the function row through a limit cycle at 20 pA, but the element pair of the present core conducts too little after the decade step for the loop to oscillate (design notes). amplifier_bias_quarter draws the amplifier's bias mirror device 2 um wide instead of 8 um, in the schematic and the Magic script alike, and the model's bandwidth row must fail, since the amplifier's gm falls to a quarter. cascode_gate_on_mirror_bus drops the amplifier cascode's gate onto the mirror gate bus in the layout script only, and LVS must fail. on_ratio_on_wrong_side swaps the gate nets of the ON comparator's input pair, so the three-unit side sits on ref and on answers a fall of light instead of a rise, and the events_tt row must fail. It is planted in the schematic and in the comparator script's finger list alike, so the comparators are drawn again. off_reference_finger_on_out puts one finger of an OFF reference unit on out in the comparator script only, and the block's trip_off row must fail (the OFF trip reads the sweep's 300 mV bound). slow_leg_switch_inverted drives the default bias leg's switch from slow instead of its complement, in the schematic and the Magic script alike, so slow never slows the loop, and the slow_bandwidth row must fail.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, golar_core, the detector's golar_comparators and golar_latches, and golar_channel |
| layout/ | the Magic scripts of the core (golar_core.tcl, MIM field and transistors), the comparators and the latches, the shield and pin check (shield.py) and the picture script |
| benches/ | the ngspice testbenches of the channel and of the core alone, and the bench photodiode |
| measure/ | the measurement scripts that benches run after ngspice (tail fit, -3 dB search, noise integral, Tian loop gain, start-up time, logic windows of the detector benches) |
| model/ | the receptor model, its parameter runs on the extracted core, the model bench and the light sweep |
| datasheet/ | the scripts that draw the datasheet's curves and fill its row and detector tables, and the configuration of the datasheet's own benches |
| crossings/ | the crossing corners and the script that runs and judges them |
| signoff/ | the four sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | the datasheet and its curves, the design review table, the design notes, the crossing and characterisation tables and the layout pictures |

## Status

The core, the comparators and the latches are each drawn under a light shield, with a prBoundary, pins at the boundary and a LEF abstract, and each is DRC clean and LVS matched. On the three extracted blocks the channel meets every row of the specification and the project's own rows at five corners, in the default mode and in slow mode, and every goal except the slow-mode threshold at 70 C. The comparators' threshold sigma over mismatch is 0.58 % (on) and 0.35 % (off) at 1 nA, under its 0.75 % goal. All six planted faults are caught.

The verdict of each configuration is its last line. signoff/golar_core.toml, signoff/golar_comparators.toml and signoff/golar_latches.toml end in SIGNOFF PASS. signoff/golar.toml ends in SIGNOFF OPEN: every check passed except two goals, and both are listed in signoff/pending, which is what OPEN means (29.0 % for on and 32.2 % for off at ss_hot and 1 nA, against the 28 % goal, in the last clean-clone run). A configuration that ends in OPEN is not signed off, so the channel is not signed off until those goals are met.

Two stretch rows are missed and printed: a 10 % flicker in the default mode and a 60 % flicker in slow mode raise an output at some corner, when adapt falls at a trough or a peak. Three releases that store the mean of the light were tried for the first and none met it (design notes, A release that stores the mean).

`.ci/run` took 1121 s on 8 cores for the tests and the four configurations on a clean clone with an empty HOME.
