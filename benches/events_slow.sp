* GOLAR slow events: light steps in slow mode from the adapted state raise on or off, held until adapt
.include spice/golar_channel.spice
.include benches/photodiode.spice
.option gmin=1e-15

* The latch nodes hold about 1 fC, under the default chgtol of 10 fC, so the step control
* ignored them and a latch could ring, change state or stop at its balance point inside one
* long step. chgtol=1e-17 makes their charge count. Runs with 1 to 5 ns steps agree.
.option chgtol=1e-17

* At ff_cold the decade down set off and then on as well, with set_on low all along: the
* trapezoidal rule rang on the latch nodes after the long steps of the slow loop, at 20 us and
* 1 us steps alike. Gear integration does not ring, and on then stays low as it must.
.option method=gear
* With the latches drawn and extracted, a re-arm at ff_cold and 20 nA cleared on and set off
* within one 40 ns step of adapt's edge, with set_off low throughout. A truncation-error
* tolerance of 1 instead of 7 keeps each latch's edge to steps it can resolve.
.option trtol=1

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

* adapt from a logic output through 1 kOhm with 1 us edges: high through the operating point
* and then for 40 ms after each case, since the slowed loop takes tens of ms to settle
Vadapt adapt_drive 0 pwl(0 {vdd} 20m {vdd} 20.001m 0
+ 110m 0 110.001m {vdd} 150m {vdd} 150.001m 0 240m 0 240.001m {vdd} 280m {vdd} 280.001m 0
+ 370m 0 370.001m {vdd} 410m {vdd} 410.001m 0 500m 0 500.001m {vdd} 540m {vdd} 540.001m 0
+ 630m 0 630.001m {vdd} 670m {vdd} 670.001m 0 760m 0 760.001m {vdd})
Radapt adapt_drive adapt 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* the steps near a re-arm come closer than the default nine digits of time can tell apart
set numdgt=15

* Steps that stay, 10 ms after adapt falls: +5 % at 30 ms, -5 % at 160 ms, +40 % at 290 ms,
* -40 % at 420 ms, a decade up at 550 ms and a decade down at 680 ms. The light goes back to
* the level 1 ms after adapt rises, so every case starts from the same adapted state. A pulse
* as short as the default mode's would be cut by the slowed receptor rather than judged by it.
foreach level 1 20
  let small_up = $level * 1.05
  let small_down = $level * 0.95
  let large_up = $level * 1.4
  let large_down = $level * 0.6
  let decade_up = $level * 10
  let decade_down = $level / 10
  alter Vlight pwl = [ 0 $level 30m $level 30.001m $&small_up 111m $&small_up 111.001m $level 160m $level 160.001m $&small_down 241m $&small_down 241.001m $level 290m $level 290.001m $&large_up 371m $&large_up 371.001m $level 420m $level 420.001m $&large_down 501m $&large_down 501.001m $level 550m $level 550.001m $&decade_up 631m $&decade_up 631.001m $level 680m $level 680.001m $&decade_down 761m $&decade_down 761.001m $level ]
  tran 20u 800m 0 20u
  set fname = events_slow_{$level}.txt
  wrdata $fname v(on) v(off) v(vdd)

  * each step must set its output within 60 ms and hold it until adapt
  set wname = events_slow_{$level}.windows
  echo "v(on) low 1m 290m" > $wname
  echo "v(on) high 350m 370m" >> $wname
  echo "v(on) low 370.1m 550m" >> $wname
  echo "v(on) high 610m 630m" >> $wname
  echo "v(on) low 630.1m 800m" >> $wname
  echo "v(off) low 1m 420m" >> $wname
  echo "v(off) high 480m 500m" >> $wname
  echo "v(off) low 500.1m 680m" >> $wname
  echo "v(off) high 740m 760m" >> $wname
  echo "v(off) low 760.1m 800m" >> $wname
end
.endc
.end
