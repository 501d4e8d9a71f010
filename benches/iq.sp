* Receiver quiescent current

* The input is held at 0 V, so M0 is off, node A sits at VDD and OUT is low.
* The operating point is the settled state, and the current into VDD is
* printed in nA.
Xdut in out vdd 0 olitrip_receiver
Cload out 0 100f
Vdd vdd 0 {vdd}
Vin in 0 0

.control

* Find the operating point by source stepping alone, which brings the supply
* up as a power-up does. A plain Newton start can throw a resistor's voltage
* coefficient out of range and print an error, and gmin stepping can settle on
* a state with the second stage above VDD.
option noopiter gminsteps=0
op
let iq = -i(vdd) * 1e9
if v(out) gt (v(vdd) / 2)
  echo "Error: iq: OUT is high with the input at 0 V"
  quit
end
echo "iq = $&iq"
.endc
.end
