* GOLAR overshoot: +20 % and -20 % light steps at 100 pA and 20 nA
.include spice/golar_channel.spice
.include benches/photodiode.spice
.option gmin=1e-15

* The detector's latch nodes hold about 1 fC, under the default chgtol of 10 fC, so the step
* control would ignore them and could leave a latch at its balance point after power-up.
.option chgtol=1e-17

Vdd vdd 0 {vdd}
Vlight light 0 dc 0.1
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
set wr_vecnames
set wr_singlescale

* adapted at the level, step at 2 ms, 12 ms of record for the tail fit
foreach level 0.1 20
  foreach ratio 1.2 0.8
    let stepped = $level * $ratio
    alter Vlight dc = $level
    alter Vlight pwl = [ 0 $level 2m $level 2.001m $&stepped ]
    tran 5u 14m 0 5u
    set fname = overshoot_{$level}_{$ratio}.txt
    wrdata $fname v(out)
  end
end
.endc
.end
