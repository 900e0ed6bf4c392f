* GOLAR supply: current from vdd with the bench bias at 20 nA
.include spice/golar_channel.spice
.include benches/photodiode.spice
.option gmin=1e-15

* The detector's latch nodes hold about 1 fC, under the default chgtol of 10 fC, so the step
* control would ignore them and could leave a latch at its balance point after power-up.
.option chgtol=1e-17

* supply and bench current ramp up together from all nodes at zero
Vdd vdd 0 pwl(0 0 100u {vdd})
Vlight light 0 dc 20
Xpd pd 0 light golar_photodiode
Iref vdd iref pwl(0 0 100u 5n)
Rref iref 0 10G
Cref iref 0 0.1p
Xdut vdd 0 iref pd pd 0 0 out on off golar_channel
Cout out 0 0.5p
Con on 0 1p
Coff off 0 1p

.control
set num_threads=1

* The bench current comes from vdd, so i(Vdd) already holds it. A transient is used
* because a failed operating point would silently stand in for the settled one.
tran 10u 30m 0 20u uic
let idd = -1
meas tran idd avg i(Vdd) from=25m to=30m
if idd < 0
  let idd_na = -idd * 1e9
  echo "idd_na = $&idd_na"
else
  echo "supply: no supply current measured"
end
.endc
.end
