* GOLAR memory curve, slow mode: out - ref for 300 ms after a +-40 % step at 1 nA
.include spice/golar_channel.spice
.include benches/photodiode.spice
.option gmin=1e-15

* The latch nodes hold about 1 fC, under the default chgtol of 10 fC, so the step control
* ignored them and a latch could ring, change state or stop at its balance point inside one
* long step. chgtol=1e-17 makes their charge count. Runs with 1 to 5 ns steps agree.
.option chgtol=1e-17

Vdd vdd 0 {vdd}
Vlight light 0 dc 1
Xpd pd 0 light golar_photodiode
Iref vdd iref 5n
Rref iref 0 10G
Cref iref 0 0.1p
Xdut vdd 0 iref pd pd adapt vdd out on off golar_channel
Cout out 0 0.5p
Con on 0 1p
Coff off 0 1p

* adapt high through the operating point and for the 40 ms that slow mode needs to settle
Vadapt adapt_drive 0 pwl(0 {vdd} 40m {vdd} 40.001m 0)
Radapt adapt_drive adapt 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* step at 45 ms
foreach ratio 0.6 1.4
  alter Vlight pwl = [ 0 1 45m 1 45.001m $ratio ]
  tran 20u 345m 0 20u
  set fname = memory_curve_slow_{$ratio}.txt
  wrdata $fname v(out) v(xdut.ref) v(adapt) v(light)
end
.endc
.end
