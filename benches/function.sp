* GOLAR function: adaptation and transient gain at each decade of light
.include spice/golar_channel.spice
.include benches/photodiode.spice

* The simulator's default gmin would set the adaptation time constant, so it is lowered.
.option gmin=1e-15

* The detector's latch nodes hold about 1 fC, under the default chgtol of 10 fC, so the step
* control would ignore them and could leave a latch at its balance point after power-up.
.option chgtol=1e-17

Vdd vdd 0 {vdd}
Vlight light 0 dc 0.002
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

* one level per pass: adapted at a tenth, a decade up, 50 ms to adapt, then +10 %
foreach level 0.02 0.2 2 20
  let base = $level / 10
  let high = $level * 1.1

  * read once the loop has settled, which takes longest at the dim levels; a later
  * read loses gain to the element, still conducting after the decade step
  let settle = 2e-3
  if $level < 0.1
    let settle = 6e-3
  end
  if $level > 0.1 and $level < 1
    let settle = 3e-3
  end
  let read = 51.001e-3 + settle
  let stop = read + 0.1e-3

  alter Vlight dc = base
  alter Vlight pwl = [ 0 $&base 1m $&base 1.001m $level 51m $level 51.001m $&high ]
  tran 20u $&stop 0 20u
  let before = -1
  let after = -1
  let dark = -1
  meas tran before find v(out) at=50.99m
  meas tran after find v(out) at=$&read
  meas tran dark avg i(v.xpd.vdark) from=50m to=$&read
  if before > 0 and after > 0 and dark > 0
    let diode_ratio = (high * 1e-9 + dark) / ($level * 1e-9 + dark)
    let gain = (after - before) / log10(diode_ratio)
    echo "gain_vpd = $&gain"
  else
    echo "function: a measure failed at $level nA"
  end
end
.endc
.end
