* GOLAR adapt threshold: adapt ramped slowly up and down, with on set, to read where each gate on adapt trips
.include spice/golar_channel.spice
.include benches/photodiode.spice
.option gmin=1e-15

* The latch nodes hold about 1 fC, under the default chgtol of 10 fC, so the step control
* ignored them and a latch could ring, change state or stop at its balance point inside one
* long step. chgtol=1e-17 makes their charge count. Runs with 1 to 5 ns steps agree.
.option chgtol=1e-17

Vdd vdd 0 {vdd}
Vlight light 0 pwl(0 1 5m 1 5.001m 1.4)
Xpd pd 0 light golar_photodiode
Iref vdd iref 5n
Rref iref 0 10G
Cref iref 0 0.1p
Xdut vdd 0 iref pd pd adapt 0 out on off golar_channel
Cout out 0 0.5p
Con on 0 1p
Coff off 0 1p

* adapt clears the latches through the operating point, a +40 % step sets on at 5 ms,
* then adapt rises over 10 ms from 10 ms and falls over 10 ms from 25 ms
Vadapt adapt_drive 0 pwl(0 {vdd} 1m {vdd} 1.001m 0 10m 0 20m {vdd} 25m {vdd} 35m 0)
Radapt adapt_drive adapt 1k

.control
set num_threads=1
tran 2u 40m 0 2u
let half = v(vdd)[0] / 2
meas tran on_set find v(on) at=9m
meas tran rise_latch when v(xdut.xlatches.adapt_b)=$&half fall=1
meas tran rise_core when v(xdut.xcore.adapt_b)=$&half fall=1
meas tran rise_clear when v(on)=$&half fall=1
meas tran fall_latch when v(xdut.xlatches.adapt_b)=$&half rise=1 from=22m
meas tran fall_core when v(xdut.xcore.adapt_b)=$&half rise=1 from=22m
meas tran latch_rising_v find v(adapt) at=$&rise_latch
meas tran core_rising_v find v(adapt) at=$&rise_core
meas tran clear_rising_v find v(adapt) at=$&rise_clear
meas tran latch_falling_v find v(adapt) at=$&fall_latch
meas tran core_falling_v find v(adapt) at=$&fall_core
if on_set lt half
  echo "adapt_threshold: the +40 % step did not set on"
end
echo "latch_inverter_rising_v = $&latch_rising_v"
echo "latch_inverter_falling_v = $&latch_falling_v"
echo "core_nor_rising_v = $&core_rising_v"
echo "core_nor_falling_v = $&core_falling_v"
echo "on_cleared_v = $&clear_rising_v"
.endc
.end
