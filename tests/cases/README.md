# Test inputs

Small inputs that the project wrote itself. The broken wrdata files (`empty.txt`, `garbled_row.txt`, `short_row.txt`, `nan_value.txt`, `no_vector.txt`) and the decks are hand-written.

`overshoot_ss_cold_100p_down.txt` is generated: it is every second row of `overshoot_0.1_0.8.txt` written by `benches/overshoot.sp` at the ss_cold corner (`signoff run signoff/golar.toml`, schematic). It is kept as a real receptor tail for the overshoot fit.

`layout_plane_hole.patch` and `layout_pin_inside.patch` are planted bugs for `tests/test_layout.py`. Each is applied to a copy of `layout/golar_core.tcl`, which is then drawn in Magic: the first cuts a hole in the vss plane on met5 over the mirror reference, the second draws the adapt pin 2 um inside the boundary. `layout/shield.py` must report the open area and name the pin.

`logic_windows.txt` is hand-written: six windows on a record in which on rises at 30 ms and off stays low. The first three hold and the last three do not, which `tests/test_measure_logic.py` checks one by one and as the count of 3.

`events_curve_ss_hot_1.txt` is generated: every 40th row of `events_curve_1.txt` written by `benches/events_curve.sp` at ss_hot (`signoff sim datasheet/golar_datasheet.toml events_curve --corner ss_hot`, extracted core with the comparators and latches as schematics). +40 % of light from 37 to 42 ms raises on until adapt at 50 ms, and -40 % from 57 to 62 ms raises off until 70 ms.

`memory_curve_default_1.4.txt` is written from a formula, not simulated: the light steps from 1 to 1.4 at 5 ms, out - ref rises linearly to 100 mV at 6 ms and then decays as exp(-(t - 6 ms)/200 ms), so the share kept 50 ms after the reference is 100 exp(-0.25) = 77.88 %.

`characterisation_table.md` is hand-written through `characterise.run.table` for the detector tests, with round figures at tt and ss_hot that were chosen for the test and are not results.
