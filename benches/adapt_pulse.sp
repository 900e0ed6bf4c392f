* GOLAR adapt pulse: the shortest adapt pulse that re-arms the channel after a +40 % step, by bisection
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

* adapt through 1 kOhm, high through the operating point and low from 1 ms. The pulse from
* 15 ms is set per run through release, which scales the supply. Its edges are 100 ns, so
* that the shortest pulses are not all edge.
Vrelease release 0 pwl(0 1 1m 1 1.001m 0)
Eadapt adapt_drive 0 release 0 {vdd}
Radapt adapt_drive adapt 1k

.control
set num_threads=1
save v(on) v(off) v(vdd)

* The +40 % step at 5 ms must have set on by 14.9 ms. The width is taken between the
* midpoints of the two edges. A pulse re-arms when on and off both stay under a tenth of
* the supply from the end of its falling edge for 100 ms, as in the re-arm row. The search
* runs on a log scale from a 1 us pulse that must not re-arm and a 5 ms pulse that must, and
* stops when the two are within 10 % of each other. A search that cannot start prints the
* bound it found and says so.
let fails = 1u
let rearms = 5m
let bound = 0
let found = -1
while found < 0
  if bound = 0
    let width = fails
  else
    if bound = 1
      let width = rearms
    else
      let width = sqrt(fails * rearms)
    end
  end
  let top = 15m + 100n
  let drop = 15m + width
  let fall = drop + 100n
  let stop = fall + 100m
  alter @vrelease[pwl] = [ 0 1 1m 1 1.001m 0 15m 0 $&top 1 $&drop 1 $&fall 0 ]
  * 5 us steps, as in the rearm bench: at 20 us the trapezoidal rule rang on the latch nodes
  * at the step and set off beside on at ss_cold
  tran 5u $&stop 0 5u

  let set_on = -100
  let set_off = -100
  let peak_on = -100
  let peak_off = -100
  let supply = -100
  meas tran set_on find v(on) at=14.9m
  meas tran set_off find v(off) at=14.9m
  meas tran peak_on max v(on) from=$&fall to=$&stop
  meas tran peak_off max v(off) from=$&fall to=$&stop
  meas tran supply find v(vdd) at=10m
  if set_on < -10 or set_off < -10 or peak_on < -10 or peak_off < -10 or supply < 0
    echo "adapt_pulse: a measure failed"
    break
  end
  if set_on lt 0.9 * supply or set_off gt supply / 10
    echo "adapt_pulse: the step did not set on alone before the pulse"
    break
  end
  let rearmed = peak_on lt supply / 10
  if peak_off gt supply / 10
    let rearmed = 0
  end

  let width_us = width * 1e6
  if bound = 0
    if rearmed
      echo "adapt_pulse: pulse_us is at its bound, a 1 us pulse already re-arms"
      let found = width_us
    end
  else
    if bound = 1
      if not rearmed
        echo "adapt_pulse: pulse_us is at its bound, a 5 ms pulse does not re-arm"
        let found = width_us
      end
    else
      if rearmed
        let rearms = width
      else
        let fails = width
      end
      if rearms le 1.1 * fails
        let rearms_us = rearms * 1e6
        let fails_us = fails * 1e6
        echo "adapt_pulse: a $&rearms_us us pulse re-arms, a $&fails_us us pulse does not"
        let found = rearms_us
      end
    end
  end
  let bound = bound + 1
end
if found >= 0
  echo "pulse_us = $&found"
end
.endc
.end
