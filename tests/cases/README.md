# Test inputs

Small inputs that the project wrote itself. The broken wrdata files (`empty.txt`, `garbled_row.txt`, `short_row.txt`, `nan_value.txt`, `no_vector.txt`) and the decks are hand-written.

`overshoot_ss_cold_100p_down.txt` is generated: it is every second row of `overshoot_0.1_0.8.txt` written by `benches/overshoot.sp` at the ss_cold corner (`signoff run signoff/golar.toml`, schematic). It is kept as a real receptor tail for the overshoot fit.

`layout_plane_hole.patch` and `layout_pin_inside.patch` are planted bugs for `tests/test_layout.py`. Each is applied to a copy of `layout/golar_core.tcl`, which is then drawn in Magic: the first cuts a hole in the vss plane on met5 over the mirror reference, the second draws the adapt pin 2 um inside the boundary. `layout/shield.py` must report the open area and name the pin.

`logic_windows.txt` is hand-written: six windows on a record in which on rises at 30 ms and off stays low. The first three hold and the last three do not, which `tests/test_measure_logic.py` checks one by one and as the count of 3.
