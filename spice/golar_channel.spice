* GOLAR channel: receptor core and change detector

* The three cells come from the sign-off netlists, each drawn and extracted.
* This level is never listed as a cell.
.subckt golar_channel vdd vss iref pd pd_amp adapt slow out on off
Xcore vdd vss iref pd pd_amp out ref ibias adapt slow golar_core
Xcomparators vdd vss out ref ibias set_on set_off golar_comparators
Xlatches vdd vss set_on set_off adapt on off golar_latches

* The element pair's n-well (the core's net well) floats, and Magic extracts no junction from
* a well to the substrate, so that junction is added here at the drawn well's area and perimeter.
* Its law is the kit's sky130_fd_pr__model__parasitic__diode_ps2nw at tt, typed in because the
* combined models that the benches load do not carry it.
Dwell vss xcore.well golar_well_junction area=16.77 pj=25.36
.model golar_well_junction d level=3 tlevc=1 area=1e12 js=4.21e-18 jsw=4.94e-18 n=1.0791
+ eg=1.17 xti=5.2 tref=30 cj=8.998e-17 mj=0.4509 pb=0.5348 cjsw=5.761e-16 mjsw=0.2433 php=0.5348
+ cta=0.00165 ctp=0.0008 tpb=0.0022563 tphp=0.00165 bv=16.848 ibv=0.00106
.ends golar_channel
