loop filter: preset settling, divider resistance, off-state leakage and load on cp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/loopfilter.sp
.param vdd=1.2

vsup vdd 0 {vdd}
vaux vaux 0 {vdd}

* PRESET DRIVE
vpreset preset_in 0 dc {vdd} pwl(0 0 10n 0 10.05n {vdd} 1.01u {vdd} 1.01005u 0)
Xpresetbuf preset preset_in vaux 0 sg13g2_buf_1
Xhighbuf preset_high vaux vaux 0 sg13g2_buf_1
Xlowbuf preset_low 0 vaux 0 sg13g2_buf_1

* FILTER PRESET FROM 0 V
Xlf cp vtune c1 preset vdd 0 loopfilter
Xcpwire cp 0 cparasitic c=20f
* The varactor bias network on vtune is taken as 0.2 pF.
Xvtload vtune 0 cparasitic c=0.2p
.ic v(cp)=0 v(vtune)=0 v(c1)=0

* DIVIDER RESISTANCE
Xlfref cp_ref vtune_ref c1_ref preset_high vaux 0 loopfilter
Xlfpush cp_push vtune_push c1_push preset_high vaux 0 loopfilter
ipush 0 cp_push dc 50u

* OFF-STATE LEAKAGE AT THE PUMP WINDOW ENDS
* Leakage figures are positive when the filter sinks current from cp.
vholdlow cp_low 0 dc 0.3
Xlflow cp_low vtune_low c1_low preset_low vaux 0 loopfilter
vholdhigh cp_high 0 dc {vdd-0.3}
Xlfhigh cp_high vtune_high c1_high preset_low vaux 0 loopfilter

.control
op
let thevenin_ohm = (v(xlfpush.mid)-v(xlfref.mid))/50u
let preset_mv = v(xlfref.mid)*1e3
let leak_low_na = -i(vholdlow)*1e9
let leak_high_na = -i(vholdhigh)*1e9
let cp_switch_ff = (@n.xlflow.xmsc.nsg13_lv_nmos[cgdol]+@n.xlflow.xmsc.nsg13_lv_nmos[cjd])*1e15
print thevenin_ohm preset_mv leak_low_na leak_high_na cp_switch_ff

tran 0.2n 1.2u uic
meas tran c1_final find v(c1) at=1u
meas tran c1_at_200ns find v(c1) at=210n
meas tran cp_at_200ns find v(cp) at=210n
meas tran vtune_at_200ns find v(vtune) at=210n
let threshold = c1_final-1m
meas tran c1_settled when v(c1)=$&threshold cross=1
meas tran c1_released find v(c1) at=1.2u
meas tran preset_charge integ i(vsup) from=10n to=1u
let settle_ns = (c1_settled-10.05e-9)*1e9
let c1_error_mv = abs(c1_at_200ns-c1_final)*1e3
let cp_error_mv = abs(cp_at_200ns-c1_final)*1e3
let vtune_error_mv = abs(vtune_at_200ns-c1_final)*1e3
let release_step_mv = (c1_released-c1_final)*1e3
let preset_supply_ma = -preset_charge/0.99e-6*1e3
print settle_ns c1_error_mv cp_error_mv vtune_error_mv release_step_mv preset_supply_ma
.endc
.end
