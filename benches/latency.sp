* GOLAR latency: a +100 % light step at 100 pA to on
.include spice/golar_channel.spice
.include benches/photodiode.spice
.option gmin=1e-15

* The latch nodes hold about 1 fC, under the default chgtol of 10 fC, so the step control
* ignored them and a latch could ring, change state or stop at its balance point inside one
* long step. chgtol=1e-17 makes their charge count. Runs with 1 to 5 ns steps agree.
.option chgtol=1e-17

Vdd vdd 0 {vdd}
Vlight light 0 dc 0.1 pwl(0 0.1 3m 0.1 3.001m 0.2)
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

* from the middle of the light edge to on at half the supply
tran 10u 10m 0 10u
let supply = -100
let early = -100
let latency = -100
meas tran supply find v(vdd) at=2m
meas tran early max v(on) from=1.5m to=3m
let half = supply / 2
meas tran latency trig at=3.0005m targ v(on) val=$&half rise=1
if supply > 0 and early > -10 and early < half and latency > 0
  let latency_ms = latency * 1000
  echo "latency_ms = $&latency_ms"
else
  echo "latency: on did not rise after the step, was high before it, or a measure failed"
end
.endc
.end
