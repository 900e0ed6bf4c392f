* GOLAR bandwidth: small-signal response at 100 pA
.include spice/golar_core.spice
.include benches/photodiode.spice
.option gmin=1e-15

Vdd vdd 0 {vdd}
Vlight light 0 dc 0.1 ac 1
Xpd pd 0 light golar_photodiode
Iref vdd iref 5n
Rref iref 0 10G
Cref iref 0 0.1p
Xdut vdd 0 iref pd pd out ref ibias 0 golar_core
Cout out 0 0.5p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 40 1 100k
wrdata bandwidth.txt v(out)
.endc
.end
