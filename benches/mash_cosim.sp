MASH 1-1-1 in d_cosim clocked at 133 MHz then 96 MHz, channel 19

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 27
.param vdd=1.2
.param fast_period=7.5n
.param slow_period={1/96meg}
.param slow_start=1.7u

* SUPPLY
Vdd vdd 0 {vdd}

* DIVIDER CLOCK
* Two gated pulse trains in series: 220 edges at 133 MHz, then 220 at 96 MHz.
Vfast fast 0 PULSE(0 {vdd} 2n 50p 50p {fast_period/2-50p} {fast_period} 220)
Vslow source fast PULSE(0 {vdd} {slow_start} 50p 50p {slow_period/2-50p} {slow_period} 220)
Rsource source clock_in 100
Xclock div clock_in vdd 0 sg13g2_buf_1
XCdiv div 0 cparasitic c=5f
Aclock [div] [clk] clock_bridge
.model clock_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* RESET AND CHANNEL WORD
* Verilator starts every register at zero and sees no edge on a reset that is
* low from time zero, so rst_n starts high and falls at 0.1 ns. It is released
* between the fourth and fifth rising edges.
Vreset reset_in 0 PWL(0 {vdd} 0.1n {vdd} 0.2n 0 30n 0 30.1n {vdd})
Areset [reset_in] [rst_n] reset_bridge
.model reset_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Ahigh one high
Alow zero low
.model high d_pullup
.model low d_pulldown

* MODULATOR
* Inputs MSB first: clk, rst_n, en, integer 25 (11001), fraction 436907 (0x6AAAB).
Amash [clk rst_n one one one zero zero one
+      zero one one zero one zero one zero one zero one zero one zero one zero one zero one one]
+     [q3 q2 q1 q0] mash
* The d_cosim delay stands for the clock-to-output of the p flops.
.model mash d_cosim simulation="./mash111_cosim.so" delay=150p

* P OUTPUTS
Adac [q3 q2 q1 q0] [d3 d2 d1 d0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
R3 d3 b3 200
R2 d2 b2 200
R1 d1 b1 200
R0 d0 b0 200
Xp3 p3 b3 vdd 0 sg13g2_buf_1
Xp2 p2 b2 vdd 0 sg13g2_buf_1
Xp1 p1 b1 vdd 0 sg13g2_buf_1
Xp0 p0 b0 vdd 0 sg13g2_buf_1
XC3 p3 0 cparasitic c=10f
XC2 p2 0 cparasitic c=10f
XC1 p1 0 cparasitic c=10f
XC0 p0 0 cparasitic c=10f

.control
set num_threads=1
option method=trap
tran 5p 4u 0 20p

* LATENCY
* Clock edge 5 is the first after reset and model edge 0. The first fall of
* p0 comes at clock edge 10, where p goes from 9 to 10.
meas tran edge10 when v(div)=0.6 rise=10
meas tran p0_change when v(p0)=0.6 fall=1
let p_delay_ns = (p0_change - edge10) * 1e9
* Kept as a variable because linearize below moves to a new plot.
set p_delay = "$&p_delay_ns"

* MEAN RATIO
* 200 mid-period samples in each train, model edges 8 to 207 at 133 MHz and
* 224 to 423 at 96 MHz (the slow train starts at model edge 216).
let ratio = 16 + (v(p0) + 2*v(p1) + 4*v(p2) + 8*v(p3)) / v(vdd)
linearize ratio
let step = time[1] - time[0]
let periods = vector(2)
let periods[0] = 7.5e-9
let periods[1] = 1/96e6
let starts = vector(2)
let starts[0] = 2e-9 + 12 * periods[0]
let starts[1] = 1.7e-6 + 8 * periods[1]
let means = vector(2)
let lowest = 99
let highest = 0
let window = 0
while window < 2
  let total = 0
  let k = 0
  while k < 200
    let index = floor((starts[window] + (k + 0.5) * periods[window] - time[0]) / step + 0.5)
    let sample = ratio[index]
    let total = total + sample
    let lowest = min(lowest, sample)
    let highest = max(highest, sample)
    let k = k + 1
  end
  let means[window] = total / 200
  let window = window + 1
end

* RESULTS
* A 200-clock mean differs from 2440/96 by the end terms of the shaped error
* (at most 4/200). The model gives 25.425 and 25.415 for these two windows.
let fast_mean = means[0]
let slow_mean = means[1]
let expected = 2440 / 96
echo "mean_ratio_133mhz = $&fast_mean"
echo "mean_ratio_96mhz = $&slow_mean"
echo "expected_ratio = $&expected"
echo "lowest_ratio = $&lowest"
echo "highest_ratio = $&highest"
echo "p_delay_ns = $p_delay"
.endc
.end
