* GOLAR events curve: the events bench's light pulses, with out, ref, adapt and the light written too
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

* adapt from a logic output through 1 kOhm with 1 us edges: high at the start, so that the
* operating point has vo on vf and both latches clear, then for 5 ms after each case
Vadapt adapt_drive 0 pwl(0 {vdd} 5m {vdd} 5.001m 0 15m 0 15.001m {vdd} 20m {vdd} 20.001m 0
+ 30m 0 30.001m {vdd} 35m {vdd} 35.001m 0 50m 0 50.001m {vdd} 55m {vdd} 55.001m 0
+ 70m 0 70.001m {vdd} 75m {vdd} 75.001m 0)
Radapt adapt_drive adapt 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* pulses of 5 ms: +5 % at 7 ms, -5 % at 22 ms, +40 % at 37 ms, -40 % at 57 ms
foreach level 1 20
  let small_up = $level * 1.05
  let small_down = $level * 0.95
  let large_up = $level * 1.4
  let large_down = $level * 0.6
  alter Vlight pwl = [ 0 $level 7m $level 7.001m $&small_up 12m $&small_up 12.001m $level 22m $level 22.001m $&small_down 27m $&small_down 27.001m $level 37m $level 37.001m $&large_up 42m $&large_up 42.001m $level 57m $level 57.001m $&large_down 62m $&large_down 62.001m $level ]
  tran 20u 80m 0 20u
  set fname = events_curve_{$level}.txt
  wrdata $fname v(on) v(off) v(vdd) v(out) v(xdut.ref) v(adapt) v(light)

  set wname = events_curve_{$level}.windows
  echo "v(on) low 5.1m 37m" > $wname
  echo "v(on) high 40m 50m" >> $wname
  echo "v(on) low 50.1m 80m" >> $wname
  echo "v(off) low 5.1m 57m" >> $wname
  echo "v(off) high 60m 70m" >> $wname
  echo "v(off) low 70.1m 80m" >> $wname
end
.endc
.end
