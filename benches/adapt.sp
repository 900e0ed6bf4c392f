* GOLAR adapt: out - ref after the adapt switch is held closed once the receptor has started
.include spice/golar_core.spice
.include benches/photodiode.spice
.option gmin=1e-15

Vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
Vlight light 0 dc 0.02
Xpd pd 0 light golar_photodiode
Iref vdd iref dc 5n pwl(0 0 100u 5n)
Rref iref 0 10G
Cref iref 0 0.1p
Xdut vdd 0 iref pd pd out ref ibias adapt 0 golar_core
Cout out 0 0.5p

* adapt from a logic output: 1 us edges through 1 kOhm, high from 30 ms to 35 ms
Vadapt adapt_drive 0 pwl(0 0 30m 0 30.001m {vdd} 35m {vdd} 35.001m 0)
Radapt adapt_drive adapt 1k

.control
set num_threads=1

* from power-up with every node at zero, read 1 ms after adapt falls
foreach level 0.02 20
  alter Vlight dc = $level
  tran 20u 36m 0 20u uic
  let out_after = -1
  let ref_after = -1
  let out_before = -1
  let ref_before = -1
  meas tran out_after find v(out) at=36m
  meas tran ref_after find v(ref) at=36m
  meas tran out_before find v(out) at=29.9m
  meas tran ref_before find v(ref) at=29.9m
  if out_after > 0 and ref_after > 0 and out_before > 0 and ref_before > 0
    let offset_mv = abs(out_after - ref_after) * 1000
    let before_mv = (out_before - ref_before) * 1000
    echo "adapt at $level nA: out - ref $&before_mv mV before adapt"
    echo "offset_mv = $&offset_mv"
  else
    echo "adapt: a measure failed at $level nA"
  end
end
.endc
.end
