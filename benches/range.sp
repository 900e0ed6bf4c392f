* GOLAR range: adapted output distance from both rails, 20 pA to 20 nA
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
Xdut vdd 0 iref pd pd 0 0 out on off golar_channel
Cout out 0 0.5p
Con on 0 1p
Coff off 0 1p

* The elements conduct nearly nothing at zero drive and their n-well floats, so with adapt low
* the DC of vf and of the well rests on gmin, and the operating point failed at the cold corners.
* These inductors hold the adapted state (vf = vo, well on vf) at DC. Each is 6e15 Ohm at 1 Hz,
* far above C1 and the well's junctions, so the loop never sees them.
Ladapted xdut.xcore.vo xdut.xcore.vf 1e15
Lwell xdut.xcore.well xdut.xcore.vf 1e15

.control
set num_threads=1

* adapted operating point at three points a decade
let low = 10
let high = 10
foreach level 0.02 0.05 0.1 0.2 0.5 1 2 5 10 20
  alter Vlight dc = $level
  op
  let vout = v(out)
  let vsupply = v(vdd)
  if vout - 0 < low
    let low = vout
  end
  if vsupply - vout < high
    let high = vsupply - vout
  end
end
let low_mv = low * 1000
let high_mv = high * 1000
echo "margin_mv = $&low_mv"
echo "margin_mv = $&high_mv"
.endc
.end
