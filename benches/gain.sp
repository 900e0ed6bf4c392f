* GOLAR gain: +10 % and -10 % light steps at 1 nA, before adaptation
.include spice/golar_channel.spice
.include benches/photodiode.spice

* The simulator's default gmin would set the adaptation time constant, so it is lowered.
.option gmin=1e-15

* The detector's latch nodes hold about 1 fC, under the default chgtol of 10 fC, so the step
* control would ignore them and could leave a latch at its balance point after power-up.
.option chgtol=1e-17

Vdd vdd 0 {vdd}
Vlight light 0 dc 1
Xpd pd 0 light golar_photodiode
Iref vdd iref 5n
Rref iref 0 10G
Cref iref 0 0.1p
Xdut vdd 0 iref pd pd 0 0 out on off golar_channel
Cout out 0 0.5p
Con on 0 1p
Coff off 0 1p

* The elements conduct nearly nothing at zero drive and their n-well floats, so with adapt low
* the DC of vf and of the well rests on gmin, and the operating point needed ngspice's transient
* fallback. These inductors hold the adapted state (vf = vo, well on vf) at the operating point.
* Over 60 ms, even with 1 V across one, an inductor passes under 2e-18 C, a few uV on C1.
Ladapted xdut.xcore.vo xdut.xcore.vf 1e15
Lwell xdut.xcore.well xdut.xcore.vf 1e15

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
