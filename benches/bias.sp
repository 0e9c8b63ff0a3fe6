bias reference: output current, Icp R1 product, start-up and enable
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/bias.sp
.param vdd=1.2

* SUPPLY AND ENABLE
* The supply ramps in 1 us with en already following it, so the reference has to start by itself.
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ven enin 0 dc {vdd} pwl(0 0 1u {vdd} 6u {vdd} 6.1u 0 9u 0 9.1u {vdd})
Xenbuf en enin vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
Xbias en ib_vco ib_cp ib_div ib_buf ib_win vdd 0 bias

* CONSUMER DIODES
vmeter ib_cp cp_diode 0
* the VCO's 110 uA into a copy of the tail mirror's diode
XLVCO ib_vco ib_vco 0 0 sg13_lv_nmos w=11u l=0.3u ng=11 as=1.6p ad=1.6p ps=11u pd=11u
XLCP cp_diode cp_diode 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XLDIV ib_div ib_div 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XLBUF ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* the window comparator's 1 uA into a copy of its diode
XLWIN ib_win ib_win 0 0 sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* LOOP FILTER R1 REPLICA
vrsense rtop 0 0.2
XR1 rtop 0 0 rppd w=1u l=77.6u b=0

.control
op
let ib_cp_ua = i(vmeter)*1e6
let ib_vco_ua = @n.xlvco.nsg13_lv_nmos[ids]*1e6
let ib_div_ua = @n.xldiv.nsg13_lv_nmos[ids]*1e6
let ib_buf_ua = @n.xlbuf.nsg13_lv_nmos[ids]*1e6
let ib_win_ua = @n.xlwin.nsg13_lv_nmos[ids]*1e6
let r1_kohm = -0.2/i(vrsense)/1e3
let icp_r1_v = i(vmeter)*r1_kohm*1e3
let supply_ua = -i(vsup)*1e6
let own_power_uw = (supply_ua - ib_cp_ua - ib_vco_ua - ib_div_ua - ib_buf_ua - ib_win_ua)*v(vdd)
print ib_cp_ua ib_vco_ua ib_div_ua ib_buf_ua ib_win_ua r1_kohm icp_r1_v supply_ua own_power_uw

tran 2n 14u uic
meas tran ib_settled find i(vmeter) at=5.9u
let threshold = 0.9*ib_settled
meas tran start_time when i(vmeter)=$&threshold rise=1
meas tran ib_off find i(vmeter) at=8.9u
meas tran restart_time when i(vmeter)=$&threshold rise=1 from=9u
meas tran ib_restarted find i(vmeter) at=13.9u
let start_us = start_time*1e6
let ib_off_na = ib_off*1e9
let restart_ns = (restart_time - 9.1e-6)*1e9
print start_us ib_off_na restart_ns
.endc
.end
