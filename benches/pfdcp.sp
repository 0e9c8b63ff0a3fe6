pfd and chargepump: pump currents, transfer curve, static offset, pulse widths, lock error and supply current
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/pfd.sp
.include ../circuits/chargepump.sp
.include ../circuits/loopfilter.sp
.param vdd=1.2
* The detector's stacks leave nodes with no DC path and the OSDI junctions add no gmin, so at ss
* and -40 C the static sweep finds its operating point only with a 10 Gohm shunt on every node,
* 0.1 nA a volt against the pump's 88 uA.
.options rshunt=1e10
.param period=10.4167n edge=80p first=5n offset=0 enable=1

* SUPPLIES
vpfd vdd_pfd 0 {vdd}
vcp vdd_cp 0 {vdd}
vio vdd 0 {vdd}
iib vdd ib 10u

* REFERENCE, DIVIDER, ENABLE AND PRESET
vrefin refsrc 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
vdivin divsrc 0 pulse(0 {vdd} {first+offset} {edge} {edge} {period/2-edge} {period})
venin ensrc 0 {enable*vdd}
vpresetin presetsrc 0 0
Rref refsrc refin 100
Rdiv divsrc divin 100
Xrefbuf ref refin vdd 0 sg13g2_buf_1
Xdivbuf div divin vdd 0 sg13g2_buf_1
Xenbuf en ensrc vdd 0 sg13g2_buf_1
Xpresetbuf preset presetsrc vdd 0 sg13g2_buf_1

* DETECTOR, PUMP AND FILTER
Xpfd ref div en up upb dn dnb lockerr vdd_pfd 0 pfd
Xcp up upb dn dnb out ib vdd_cp 0 chargepump
vsense out cp 0
Xlf cp vtune c1 preset vdd 0 loopfilter
* The varactor bias network on vtune is taken as 0.2 pF, and the lock detector input as a kit buffer.
Xvtload vtune 0 cparasitic c=0.2p
Xlockload lockbuf lockerr vdd 0 sg13g2_buf_1
.ic v(cp)={vdd/2} v(vtune)={vdd/2} v(c1)={vdd/2}

* STATIC PUMP
* A second pump with its switches held by sources gives the DC currents at the window ends.
Xcps sup supb sdn sdnb sout sib vdd 0 chargepump
isib vdd sib 10u
vsup sup 0 0
vsupb supb 0 {vdd}
vsdn sdn 0 0
vsdnb sdnb 0 {vdd}
vsout sout 0 {vdd/2}

.csparam top={vdd-0.3}
.csparam step={vdd/2-0.3}
.csparam supply={vdd}
.csparam tperiod={period}
.csparam tfirst={first}

.control
set width=200
save i(vsense) i(vsout) i(vpfd) i(vcp) v(ref) v(div) v(up) v(upb) v(dn) v(dnb) v(lockerr) v(xpfd.sample) v(xpfd.rcl)

* PUMP CURRENTS
dc vsout 0.3 $&top $&step
let bleed = -i(vsout)
alter vsup = $&supply
alter vsupb = 0
dc vsout 0.3 $&top $&step
let upcur = i(vsout) + dc1.bleed
alter vsup = 0
alter vsupb = $&supply
alter vsdn = $&supply
alter vsdnb = 0
dc vsout 0.3 $&top $&step
let dncur = -i(vsout) - dc1.bleed
setplot const
let up_low_ua = dc2.upcur[0]*1e6
let up_mid_ua = dc2.upcur[1]*1e6
let up_high_ua = dc2.upcur[2]*1e6
let dn_low_ua = dc3.dncur[0]*1e6
let dn_mid_ua = dc3.dncur[1]*1e6
let dn_high_ua = dc3.dncur[2]*1e6
let bleed_ua = dc1.bleed[1]*1e6
let mismatch_mid_pct = 100*(up_mid_ua - dn_mid_ua)/dn_mid_ua
print up_low_ua up_mid_ua up_high_ua dn_low_ua dn_mid_ua dn_high_ua bleed_ua mismatch_mid_pct

* TRANSFER CURVE
* Each run measures the third reference cycle, one period centred on its rising edge.
let half = supply/2
let tedge = tfirst + 2*tperiod
let wstart = tedge - tperiod/2
let wstop = tedge + tperiod/2
let tlock = tedge + 4.5e-9
let tend = wstop + 0.1e-9
let offsets = vector(18)*0
let charges = vector(18)*0
let lockerrs = vector(18)*0
let up_min_ps = 0
let dn_min_ps = 0
let skew_max_ps = 0
let sample_delay_ns = 0
let lead_delay_ns = 0
let idd_pfd_ua = 0
let idd_cp_ua = 0
let k = 0
foreach off -4 -2 -1.5 -1 -0.5 -0.2 -0.1 0 0.1 0.2 0.5 0.8 0.9 1 1.1 1.5 2 4
  alterparam offset = {$off*1e-9}
  reset
  tran 20p $&tend
  meas tran qcycle integ i(vsense) from=$&wstart to=$&wstop
  meas tran lockv find v(lockerr) at=$&tlock
  let const.offsets[const.k] = $off
  let const.charges[const.k] = qcycle*1e15
  let const.lockerrs[const.k] = lockv gt half
  if $off = 0
    meas tran upw trig v(up) val=$&half rise=1 td=$&wstart targ v(up) val=$&half fall=1 td=$&wstart
    meas tran dnw trig v(dn) val=$&half rise=1 td=$&wstart targ v(dn) val=$&half fall=1 td=$&wstart
    meas tran skew1 trig v(up) val=$&half rise=1 td=$&wstart targ v(upb) val=$&half fall=1 td=$&wstart
    meas tran skew2 trig v(up) val=$&half fall=1 td=$&wstart targ v(upb) val=$&half rise=1 td=$&wstart
    meas tran skew3 trig v(dn) val=$&half rise=1 td=$&wstart targ v(dnb) val=$&half fall=1 td=$&wstart
    meas tran skew4 trig v(dn) val=$&half fall=1 td=$&wstart targ v(dnb) val=$&half rise=1 td=$&wstart
    let const.up_min_ps = upw*1e12
    let const.dn_min_ps = dnw*1e12
    meas tran tref when v(ref)=$&half rise=1 td=$&wstart
    meas tran tsample when v(xpfd.sample)=$&half rise=1 td=$&wstart
    let const.sample_delay_ns = (tsample - tref)*1e9
    let const.skew_max_ps = 1e12*max(abs(skew1), max(abs(skew2), max(abs(skew3), abs(skew4))))
  end
  if $off = -4
    meas tran tdn when v(dn)=$&half rise=1 td=$&wstart
    meas tran tlead when v(xpfd.rcl)=$&half fall=1 td=$&wstart
    let const.lead_delay_ns = (tlead - tdn)*1e9
  end
  if $off = 1
    meas tran ipfd avg i(vpfd) from=$&wstart to=$&wstop
    meas tran icp avg i(vcp) from=$&wstart to=$&wstop
    let const.idd_pfd_ua = -ipfd*1e6
    let const.idd_cp_ua = -icp*1e6
  end
  setplot const
  destroy all
  let k = k + 1
end
print offsets charges lockerrs

* SLOPES AND STATIC OFFSET
* The static offset is interpolated between the two grid points around zero charge.
let slope_zero_ua = (charges[8] - charges[6])/0.2
let slope_lock_ua = (charges[14] - charges[11])/0.3
let slope_wide_ua = (charges[16] - charges[1])/4
let static_offset_ns = 0
let i = 0
while i < 16
  if charges[i] lt 0
    if charges[i+1] ge 0
      let static_offset_ns = offsets[i] - charges[i]*(offsets[i+1] - offsets[i])/(charges[i+1] - charges[i])
    end
  end
  let i = i + 1
end
print slope_zero_ua slope_lock_ua slope_wide_ua static_offset_ns up_min_ps dn_min_ps skew_max_ps

* LOCK ERROR
let lockerr_ref_1ns = lockerrs[13]
let lockerr_ref_4ns = lockerrs[17]
let lockerr_div_1ns = lockerrs[3]
let lockerr_div_4ns = lockerrs[0]
print sample_delay_ns lead_delay_ns lockerr_ref_1ns lockerr_ref_4ns lockerr_div_1ns lockerr_div_4ns

* SUPPLY CURRENT
* Taken at a 1 ns reference lead, close to lock. The 10 uA into ib is counted with them.
let power_uw = (idd_pfd_ua + idd_cp_ua + 10)*2*half
print idd_pfd_ua idd_cp_ua power_uw
.endc
.end
