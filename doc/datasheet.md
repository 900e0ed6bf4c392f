# GOLAR datasheet

GOLAR is one channel of a continuous-time adaptive logarithmic photoreceptor for SKY130, built from 1.8 V devices. It turns the current of an n-well photodiode into a voltage that moves about 1 V per decade of light on short time scales, while an expansive element pulls the operating point back to its adapted level on long ones. The output therefore carries changes of contrast and forgets the mean light, which suits a microcontroller that watches the output and wakes when the light changes.

The circuit is the adaptive receptor of Delbruck's thesis (Investigations of Analog VLSI Visual Transduction and Motion Processing, chapter 2). The feedback transistor holds the photodiode node, a cascoded amplifier drives the capacitive divider, and the divider's ratio sets the gain. The expansive element across the upper capacitor adapts the output, and a source follower buffers it. A second, equal follower copies vf to ref, so out - ref is the change of light on the short time scale, and an adapt input shorts the element to take the present light as adapted. These are the receptor's side of the change detector that will make the channel a wake line.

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
                           +-- [expansive pfet] ---------+   (own n-well at vo)
                           +-- [adapt switch] -----------+   (same well, closed while adapt is high)
                           +----> [reference follower] ----> ref

 iref ---> [bias: nfet mirror] ---> amplifier bias, cascode gate, ibias (both follower sinks)
```

C2 and C1 are 1 and 12 MIM units of 10 x 10 um, Clead is two units of 8.66 x 8.66 um, and Cload is 6 units. With the loop closed, pd is held and vf moves by about 80 mV per decade of current, the feedback transistor's subthreshold swing. The divider multiplies that by about (C1 + C2 + Clead)/C2 at vo. Clead, from vf to pd, adds a zero that tracks the light and damps the dim levels.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | ground and substrate, every tap of the core |
| iref | input | bias current into the pin, 5 nA, mirrored to the amplifier and both follower sinks |
| pd | analog | photodiode node, with the feedback transistor's source and Clead on it. The photodiode's n-well connects here. |
| pd_amp | input | amplifier gate. Join it to pd at the photodiode. |
| out | output | follower output, about 1 V per decade of light |
| ref | output | vf through the reference follower; out - ref is zero once the receptor has adapted |
| ibias | output | the mirror's gate line, 5 nA per 5/4 nfet, for the change detector's bias |
| adapt | input | logic, active high: shorts vo to vf. Hold it 5 ms, and raise it once after power-up when the receptor has started. |

Every pin is a shape on met3 or met4 at the core's prBoundary: pd and pd_amp side by side on the north edge, which faces the photodiode, out and ref together at the south-west corner, iref, ibias and adapt on the west edge, and vdd and vss as met4 straps along the north and south edges. vf and vo are internal nets, labelled in the layout so that benches can probe them. The loop is cut at the core's boundary on purpose: every bench joins pd and pd_amp at the photodiode, except the stability bench, which places its loop-gain probe between them.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.62 to 1.98 V, 1.8 V typical |
| Temperature | 0 to 70 C, 27 C typical |
| Bias current into iref | 5 nA, from a bench source with 10 GOhm and 0.1 pF at the pin |
| Photodiode (bench model) | 1 pF, the light current and the dark current of the kit's n-well photodiode law for 110 x 110 um (0.7 pA at 27 C, 180 pA at 70 C), each with its shot noise |
| Light | 20 pA to 20 nA of photocurrent above dark |
| Output load | 0.5 pF |

Every figure is simulated at five corners, and the mismatch rows add 30 fixed-seed samples at tt and, where the row says so, at ss_hot, ss_cold or ff_cold.

| Corner | Process | Supply (V) | Temperature (C) | MIM capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 | 27 | typical |
| ss_cold | slow | 1.62 | 0 | high |
| ss_hot | slow | 1.62 | 70 | high |
| ff_cold | fast | 1.98 | 0 | low |
| ff_hot | fast | 1.98 | 70 | low |

## Performance

The first table holds every row of the whole channel, simulated on the core as extracted by Magic around the bench photodiode. Rows with the model as their source are figures of the Python model, whose parameters come from open-loop runs of the same extracted core (see Model). The second holds the row that the drawn core is held to on its own, next to its DRC and LVS. Typical is the tt figure, or the range of tt figures where a bench prints several (one per light level or step, or one per mismatch sample). Worst is the figure nearest its limit, and Where is its corner or sample. Margin is the distance of the worst figure from its limit, in the limit's own unit (points for a row in percent, degrees for phase). Status is signoff's own verdict, and a row that has no figure yet is listed with "no figure".

<!-- rows: generated by make datasheet from signoff run; do not edit -->
| Row | What it is | Limit | Unit | Typical | Worst | Where | Margin | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | Whole channel adapts and responds from 20 pA to 20 nA, per decade of diode current, typical | 0.5 to 1.5 | V/dec | 0.785 to 1.04 | 0.785 | tt | 0.285 V/dec | extracted layout | met |
| function | Whole channel adapts and responds from 20 pA to 20 nA, per decade of diode current | 0.5 to 1.5 | V/dec | 0.785 to 1.04 | 0.710 | ss_cold | 0.210 V/dec | extracted layout | met |
| gain | Transient gain at 1 nA per decade of light, extracted layout | 0.5 to 1.5 | V/dec | 1.03 to 1.04 | 0.938 | ss_cold | 0.438 V/dec | extracted layout | met |
| gain_mismatch | Transient gain at 1 nA per decade of light, mismatch | 0.5 to 1.5 | V/dec | 1.03 to 1.04 | 1.04 | tt sample 9 | 0.460 V/dec | extracted layout | met |
| bandwidth | Small-signal -3 dB bandwidth at 100 pA, extracted layout | 500 or more | Hz | 828 | 825 | ss_cold | 325 Hz | extracted layout | met |
| overshoot_100p | Overshoot on a +20 % step at 100 pA | 25 or less | % | 13.4 | 15.4 | ff_cold | 9.62 points | extracted layout | met |
| overshoot_20n | Overshoot on a +20 % step at 20 nA | 25 or less | % | 0 | 0 | tt | 25.0 points | extracted layout | met |
| noise | RMS contrast noise, 1 Hz to 10 kHz, at 100 pA | 1 or less | % | 0.375 | 0.781 | ff_hot | 0.219 points | extracted layout | met |
| range | Adapted output distance from either rail, 20 pA to 20 nA | 200 or more | mV | 301 to 1293 | 278 | ff_hot | 78.0 mV | extracted layout | met |
| supply | Supply current with the bench bias, typical | 1000 or less | nA | 53.0 | 53.0 | tt | 947 nA | extracted layout | met |
| stability | Receptor loop phase margin at 20 pA, 100 pA, 1 nA and 20 nA | 15 or more | deg | 56.2 to 89.6 | 53.8 | ff_cold | 38.8 deg | extracted layout | met |
| startup | Time from a supply ramp until the channel is in its operating window, at 20 pA and 20 nA | 50 or less | ms | 0.687 to 2.28 | 2.92 | ss_cold | 47.1 ms | extracted layout | met |
| model_bandwidth | Model bandwidth at 100 pA against the extracted transistors | -20 to 20 | % | 1.82 | 2.66 | ff_hot | 17.3 points | model against extracted layout | met |
| overshoot_100p_down | Overshoot on a -20 % step at 100 pA | 25 or less | % | 14.4 | 16.4 | ff_cold | 8.57 points | extracted layout | met |
| overshoot_20n_down | Overshoot on a -20 % step at 20 nA | 25 or less | % | 0 | 0.328 | ff_hot | 24.7 points | extracted layout | met |
| bandwidth_mismatch | Small-signal -3 dB bandwidth at 100 pA, mismatch | 500 or more | Hz | 807 to 860 | 807 | tt sample 25 | 307 Hz | extracted layout | met |
| bandwidth_mismatch_ss_hot | Small-signal -3 dB bandwidth at 100 pA, mismatch at ss_hot | 500 or more | Hz | no tt run | 961 | ss_hot sample 25 | 461 Hz | extracted layout | met |
| bandwidth_mismatch_ss_cold | Small-signal -3 dB bandwidth at 100 pA, mismatch at ss_cold | 500 or more | Hz | no tt run | 803 | ss_cold sample 25 | 303 Hz | extracted layout | met |
| overshoot_100p_down_mismatch_ff_cold | Overshoot on a -20 % step at 100 pA, mismatch at ff_cold | 25 or less | % | no tt run | 16.5 | ff_cold sample 22 | 8.50 points | extracted layout | met |
| overshoot_100p_mismatch | Overshoot on a +20 % step at 100 pA, mismatch | 25 or less | % | 13.3 to 13.6 | 13.6 | tt sample 11 | 11.4 points | extracted layout | met |
| overshoot_100p_down_mismatch | Overshoot on a -20 % step at 100 pA, mismatch | 25 or less | % | 14.3 to 14.5 | 14.5 | tt sample 22 | 10.5 points | extracted layout | met |
| model_bandwidth_100p | Model bandwidth at 100 pA | 500 or more | Hz | 841 | 837 | ss_cold | 337 Hz | model, from the extracted layout | met |
| model_overshoot_20p | Model overshoot on a +20 % step at 20 pA | 25 or less | % | 5.85 | 13.0 | ff_hot | 12.0 points | model, from the extracted layout | met |
| model_overshoot_20p_down | Model overshoot on a -20 % step at 20 pA | 25 or less | % | 3.17 | 13.3 | ff_hot | 11.7 points | model, from the extracted layout | met |
| adapt | out - ref 1 ms after a 5 ms adapt pulse, from power-up, at 20 pA and 20 nA | 5 or less | mV | 0.774 to 2.35 | 2.35 | tt | 2.65 mV | extracted layout | met |

From `signoff run signoff/golar.toml`.

| Row | What it is | Limit | Unit | Typical | Worst | Where | Margin | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| gain | Transient gain at 1 nA per decade of light, extracted core | 0.5 to 1.5 | V/dec | 1.03 to 1.04 | 0.938 | ss_cold | 0.438 V/dec | extracted layout | met |
| light_shield | Device, well and MIM area not covered by the vss plane on met5 | 0 or less | um2 | 0 | 0 | tt | 0 um2 | drawn layout, geometry | met |
| met5_vss_only | Area on met5 that is not the vss plane | 0 or less | um2 | 0 | 0 | tt | 0 um2 | drawn layout, geometry | met |
| pins_on_boundary | Ports whose pin shape does not reach the prBoundary | 0 or less |  | 0 | 0 | tt | 0 | drawn layout, geometry | met |

From `signoff run signoff/golar_core.toml`.
<!-- end of rows -->

Light levels count photocurrent above dark. When hot, the dark current dilutes a light step, so the gain per decade of light at 1 nA is lower than the gain per decade of diode current.

## Curves

The curves are generated by `make datasheet`, which expects `make signoff` and `make model-sweep` to have been run first.

![Step responses of the extracted core](golar_steps.png)

Step responses to +20 % (solid) and -20 % (dashed) light steps at 100 pA and 20 nA, at the five corners, shown against the output's level before the step. Generated by `make datasheet` from `signoff sim signoff/golar.toml overshoot` at each corner (extracted layout). At 100 pA the hot corners move less than half as far, because 180 pA of dark current adds to the light without adding to its step. The slow drift back toward zero after the ringing is the adaptation.

![Figures against light](golar_vs_light.png)

Gain per decade of diode current, -3 dB bandwidth, overshoot on +20 % and -20 % steps, and RMS contrast noise from 1 Hz to 10 kHz, against photocurrent. Generated by `make datasheet` from the model sweep of `make model-sweep`: the model as lines, one per corner, and closed-loop runs of the extracted core at the same levels as markers of the same colour. Each row's limit is marked at the level where it holds (the gain at 1 nA, bandwidth, overshoot and noise at 100 pA). A level at which the model could not be built is left out and named under the plot.

![Output noise density at 100 pA](golar_noise_spectrum.png)

Output noise density at 100 pA and tt. Generated by `make datasheet` from the model sweep of `make model-sweep`: the model's total and its three parts (shot noise of the light and dark currents, the feedback transistor, the amplifier), with the .noise result of the extracted core on top. Above about 5 kHz the extracted core lies up to 25 % above the model, because the model leaves out the follower's own noise.

## Layout

![golar_core as drawn, 138.8 x 98.8 um](golar_core_layout.png)

The core is 138.8 x 98.8 um inside its prBoundary, under a vss plane on met5 that shields every device and the MIM field from light. The MIM field on the east is a 7 x 7 array of units with a ring of dummies, and C1, Cload and Clead are placed in point-symmetric pairs about C2. The transistors sit west of the field, the mirror devices, the follower pair and the load pair each side by side with one orientation. The picture, with the pins at the edge and a 20 um scale bar, is generated by `make plot-layout`.

## Model

The Python model (model/receptor.py) is the receptor loop written as Kirchhoff's current law at its three nodes, pd (with pd_amp), vf and vo, with the follower behind vo as a gain af and one pole ff. With node voltages x and currents u injected into the nodes, Y(s) x = u and

```
Y(s) = | gs + s(Cp + Clead + Cpo)    -(gmf + s Clead)           -s Cpo                      |
       | -s Clead                     gel + s(C1 + C2 + Clead)   -(gel + s C2)               |
       | gm - s Cpo                  -(gel + s C2)               go + gel + s(Co + C2 + Cpo) |
```

A photocurrent i enters pd as -i, so out/i is about af A'/gmf in the passband, with A' = (C1 + C2 + Clead)/C2. Gain per decade is |out/i| at 20 Hz times ln(10) and the light (or the diode current). Bandwidth is read from out/i against 20 Hz by the same routine as the bandwidth bench, and f0 and Q come from the pair of roots of det Y(s) left when the element's slow adaptation root is removed. Reduced to two poles, the pair is

```
omega0^2  = (gm gmf / A' + gs go) / (Cp' Co')
omega0/Q  = gs/Cp' + go/Co' + gm Clead / (A' Co' Cp')
```

with Cp' about Cp + Clead and Co' about Co + C2. The last term is the phase-lead capacitor's: at 20 pA gs/Cp' is small and Clead carries most of the damping. The ±20 % steps are integrated with the feedback transistor as its subthreshold exponential and without the element, whose slow adaptation the overshoot bench takes out by its tail fit. The output noise adds three uncorrelated sources through the loop: the shot noise 2q(I + Id) of light and dark current at pd, the feedback transistor's noise at pd, and the amplifier's noise at vo, the last two as simulated.

Every parameter comes from open-loop runs of the same extracted core at the same corner and light level (model/extract.py). A closed-loop .op gives the operating point only. Three instances of the core then hold pd, vf and vo with 0 V sources in series with 1 F, and each drives one of the three in an .ac run, which gives the nine admittances. Each is fitted as g + j omega C from 10 Hz to 10 kHz, and a fit that misses by more than 5 % stops the bench. Two DC sweeps with pd held and vf forced give gmf and gs, and a .noise run with pd fed by a noiseless current gives the short-circuit noise currents at pd and vo. Cp holds the photodiode's 1 pF, the extracted pd and pd_amp wiring and the device capacitances. At tt and 100 pA (`signoff sim signoff/golar.toml model --corner tt`, its record in parameters.json of the run folder) the parameters are:

| Parameter | Value | Parameter | Value |
|---|---|---|---|
| gmf | 2.88 nS | gm | 102 nS |
| gs | 3.57 nS ((I + Id)/UT is 3.89 nS) | go | 87 pS |
| kappa = gmf/gs | 0.81 | Co | 1.38 pF |
| Cp | 1.05 pF | C1 | 3.06 pF |
| Clead | 223 fF | C2 | 220 fF |
| Cpo | 0.5 fF | A' | 15.9 |
| gel | 17 fS | af, ff | 0.84, 53 kHz |

The model bench runs these at 100 pA and 20 pA and its own closed-loop .ac of the channel at 100 pA, and prints bw_error_pct, the model's bandwidth less the channel's over the channel's. `signoff run signoff/golar.toml` puts it between +1.6 % and +2.7 % at the five corners, against the 20 % allowed. The sweep over the light range (`make model-sweep`, ten levels from 20 pA to 20 nA at each corner, 50 levels, none failed) compares the model with closed-loop .ac, .noise and ±20 % step runs of the extracted core at every level: bandwidth within 4.2 %, gain within 3.8 %, overshoot within 0.5 points, contrast noise within 1.9 %. The agreement should be close, because the model is a linearization of the very netlist it is compared with. On the core before the retune and the redraw it was within 0.2 % on bandwidth and 0.05 % on gain, and the model now reads the gain about 3.3 % low at every level, which we have not traced yet. What the row tests is that three nodes and these named elements are the whole loop. The model leaves out the follower's own noise, which is why the extracted core's output noise lies above the model's near 10 kHz in the noise curve, well past the loop's roll-off, and the element's conduction during a step, which the extracted core shows as 0.5 % of overshoot on the -20 % step at 20 nA and 70 C where the model has none.

The model carries three project rows of its own: its bandwidth at 100 pA against the specification's 500 Hz (worst 837 Hz at ss_cold), and its overshoot on +20 % and -20 % steps at 20 pA against 25 %, where no transient runs in CI (worst 13.0 % and 13.3 % at ff_hot). A planted fault, amplifier_bias_quarter, draws the amplifier's bias mirror device 2 um wide instead of 8 um in both views, and the model's bandwidth falls to 232 to 407 Hz at the five corners.

## What is not covered

- There is no drawn photodiode. The benches use a bench model with an ideal 1 pF, and take only the dark current law from the kit's photodiode device.
- There is no bias generator. The 5 nA at iref comes from an ideal bench source, so the channel's spread with a real reference is not simulated.
- Mismatch is the kit's statistical device model on the extracted netlist, run only on the mismatch rows (the transient gain at 1 nA at tt, the bandwidth at 100 pA at tt, ss_hot and ss_cold, and the overshoot at 100 pA at tt and ff_cold). Gradients across the die are not modelled.
- Magic's extraction is capacitance only, with no wire resistance. It also counts met4 over each MIM unit's bottom plate, about 9.5 fF a unit, which errs on the slow side (design notes, The bandwidth margin shrank on the extracted core).
- ngspice has no device noise in transient simulation. The noise row and the noise curve are small-signal .noise results at an operating point, and the step and start-up waveforms are noiseless.
- The adaptation time constant is not specified. It depends on the expansive element's leakage, and the benches set the simulator's gmin to 1e-15 S so that gmin does not set it.
- The supply current is specified at tt only, with the bench bias. Supply rejection and substrate coupling are not simulated.
- CI runs the five corners. Ten more crossings of process, supply, temperature and capacitor corner were run once outside CI, and their table is in Crossing runs.
