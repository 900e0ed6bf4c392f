# GOLAR datasheet

GOLAR is one channel of a light-change detector for SKY130, built from 1.8 V devices. An adaptive logarithmic photoreceptor turns the current of an n-well photodiode into a voltage that moves about 1 V per decade of light on short time scales, while an expansive element pulls the operating point back to its adapted level on long ones. A change detector compares that output with the receptor's adapted level. It raises on when the light has risen by about 20 % of the photodiode current and off when it has fallen by about as much, and holds the output until adapt is raised. The channel serves as a wake line for a microcontroller, which sleeps until on or off rises and then raises adapt to re-arm it at the present light.

The receptor is the adaptive circuit of Delbruck's thesis (Investigations of Analog VLSI Visual Transduction and Motion Processing, chapter 2). The feedback transistor holds the photodiode node, a cascoded amplifier drives the capacitive divider, and the divider's ratio sets the gain. The expansive element across the upper capacitor adapts the output, and a source follower buffers it. A second, equal follower copies vf to ref, so out - ref is the change of light on the short time scale and returns to zero as the receptor adapts. Two comparators watch out - ref, one for each direction, and each sets a latch that drives its pin. The first event blanks the other polarity. adapt shorts the element to take the present light as adapted, and clears both latches.

## Block diagram

```
                     vdd                         vdd
                      |                           |
      vf ---> [feedback nfet 8/1]       [amplifier: nfet input 10/2,
                      |                  nfet cascode, pfet load, 8 nA]
                      |                   ^       |
 photodiode -------- pd ----- pd_amp -----+       vo ----+----> [follower] ----> out
 (1 pF, outside)      |     (joined at the               |
                   [Clead]   photodiode)                 +---- [Cload] ---- vss
                      |                                  |
                      vf --+-- [C1] ---- vss             |
                           +-- [C2] ---------------------+
                           +-- [expansive pair] ---------+   (own n-well, tied to nothing)
                           +-- [adapt switch] -----------+   (same well, closed while adapt is high)
                           +----> [reference follower] ----> ref

 iref ---> [bias: nfet mirror] ---> amplifier bias, cascode gate, ibias (both follower sinks, comparator bias)
 slow ---> [slow leg] ---> every mirror at a tenth, amplifier at tens of pA

 out, ref --+--> [ON comparator:  out - ref > n VT ln 9 ] --> [on latch ] --> on
            |                                                   |     ^
            |                                                   v     |   blanking
            +--> [OFF comparator: ref - out > n VT ln 15] --> [off latch] --> off
 adapt ---> adapt switch in the core, and clears both latches
```

C2 and C1 are 1 and 12 MIM units of 10 x 10 um, Clead is two units of 8.66 x 8.66 um, and Cload is 6 units. With the loop closed, pd is held and vf moves by about 80 mV per decade of current, the feedback transistor's subthreshold swing. The divider multiplies that by about (C1 + C2 + Clead)/C2 at vo. Clead, from vf to pd, adds a zero that tracks the light and damps the dim levels. The comparators and latches are described under Change detector.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | ground and substrate, every tap of the core |
| iref | input | bias current into the pin, 5 nA, mirrored to the amplifier, both follower sinks and the comparator bias |
| pd | analog | photodiode node, with the feedback transistor's source and Clead on it. The photodiode's n-well connects here. |
| pd_amp | input | amplifier gate. Join it to pd at the photodiode. |
| out | output | follower output, about 1 V per decade of light |
| on | output | logic, active high, rail to rail: set when the light steps up by more than the ON threshold, and held until adapt |
| off | output | logic, active high, rail to rail: set when the light steps down by more than the OFF threshold, and held until adapt |
| adapt | input | logic, active high: shorts vo to vf, and clears both latches and holds them clear. Hold it 5 ms (40 ms in slow mode), and raise it once after power-up when the receptor has started. |
| slow | input | logic, active high: slow mode, receptor bandwidth 3 to 30 Hz at every light level. Change it only while adapt is high. |

These are the pins of golar_channel. Two more nets join the core to the detector and are pins of the drawn core: ref, which is vf through the reference follower, and ibias, the mirror's gate line at 5 nA per 5/4 nfet, which biases the comparators.

The core's pins are shapes on met3 or met4 at its prBoundary: pd and pd_amp side by side on the north edge, which faces the photodiode, out and ref together at the south-west corner, iref, ibias, adapt and slow on the west edge, and vdd and vss as met4 straps along the north and south edges. vf, vo and the element pair's floating n-well (well) are internal nets, labelled in the layout so that benches can probe them. The comparators take out, ref and ibias on their west edge and give set_on and set_off on their east edge, and the latches take set_on, adapt and set_off on their west and east edges and give on and off beside them (see Layout). Each block has a LEF abstract (build/layout/CELL.lef, written by `make layout`) with its pins on their own metal and every other metal under an obstruction. The loop is cut at the core's boundary on purpose: every bench joins pd and pd_amp at the photodiode, except the stability bench, which places its loop-gain probe between them.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.62 to 1.98 V, 1.8 V typical |
| Temperature | 0 to 70 C, 27 C typical |
| Bias current into iref | 5 nA, from a bench source with 10 GOhm and 0.1 pF at the pin |
| Photodiode (bench model) | 1 pF, the light current and the dark current of the kit's n-well photodiode law for 110 x 110 um (0.7 pA at 27 C, 180 pA at 70 C), each with its shot noise |
| Light | 20 pA to 20 nA of photocurrent above dark |
| Output load | 0.5 pF on out, 1 pF on on and off |
| adapt drive | a logic source through 1 kOhm with 1 us edges |

Every figure is simulated at five corners, and the mismatch rows add 30 fixed-seed samples at tt and, where the row says so, at ss_hot, ss_cold or ff_cold.

| Corner | Process | Supply (V) | Temperature (C) | MIM capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 | 27 | typical |
| ss_cold | slow | 1.62 | 0 | high |
| ss_hot | slow | 1.62 | 70 | high |
| ff_cold | fast | 1.98 | 0 | low |
| ff_hot | fast | 1.98 | 70 | low |

## Performance

The first table holds every row of the whole channel, simulated on the core, the comparators and the latches as extracted by Magic around the bench photodiode. Every receptor bench runs the channel with adapt low and 1 pF on on and off, so the receptor rows are judged with the detector attached. The adapt bench and the model bench run the core alone. Rows with the model as their source are figures of the Python model, whose parameters come from open-loop runs of the same extracted core (see Model). The next tables hold the rows that each drawn block is held to on its own, next to its DRC, LVS and LEF checks. Typical is the tt figure, or the range of tt figures where a bench prints several (one per light level or step, or one per mismatch sample). Worst is the figure nearest its limit, and Where is its corner or sample. Margin is the distance of the worst figure from its limit, in the limit's own unit (points for a row in percent, degrees for phase). Status is signoff's own verdict, and a row that has no figure yet is listed with "no figure".

<!-- rows: generated by make datasheet from signoff run; do not edit -->
| Row | What it is | Limit | Unit | Typical | Worst | Where | Margin | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | Whole channel adapts and responds from 20 pA to 20 nA, per decade of diode current, typical | 0.5 to 1.5 | V/dec | 0.800 to 1.05 | 0.800 | tt | 0.300 V/dec | extracted layout | met |
| function | Whole channel adapts and responds from 20 pA to 20 nA, per decade of diode current | 0.5 to 1.5 | V/dec | 0.800 to 1.05 | 0.725 | ss_cold | 0.225 V/dec | extracted layout | met |
| gain | Transient gain at 1 nA per decade of light, extracted layout | 0.5 to 1.5 | V/dec | 1.05 to 1.06 | 1.06 | tt | 0.444 V/dec | extracted layout | met |
| gain_mismatch | Transient gain at 1 nA per decade of light, mismatch | 0.5 to 1.5 | V/dec | 1.05 to 1.06 | 1.06 | tt sample 7 | 0.443 V/dec | extracted layout | met |
| bandwidth | Small-signal -3 dB bandwidth at 100 pA, extracted layout | 500 or more | Hz | 805 | 805 | tt | 305 Hz | extracted layout | met |
| overshoot_100p | Overshoot on a +20 % step at 100 pA | 25 or less | % | 13.2 | 15.0 | ff_cold | 9.95 points | extracted layout | met |
| overshoot_20n | Overshoot on a +20 % step at 20 nA | 25 or less | % | 0 | 0.161 | ff_hot | 24.8 points | extracted layout | met |
| noise | RMS contrast noise, 1 Hz to 10 kHz, at 100 pA | 1 or less | % | 0.368 | 0.755 | ff_hot | 0.245 points | extracted layout | met |
| range | Adapted output distance from either rail, 20 pA to 20 nA | 200 or more | mV | 313 to 1282 | 287 | ff_hot | 86.6 mV | extracted layout | met |
| supply | Supply current with the bench bias, typical | 1000 or less | nA | 60.2 | 60.2 | tt | 940 nA | extracted layout | met |
| stability | Receptor loop phase margin at 20 pA, 100 pA, 1 nA and 20 nA | 15 or more | deg | 56.5 to 89.7 | 54.2 | ff_cold | 39.2 deg | extracted layout | met |
| startup | Time from a supply ramp until the channel is in its operating window, at 20 pA and 20 nA | 50 or less | ms | 0.618 to 0.681 | 0.790 | ss_cold | 49.2 ms | extracted layout | met |
| model_bandwidth | Model bandwidth at 100 pA against the extracted transistors | -20 to 20 | % | 0.0500 | 0.242 | ss_hot | 19.8 points | model against extracted layout | met |
| overshoot_100p_down | Overshoot on a -20 % step at 100 pA | 25 or less | % | 14.2 | 16.2 | ff_cold | 8.84 points | extracted layout | met |
| overshoot_20n_down | Overshoot on a -20 % step at 20 nA | 25 or less | % | 0 | 0 | tt | 25.0 points | extracted layout | met |
| bandwidth_mismatch | Small-signal -3 dB bandwidth at 100 pA, mismatch | 500 or more | Hz | 770 to 852 | 770 | tt sample 21 | 270 Hz | extracted layout | met |
| bandwidth_mismatch_ss_hot | Small-signal -3 dB bandwidth at 100 pA, mismatch at ss_hot | 500 or more | Hz | no tt run | 902 | ss_hot sample 23 | 402 Hz | extracted layout | met |
| bandwidth_mismatch_ss_cold | Small-signal -3 dB bandwidth at 100 pA, mismatch at ss_cold | 500 or more | Hz | no tt run | 768 | ss_cold sample 21 | 268 Hz | extracted layout | met |
| overshoot_100p_down_mismatch_ff_cold | Overshoot on a -20 % step at 100 pA, mismatch at ff_cold | 25 or less | % | no tt run | 16.2 | ff_cold sample 22 | 8.77 points | extracted layout | met |
| overshoot_100p_mismatch | Overshoot on a +20 % step at 100 pA, mismatch | 25 or less | % | 12.9 to 13.4 | 13.4 | tt sample 10 | 11.6 points | extracted layout | met |
| overshoot_100p_down_mismatch | Overshoot on a -20 % step at 100 pA, mismatch | 25 or less | % | 14.0 to 14.2 | 14.2 | tt sample 6 | 10.8 points | extracted layout | met |
| model_bandwidth_100p | Model bandwidth at 100 pA | 500 or more | Hz | 807 | 807 | tt | 307 Hz | model, from the extracted layout | met |
| model_overshoot_20p | Model overshoot on a +20 % step at 20 pA | 25 or less | % | 6.27 | 12.2 | ff_hot | 12.8 points | model, from the extracted layout | met |
| model_overshoot_20p_down | Model overshoot on a -20 % step at 20 pA | 25 or less | % | 3.61 | 12.6 | ff_hot | 12.4 points | model, from the extracted layout | met |
| adapt | out - ref 1 ms after a 5 ms adapt pulse, from power-up, at 20 pA and 20 nA | 5 or less | mV | 1.34 to 1.69 | 2.41 | ff_hot | 2.59 mV | extracted layout | met |
| startup_release | Power-up pulse: adapt_b rises after a 100 us supply ramp, at 20 pA and 20 nA | 1 to 20 | ms | 2.81 to 2.82 | 2.45 | ff_cold | 1.45 ms | extracted layout | met |
| memory_off | -40 % light step at 1 nA, share of the transient left after 50 ms | 70 or more | % | 99.4 | 77.2 | ff_hot | 7.23 points | extracted layout | met (stretch) |
| memory_on | +40 % light step at 1 nA, share of the transient left after 50 ms | 70 or more | % | 99.3 | 83.0 | ff_hot | 13.0 points | extracted layout | met (stretch) |
| events_tt | +-40 % pulses raise the right output until adapt, +-5 % raise nothing, at 1 nA and 20 nA, typical | 0 or less |  | 0 | 0 | tt | 0 | extracted layout | met |
| events | +-40 % pulses raise the right output until adapt, +-5 % raise nothing, at 1 nA and 20 nA | 0 or less |  | 0 | 0 | tt | 0 | extracted layout | met |
| threshold_on | Smallest light step that raises on, at 1 nA and 20 nA | 10 to 35 | % | 19.2 to 20.1 | 19.0 | ff_hot | 8.98 points | extracted layout | met |
| threshold_off | Smallest light step down that raises off, in magnitude, at 1 nA and 20 nA | 10 to 35 | % | 19.0 to 19.8 | 18.9 | ff_hot | 8.89 points | extracted layout | met |
| threshold_on_mismatch | Smallest light step that raises on, at 1 nA and 20 nA, mismatch | 10 to 35 | % | 18.0 to 21.3 | 18.0 | tt sample 7 | 8.01 points | extracted layout | met |
| threshold_off_mismatch | Smallest light step down that raises off, in magnitude, at 1 nA and 20 nA, mismatch | 10 to 35 | % | 18.3 to 20.6 | 18.3 | tt sample 6 | 8.27 points | extracted layout | met |
| threshold_on_sigma_1n | Threshold of on at 1 nA, sigma over mismatch at typical | 1.5 or less | % | no tt run | 0.579 | tt, sigma of 30 samples | 0.921 points | extracted layout | met |
| threshold_on_sigma_20n | Threshold of on at 20 nA, sigma over mismatch at typical | 1.5 or less | % | no tt run | 0.543 | tt, sigma of 30 samples | 0.957 points | extracted layout | met |
| threshold_off_sigma_1n | Threshold of off at 1 nA, sigma over mismatch at typical | 1.5 or less | % | no tt run | 0.349 | tt, sigma of 30 samples | 1.15 points | extracted layout | met |
| threshold_off_sigma_20n | Threshold of off at 20 nA, sigma over mismatch at typical | 1.5 or less | % | no tt run | 0.333 | tt, sigma of 30 samples | 1.17 points | extracted layout | met |
| ramp | A +-40 % change of light over 5 ms at 1 nA raises the right output | 0 or less |  | 0 | 0 | tt | 0 | extracted layout | met |
| latency | Latency from a +100 % light step at 100 pA to on | 3 or less | ms | 0.266 | 0.386 | ss_hot | 2.61 ms | extracted layout | met |
| supply_step | A +-50 mV supply step with 10 us edges, at 1 nA and 20 pA, raises neither output | 0 or less |  | 0 | 0 | tt | 0 | extracted layout | met |
| detector_startup | After a 100 us supply ramp and adapt held 5 ms from 30 ms, on and off low from 40 to 100 ms, at 20 pA and 20 nA | 0 or less |  | 0 | 0 | tt | 0 | extracted layout | met |
| rearm | Adapt held 5 ms clears on after a +40 % step at 1 nA, and neither output rises in the 100 ms after | 0 or less |  | 0 | 0 | tt | 0 | extracted layout | met |
| slow_bandwidth | Small-signal -3 dB bandwidth in slow mode at 100 pA and 20 nA | 3 to 30 | Hz | 7.37 to 7.45 | 4.86 | ss_hot | 1.86 Hz | extracted layout | met |
| events_slow | In slow mode, +-40 % and decade steps raise the right output within 60 ms until adapt, +-5 % raise nothing, at 1 nA and 20 nA | 0 or less |  | 0 | 0 | tt | 0 | extracted layout | met |
| threshold_slow_on | Smallest light step that raises on in slow mode, at 1 nA and 20 nA | 10 to 35 | % | 18.3 to 19.2 | 29.0 | ss_hot | 6.01 points | extracted layout | met |
| threshold_slow_off | Smallest light step down that raises off in slow mode, in magnitude, at 1 nA and 20 nA | 10 to 35 | % | 18.4 to 19.2 | 32.2 | ss_hot | 2.84 points | extracted layout | met |
| slow_toggle | slow raised and lowered while adapt is high at 1 nA, and neither output rises in the 100 ms after adapt falls | 0 or less |  | 0 | 0 | tt | 0 | extracted layout | met |
| flicker_default | 100 Hz flicker of 5 % raises neither output for 300 ms after adapt falls at a trough or a peak, at 100 pA and 20 nA | 0 or less |  | 0 | 0 | tt | 0 | extracted layout | met |
| flicker_default_goal | 100 Hz flicker of 10 % raises neither output for 300 ms after adapt falls at a trough or a peak, at 100 pA and 20 nA | 0 or less |  | 0 to 1.00 | 2.00 | ff_cold | -2.00 | extracted layout | missed (stretch) |
| flicker_slow | Slow mode, 100 Hz flicker of 30 % raises neither output for 300 ms after adapt falls at a trough or a peak, at 100 pA and 20 nA | 0 or less |  | 0 | 0 | tt | 0 | extracted layout | met |
| flicker_slow_goal | Slow mode, 100 Hz flicker of 60 % raises neither output for 300 ms after adapt falls at a trough or a peak, at 100 pA and 20 nA | 0 or less |  | 0 | 1.00 | ff_cold | -1.00 | extracted layout | missed (stretch) |

From `signoff run signoff/golar.toml`.

| Row | What it is | Limit | Unit | Typical | Worst | Where | Margin | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| light_shield | Device and well area not covered by the vss plane on met5 | 0 or less | um2 | 0 | 0 | tt | 0 um2 | drawn layout, geometry | met |
| met5_vss_only | Area on met5 that is not the vss plane | 0 or less | um2 | 0 | 0 | tt | 0 um2 | drawn layout, geometry | met |
| pins_on_boundary | Ports whose pin shape does not reach the prBoundary | 0 or less |  | 0 | 0 | tt | 0 | drawn layout, geometry | met |
| trip_on | ON trip point, out - ref, with ref at 0.45 V | 44 to 123 | mV | 77.5 | 72.5 | ss_cold | 28.5 mV | extracted layout | met |
| trip_off | OFF trip point, ref - out, with ref at 0.45 V | 49 to 177 | mV | 95.0 | 88.5 | ss_cold | 39.5 mV | extracted layout | met |
| trip_on_mismatch | ON trip point, out - ref, with ref at 0.45 V, mismatch | 44 to 123 | mV | 74.5 to 80.2 | 74.5 | tt sample 22 | 30.5 mV | extracted layout | met |
| trip_off_mismatch | OFF trip point, ref - out, with ref at 0.45 V, mismatch | 49 to 177 | mV | 91.8 to 98.5 | 91.8 | tt sample 21 | 42.8 mV | extracted layout | met |

From `signoff run signoff/golar_comparators.toml`.

| Row | What it is | Limit | Unit | Typical | Worst | Where | Margin | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| gain | Transient gain at 1 nA per decade of light, extracted core | 0.5 to 1.5 | V/dec | 1.05 | 1.05 | tt | 0.449 V/dec | extracted layout | met |
| light_shield | Device, well and MIM area not covered by the vss plane on met5 | 0 or less | um2 | 0 | 0 | tt | 0 um2 | drawn layout, geometry | met |
| met5_vss_only | Area on met5 that is not the vss plane | 0 or less | um2 | 0 | 0 | tt | 0 um2 | drawn layout, geometry | met |
| pins_on_boundary | Ports whose pin shape does not reach the prBoundary | 0 or less |  | 0 | 0 | tt | 0 | drawn layout, geometry | met |

From `signoff run signoff/golar_core.toml`.

| Row | What it is | Limit | Unit | Typical | Worst | Where | Margin | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| sequence | Set, blank and clear sequence of both latches from the set inputs and adapt, 1 pF on on and off | 0 or less |  | 0 | 0 | tt | 0 | extracted layout | met |
| light_shield | Device and well area not covered by the vss plane on met5 | 0 or less | um2 | 0 | 0 | tt | 0 um2 | drawn layout, geometry | met |
| met5_vss_only | Area on met5 that is not the vss plane | 0 or less | um2 | 0 | 0 | tt | 0 um2 | drawn layout, geometry | met |
| pins_on_boundary | Ports whose pin shape does not reach the prBoundary | 0 or less |  | 0 | 0 | tt | 0 | drawn layout, geometry | met |

From `signoff run signoff/golar_latches.toml`.
<!-- end of rows -->

Light levels count photocurrent above dark. When hot, the dark current dilutes a light step, so the gain per decade of light at 1 nA is lower than the gain per decade of diode current.

## Change detector

ref follows vf, so out - ref carries the change of light since the receptor last adapted. Each comparator is a pfet input pair of 21.6/0.9 units with its n-well on its tail, an nfet mirror load of 3:1 (3.5/7 units), a gain stage referenced to vss and an inverter. The ON pair has three units on out and one on ref, and the OFF pair five on ref and one on out, so ON trips at out - ref = n VT ln 9 and OFF at ref - out = n VT ln 15. With n about 1.4 that is about +78 mV and -95 mV at tt (the comparators' own trip bench reads 77.6 mV and 95.0 mV on the drawn block). The receptor's gain per decade is proportional to VT too, so the threshold in contrast holds over temperature without trim. The kit draws each device's mismatch from its area alone, and the units are large enough that the threshold's sigma over mismatch stays under 0.75 % of contrast.

Each comparator sets a latch. The latch drives its pin high, rail to rail, and blanks the other latch until adapt is raised, so the first event wins. While adapt is high, both latches are cleared and held clear, and the adapt switch shorts vo to vf. The set gates are closed by an inverter on adapt that trips near 0.6 V, below the 0.7 to 0.9 V at which the resets let go, so a pending event of the other polarity cannot reach its pin during adapt's rising edge.

The thresholds by corner and light level, their spread over mismatch, the latency and the memory are in Detector figures by corner below, generated from the runs. Each output is held to within 10 % of the right rail into 1 pF through these sequences, with no wrong output at any of the five corners (`signoff run signoff/golar.toml`, core, comparators and latches extracted):

| Row | Sequence |
|---|---|
| events, events_tt | from the adapted state at 1 nA and 20 nA, 5 ms pulses of +5 %, -5 %, +40 % and -40 %, with adapt held 5 ms after each: the small pulses raise nothing, and each large pulse raises the right output until adapt |
| ramp | ±40 % over 5 ms at 1 nA raises the right output |
| supply_step | ±50 mV on vdd with 10 us edges, at 1 nA and 20 pA, raises neither output |
| detector_startup | after a 100 us supply ramp at 20 pA and 20 nA and adapt high from 30 to 35 ms, on and off stay low from 40 to 100 ms (an output may come up set, because the receptor is not yet adapted and out - ref reads as a change, and adapt clears it) |
| rearm | after a +40 % step at 1 nA raises on, adapt high from 15 to 20 ms clears it, and neither output rises in the 100 ms after |

The latches alone run a sequence of their own in signoff/golar_latches.toml: adapt clears both after power-up, each set input sets its own output and the other is blanked, both set inputs high while adapt is high set nothing, a set input already high when adapt falls sets its output at once (an event is not lost at the release), and a 40 ns set pulse is held. The comparators alone are held to their trip points from a DC sweep of out - ref with ref at 0.45 V, at every corner and over 30 mismatch samples, in signoff/golar_comparators.toml.

To use the channel, a microcontroller waits after power-up until the receptor has started (30 ms in the benches) and raises adapt once for 5 ms, because the latches can come up in either state. It then sleeps with a wake on the rising edge of on or off. After waking it reads the two pins to learn which way the light changed, and raises adapt to re-arm the channel at the present light.

The receptor's adaptation is the detector's memory, so a change slower than that memory does not fire. The two expansive elements sit in an n-well of their own that is tied to nothing, so neither direction of change forward-biases a junction into a driven well, and a darkening is held about as long as a brightening. The memory bench steps the light by -40 % and +40 % at 1 nA from the adapted state and reads the share of out - ref left 50 ms after the step against 1 ms after it. At 70 C about a fifth of the change is lost in the first 50 ms, and below 27 C almost nothing.

### Slow mode

With slow high, nine more reference units divide every mirror of the core by ten and the amplifier takes tens of pA from a weak leg, so the receptor itself averages the light and out and ref both come from the slowed loop. The slow-mode rows of `signoff run signoff/golar.toml` give:

| Quantity | Condition | Figure |
|---|---|---|
| Bandwidth | .ac at 100 pA and 20 nA, read on ref | 4.9 to 11.3 Hz (ss_hot lowest, ff_cold highest) |
| Steps | ±40 % and a decade each way at 1 nA and 20 nA raise the right output within 60 ms, ±5 % raise nothing | 0 wrong outputs at every corner |
| Flicker | 30 % at 100 Hz, adapt released at a trough and at a peak, 100 pA and 20 nA | nothing raised at every corner |
| Toggle | slow raised and lowered while adapt is high | nothing raised at every corner |

The slow threshold at 70 C and 1 nA is above the 28 % design target, because the element's high-pass takes back part of the step while the slowed loop rises. In the default mode adapt stores the light of the instant it falls, so a flicker of about 9 % is the largest that raises nothing, and in slow mode about 40 % at ff_cold and more elsewhere. Those figures, the slowest ramp that still fires and the shortest adapt pulse that re-arms are in the characterisation table below.

### Detector figures by corner

The tables below are generated by `make datasheet` from the channel's sign-off run, the memory curves and the characterisation table, and each names the run it comes from. A threshold is a step of the photodiode current (light plus dark current), and the threshold rows hold it at 1 nA and 20 nA. When hot, the dark current (see Operating conditions) dilutes the change of a dim light, so below 1 nA a larger step is needed, and at 20 pA a fall of light does not raise off.

<!-- detector: generated by make datasheet (datasheet/detector.py) from the runs; do not edit -->
Memory of a change in the default mode, the share of out - ref left 50 ms after a step at 1 nA, from `signoff run signoff/golar.toml` (golar_comparators, golar_core and golar_latches extracted):

| Corner | +40 % step (on_kept_pct) | -40 % step (off_kept_pct) |
|---|---|---|
| tt | 99.3 % | 99.4 % |
| ss_cold | 99.9 % | 99.9 % |
| ss_hot | 87.0 % | 83.2 % |
| ff_cold | 99.9 % | 99.9 % |
| ff_hot | 83.0 % | 77.2 % |

The same share in both modes at tt over temperature, from `signoff sim datasheet/golar_datasheet.toml memory_curve memory_curve_slow --corner tt --at temp=0,27,70` (golar_comparators, golar_core and golar_latches extracted). In slow mode it is read 50 ms after the peak of out - ref, against the peak:

| Mode | Step | 0 C | 27 C | 70 C |
|---|---|---|---|---|
| default | +40 % | 99.9 % | 99.3 % | 84.9 % |
| default | -40 % | 99.9 % | 99.4 % | 80.3 % |
| slow | +40 % | 100.0 % | 99.8 % | 91.2 % |
| slow | -40 % | 99.9 % | 99.6 % | 91.1 % |

Smallest step of light that raises on or off in the default mode, by corner and light level, from `signoff run signoff/golar.toml` (golar_comparators, golar_core and golar_latches extracted):

| Corner | on, 1 nA | on, 20 nA | off, 1 nA | off, 20 nA |
|---|---|---|---|---|
| tt | 20.1 % | 19.2 % | 19.8 % | 19.0 % |
| ss_cold | 20.8 % | 19.7 % | 20.3 % | 19.4 % |
| ss_hot | 23.5 % | 19.2 % | 23.3 % | 19.2 % |
| ff_cold | 20.7 % | 19.6 % | 20.0 % | 19.2 % |
| ff_hot | 23.2 % | 19.0 % | 22.8 % | 18.9 % |
| tt, sigma of 30 samples | 0.579 % | 0.543 % | 0.349 % | 0.333 % |

Smallest step of light that raises on or off in the slow mode, by corner and light level, from `signoff run signoff/golar.toml` (golar_comparators, golar_core and golar_latches extracted):

| Corner | on, 1 nA | on, 20 nA | off, 1 nA | off, 20 nA |
|---|---|---|---|---|
| tt | 19.2 % | 18.3 % | 19.2 % | 18.4 % |
| ss_cold | 19.7 % | 18.6 % | 19.5 % | 18.7 % |
| ss_hot | 29.0 % | 23.5 % | 32.2 % | 25.0 % |
| ff_cold | 19.1 % | 18.1 % | 18.8 % | 18.0 % |
| ff_hot | 27.8 % | 22.3 % | 31.7 % | 23.6 % |

Latency from a +100 % step at 100 pA to on at half the supply, from `signoff run signoff/golar.toml` (golar_comparators, golar_core and golar_latches extracted):

| tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| 0.266 ms | 0.276 ms | 0.386 ms | 0.226 ms | 0.326 ms |
<!-- end of detector -->

<!-- detector characterisation: generated by make datasheet (datasheet/detector.py); do not edit -->
Flicker and adapt pulse of each mode, from `signoff sim characterise/golar_characterise.toml` by `make characterise` (Characterisation):

| Figure | Mode | tt | ss_hot | ss_cold | ff_hot | ff_cold | Worst | Netlist |
|---|---|---|---|---|---|---|---|---|
| Largest 100 Hz flicker that raises nothing | default | 8.62 % | 8.62 % | 8.92 % | 8.62 % | 8.92 % | 8.62 % at tt | extracted |
| Largest 100 Hz flicker that raises nothing | slow | 63.1 % | 95.0 % (bound) | 71.1 % | 67.1 % | 40.2 % | 40.2 % at ff_cold | extracted |
| Shortest adapt pulse that re-arms | default | 105 us | 80.8 us | 92.3 us | 98.6 us | 98.6 us | 105 us at tt | extracted |
| Shortest adapt pulse that re-arms | slow | 5958 us | 5958 us | 6473 us | 3939 us | 3939 us | 6473 us at ss_cold | extracted |
<!-- end of detector characterisation -->

## Curves

The curves are generated by `make datasheet`, which expects `make signoff` and `make model-sweep` to have been run first.

![Step responses of the extracted core](golar_steps.png)

Step responses to +20 % (solid) and -20 % (dashed) light steps at 100 pA and 20 nA, at the five corners, shown against the output's level before the step. Generated by `make datasheet` from `signoff sim signoff/golar.toml overshoot` at each corner (extracted layout). At 100 pA the hot corners move less than half as far, because 180 pA of dark current adds to the light without adding to its step. The slow drift back toward zero after the ringing is the adaptation. Each corner's markers sit at a phase of its own, so that ss_cold stays visible where it lies under ff_cold, and the markers are not data points. The short bar of each corner's colour near its peak is the level at which that step's overshoot would reach the 25 % limit of the overshoot rows, taken from the same tail fit as the bench's.

![The events sequence at a hot and a cold corner](golar_events.png)

The events sequence at ss_hot and ff_cold, at 1 nA (solid) and 20 nA (dashed): 5 ms light pulses of +5 %, -5 %, +40 % and -40 %, each followed by adapt held for 5 ms. The ±5 % pulses move out - ref by about 20 mV and raise nothing, +40 % raises on and -40 % raises off, and each output stays high until adapt clears it. Generated by `make datasheet` from `signoff sim datasheet/golar_datasheet.toml events_curve` at each corner (core, comparators and latches all extracted). The events_curve bench is the events bench with out, ref, adapt and the light written as well, and its windows gave no wrong output at either corner.

![Memory of a change against time](golar_memory.png)

The share of out - ref kept after a +40 % (solid) and a -40 % (dashed) step at 1 nA, at the tt process and 1.8 V, at 0, 27 and 70 C. In the default mode the share is taken against out - ref 1 ms after the step, as the memory bench does. In slow mode the loop takes 55 to 155 ms to reach its peak after the step, so the share is taken against the peak and the time counts from there. Generated by `make datasheet` from `signoff sim datasheet/golar_datasheet.toml memory_curve memory_curve_slow --corner tt --at temp=0,27,70` (core, comparators and latches all extracted). Below 27 C almost nothing is lost in 300 ms. At 70 C the element's leakage takes back about a fifth of the change in the first 50 ms, and the fall of light is lost faster than the rise. The memory rows judge the fast and slow corners at 70 C as well, and ff_hot is the worst of them.

![Figures against light](golar_vs_light.png)

Gain per decade of diode current, -3 dB bandwidth, overshoot on +20 % and -20 % steps, and RMS contrast noise from 1 Hz to 10 kHz, against photocurrent. Generated by `make datasheet` from the model sweep of `make model-sweep`: the model as lines, one per corner, and closed-loop runs of the extracted core at the same levels as markers of the same colour. Each row's limit is marked at the level where it holds (the gain at 1 nA, bandwidth, overshoot and noise at 100 pA). A level at which the model could not be built is left out and named under the plot.

![Output noise density at 100 pA](golar_noise_spectrum.png)

Output noise density at 100 pA and tt. Generated by `make datasheet` from the model sweep of `make model-sweep`: the model's total and its three parts (shot noise of the light and dark currents, the feedback transistor, the amplifier), with the .noise result of the extracted core on top. Above about 5 kHz the extracted core lies above the model, by 4 % at 6.3 kHz and 10 % at 10 kHz, because the model leaves out the follower's own noise.

## Layout

Each block is drawn by a short Magic script of its own from the kit's device generators, with a vss plane on met5 over every device, a prBoundary and every port a pin at the boundary, and each has a LEF abstract that `make layout` writes beside its GDS. The pictures, with the pins at the edge, a scale bar and a layer legend, are generated by `make plot-layout`.

![golar_core as drawn, 138.8 x 98.8 um](golar_core_layout.png)

The core is 138.8 x 98.8 um inside its prBoundary. The MIM field on the east is a 7 x 7 array of units with a ring of dummies, and C1, Cload and Clead are placed in point-symmetric pairs about C2. The transistors sit west of the field, the mirror devices and the load pair each side by side with one orientation, and the output and reference followers as one interdigitated pair with a dummy at each end. The nine reference units of the slow leg form a 3 x 3 block away from the mirror row, so a gradient across the die would act on slow mode's 1:10 division.

![golar_comparators as drawn, 67.0 x 84.0 um](golar_comparators_layout.png)

The comparators are 67.0 x 84.0 um. ON lies in the south half and OFF in the north half, mirrored about the pbias line, with both bias rows and their vdd strip along the axis. Each input unit is drawn as two 10.8/0.9 fingers, so that a single unit can sit at the centroid of its row: ON reads D O O R O O R O O D and OFF D R R R O R R R R O R R R D (O on out, R on ref, D a dummy), each with its centroid in the middle. Each mirror load is two rows with dummies at the ends and the diode units on the centroid of the output units. The kit draws mismatch from device area alone, so the arrangement guards only against gradients, and the area sets the threshold sigma (design notes, Comparator area for the threshold spread).

![golar_latches as drawn, 65.0 x 25.2 um](golar_latches_layout.png)

The latches are 65.0 x 25.2 um. The on latch lies west of the axis and the off latch is its mirror image east of it, with the adapt inverter on the axis. Each column is an nfet under a pfet on one centre line, the blanking pair next to the other latch. The q and qb tracks are ordered so that both qb nodes see the same wiring (21.1 fF each), and the q nodes differ only in their outer neighbour.

## Model

The Python model (model/receptor.py) is the receptor loop written as Kirchhoff's current law at its three nodes, pd (with pd_amp), vf and vo, with the follower behind vo as a gain af and one pole ff. With node voltages x and currents u injected into the nodes, Y(s) x = u and

```
Y(s) = | gs + s(Cp + Clead + Cpo)       -(gmf + s(Clead + cm_fb))             -s Cpo                      |
       | -s Clead                        gel + s(C1 + C2 + Clead)              -(gel + s C2)               |
       | gm - s(Cpo + cm_amp)           -(gel + gm_el + s(C2 + cm_el))         go + gel + s(Co + C2 + Cpo) |
```

A MOS device's charge is not reciprocal, so each coupling is taken as the node it enters sees it, and the reverse direction carries the device's transcapacitance: cm_fb of the feedback transistor, cm_amp of the amplifier (its gate-to-drain charge through the cascode) and cm_el and gm_el of the element pair and the adapt switch. C2 is the coupling of vo into vf, which sets A'. At tt and 100 pA the coupling of vf back into vo is 4 % larger, and a model that took C2 from that direction read A' 4 % low and the gain 4 % low at every level (design notes, The model read the gain low).

A photocurrent i enters pd as -i, so out/i is about af A'/gmf in the passband, with A' = (C1 + C2 + Clead)/C2. Gain per decade is |out/i| at 20 Hz times ln(10) and the light (or the diode current). Bandwidth is read from out/i against 20 Hz by the same routine as the bandwidth bench, and f0 and Q come from the pair of roots of det Y(s) left when the element's slow adaptation root is removed. Reduced to two poles, the pair is

```
omega0^2  = (gm gmf / A' + gs go) / (Cp' Co')
omega0/Q  = gs/Cp' + go/Co' + gm Clead / (A' Co' Cp')
```

with Cp' about Cp + Clead and Co' about Co + C2. The last term is the phase-lead capacitor's: at 20 pA gs/Cp' is small and Clead carries most of the damping. The ±20 % steps are integrated with the feedback transistor as its subthreshold exponential and without the element, whose slow adaptation the overshoot bench takes out by its tail fit. The output noise adds three uncorrelated sources through the loop: the shot noise 2q(I + Id) of light and dark current at pd, the feedback transistor's noise at pd, and the amplifier's noise at vo, the last two as simulated.

Every parameter comes from open-loop runs of the same extracted core at the same corner and light level (model/extract.py). A closed-loop .op gives the operating point only. Three instances of the core then hold pd, vf and vo with 0 V sources in series with 1 F, and each drives one of the three in an .ac run, which gives the nine admittances. Each is fitted as g + j omega C from 10 Hz to 10 kHz, and a fit that misses by more than 5 % stops the bench. Two DC sweeps with pd held and vf forced give gmf and gs, and a .noise run with pd fed by a noiseless current gives the short-circuit noise currents at pd and vo. Cp holds the photodiode's 1 pF, the extracted pd and pd_amp wiring and the device capacitances. At tt and 100 pA (`signoff sim signoff/golar.toml model --corner tt`, its record in parameters.json of the run folder) the parameters are as below. The cm_ entries and gm_el are the transcapacitances and the transconductance by which the nine admittances are not reciprocal.

<!-- model parameters: generated by make datasheet (model/table.py) from the model bench; do not edit -->
At tt and 100 pA (the model bench of signoff run signoff/golar.toml, on the extracted core):

| Parameter | Value | Parameter | Value |
|---|---|---|---|
| gmf | 2.88 nS | C2 | 220 fF |
| gs | 3.57 nS | Co | 1.48 pF |
| gm | 217 nS | cm_fb | -0.93 fF |
| go | 114 pS | cm_amp | 36.8 fF |
| gel | 13.7 fS | cm_el | 9.7 fF |
| gm_el | 0.022 fS | af | 0.842 |
| Cp | 1.13 pF | ff | 50.6 kHz |
| Clead | 337 fF | A' = (C1 + C2 + Clead)/C2 | 15.4 |
| Cpo | 0.85 fF | kappa = gmf/gs | 0.81 |
| C1 | 2.83 pF |  |  |
<!-- end of model parameters -->

The model bench runs these at 100 pA and 20 pA and its own closed-loop .ac of the extracted core at 100 pA, and prints bw_error_pct, the model's bandwidth less the core's over the core's (+0.05 % at tt, `signoff sim signoff/golar.toml model --corner tt`, against the 20 % allowed; the figures of the last full run are in the rows above). The sweep over the light range (`make model-sweep`, ten levels from 20 pA to 20 nA at each corner, 50 levels, none failed, on the present extracted core) compares the model with closed-loop .ac, .noise and ±20 % step runs of the extracted core at every level: gain within 0.17 %, bandwidth within 0.29 %, overshoot within 0.3 points and contrast noise within 0.5 %. What the row tests is that three nodes and these named elements are the whole loop. The model leaves out the follower's own noise, which is why the extracted core's output noise lies above the model's near 10 kHz in the noise curve, well past the loop's roll-off, and the element's conduction during a step.

The model carries three project rows of its own: its bandwidth at 100 pA against the specification's 500 Hz (worst 807 Hz at tt), and its overshoot on +20 % and -20 % steps at 20 pA against 25 %, where no transient runs in CI (worst 12.2 % and 12.6 % at ff_hot). A planted fault, amplifier_bias_quarter, draws the amplifier's bias mirror device 2 um wide instead of 8 um in both views, and the model's bandwidth falls to 220 to 388 Hz at the five corners.

## What is not covered

- There is no drawn photodiode. The benches use a bench model with an ideal 1 pF, and take only the dark current law from the kit's photodiode device.
- There is no bias generator. The 5 nA at iref comes from an ideal bench source, so the channel's spread with a real reference is not simulated.
- Mismatch is the kit's statistical device model on the extracted core and detector, run only on the mismatch rows (the transient gain at 1 nA at tt, the bandwidth at 100 pA at tt, ss_hot and ss_cold, the overshoot at 100 pA at tt and ff_cold, the detector's thresholds at tt, and the comparators' trip points at tt in their own configuration). Gradients across the die are not modelled.
- The power-up state of a latch in simulation is not fully trusted. ngspice can hold a latch at its balance point through a supply ramp. The channel benches set `.option chgtol=1e-17` against it, and the comparators keep both set inputs low during the ramp (design notes, The supply bench drew 11.8 uA). A stress run of the latches alone with set_on held at vdd through the ramp still froze a few mismatch samples. In use, the adapt pulse after power-up clears both latches.
- Magic's extraction is capacitance only, with no wire resistance. It also counts met4 over each MIM unit's bottom plate, about 9.5 fF a unit, which errs on the slow side (design notes, The bandwidth margin shrank on the extracted core).
- ngspice has no device noise in transient simulation. The noise row and the noise curve are small-signal .noise results at an operating point, and the step, start-up and detector waveforms are noiseless. Chatter of a comparator at its threshold is therefore not simulated. The latch keeps the first edge by design, so chatter cannot toggle an output, but the spread of the threshold with noise is not in the figures.
- The adaptation time constant is not specified. It depends on the expansive element's leakage, and the benches set the simulator's gmin to 1e-15 S so that gmin does not set it. The element pair's n-well floats, so with adapt low the DC operating point rests on gmin. The benches that start from an operating point with adapt low (bandwidth, noise, stability, range, function, gain, overshoot and startup) and the model's decks hold the adapted state at DC with two 1e15 H inductors, vo to vf and the well to vf, which no .ac or transient of theirs sees (design notes, The operating point failed at the cold corners).
- The supply current is specified at tt only, with the bench bias. Supply rejection is simulated only as the ±50 mV step of the supply_step row, and substrate coupling is not simulated.
- CI runs the five corners. Ten more crossings of process, supply, temperature and capacitor corner were run once outside CI, and their table is in [doc/crossings.md](crossings.md), on the core before the detector was drawn.
