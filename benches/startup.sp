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
Xdut vdd 0 iref pd pd 0 out on off golar_channel
Cout out 0 0.5p
Con on 0 1p
Coff off 0 1p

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
end
.endc
.end
