* GOLAR threshold: the smallest light step that raises on or off, by bisection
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

* adapt high through the operating point, low from 1 ms; the step comes at 3 ms
Vadapt adapt_drive 0 pwl(0 {vdd} 1m {vdd} 1.001m 0)
Radapt adapt_drive adapt 1k

.control
set num_threads=1

* A step fires when its output passes half the supply within 6 ms. The search starts
* from a 5 % step that must not fire and a 50 % step that must, and stops within 0.1 %.
* A search that cannot start prints the bound it found instead (0 when the output was
* already high, 5 or 50), so that the rows fail on it rather than miss one level.
foreach level 1 20
  foreach sign 1 -1
    if $sign > 0
      set polarity = on
    else
      set polarity = off
    end
    let quiet = 5
    let fires = 50
    let bound = 0
    let found = -1
    while found < 0
      if bound = 0
        let step_pct = quiet
      else
        if bound = 1
          let step_pct = fires
        else
          let step_pct = (quiet + fires) / 2
        end
      end
      let stepped = $level * (1 + $sign * step_pct / 100)
      alter Vlight pwl = [ 0 $level 3m $level 3.001m $&stepped ]
      tran 20u 9m 0 20u
      let early = -100
      let peak = -100
      let supply = -100
      meas tran early max v($polarity) from=1.5m to=3m
      meas tran peak max v($polarity) from=3m to=9m
      meas tran supply find v(vdd) at=2m
      if early < -10 or peak < -10 or supply < 0
        echo "threshold: a measure failed for $polarity at $level nA"
        break
      end
      let fired = peak gt supply / 2
      if early gt supply / 2
        echo "threshold: $polarity was high before the step at $level nA"
        let found = 0
      else
        if bound = 0
          if fired
            echo "threshold: a 5 % step already raises $polarity at $level nA"
            let found = 5
          end
        else
          if bound = 1
            if not fired
              echo "threshold: a 50 % step does not raise $polarity at $level nA"
              let found = 50
            end
          else
            if fired
              let fires = step_pct
            else
              let quiet = step_pct
            end
            if fires - quiet <= 0.1
              echo "threshold at $level nA: $polarity fires at $&fires %, not at $&quiet %"
              let found = fires
            end
          end
        end
      end
      let bound = bound + 1
    end
    if found >= 0
      echo "{$polarity}_pct = $&found"
      echo "{$polarity}_pct_{$level}n = $&found"
    end
  end
end
.endc
.end
