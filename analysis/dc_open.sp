* Receiver trips with the feedback held open

* The gate of M2 is the port FB. Held at 0 V, M2 shorts R1 and the sweep
* crosses at the rising trip. Held at VDD, R0 and R1 are in series and it
* crosses at the falling trip. Without the loop, OUT follows IN one to one, so
* a DC sweep cannot jump branches.
Xdut in out vdd 0 fb olitrip_receiver_open
Cload out 0 100f
Vdd vdd 0 {vdd}
Vin in 0 0.5
Vfb fb 0 0

.control

* Find every operating point by source stepping alone, as the benches do
option noopiter gminsteps=0

* Sweep with M2 on, coarsely and then round the crossing
*
* Source stepping at every point makes a sweep slow, so a coarse sweep finds
* the crossing and a fine one of 0.05 mV steps measures it.
dc vin 0.5 1.2 5m
let mid = v(vdd)[0] / 2
meas dc coarse find v(in) when v(out)=mid rise=1
let low = coarse - 6m
let high = coarse + 6m
dc vin $&low $&high 50u
let mid = v(vdd)[0] / 2
meas dc vi_rise find v(in) when v(out)=mid rise=1
meas dc va_rise find v(xdut.a) when v(out)=mid rise=1

* Sweep with M2 off in the same way
let off = v(vdd)[0]
alter vfb dc = $&off
dc vin 0.5 1.2 5m
let mid = v(vdd)[0] / 2
meas dc coarse find v(in) when v(out)=mid rise=1
let low = coarse - 6m
let high = coarse + 6m
dc vin $&low $&high 50u
let mid = v(vdd)[0] / 2
meas dc vi_fall find v(in) when v(out)=mid rise=1
meas dc va_fall find v(xdut.a) when v(out)=mid rise=1
.endc
.end
