* GOLAR stability: receptor loop gain by Tian's method at four light levels
.include spice/golar_channel.spice
.include benches/photodiode.spice
.option gmin=1e-15

* The detector's latch nodes hold about 1 fC, under the default chgtol of 10 fC, so the step
* control would ignore them and could leave a latch at its balance point after power-up.
.option chgtol=1e-17

Vdd vdd 0 {vdd}
Vlight light 0 dc 0.02
Xpd pd 0 light golar_photodiode
Iref vdd iref 5n
Rref iref 0 10G
Cref iref 0 0.1p
Xdut vdd 0 iref pd pd_amp 0 0 out on off golar_channel
Cout out 0 0.5p
Con on 0 1p
Coff off 0 1p

* The elements conduct nearly nothing at zero drive and their n-well floats, so with adapt low
* the DC of vf and of the well rests on gmin, and the operating point failed at the cold corners.
* These inductors hold the adapted state (vf = vo, well on vf) at DC. Each is 6e15 Ohm at 1 Hz,
* far above C1 and the well's junctions, so the loop never sees them.
Ladapted xdut.xcore.vo xdut.xcore.vf 1e15
Lwell xdut.xcore.well xdut.xcore.vf 1e15

* Tian probe at the core's loop cut. The feedback source and Clead drive pd (the
* return side, with the photodiode), and pd_amp carries the signal on to the amplifier.
Vtian pd_amp pd dc 0 ac 0
Itian 0 pd dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* two runs a level: voltage injection, then current injection
foreach level 0.02 0.1 1 20
  alter Vlight dc = $level
  alter @vtian[acmag] = 1
  alter @itian[acmag] = 0
  ac dec 40 0.1 1meg
  set fname = stability_{$level}_v.txt
  wrdata $fname v(pd) v(pd_amp)
  alter @vtian[acmag] = 0
  alter @itian[acmag] = 1
  ac dec 40 0.1 1meg
  set fname = stability_{$level}_i.txt
  wrdata $fname i(vtian)
end
.endc
.end
