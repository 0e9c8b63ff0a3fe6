mmd: division ratio, modulus latency, output delay, power and input load
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/cml23.sp
.include ../circuits/cml2cmos.sp
.include ../circuits/tspc23.sp
.include ../circuits/retimer.sp
.include ../circuits/mmd.sp
.temp 27
.param vdd=1.2
.param fin=2.8g ratio=16 sequence=1
.param word={ratio-16}
.param w0={word-2*floor(word/2)} w1={floor(word/2)-2*floor(word/4)} w2={floor(word/4)-2*floor(word/8)} w3={floor(word/8)}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ib 10u

* TANK DRIVE
* Each tank node is a 0.8 V sine on 0.6 V behind 200 ohm, about the tank's parallel loss
* at resonance, with the wiring of the tank nets.
vtp srcp 0 dc 0.6 ac 0.5 sin(0.6 0.8 {fin} 0 0 0)
vtn srcn 0 dc 0.6 ac 0.5 sin(0.6 0.8 {fin} 0 0 180)
rtp srcp inp 200
rtn srcn inn 200
XCtp inp 0 cparasitic c=20f
XCtn inn 0 cparasitic c=20f
vsensep inp inp_pin 0
vsensen inn inn_pin 0

* MODULUS WORDS
* A one-hot ring of six flops clocked by div steps through 25, 22, 29, 21, 27, 24.
* The flop delays place the new word 1.0 ns after the div edge, the late end of the
* modulator's window. With sequence=0 the ring stays empty and the static word is used.
adiv [div] [divd] divbridge
.model divbridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aring0 s5 divd NULL NULL s0 NULL ringhot
aring1 s0 divd NULL NULL s1 NULL ringcold
aring2 s1 divd NULL NULL s2 NULL ringcold
aring3 s2 divd NULL NULL s3 NULL ringcold
aring4 s3 divd NULL NULL s4 NULL ringcold
aring5 s4 divd NULL NULL s5 NULL ringcold
.model ringhot d_dff clk_delay=0.8n rise_delay=20p fall_delay=20p ic={sequence}
.model ringcold d_dff clk_delay=0.8n rise_delay=20p fall_delay=20p ic=0
vstatic0 st0 0 {w0*vdd*(1-sequence)}
vstatic1 st1 0 {w1*vdd*(1-sequence)}
vstatic2 st2 0 {w2*vdd*(1-sequence)}
vstatic3 st3 0 {w3*vdd*(1-sequence)}
astatic [st0 st1 st2 st3] [w0d w1d w2d w3d] divbridge
aor0 [s0 s2 s3 s4 w0d] q0 gate
aor1 [s1 s4 w1d] q1 gate
aor2 [s1 s2 s3 w2d] q2 gate
aor3 [s0 s2 s4 s5 w3d] q3 gate
.model gate d_or rise_delay=50p fall_delay=50p
adac [q0 q1 q2 q3] [d0 d1 d2 d3] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
vlogic vlogic 0 {vdd}
Xbuf0 p0 d0 vlogic 0 sg13g2_buf_1
Xbuf1 p1 d1 vlogic 0 sg13g2_buf_1
Xbuf2 p2 d2 vlogic 0 sg13g2_buf_1
Xbuf3 p3 d3 vlogic 0 sg13g2_buf_1

* DIVIDER AND ITS LOAD
X1 inp_pin inn_pin p0 p1 p2 p3 div ib vdd 0 mmd
cdiv div 0 10f
XCdiv div 0 cparasitic c=5f

* The TSPC stacks leave nodes with no DC path and the OSDI junctions add no gmin,
* so the operating point needs a 10 Gohm shunt on every node.
.options rshunt=1e10 method=trap
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

.control
let words = vector(6)
let words[0] = 25
let words[1] = 22
let words[2] = 29
let words[3] = 21
let words[4] = 27
let words[5] = 24
let fin = 0

* MODULUS SEQUENCE AT BOTH ENDS OF THE SEARCH RANGE
foreach f 2.05e9 2.9e9
  alterparam fin = $f
  alterparam sequence = 1
  reset
  let fin = $f
  let tstop = 20e-9 + 9*25/fin
  tran 7p $&tstop
  let vdiff = v(inp_pin) - v(inn_pin)
  meas tran input_edge when vdiff=0 rise=1 td=15n
  * div rising edges
  let n = 10
  let edges = vector(n)
  let missing = 0
  let k = 1
  while k <= n
    let edge = 0
    meas tran edge when v(div)=$&vhalf rise=$&k
    if edge = 0
      let missing = missing + 1
    end
    let edges[k-1] = edge
    let k = k + 1
  end
  * counts against the word written after the opening edge, and one edge earlier
  let errors_next = 0
  let errors_late = 0
  let delays = vector(n-3)
  let ndelay = 0
  let k = 3
  while k < n
    let count = (edges[k] - edges[k-1])*fin
    let index = k - 6*floor(k/6)
    let late = k - 1 - 6*floor((k-1)/6)
    if abs(count - words[index]) > 0.1
      let errors_next = errors_next + 1
    end
    if abs(count - words[late]) > 0.1
      let errors_late = errors_late + 1
    end
    let delays[ndelay] = edges[k-1] - input_edge - floor((edges[k-1] - input_edge)*fin)/fin
    let ndelay = ndelay + 1
    let k = k + 1
  end
  let periods = n - 3
  let div_delay_ps = mean(delays)*1e12
  let div_delay_spread_ps = (vecmax(delays) - vecmin(delays))*1e12
  echo "fin = $f"
  print periods missing errors_next errors_late div_delay_ps div_delay_spread_ps
  let tfrom = edges[2]
  let tto = edges[n-1]
  meas tran idd avg i(vdd) from=$&tfrom to=$&tto
  let power_mw = -idd*vsupply*1e3
  print power_mw
end

* EXTREME RATIOS WITH STATIC WORDS
foreach r 16 31
  alterparam fin = 2.9e9
  alterparam sequence = 0
  alterparam ratio = $r
  reset
  let tstop = 20e-9 + 5*$r/2.9e9
  tran 7p $&tstop
  meas tran ta when v(div)=$&vhalf rise=3
  meas tran tb when v(div)=$&vhalf rise=5
  let count = (tb - ta)*2.9e9/2
  echo "ratio $r"
  print count
end

* INPUT LOAD ON EACH TANK NODE
ac lin 1 2.5g 2.5g
let cin_p_ff = imag(i(vsensep)/v(inp_pin))/(2*pi*2.5e9)*1e15
let cin_n_ff = imag(i(vsensen)/v(inn_pin))/(2*pi*2.5e9)*1e15
print cin_p_ff cin_n_ff
.endc
.end
