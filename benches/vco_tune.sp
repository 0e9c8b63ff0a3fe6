vco_tune band step at 2.44 GHz
* Two copies of the bank, band code 0 and code 1, driven differentially about vdd/2.
* The bits are static, so they sit on the rails as the logic's buffers hold them.

Vsupply vdd 0 {vdd}
Vtune vtune 0 {vdd/2}

* CODE 0
Vp0 tankp0 0 dc {vdd/2} ac 0.5
Vn0 tankn0 0 dc {vdd/2} ac 0.5 180
X0 tankp0 tankn0 vtune 0 0 0 0 vdd 0 vco_tune

* CODE 1
Vp1 tankp1 0 dc {vdd/2} ac 0.5
Vn1 tankn1 0 dc {vdd/2} ac 0.5 180
X1 tankp1 tankn1 vtune vdd 0 0 0 vdd 0 vco_tune

.control
ac lin 1 2.44e9 2.44e9
* differential capacitance: current into tankp over the 1 V difference, divided by omega
let c0 = -imag(i(vp0)) / (2 * pi * 2.44e9)
let c1 = -imag(i(vp1)) / (2 * pi * 2.44e9)
let step = (c1 - c0) * 1e15
let total = c0 * 1e15
echo "code0_ff = $&total"
echo "lsb_step_ff = $&step"
.endc
.end
