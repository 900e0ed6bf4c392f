* GOLAR startup: supply ramp from all nodes at zero, at 20 pA and 20 nA
.include spice/golar_channel.spice
.include benches/photodiode.spice
.option gmin=1e-15

* The detector's latch nodes hold about 1 fC, under the default chgtol of 10 fC, so the step
* control would ignore them and could leave a latch at its balance point after power-up.
.option chgtol=1e-17

Vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
Vlight light 0 dc 0.02
Xpd pd 0 light golar_photodiode
Iref vdd iref dc 5n pwl(0 0 100u 5n)
Rref iref 0 10G
Cref iref 0 0.1p
Xdut vdd 0 iref pd pd 0 0 out on off golar_channel
Cout out 0 0.5p
Con on 0 1p
Coff off 0 1p

* The elements conduct nearly nothing at zero drive and their n-well floats, so with adapt low
* the DC of vf and of the well rests on gmin, and the operating point failed at the cold corners.
* These inductors hold the adapted state (vf = vo, well on vf) for the adapted pd. Over the
* 60 ms record, even with 1 V across one, it passes under 2e-18 C, a few uV on C1.
Ladapted xdut.xcore.vo xdut.xcore.vf 1e15
Lwell xdut.xcore.well xdut.xcore.vf 1e15

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* adapted pd from the operating point, then the ramp with every node at zero
foreach level 0.02 20
  alter Vlight dc = $level
  op
  let pd_adapted = v(pd)
  set fname = startup_{$level}_adapted.txt
  echo "pd_adapted = $&pd_adapted" > $fname
  tran 20u 60m 0 20u uic
  set fname = startup_{$level}.txt
  wrdata $fname v(pd) v(out) v(vdd)

  * the power-up pulse: adapt_b rising through half the supply opens the adapt switch
  let supply = -100
  let release = -100
  meas tran supply find v(vdd) at=1m
  let half = supply / 2
  meas tran release trig at=0 targ v(xdut.xcore.adapt_b) val=$&half rise=1
  if supply gt 0 and release gt 0
    let release_ms = release * 1000
    echo "release_ms = $&release_ms"
  else
    echo "startup: adapt_b did not rise after the supply ramp at $level nA"
  end
end
.endc
.end
