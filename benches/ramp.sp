* GOLAR ramp: a change of +-40 % over 5 ms at 1 nA raises the right output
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
Xdut vdd 0 iref pd pd adapt 0 out on off golar_channel
Cout out 0 0.5p
Con on 0 1p
Coff off 0 1p

* adapt high through the operating point, low from 1 ms
Vadapt adapt_drive 0 pwl(0 {vdd} 1m {vdd} 1.001m 0)
Radapt adapt_drive adapt 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* the light ramps from 3 ms to 8 ms and then holds
foreach ratio 1.4 0.6
  alter Vlight pwl = [ 0 1 3m 1 8m $ratio ]
  tran 20u 20m 0 20u
  set fname = ramp_{$ratio}.txt
  wrdata $fname v(on) v(off) v(vdd)
end

set wname = ramp_1.4.windows
echo "v(on) low 1.1m 3m" > $wname
echo "v(on) high 10m 20m" >> $wname
echo "v(off) low 1.1m 20m" >> $wname
set wname = ramp_0.6.windows
echo "v(off) low 1.1m 3m" > $wname
echo "v(off) high 10m 20m" >> $wname
echo "v(on) low 1.1m 20m" >> $wname
.endc
.end
