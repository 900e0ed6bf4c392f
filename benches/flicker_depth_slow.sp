* GOLAR flicker depth, slow mode: the largest 100 Hz flicker that raises nothing after adapt, by bisection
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
* slow mode from the start
Xdut vdd 0 iref pd pd adapt vdd out on off golar_channel
Cout out 0 0.5p
Con on 0 1p
Coff off 0 1p

* adapt from a logic output through 1 kOhm with 1 us edges, high from the start. The edge
* time is set per run through release, which scales the supply.
Vrelease release 0 pwl(0 1 102.5m 1 102.501m 0)
Eadapt adapt_drive 0 release 0 {vdd}
Radapt adapt_drive adapt 1k

.control
set num_threads=1

* light = level (1 + depth sin(2 pi 100 t)), as in the flicker rows, with adapt falling at the
* peak at 102.5 ms or at the trough at 107.5 ms, since the slow loop needs about 30 ms at
* ss_cold to settle on the flicker. A depth raises an output when on or off passes a tenth
* of the supply within 300 ms after adapt falls, which is where the rows' windows fail. The
* search starts from a 10 % flicker that must raise nothing and a 95 % flicker that must
* raise an output, and stops at 0.5 points. A search that cannot start prints the bound it
* found and says so.
foreach level 0.1 20
  if $level < 1
    set tag = "100p"
  else
    set tag = "20n"
  end
  foreach sign 1 -1
    if $sign > 0
      set phase = peak
      let fall = 102.5m
    else
      set phase = trough
      let fall = 107.5m
    end
    let edge = fall + 1u
    let stop = fall + 300m
    alter @vrelease[pwl] = [ 0 1 $&fall 1 $&edge 0 ]

    let quiet = 10
    let raises = 95
    let bound = 0
    let found = -1
    while found < 0
      if bound = 0
        let depth = quiet
      else
        if bound = 1
          let depth = raises
        else
          let depth = (quiet + raises) / 2
        end
      end
      let swing = $level * depth / 100
      alter @vlight[sin] = [ $level $&swing 100 0 0 0 ]
      tran 20u $&stop 0 20u

      let peak_on = -100
      let peak_off = -100
      let supply = -100
      meas tran peak_on max v(on) from=$&fall to=$&stop
      meas tran peak_off max v(off) from=$&fall to=$&stop
      meas tran supply find v(vdd) at=10m
      if peak_on < -10 or peak_off < -10 or supply < 0
        echo "flicker_depth_slow: a measure failed at $tag, adapt falling at the $phase"
        break
      end
      let raised = peak_on gt supply / 10
      if peak_off gt supply / 10
        let raised = 1
      end

      if bound = 0
        if raised
          echo "flicker_depth_slow: depth_pct_{$tag}_{$phase} is at its bound, a 10 % flicker already raises an output"
          let found = quiet
        end
      else
        if bound = 1
          if not raised
            echo "flicker_depth_slow: depth_pct_{$tag}_{$phase} is at its bound, a 95 % flicker raises nothing"
            let found = raises
          end
        else
          if raised
            let raises = depth
          else
            let quiet = depth
          end
          if raises - quiet <= 0.5
            echo "flicker_depth_slow at $tag, adapt falling at the $phase: quiet at $&quiet %, raises at $&raises %"
            let found = quiet
          end
        end
      end
      let bound = bound + 1
    end
    if found >= 0
      echo "depth_pct_{$tag}_{$phase} = $&found"
    end
  end
end
.endc
.end
