* GOLAR re-arm: adapt clears on after a +40 % step, and the channel stays quiet after it
.include spice/golar_channel.spice
.include benches/photodiode.spice
.option gmin=1e-15

* The latch nodes hold about 1 fC, under the default chgtol of 10 fC, so the step control
* ignored them and a latch could ring, change state or stop at its balance point inside one
* long step. chgtol=1e-17 makes their charge count. Runs with 1 to 5 ns steps agree.
.option chgtol=1e-17

Vdd vdd 0 {vdd}
Vlight light 0 dc 1 pwl(0 1 5m 1 5.001m 1.4)
Xpd pd 0 light golar_photodiode
Iref vdd iref 5n
Rref iref 0 10G
Cref iref 0 0.1p
Xdut vdd 0 iref pd pd adapt 0 out on off golar_channel
Cout out 0 0.5p
Con on 0 1p
Coff off 0 1p

* adapt high through the operating point and low from 1 ms, then held 5 ms from 15 ms
Vadapt adapt_drive 0 pwl(0 {vdd} 1m {vdd} 1.001m 0 15m 0 15.001m {vdd} 20m {vdd} 20.001m 0)
Radapt adapt_drive adapt 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* The light stays at 1.4 nA, so the receptor must re-arm at the new level. At 20 us steps the
* trapezoidal rule rang on the latch nodes as on rose at ff_cold and set off instead, and runs
* at 1 us, at 5 us and with Gear integration all set on, so the step is held to 5 us.
tran 5u 120m 0 5u
wrdata rearm.txt v(on) v(off) v(vdd)
echo "v(on) high 8m 15m" > rearm.windows
echo "v(on) low 15.02m 120m" >> rearm.windows
echo "v(off) low 1.1m 120m" >> rearm.windows

* time from the adapt edge until on falls below a tenth of the supply
let supply = -100
let cleared = -100
meas tran supply find v(vdd) at=10m
let tenth = supply / 10
meas tran cleared trig at=15m targ v(on) val=$&tenth fall=1
if supply > 0 and cleared > 0
  let clear_us = cleared * 1e6
  echo "clear_us = $&clear_us"
end
.endc
.end
