* GOLAR comparator trip points: DC sweep of out - ref on the comparator pair alone
.option gmin=1e-15

Vdd vdd 0 {vdd}

* ibias as the core makes it: the bench current into a 5/4 nfet diode, the mirror reference
Ibias vdd ibias 5n
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ref at an adapted level of the reference follower, out swept about it
Vref ref 0 0.45
Vdiff out ref dc 0
Xdut vdd 0 out ref ibias set_on set_off golar_comparators

.control
set num_threads=1

dc Vdiff -0.3 0.3 0.1m
let half = v(vdd)[0] / 2
let last = length(v(vdd)) - 1

* on rises as out passes ref by the ON trip. A sweep with no crossing prints the bound it
* reached, so that the row fails on it.
let on_trip = 1
if v(set_on)[0] gt half
  echo "comparators_trip: set_on is high with out 300 mV below ref"
  let on_trip = -0.3
else
  if v(set_on)[last] lt half
    echo "comparators_trip: set_on stays low with out up to 300 mV above ref"
    let on_trip = 0.3
  else
    meas dc on_trip when v(set_on)=half rise=1
  end
end
if on_trip gt 0.5
  echo "comparators_trip: the ON crossing could not be measured"
else
  let on_trip_mv = on_trip * 1000
  echo "on_trip_mv = $&on_trip_mv"
end

* off rises as out falls below ref by the OFF trip, printed as a magnitude
let off_trip = 1
if v(set_off)[last] gt half
  echo "comparators_trip: set_off is high with out 300 mV above ref"
  let off_trip = 0.3
else
  if v(set_off)[0] lt half
    echo "comparators_trip: set_off stays low with out down to 300 mV below ref"
    let off_trip = -0.3
  else
    meas dc off_trip when v(set_off)=half fall=1
  end
end
if off_trip gt 0.5
  echo "comparators_trip: the OFF crossing could not be measured"
else
  let off_trip_mv = -off_trip * 1000
  echo "off_trip_mv = $&off_trip_mv"
end
.endc
.end
