* Receiver device voltages under full pin swings

* The pin is driven from 0 V to VDD and back through 50 Ohm with 1 ns, 100 ns
* and 1 us edges, and then from 0 V to 1.8 V and back with 10 ns edges, as a
* 1.8 V logic output would drive it. Each level is held for t_hold. The
* receiver's nets are written to stress.data, and benches/stress.tcl reads
* the voltage across every thick-oxide device from them, so a stand-in
* receiver must have the same nets.
Xdut in out vdd 0 olitrip_receiver
Cload out 0 100f
Vdd vdd 0 {vdd}

* Integrate with gear, and find the operating point by source stepping alone
* as the trip bench does
.options method=gear reltol=1e-4
.options noopiter gminsteps=0
.options noinit

* Hold each level for 0.5 us, over four filter time constants at the slowest
* corner, which settles F and node A before the next edge
.param t_lead=0.5u t_hold=0.5u v_logic=1.8
.param edge1=1n edge2=100n edge3=1u edge4=10n
.param start1={t_lead}
.param start2={start1 + 2 * edge1 + 2 * t_hold}
.param start3={start2 + 2 * edge2 + 2 * t_hold}
.param start4={start3 + 2 * edge3 + 2 * t_hold}
.param t_stop={start4 + 2 * edge4 + 2 * t_hold}

* Drive the pin
Vdrive drive 0 pwl(0 0
+ {start1} 0 {start1 + edge1} {vdd} {start1 + edge1 + t_hold} {vdd} {start1 + 2 * edge1 + t_hold} 0
+ {start2} 0 {start2 + edge2} {vdd} {start2 + edge2 + t_hold} {vdd} {start2 + 2 * edge2 + t_hold} 0
+ {start3} 0 {start3 + edge3} {vdd} {start3 + edge3 + t_hold} {vdd} {start3 + 2 * edge3 + t_hold} 0
+ {start4} 0 {start4 + edge4} {v_logic} {start4 + edge4 + t_hold} {v_logic}
+ {start4 + 2 * edge4 + t_hold} 0)
Rdrive drive in 50

.csparam t_stop = {t_stop}

.control

* List the saved nets once, for the run and the data file
set nets = ( v(in) v(out) v(vdd) v(xdut.f) v(xdut.a) v(xdut.b) v(xdut.c) v(xdut.s2) v(xdut.s3) v(xdut.t2) )

* Run with steps of at most 5 ns, so that a time over a gate limit is read
* to about a nanosecond
save $nets
tran 1n $&t_stop 0 5n

* Void a run that stopped short, since its waveforms would miss an episode
let last = length(time) - 1
if time[last] lt (t_stop * 0.999)
  echo "Error: stress: the transient stopped at $&time[$&last] s, short of $&t_stop s"
  quit
end

* Write the nets for the post script
set wr_singlescale
set wr_vecnames
wrdata stress.data $nets
.endc
.end
