* GOLAR ramp limit: the slowest +-40 % ramp of light at 1 nA that still fires, by bisection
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
save v(on) v(off) v(vdd)

* The light ramps from 3 ms to 1.4 or 0.6 of itself and holds. A ramp fires when its own
* output passes 90 % of the supply within 20 ms after the ramp ends and the other output
* stays under a tenth. The search runs on a log scale from a 1 ms ramp that must fire and a
* 3 s ramp that must not, and stops when the two are within 10 % of each other. A search
* that cannot start prints the bound it found and says so.
foreach sign 1 -1
  if $sign > 0
    set polarity = on
    set other = off
  else
    set polarity = off
    set other = on
  end
  let ratio = 1 + $sign * 0.4
  let fires = 1m
  let quiet = 3
  let bound = 0
  let found = -1
  while found < 0
    if bound = 0
      let ramp = fires
    else
      if bound = 1
        let ramp = quiet
      else
        let ramp = sqrt(fires * quiet)
      end
    end
    let ramp_end = 3m + ramp
    let stop = ramp_end + 20m
    alter Vlight pwl = [ 0 1 3m 1 $&ramp_end $&ratio ]
    tran 20u $&stop 0 20u

    let early = -100
    let peak = -100
    let wrong = -100
    let supply = -100
    meas tran early max v($polarity) from=1.5m to=3m
    meas tran peak max v($polarity) from=3m to=$&stop
    meas tran wrong max v($other) from=1.5m to=$&stop
    meas tran supply find v(vdd) at=2m
    if early < -10 or peak < -10 or wrong < -10 or supply < 0
      echo "ramp_limit: a measure failed for $polarity"
      break
    end
    if early gt supply / 10
      echo "ramp_limit: $polarity was high before the ramp"
      break
    end
    let fired = peak gt 0.9 * supply
    if wrong gt supply / 10
      let fired = 0
    end

    let ramp_ms = ramp * 1000
    if bound = 0
      if not fired
        echo "ramp_limit: {$polarity}_ramp_ms is at its bound, a 1 ms ramp does not fire"
        let found = 1
      end
    else
      if bound = 1
        if fired
          echo "ramp_limit: {$polarity}_ramp_ms is at its bound, a 3000 ms ramp still fires"
          let found = ramp_ms
        end
      else
        if fired
          let fires = ramp
        else
          let quiet = ramp
        end
        if quiet le 1.1 * fires
          let fires_ms = fires * 1000
          let quiet_ms = quiet * 1000
          echo "ramp_limit: $polarity fires on a $&fires_ms ms ramp, not on a $&quiet_ms ms ramp"
          let found = fires_ms
        end
      end
    end
    let bound = bound + 1
  end
  if found >= 0
    echo "{$polarity}_ramp_ms = $&found"
  end
end
.endc
.end
