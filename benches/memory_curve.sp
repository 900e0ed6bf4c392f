* GOLAR memory curve: out - ref for 300 ms after a +-40 % step at 1 nA, default mode
.include spice/golar_channel.spice
.include benches/photodiode.spice
.option gmin=1e-15

* The latch nodes hold about 1 fC, under the default chgtol of 10 fC, so the step control
* ignored them and a latch could ring, change state or stop at its balance point inside one
* long step. chgtol=1e-17 makes their charge count. Runs with 1 to 5 ns steps agree.
.option chgtol=1e-17

Vdd vdd 0 {vdd}
Vlight light 0 dc 1
Xpd pd 0 light golar_photodiode
Iref vdd iref 5n
Rref iref 0 10G
Cref iref 0 0.1p
Xdut vdd 0 iref pd pd adapt 0 out on off golar_channel
Cout out 0 0.5p
Con on 0 1p
Coff off 0 1p

* adapt high through the operating point, so vo starts on vf, and low from 1 ms
Vadapt adapt_drive 0 pwl(0 {vdd} 1m {vdd} 1.001m 0)
Radapt adapt_drive adapt 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* step at 5 ms, and the memory bench's figures 1 ms and 50 ms after it
foreach ratio 0.6 1.4
  alter Vlight pwl = [ 0 1 5m 1 5.001m $ratio ]
  tran 20u 305m 0 20u
  let change = v(out) - v(xdut.ref)
  let base = -100
  let early = -100
  let late = -100
  meas tran base find change at=4.99m
  meas tran early find change at=6.001m
  meas tran late find change at=55.001m
  let transient = early - base
  let kept = late - base
  if base gt -10 and early gt -10 and late gt -10 and abs(transient) gt 0.02
    let kept_pct = 100 * kept / transient
    if $ratio lt 1
      echo "off_kept_pct = $&kept_pct"
    else
      echo "on_kept_pct = $&kept_pct"
    end
  else
    echo "memory_curve: a measure failed or the step moved out - ref less than 20 mV, light ratio $ratio"
  end
  set fname = memory_curve_default_{$ratio}.txt
  wrdata $fname v(out) v(xdut.ref) v(adapt) v(light)
end
.endc
.end
