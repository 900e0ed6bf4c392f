* GOLAR channel: receptor core and change detector

* The three cells come from the sign-off netlists: the core as drawn and extracted,
* the comparators and latches as schematics. This level is never listed as a cell.
.subckt golar_channel vdd vss iref pd pd_amp adapt out on off
Xcore vdd vss iref pd pd_amp out ref ibias adapt golar_core
Xcomparators vdd vss out ref ibias set_on set_off golar_comparators
Xlatches vdd vss set_on set_off adapt on off golar_latches
.ends golar_channel
