* GOLAR supply step: +-50 mV on vdd with 10 us edges raises neither output
.include spice/golar_channel.spice
.include benches/photodiode.spice
.option gmin=1e-15

* The latch nodes hold about 1 fC, under the default chgtol of 10 fC, so the step control
* ignored them and a latch could ring, change state or stop at its balance point inside one
* long step. chgtol=1e-17 makes their charge count. Runs with 1 to 5 ns steps agree.
.option chgtol=1e-17

* up 50 mV at 5 ms and back at 15 ms, down 50 mV at 25 ms and back at 35 ms
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 5m {vdd} 5.01m {vdd + 0.05} 15m {vdd + 0.05} 15.01m {vdd}
+ 25m {vdd} 25.01m {vdd - 0.05} 35m {vdd - 0.05} 35.01m {vdd})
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

foreach level 1 0.02
  alter Vlight dc = $level
  tran 20u 45m 0 20u
  set fname = supply_step_{$level}.txt
  wrdata $fname v(on) v(off) v(vdd)
  set wname = supply_step_{$level}.windows
  echo "v(on) low 1.1m 45m" > $wname
  echo "v(off) low 1.1m 45m" >> $wname
end
.endc
.end
