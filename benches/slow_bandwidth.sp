* GOLAR slow bandwidth: small-signal response in slow mode at 100 pA and 20 nA
.include spice/golar_channel.spice
.include benches/photodiode.spice
.option gmin=1e-15

* The detector's latch nodes hold about 1 fC, under the default chgtol of 10 fC, so the step
* control would ignore them and could leave a latch at its balance point after power-up.
.option chgtol=1e-17

Vdd vdd 0 {vdd}
Vlight light 0 dc 0.1 ac 1
Xpd pd 0 light golar_photodiode
Iref vdd iref 5n
Rref iref 0 10G
Cref iref 0 0.1p
Xdut vdd 0 iref pd pd 0 vdd out on off golar_channel
Cout out 0 0.5p
Con on 0 1p
Coff off 0 1p

* The element pair floats at DC, and the operating point can fail or land off the adapted
* state at the cold corners. This inductor shorts vo to vf at DC only. At 0.01 Hz it is
* 6e15 Ohm against C2's 8e13, so it leaves the response alone from the start of the sweep.
Ladapted xdut.xcore.vo xdut.xcore.vf 1e17

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* The loop's bandwidth is read on ref. At 70 C the element's own high-pass lies at 1 to 3 Hz,
* so out has no flat band below the slowed loop's corner, while vf follows the light from DC.
foreach level 0.1 20
  alter Vlight dc = $level
  ac dec 40 0.01 1k
  set fname = slow_bandwidth_{$level}.txt
  wrdata $fname v(out) v(xdut.ref)
end
.endc
.end
