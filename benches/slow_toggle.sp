* GOLAR slow toggle: slow raised and lowered while adapt is high leaves on and off low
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
Xdut vdd 0 iref pd pd adapt slow out on off golar_channel
Cout out 0 0.5p
Con on 0 1p
Coff off 0 1p

* adapt and slow from logic outputs through 1 kOhm with 1 us edges. adapt is high through the
* operating point, then from 20 to 65 ms with slow rising at 25 ms, and from 170 to 185 ms
* with slow falling at 175 ms. Into slow mode adapt is held 40 ms after the edge, because the
* slowed loop takes that long to settle, and out of it 10 ms.
Vadapt adapt_drive 0 pwl(0 {vdd} 5m {vdd} 5.001m 0 20m 0 20.001m {vdd} 65m {vdd} 65.001m 0
+ 170m 0 170.001m {vdd} 185m {vdd} 185.001m 0)
Radapt adapt_drive adapt 1k
Vslow slow_drive 0 pwl(0 0 25m 0 25.001m {vdd} 175m {vdd} 175.001m 0)
Rslow slow_drive slow 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 20u 290m 0 20u
wrdata slow_toggle.txt v(on) v(off) v(vdd)

* both outputs low throughout, and in particular for 100 ms after each release
echo "v(on) low 1m 65m" > slow_toggle.windows
echo "v(on) low 65.1m 165m" >> slow_toggle.windows
echo "v(on) low 165m 185m" >> slow_toggle.windows
echo "v(on) low 185.1m 285m" >> slow_toggle.windows
echo "v(off) low 1m 65m" >> slow_toggle.windows
echo "v(off) low 65.1m 165m" >> slow_toggle.windows
echo "v(off) low 165m 185m" >> slow_toggle.windows
echo "v(off) low 185.1m 285m" >> slow_toggle.windows
.endc
.end
