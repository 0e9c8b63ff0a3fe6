LO buffer: swing, edges, power and tank loading at 2.44 GHz into 150 fF per side
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/buffer.sp
.param vdd=1.2
.param fo=2.44g amp=0.4
.csparam amp={amp}

* TANK
* Each tank side is taken as 0.4 V peak around vdd/2 behind 200 ohm, about half the
* parallel resistance of the differential tank.
vtankp tankp_src 0 dc {vdd/2} sin({vdd/2} {amp} {fo} 0 0 0)
vtankn tankn_src 0 dc {vdd/2} sin({vdd/2} {amp} {fo} 0 0 180)
rtankp tankp_src tankp 200
rtankn tankn_src tankn 200
Xtankpwire tankp 0 cparasitic c=5f
Xtanknwire tankn 0 cparasitic c=5f

* BUFFER ON
vsup vdd 0 {vdd}
vaux vaux 0 {vdd}
Xenon en_on vaux vaux 0 sg13g2_buf_1
vprobe tankp buf_inp 0
Xbuf buf_inp tankn lop lon en_on vdd 0 buffer
Xmixp lop 0 cparasitic c=150f
Xmixn lon 0 cparasitic c=150f

* BUFFER OFF, SAME TANK DRIVE
voff vdd_off 0 {vdd}
vtankpo tankp_off_src 0 dc {vdd/2} sin({vdd/2} {amp} {fo} 0 0 0)
vtankno tankn_off_src 0 dc {vdd/2} sin({vdd/2} {amp} {fo} 0 0 180)
rtankpo tankp_off_src tankp_off 200
rtankno tankn_off_src tankn_off 200
Xenoff en_off 0 vaux 0 sg13g2_buf_1
Xbufoff tankp_off tankn_off lop_off lon_off en_off vdd_off 0 buffer
Xmixpo lop_off 0 cparasitic c=150f
Xmixno lon_off 0 cparasitic c=150f

.tran 2p 12.0n
.control
run
let period = 1/2.44e9
let window = 9*period
meas tran supply_avg avg i(vsup) from=8n to=11.688525n
meas tran off_avg avg i(voff) from=8n to=11.688525n
meas tran lop_high max v(lop) from=8n to=12n
meas tran lop_low min v(lop) from=8n to=12n
meas tran lon_high max v(lon) from=8n to=12n
meas tran lon_low min v(lon) from=8n to=12n
meas tran lop_off_low min v(lop_off) from=8n to=12n
let level_low = lop_low+0.2*(lop_high-lop_low)
let level_mid = lop_low+0.5*(lop_high-lop_low)
let level_high = lop_low+0.8*(lop_high-lop_low)
meas tran lop_down when v(lop)=$&level_mid td=8n fall=1
meas tran lop_up when v(lop)=$&level_mid td=$&lop_down rise=1
meas tran lop_next_down when v(lop)=$&level_mid td=$&lop_up fall=1
meas tran lon_up when v(lon)=$&level_mid td=$&lop_up rise=1
meas tran lop_rise trig v(lop) val=$&level_low td=$&lop_down rise=1 targ v(lop) val=$&level_high td=$&lop_down rise=1
meas tran lop_fall trig v(lop) val=$&level_high td=$&lop_up fall=1 targ v(lop) val=$&level_low td=$&lop_up fall=1

* Fundamental of the tank current, split into its capacitive and resistive parts.
let quadrature = i(vprobe)*cos(2*pi*2.44e9*time)
let inphase = i(vprobe)*sin(2*pi*2.44e9*time)
meas tran quadrature_int integ quadrature from=8n to=11.688525n
meas tran inphase_int integ inphase from=8n to=11.688525n

meas tran supply_v avg v(vdd) from=8n to=11.688525n
let power_mw = -supply_avg*supply_v*1e3
let off_supply_na = -off_avg*1e9
let lop_swing_v = lop_high-lop_low
let lon_swing_v = lon_high-lon_low
let rise_ps = lop_rise*1e12
let fall_ps = lop_fall*1e12
let duty_pct = 100*(lop_next_down-lop_up)/period
let skew_ps = (lon_up-lop_next_down)*1e12
let tank_cap_ff = 2*quadrature_int/window/(amp*2*pi*2.44e9)*1e15
let tank_rpar_kohm = amp/(2*inphase_int/window)/1e3
print power_mw off_supply_na lop_swing_v lon_swing_v rise_ps fall_ps duty_pct skew_ps tank_cap_ff tank_rpar_kohm
.endc
.end
