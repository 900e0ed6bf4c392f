* GOLAR flicker, default mode: 5 % and 10 % flicker at 100 Hz raise nothing after adapt
.include spice/golar_channel.spice
.include benches/photodiode.spice
.option gmin=1e-15

* The latch nodes hold about 1 fC, under the default chgtol of 10 fC, so the step control
* ignored them and a latch could ring, change state or stop at its balance point inside one
* long step. chgtol=1e-17 makes their charge count. Runs with 1 to 5 ns steps agree.
.option chgtol=1e-17

Vdd vdd 0 {vdd}
Vlight light 0 dc 1 sin(1 0.05 100 0 0 0)
Xpd pd 0 light golar_photodiode
Iref vdd iref 5n
Rref iref 0 10G
Cref iref 0 0.1p
Xdut vdd 0 iref pd pd adapt 0 out on off golar_channel
Cout out 0 0.5p
Con on 0 1p
Coff off 0 1p

* adapt from a logic output through 1 kOhm with 1 us edges, high from the start. The edge
* time is set per run through release, which scales the supply.
Vrelease release 0 pwl(0 1 22.5m 1 22.501m 0)
Eadapt adapt_drive 0 release 0 {vdd}
Radapt adapt_drive adapt 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* light = level (1 + depth sin(2 pi 100 t)), so the peaks fall at 2.5 ms + k 10 ms and the
* troughs at 7.5 ms + k 10 ms; adapt falls at the peak at 22.5 ms or the trough at 27.5 ms
foreach depth 5 10
  foreach level 0.1 20
    foreach sign 1 -1
      if $sign > 0
        set phase = peak
        let fall = 22.5m
      else
        set phase = trough
        let fall = 27.5m
      end
      let edge = fall + 1u
      let stop = fall + 300m
      let swing = $level * $depth / 100
      alter @vlight[sin] = [ $level $&swing 100 0 0 0 ]
      alter @vrelease[pwl] = [ 0 1 $&fall 1 $&edge 0 ]

      * at tt, 5 us steps give the same outputs as these 20 us steps
      tran 20u $&stop 0 20u
      set fname = flicker_default_{$depth}_{$level}_{$phase}.txt
      wrdata $fname v(on) v(off) v(vdd)

      * Both latches are held clear while adapt is high, so the windows start at its edge.
      set wname = flicker_default_{$depth}_{$level}_{$phase}.windows
      echo "v(on) low $&fall $&stop" > $wname
      echo "v(off) low $&fall $&stop" >> $wname
    end
  end
end
.endc
.end
