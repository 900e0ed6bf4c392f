# GOLAR

GOLAR is one channel of a continuous-time adaptive logarithmic photoreceptor for SKY130, built from 1.8 V devices and specified from 1.62 to 1.98 V and 0 to 70 C. It turns the current of an on-die n-well photodiode into a voltage that moves about 1 V for each decade of light on short time scales, while an expansive adaptive element pulls the operating point back on long ones. A microcontroller that wakes when light changes watches the output. The receptor is the adaptive circuit of Delbruck's thesis (Investigations of Analog VLSI Visual Transduction and Motion Processing, chapter 2): a feedback transistor from the photodiode node, a cascoded inverting amplifier, and a MIM capacitive divider with the expansive element across its upper capacitor, which sets the gain.

The channel is hand-written SPICE for ngspice, and its core is drawn in Magic from the kit's device generators. Every bench simulates the extracted core at five corners. A Python model of the loop takes its parameters from open-loop runs of the same extracted core and agrees with it within 2.7 % on bandwidth at 100 pA. The datasheet is [doc/datasheet.md](doc/datasheet.md).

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
                +--------+        +---- expansive pfet (own n-well at vo) -+---- Cload (6 units) ---- vss
                                  +---- adapt switch (same well) ----------+   (closed while adapt is high)
                                  +---------------------------------------------> [reference follower] --> ref
 bench iref --> [bias: nfet mirror] --> amplifier bias, cascode gate, ibias (both follower sinks)
```

The loop is cut at the core's boundary. pd carries the feedback source and Clead, and pd_amp is the amplifier gate alone. Every bench joins the two at the photodiode, except the stability bench, which puts Tian's probe between them. ref is vf through a follower equal to the output follower, so out - ref is the change of light on the short time scale and is zero once the receptor has adapted. The change detector will watch it. While adapt is high, the adapt switch shorts vo to vf and the receptor takes the present light as adapted. Every bench here holds adapt low and leaves ref and ibias unloaded, except the adapt bench.

## Blocks

| Cell | File | Ports | Contents |
|---|---|---|---|
| golar_feedback | spice/golar_feedback.spice | vdd pd vf vss | nfet_01v8 8/1 from vdd to pd, and Clead from vf to pd (two 8.66 um MIM units, the phase-lead capacitor) |
| golar_amplifier | spice/golar_amplifier.spice | vdd in out vcas ibias vss | nfet_01v8 input 10/2, nfet cascode 2/1, pfet_01v8 load mirror 2/8, at 8 nA |
| golar_divider | spice/golar_divider.spice | vo vf vss adapt_b | C2 of one cap_mim_m3_1 10 x 10 um unit, C1 of 12 units, expansive pfet_01v8 0.42/2 with its well at vo, and the adapt switch, pfet_01v8 0.42/0.15 in the same well sharing the element's vf diffusion |
| golar_bias | spice/golar_bias.spice | vdd iref ibamp vcas ibfol vss | nfet mirror on the 5 nA bench current, 8 nA for the amplifier, cascode gate from a source follower on a diode stack |
| golar_follower | spice/golar_follower.spice | vdd vo out ibfol vss | nfet_01v8_lvt 10/1 source follower and its 5 nA sink |
| golar_core | spice/golar_core.spice, layout/golar_core.tcl | vdd vss iref pd pd_amp out ref ibias adapt | the five blocks, a second golar_follower from vf to ref, the adapt inverter and six MIM units of load on vo; vf and vo are labelled in the layout for probes |

ibias is the gate line of the mirror, which sets both follower sinks. The photodiode is a bench model (benches/photodiode.spice) and is never part of the core: an ideal 1 pF, the light current through an ideal junction so that .noise sees its 2qI shot noise, and the dark current of the kit's n-well photodiode law for 110 x 110 um (0.7 pA at 27 C, 180 pA at 70 C) with its own shot noise.

| Port | Use |
|---|---|
| vdd, vss | supply, 1.62 to 1.98 V; straps on met4 along the north and south edges |
| iref | bench bias current, 5 nA into the mirror |
| pd, pd_amp | the photodiode's cathode, joined to both outside the core |
| out | the receptor's output, about 1 V per decade of light on short time scales |
| ref | vf through the reference follower |
| ibias | the mirror's gate line, for the change detector's bias |
| adapt | logic input, active high: vo is shorted to vf while it is high |

## Layout

![golar_core as drawn, 138.8 x 98.8 um](doc/golar_core_layout.png)

The core is 138.8 x 98.8 um inside its prBoundary. The picture is generated by `make plot-layout` (layout/plot.py) from the GDS that `make layout` draws, with the pins at the edge and a 20 um scale bar.

The photodiode is meant to sit north of the core, where pd and pd_amp leave side by side at the north-west corner of the MIM field. out and ref leave together at the south-west corner, away from the bias pins, and iref, ibias and adapt leave on the west edge beside the mirror and the adapt inverter. vdd and vss are straps on met4 along the north and south edges.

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

The transistors sit west of the field. The mirror row holds the bias reference, the amplifier bias, the cascode sink and the two follower sinks side by side with one orientation. The row above holds the amplifier input and cascode, the cascode follower, the stack and the output and reference followers side by side, and the pfet load pair sits above it. The feedback transistor sits on the field's vf line, and the expansive element and the adapt switch sit above it in their own n-well at vo, with one vf diffusion between their gates. The adapt inverter is in the north-west corner. Every ptap is on vss.

Extraction is capacitance only. The drawn core puts these loads on the loop nodes (`signoff extract signoff/golar_core.toml`):

| Net | Total wiring | To vss |
|---|---|---|
| pd | 48.2 fF | 26.2 fF |
| pd_amp | 22.9 fF | 18.0 fF |
| vf | 312 fF | 277 fF |
| vo | 202 fF | 184 fF |
| out | 14.0 fF | 6.7 fF |
| ref | 15.2 fF | 6.2 fF |

Magic counts about 9.5 fF between the plates of every 10 um MIM unit (met4 over the unit's own met3 bottom plate, with the capm plate between them; see doc/design_notes.rst). Of the 11.2 fF from vo to vf, 1.7 fF lies outside C2, under the 2 fF that the layout rules allow.

## Results

The table below is generated by `make results` (datasheet/rows.py) from the spec table and report that `signoff run` leaves in build/signoff/, so it shows what the last run judged. Each row runs at the five corners tt, ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 70 C), ff_cold (1.98 V, 0 C) and ff_hot (1.98 V, 70 C) unless its text says typical, and the mismatch rows run 30 fixed-seed samples. Worst is signoff's own worst figure, the one nearest its limit, and Where is its corner or sample. Margin is that figure's distance inside the limit in the limit's unit (points for a row in percent). Range is the least and greatest figure over the corners or samples. Source says whether the figure comes from the extracted layout, the schematic or the model. The goals are design targets with margin over the rows, and signoff's goals check judges them.

<!-- results: generated by make results (datasheet/rows.py) from signoff run; do not edit -->
| Row | Limit | Worst | Where | Margin | Range | Source | Status |
|---|---|---|---|---|---|---|---|
| Whole channel adapts and responds from 20 pA to 20 nA, per decade of diode current, typical | 0.5 to 1.5 V/dec | 0.785 V/dec | tt | 0.285 V/dec | 0.785 to 1.04 | extracted layout | met |
| Whole channel adapts and responds from 20 pA to 20 nA, per decade of diode current | 0.5 to 1.5 V/dec | 0.710 V/dec | ss_cold | 0.210 V/dec | 0.710 to 1.16 | extracted layout | met |
| Transient gain at 1 nA per decade of light, extracted layout | 0.5 to 1.5 V/dec | 0.938 V/dec | ss_cold | 0.438 V/dec | 0.938 to 1.04 | extracted layout | met |
| Transient gain at 1 nA per decade of light, mismatch | 0.5 to 1.5 V/dec | 1.04 V/dec | tt sample 9 | 0.460 V/dec | 1.03 to 1.04 | extracted layout | met |
| Small-signal -3 dB bandwidth at 100 pA, extracted layout | 500 Hz or more | 825 Hz | ss_cold | 325 Hz | 825 to 1222 | extracted layout | met |
| Overshoot on a +20 % step at 100 pA | 25 % or less | 15.4 % | ff_cold | 9.62 points | 6.70 to 15.4 | extracted layout | met |
| Overshoot on a +20 % step at 20 nA | 25 % or less | 0 % | tt | 25.0 points | 0 | extracted layout | met |
| RMS contrast noise, 1 Hz to 10 kHz, at 100 pA | 1 % or less | 0.781 % | ff_hot | 0.219 points | 0.368 to 0.781 | extracted layout | met |
| Adapted output distance from either rail, 20 pA to 20 nA | 200 mV or more | 278 mV | ff_hot | 78.0 mV | 278 to 1543 | extracted layout | met |
| Supply current with the bench bias, typical | 1000 nA or less | 53.0 nA | tt | 947 nA | 53.0 | extracted layout | met |
| Receptor loop phase margin at 20 pA, 100 pA, 1 nA and 20 nA | 15 deg or more | 53.8 deg | ff_cold | 38.8 deg | 53.8 to 89.7 | extracted layout | met |
| Time from a supply ramp until the channel is in its operating window, at 20 pA and 20 nA | 50 ms or less | 2.92 ms | ss_cold | 47.1 ms | 0.528 to 2.92 | extracted layout | met |
| Model bandwidth at 100 pA against the extracted transistors | -20 to 20 % | 2.66 % | ff_hot | 17.3 points | 1.60 to 2.66 | model against extracted layout | met |
| Overshoot on a -20 % step at 100 pA | 25 % or less | 16.4 % | ff_cold | 8.57 points | 8.09 to 16.4 | extracted layout | met |
| Overshoot on a -20 % step at 20 nA | 25 % or less | 0.328 % | ff_hot | 24.7 points | 0 to 0.328 | extracted layout | met |
| Small-signal -3 dB bandwidth at 100 pA, mismatch | 500 Hz or more | 807 Hz | tt sample 25 | 307 Hz | 807 to 860 | extracted layout | met |
| Small-signal -3 dB bandwidth at 100 pA, mismatch at ss_hot | 500 Hz or more | 961 Hz | ss_hot sample 25 | 461 Hz | 961 to 1040 | extracted layout | met |
| Small-signal -3 dB bandwidth at 100 pA, mismatch at ss_cold | 500 Hz or more | 803 Hz | ss_cold sample 25 | 303 Hz | 803 to 860 | extracted layout | met |
| Overshoot on a -20 % step at 100 pA, mismatch at ff_cold | 25 % or less | 16.5 % | ff_cold sample 22 | 8.50 points | 16.3 to 16.5 | extracted layout | met |
| Overshoot on a +20 % step at 100 pA, mismatch | 25 % or less | 13.6 % | tt sample 11 | 11.4 points | 13.3 to 13.6 | extracted layout | met |
| Overshoot on a -20 % step at 100 pA, mismatch | 25 % or less | 14.5 % | tt sample 22 | 10.5 points | 14.3 to 14.5 | extracted layout | met |
| Model bandwidth at 100 pA | 500 Hz or more | 837 Hz | ss_cold | 337 Hz | 837 to 1253 | model, from the extracted layout | met |
| Model overshoot on a +20 % step at 20 pA | 25 % or less | 13.0 % | ff_hot | 12.0 points | 4.58 to 13.0 | model, from the extracted layout | met |
| Model overshoot on a -20 % step at 20 pA | 25 % or less | 13.3 % | ff_hot | 11.7 points | 2.03 to 13.3 | model, from the extracted layout | met |
| out - ref 1 ms after a 5 ms adapt pulse, from power-up, at 20 pA and 20 nA | 5 mV or less | 2.35 mV | tt | 2.65 mV | 0.579 to 2.35 | extracted layout | met |

From `signoff run signoff/golar.toml`.

Goals of `signoff run signoff/golar.toml` (16 of 16 met):

| Goal on the row | Target | Figure | Margin | Status |
|---|---|---|---|---|
| Small-signal -3 dB bandwidth at 100 pA, extracted layout | 750 Hz or more | 825 Hz | 75.5 Hz | pass |
| Small-signal -3 dB bandwidth at 100 pA, mismatch | 600 Hz or more | 807 Hz | 207 Hz | pass |
| Small-signal -3 dB bandwidth at 100 pA, mismatch at ss_hot | 600 Hz or more | 961 Hz | 361 Hz | pass |
| Small-signal -3 dB bandwidth at 100 pA, mismatch at ss_cold | 600 Hz or more | 803 Hz | 203 Hz | pass |
| Overshoot on a +20 % step at 100 pA | 20 % or less | 15.4 % | 4.62 points | pass |
| Overshoot on a -20 % step at 100 pA | 20 % or less | 16.4 % | 3.57 points | pass |
| Overshoot on a +20 % step at 20 nA | 20 % or less | 0 % | 20.0 points | pass |
| Overshoot on a -20 % step at 20 nA | 20 % or less | 0.328 % | 19.7 points | pass |
| Overshoot on a +20 % step at 100 pA, mismatch | 20 % or less | 13.6 % | 6.39 points | pass |
| Overshoot on a -20 % step at 100 pA, mismatch | 20 % or less | 14.5 % | 5.51 points | pass |
| Overshoot on a -20 % step at 100 pA, mismatch at ff_cold | 20 % or less | 16.5 % | 3.50 points | pass |
| Model overshoot on a +20 % step at 20 pA | 20 % or less | 13.0 % | 7.03 points | pass |
| Model overshoot on a -20 % step at 20 pA | 20 % or less | 13.3 % | 6.68 points | pass |
| RMS contrast noise, 1 Hz to 10 kHz, at 100 pA | 0.9 % or less | 0.781 % | 0.119 points | pass |
| Adapted output distance from either rail, 20 pA to 20 nA | 250 mV or more | 278 mV | 28.0 mV | pass |
| Supply current with the bench bias, typical | 100 nA or less | 53.0 nA | 47.0 nA | pass |

| Row | Limit | Worst | Where | Margin | Range | Source | Status |
|---|---|---|---|---|---|---|---|
| Transient gain at 1 nA per decade of light, extracted core | 0.5 to 1.5 V/dec | 0.938 V/dec | ss_cold | 0.438 V/dec | 0.938 to 1.04 | extracted layout | met |
| Device, well and MIM area not covered by the vss plane on met5 | 0 um2 or less | 0 um2 | tt | 0 um2 | 0 | drawn layout, geometry | met |
| Area on met5 that is not the vss plane | 0 um2 or less | 0 um2 | tt | 0 um2 | 0 | drawn layout, geometry | met |
| Ports whose pin shape does not reach the prBoundary | 0 or less | 0 | tt | 0 | 0 | drawn layout, geometry | met |

From `signoff run signoff/golar_core.toml`.
<!-- end of results -->

The -20 % overshoot rows, the mismatch rows on bandwidth and overshoot, and the model's bandwidth and 20 pA overshoot rows are the project's own. The specification's overshoot rows take the +20 % step, but Q rises as the light falls, so the falling step is the less damped one. Q at 100 pA also sits in a narrow window between the bandwidth and overshoot rows and is set by mirror ratios and capacitor units, so those rows run mismatch as well.

### Model

model/receptor.py writes the loop as Kirchhoff's current law at pd, vf and vo, with the phase-lead capacitor between vf and pd, the dark current at every level, the follower as one pole, and the noise of the light and dark currents, the feedback transistor and the amplifier. model/extract.py takes every parameter from open-loop runs of the extracted core at the corner and light level: two DC sweeps of the feedback transistor with pd held and vf forced, three .ac runs that drive one of pd, vf and vo with the other two held, and a .noise run with pd fed by a noiseless current. The model bench (`python3 -m model.bench`, a command bench of signoff/golar.toml) runs them at 100 pA and 20 pA with its own closed-loop .ac of the channel at 100 pA. The model's bandwidth is 1.6 % to 2.7 % above the channel's at the five corners. `make model-sweep` runs the model and the extracted channel at ten levels from 20 pA to 20 nA at each corner, outside CI, into build/model/. At all 50 levels bandwidth agrees within 4.2 %, gain within 3.8 %, overshoot within 0.5 points and contrast noise within 1.9 %. On the core before the retune and the redraw the same sweep agreed within 0.2 % on bandwidth, and the model now reads the gain about 3.3 % low at every level, which we have not traced yet. The datasheet's Model section gives the equations, the parameters and what the model leaves out.

### Crossings

Each bench is also run once, outside CI, at ten crossings of process, supply, temperature and capacitor corner that the five corners leave out (slow at 1.98 V, fast at 1.62 V, fast transistors with capacitors high and slow with capacitors low at both temperatures, and sf and fs at typical conditions). `make crossings` runs them on the extracted core, writes the full table to doc/crossings.md and the summary below, and compares every figure with the worst of the five CI corners in signoff's own table, so `make signoff` must have run first. A figure nearer its limit than any CI corner is listed here.

<!-- crossings: generated by make crossings (crossings/run.py); do not edit -->
Every bench of crossings/golar_crossings.toml at each of its crossing corners on golar_core, extracted by Magic, judged by `signoff sim`: 110 runs, 0 missed rows, 0 failed runs.

Figures nearer their limit than the worst of the CI corners (signoff's table, build/signoff/golar/spec/table.md):

| Row | Crossing | Figure | Margin | Worst at the CI corners | Where | Margin there |
|---|---|---|---|---|---|---|
| bandwidth | sf | 818.8 Hz | 318.8 Hz | 825.5 Hz | ss_cold | 325.5 Hz |
| overshoot_100p | ss_cold_cap_low | 15.39 % | 9.605 points | 15.38 % | ff_cold | 9.620 points |
| range | ff_hot_low_vdd | 275.1 mV | 75.10 mV | 278.0 mV | ff_hot | 78.00 mV |
| range | sf | 273.5 mV | 73.53 mV | 278.0 mV | ff_hot | 78.00 mV |
| stability | ss_cold_cap_low | 53.72 deg | 38.72 deg | 53.84 deg | ff_cold | 38.84 deg |
| startup | sf | 3.332 ms | 46.67 ms | 2.917 ms | ss_cold | 47.08 ms |
| overshoot_100p_down | ff_cold_low_vdd | 16.48 % | 8.524 points | 16.43 % | ff_cold | 8.566 points |
| overshoot_100p_down | ss_cold_cap_low | 16.59 % | 8.415 points | 16.43 % | ff_cold | 8.566 points |
| model_bandwidth_100p | sf | 832.3 Hz | 332.3 Hz | 837.4 Hz | ss_cold | 337.4 Hz |
| adapt | sf | 2.438 mV | 2.562 mV | 2.351 mV | tt | 2.649 mV |
| adapt | ss_cold_high_vdd | 2.352 mV | 2.648 mV | 2.351 mV | tt | 2.649 mV |

Rows held at some corners only are not compared: function_tt, supply.
<!-- end of crossings -->

## Running it

The project needs ngspice, Magic, netgen and KLayout, the sky130A kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and the sign-off command `signoff`, which is installed on the project's machines and is the project's sign-off. While an item that fails stands in signoff/pending, the verdict is SIGNOFF OPEN.

On a fresh machine, the first two commands need nothing run before them. Each installs the packages of requirements.txt (once, recorded in build/packages.stamp) and draws the core it reads.

```
make channel     # every bench of signoff/golar.toml at the typical corner, figures printed
make check       # the tests: measurement scripts, model, datasheet and crossing scripts, layout picture, netlists
make layout      # draw the core in Magic into build/layout/golar_core.gds
make signoff     # signoff run on every configuration in signoff/, as CI does, then each one's verdict
make results     # the README's results table, from what make signoff left in build/signoff/
make crossings   # every bench once at each crossing, outside CI, into doc/crossings.md and the README
make model-sweep # the model and the extracted channel from 20 pA to 20 nA at each corner, into build/model/
make datasheet   # the datasheet's curves, its row table and the README's results, after make signoff and make model-sweep
make plot-layout # the layout picture, with $PYTHON_EXE (KLayout's Python module)
```

The last line of each configuration's `signoff run` is its verdict, and only SIGNOFF PASS is signed off. `make signoff` prints every configuration's verdict line at the end (for example `signoff/golar.toml: SIGNOFF PASS golar: ...`) and fails unless both are SIGNOFF PASS, so SIGNOFF OPEN, FAIL, ERROR or a run with no verdict line fails it although `signoff run` exits 0 on OPEN. The full output of each run is kept in build/logs/.

The long targets print one line per finished run (bench, corner, ok or failed, seconds) and keep signoff's output in each run's folder. `make crossings` runs `CROSSING_WORKERS` runs at a time (4 by default) and `make model-sweep` runs `MODEL_WORKERS` corners at a time (3 by default), for example `make crossings CROSSING_WORKERS=2` on a shared machine.

`.ci/run` installs the packages, runs `make check`, draws the core, runs `signoff run` on each configuration and prints signoff/pending.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/golar.toml | models | every row of the specification and the project's own rows, on benches of the whole channel around the extracted core and on the model bench; the faults lead_cap_to_ground and amplifier_bias_quarter |
| signoff/golar_core.toml | analog | the drawn core alone: DRC, LVS, extraction, the gain row and the shield and pin rows of layout/shield.py; the fault cascode_gate_on_mirror_bus |

The three planted faults are patches in tests/faults/. lead_cap_to_ground moves both Clead units' bottom plates from pd to vss in the schematic and in the MIM field alike, so the core is drawn again and still matches, and the function row must fail on the extracted circuit. amplifier_bias_quarter draws the amplifier's bias mirror device 2 um wide instead of 8 um, in the schematic and the Magic script alike, and the model's bandwidth row must fail (232 to 407 Hz, since the amplifier's gm falls to a quarter). cascode_gate_on_mirror_bus drops the amplifier cascode's gate onto the mirror gate bus in the layout script only, and LVS must fail.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and golar_core |
| layout/ | the Magic script of the core (golar_core.tcl, MIM field and transistors), the shield and pin check (shield.py) and the picture script |
| benches/ | the ngspice testbenches and the bench photodiode |
| measure/ | the measurement scripts that benches run after ngspice (tail fit, -3 dB search, noise integral, Tian loop gain, start-up time) |
| model/ | the receptor model, its parameter runs on the extracted core, the model bench and the light sweep |
| datasheet/ | the scripts that draw the datasheet's curves and fill its row table |
| crossings/ | the crossing corners and the script that runs and judges them |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | the datasheet and its curves, the design review table, the design notes, the crossing table and the layout picture |

## Status

The core is drawn again under its light shield, with a prBoundary and pins, the reference follower and the adapt switch. It is DRC clean and LVS matched, and the whole channel meets every row of the specification, the project's own rows and every goal on the extracted core at five corners, and every row at the ten crossings outside CI. All three planted faults are caught, and `signoff run` ends in SIGNOFF PASS on both configurations. signoff/pending lists the change detector (the comparator pair, the event latches and golar_channel), which is not built yet.
