* GOLAR event latches alone: set, blank and clear sequence from the set inputs and adapt
.include spice/golar_latches.spice
.option gmin=1e-15

* The latch nodes hold about 1 fC, under the default chgtol of 10 fC, so the step control would
* not see them. chgtol is lowered as in the channel benches.
.option chgtol=1e-17

Xdut vdd 0 set_on set_off adapt on off golar_latches
Con on 0 1p
Coff off 0 1p

* supply ramp, set inputs low throughout it
Vdd vdd 0 pwl(0 0 10u {vdd})

* adapt from a microcontroller pin, 20 ns edges, except a 2 us rise at 320 us
Vadapt adapt 0 pwl(0 0
+ 20u 0 20.02u {vdd} 40u {vdd} 40.02u 0
+ 100u 0 100.02u {vdd} 110u {vdd} 110.02u 0
+ 180u 0 180.02u {vdd} 240u {vdd} 240.02u 0
+ 260u 0 260.02u {vdd} 300u {vdd} 300.02u 0
+ 320u 0 322u {vdd} 330u {vdd} 330.02u 0
+ 380u 0 380.02u {vdd} 390u {vdd} 390.02u 0
+ 430u 0 430.02u {vdd} 440u {vdd} 440.02u 0)

* The comparators' set outputs come from slow inverters, so most edges take 2 us. Others take
* 50 ns, and the pulses at 350 us and 400 us are 40 ns long in all, shorter than a comparator gives.
Vset_on set_on 0 pwl(0 0
+ 60u 0 62u {vdd} 70u {vdd} 72u 0
+ 150u 0 150.05u {vdd} 160u {vdd} 160.05u 0
+ 190u 0 192u {vdd} 220u {vdd} 222u 0
+ 230u 0 232u {vdd} 265u {vdd} 267u 0
+ 315u 0 317u {vdd} 325u {vdd} 327u 0
+ 350u 0 350.01u {vdd} 350.03u {vdd} 350.04u 0)
Vset_off set_off 0 pwl(0 0
+ 80u 0 82u {vdd} 90u {vdd} 92u 0
+ 130u 0 132u {vdd} 140u {vdd} 142u 0
+ 195u 0 195.05u {vdd} 215u {vdd} 215.05u 0
+ 285u 0 287u {vdd} 310u {vdd} 312u 0
+ 400u 0 400.01u {vdd} 400.03u {vdd} 400.04u 0)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(on) v(off) v(vdd)

* Steps are held to 2 ns, so that no latch can stay at its balance point or settle the wrong
* way inside one step (design notes, A latch settled the wrong way inside one step). Runs at
* 0.5 ns give the same edges within 1 ns. The record is resampled at 10 ns, which still shows
* a glitch of tens of ns on a pin.
tran 10n 460u 0 2n
linearize v(on) v(off) v(vdd)
wrdata latches_sequence.txt v(on) v(off) v(vdd)

* Windows in which an output must sit within 10 % of a rail, each opening 1 to 4 us after
* the edge that moves it. The latches may power up either way, so nothing is judged before
* the first adapt pulse. The sequence, in us:
*   60   set_on sets on
*   80   set_off is blanked
*   100  adapt clears on
*   130  set_off sets off
*   150  set_on is blanked
*   180  adapt clears off
*   190  set_on and set_off rise while adapt is high, and set nothing
*   240  adapt falls while set_on is high, and on sets
*   260  adapt clears on with set_on still high
*   300  adapt falls while set_off is high, and off sets
*   315  set_on is blanked, and stays blanked while adapt rises over 2 us
*   350  a 40 ns set_on pulse is held
*   400  a 40 ns set_off pulse is held
* The set is level sensitive, so a set input still high when adapt falls raises its output
* as soon as adapt_b opens the set gate. We take that as designed, because the comparator
* still reports a change and an event should not be lost at the release.
echo "v(on) low 22u 60u" > latches_sequence.windows
echo "v(on) high 64u 99.9u" >> latches_sequence.windows
echo "v(on) low 101u 239.9u" >> latches_sequence.windows
echo "v(on) high 241u 259.9u" >> latches_sequence.windows
echo "v(on) low 261u 349.9u" >> latches_sequence.windows
echo "v(on) high 351u 379.9u" >> latches_sequence.windows
echo "v(on) low 381u 460u" >> latches_sequence.windows
echo "v(off) low 22u 129.9u" >> latches_sequence.windows
echo "v(off) high 134u 179.9u" >> latches_sequence.windows
echo "v(off) low 181u 299.9u" >> latches_sequence.windows
echo "v(off) high 301u 319.9u" >> latches_sequence.windows
echo "v(off) low 323u 399.9u" >> latches_sequence.windows
echo "v(off) high 401u 429.9u" >> latches_sequence.windows
echo "v(off) low 431u 460u" >> latches_sequence.windows
.endc
.end
