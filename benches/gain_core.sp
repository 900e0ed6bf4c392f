* GOLAR gain of the drawn core alone: +10 % and -10 % light steps at 1 nA, before adaptation
.include spice/golar_core.spice
.include benches/photodiode.spice

* The simulator's default gmin would set the adaptation time constant, so it is lowered.
.option gmin=1e-15

Vdd vdd 0 {vdd}
Vlight light 0 dc 1
Xpd pd 0 light golar_photodiode
Iref vdd iref 5n
Rref iref 0 10G
Cref iref 0 0.1p
Xdut vdd 0 iref pd pd out ref ibias 0 0 golar_core
Cout out 0 0.5p

.control
set num_threads=1

* out read just before the edge and 1 ms after it, per decade of light (above dark)
foreach ratio 1.1 0.9
  alter Vlight pwl = [ 0 1 2m 1 2.001m $ratio ]
  tran 10u 3.001m 0 10u
  let before = -1
  let after = -1
  meas tran before find v(out) at=1.999m
  meas tran after find v(out) at=3.001m
  if before > 0 and after > 0
    let gain = (after - before) / log10($ratio)
    echo "gain_vpd = $&gain"
  else
    echo "gain: a measure failed for a light ratio of $ratio"
  end
end
.endc
.end
