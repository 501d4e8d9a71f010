* Parts of the receiver's falling delay

* Figures are printed as name = number, in kOhm, pF, fF, V and ns. The falling
* trip vil must be given as a parameter (--at vil=...), from the trip bench at
* the same point, and a run without it stops on the undefined parameter.
.param drive_from=0 drive_tau=10n
.csparam trip_level = {vil}

* Filter parts alone, with IN at ground
Vfilter_in filter_in 0 0
Xrf filter_in filter 0 olitrip_receiver_rf
Xcf filter 0 olitrip_receiver_cf
Ifilter 0 filter dc 0 ac 0

* Pull-up chain R0 + R1 with 1 V across
Vchain chain 0 1
Xr0c_chain chain chain_c 0 olitrip_receiver_r0c
Xr0f_chain chain_c chain_b 0 olitrip_receiver_r0f
Xr1_chain chain_b 0 0 olitrip_receiver_r1

* First stage with its gate held, and the stages after it
*
* The gate of M2 is tied to VDD, which holds the loop open in the state that
* the falling step starts from (OUT high, M2 off).
Vsupply vdd 0 {vdd}
Vgate f 0 {vil} ac 0
Xm0 a f 0 0 olitrip_receiver_m0
Xr0c a c 0 olitrip_receiver_r0c
Xr0f c b 0 olitrip_receiver_r0f
Xr1 b vdd 0 olitrip_receiver_r1
Xm2 b vdd vdd vdd olitrip_receiver_m2
Xm3 s2 a vdd vdd olitrip_receiver_m3
Xm5 s2 a t2 0 olitrip_receiver_m5
Xr2 t2 0 0 olitrip_receiver_r2
Xs3 s2 s3 vdd 0 olitrip_receiver_s3
Xs4 s3 out vdd 0 olitrip_receiver_s4
Cout out 0 100f
Inode_a 0 a dc 0 ac 0

* Second and third stage with node A swept
Vsweep sweep 0 0
Xm3_sweep s2_sweep sweep vdd vdd olitrip_receiver_m3
Xm5_sweep s2_sweep sweep t2_sweep 0 olitrip_receiver_m5
Xr2_sweep t2_sweep 0 0 olitrip_receiver_r2
Xs3_sweep s2_sweep s3_sweep vdd 0 olitrip_receiver_s3

* Stages 2 to 4 with node A driven
*
* The source gives node A the climb of the hand estimate, from its low level
* towards VDD with the time constant (R0 + R1) CA, and OUT carries the load
* and the gate of M2 as in the receiver.
Vdrive drive 0 exp({drive_from} {vdd} 10n {drive_tau} 1 {drive_tau})
Xm3_drive s2_drive drive vdd vdd olitrip_receiver_m3
Xm5_drive s2_drive drive t2_drive 0 olitrip_receiver_m5
Xr2_drive t2_drive 0 0 olitrip_receiver_r2
Xs3_drive s2_drive s3_drive vdd 0 olitrip_receiver_s3
Xs4_drive s3_drive out_drive vdd 0 olitrip_receiver_s4
Xm2_drive vdd out_drive vdd vdd olitrip_receiver_m2
Cout_drive out_drive 0 100f

* Whole receiver with the falling step of the delay bench
*
* The step starts settled at 1.07 V and its edge is centred on 505 ns.
Xdut in out_dut vdd 0 olitrip_receiver
Cout_dut out_dut 0 100f
Vin in 0 pwl(0 1.07 0.5u 1.07 0.51u 0.68)

.control
option noinit

* Read the supply, the filter's R and C, and the pull-up
op
let supply = v(vdd)
let half = supply / 2
let pull_up = 1 / abs(i(vchain)) / 1k
set supply = "$&supply"
set half = "$&half"
set pull_up = "$&pull_up"
alter ifilter acmag = 1
ac lin 1 10k 10k
let admittance = 1 / v(filter)
let rf = 1 / real(admittance) / 1k
let cf = imag(admittance) / (2 * pi * frequency) / 1p
alter ifilter acmag = 0
echo "vdd = $supply"
echo "vil = $&trip_level"
echo "rf = $&rf"
echo "cf = $&cf"
echo "pull_up = $pull_up"

* Find node A's low level with the gate at 1.07 V
alter vgate dc = 1.07
op
let va_low = v(a)
set va_low = "$&va_low"
echo "va_low = $va_low"

* Find the second stage's threshold on node A
*
* The threshold is where the third stage's output crosses half the supply, as
* in analysis/fit.sp, from a coarse sweep and a fine one around it.
dc vsweep 0 $supply 10m
meas dc threshold_coarse when v(s3_sweep)=$half
let from = threshold_coarse - 20m
let to = threshold_coarse + 20m
set from = "$&from"
set to = "$&to"
dc vsweep $from $to 0.5m
meas dc threshold_fine when v(s3_sweep)=$half
set va_trip = "$&threshold_fine"
echo "va_trip = $va_trip"

* Measure node A's capacitance halfway up its climb
*
* The gate level that holds node A halfway between its low level and the
* threshold is found by a sweep, and the capacitance is read at 10 kHz, far
* below node A's pole. M0 is then in saturation and the second stage off, as
* over most of the climb.
let middle = ($va_low + $va_trip) / 2
set middle = "$&middle"
dc vgate 0.6 1.07 2m
meas dc gate_middle when v(a)=$middle
set gate_middle = "$&gate_middle"
alter vgate dc = $gate_middle
alter inode_a acmag = 1
ac lin 1 10k 10k
let ca = imag(1 / v(a)) / (2 * pi * frequency) / 1f
set ca = "$&ca"
echo "ca = $ca"

* Measure node A's capacitance and M0's gate capacitance at the trip
*
* The gate capacitance loads the filter. Node A's capacitance at the trip is
* printed only, because the second stage sits at its threshold there and its
* Miller gain multiplies the gate-drain capacitance of M3 and M5 on node A.
alter vgate dc = $&trip_level
ac lin 1 10k 10k
let ca_trip = imag(1 / v(a)) / (2 * pi * frequency) / 1f
echo "ca_trip = $&ca_trip"
alter inode_a acmag = 0
alter vgate acmag = 1
ac lin 1 10k 10k
let gate_m0 = imag(-i(vgate)) / (2 * pi * frequency) / 1p
echo "gate_m0 = $&gate_m0"
alter vgate acmag = 0

* Set the drive of stages 2 to 4
let tau = $pull_up * 1k * $ca * 1f
alterparam drive_from = $va_low
alterparam drive_tau = $&tau
reset

* Run both transients with the settings of the delay bench
option noopiter gminsteps=0
option method=gear reltol=1e-4 trtol=1
tran 1n 1.5u 0 10n

* Time stages 2 to 4 from node A at the threshold to OUT at half the supply
meas tran drive_at_trip when v(drive)=$va_trip rise=1
meas tran drive_at_out when v(out_drive)=$half fall=1
let stages = (drive_at_out - drive_at_trip) * 1e9
echo "stages = $&stages"

* Split the whole receiver's falling delay at F = vil and node A at the
* threshold
meas tran step_at_vil when v(xdut.f)=$&trip_level fall=1
meas tran step_at_trip when v(xdut.a)=$va_trip rise=1
meas tran step_at_out when v(out_dut)=$half fall=1
meas tran a_at_vil find v(xdut.a) at=step_at_vil
let split_filter = (step_at_vil - 505n) * 1e9
let split_node_a = (step_at_trip - step_at_vil) * 1e9
let split_stages = (step_at_out - step_at_trip) * 1e9
let split_fall = (step_at_out - 505n) * 1e9
echo "split_filter = $&split_filter"
echo "split_node_a = $&split_node_a"
echo "split_stages = $&split_stages"
echo "split_fall = $&split_fall"
echo "split_va_at_vil = $&a_at_vil"
.endc
.end
