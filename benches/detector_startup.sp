* GOLAR detector start-up: supply ramp, one adapt pulse, then both outputs quiet
.include spice/golar_channel.spice
.include benches/photodiode.spice
.option gmin=1e-15

* The latch nodes hold about 1 fC, under the default chgtol of 10 fC, so the step control
* ignored them and a latch could ring, change state or stop at its balance point inside one
* long step. chgtol=1e-17 makes their charge count. Runs with 1 to 5 ns steps agree.
.option chgtol=1e-17

Vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
Vlight light 0 dc 0.02
Xpd pd 0 light golar_photodiode
Iref vdd iref dc 5n pwl(0 0 100u 5n)
Rref iref 0 10G
Cref iref 0 0.1p
Xdut vdd 0 iref pd pd adapt 0 out on off golar_channel
Cout out 0 0.5p
Con on 0 1p
Coff off 0 1p

* adapt high from 30 ms to 35 ms, once the receptor has started
Vadapt adapt_drive 0 pwl(0 0 30m 0 30.001m {vdd} 35m {vdd} 35.001m 0)
Radapt adapt_drive adapt 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* from every node at zero; the latches may come up set, and adapt must clear them
foreach level 0.02 20
  alter Vlight dc = $level
  tran 20u 100m 0 20u uic
  set fname = detector_startup_{$level}.txt
  wrdata $fname v(on) v(off) v(vdd)
  set wname = detector_startup_{$level}.windows
  echo "v(on) low 40m 100m" > $wname
  echo "v(off) low 40m 100m" >> $wname
end
.endc
.end
