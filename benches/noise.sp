* GOLAR noise: output noise at 100 pA and the gain that refers it to contrast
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
set wr_vecnames
set wr_singlescale

* transfer from photocurrent to out in V/A
ac dec 40 1 10k
let gain = v(out) / i(v.xpd.vlight)
wrdata noise_gain.txt gain

* light and dark shot noise reach pd through the photodiode model's copies
noise v(out) Vlight dec 40 1 10k
setplot noise1
wrdata noise_out.txt onoise_spectrum
.endc
.end
