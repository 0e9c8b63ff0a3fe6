.subckt vco_tune tankp tankn vtune b0 b1 b2 b3 vdd vss
* Multi-finger junctions are region estimates: as=ad=w*0.29u/2 and ps=pd=w.

* FIXED TANK CAPACITANCE
XCFIXP tankp tankn cap_cmim w=17.35u l=17.35u $ two halves, 0.9 pF in all: centres the range between ss with bcs and ff with wcs passives
XCFIXN tankn tankp cap_cmim w=17.35u l=17.35u $ turned over, so each side has one bottom plate

* BAND BIT 0
XMIP0 bb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMIN0 bb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XCBP0 tankp dp0 cap_cmim w=6u l=6.6u $ about 22 MHz a step
XCBN0 tankn dn0 cap_cmim w=6u l=6.6u
XMS0 dp0 b0 dn0 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.16p ad=1.16p ps=8u pd=8u $ scaled with its capacitor
XRBP0 dp0 bb0 vss rppd w=0.5u l=19u b=0 $ about 10 kohm, drains to vdd when off
XRBN0 dn0 bb0 vss rppd w=0.5u l=19u b=0

* BAND BIT 1
XMIP1 bb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMIN1 bb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XCBP1 tankp dp1 cap_cmim w=12u l=6.6u
XCBN1 tankn dn1 cap_cmim w=12u l=6.6u
XMS1 dp1 b1 dn1 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.32p ad=2.32p ps=16u pd=16u
XRBP1 dp1 bb1 vss rppd w=0.5u l=19u b=0
XRBN1 dn1 bb1 vss rppd w=0.5u l=19u b=0

* BAND BIT 2
XMIP2 bb2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMIN2 bb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XCBP2 tankp dp2 cap_cmim w=12u l=13.2u
XCBN2 tankn dn2 cap_cmim w=12u l=13.2u
XMS2 dp2 b2 dn2 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=4.64p ad=4.64p ps=32u pd=32u
XRBP2 dp2 bb2 vss rppd w=0.5u l=19u b=0
XRBN2 dn2 bb2 vss rppd w=0.5u l=19u b=0

* BAND BIT 3
XMIP3 bb3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMIN3 bb3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XCBP3 tankp dp3 cap_cmim w=24u l=13.2u
XCBN3 tankn dn3 cap_cmim w=24u l=13.2u
XMS3 dp3 b3 dn3 vss sg13_lv_nmos w=64u l=0.13u ng=16 as=9.28p ad=9.28p ps=64u pd=64u
XRBP3 dp3 bb3 vss rppd w=0.5u l=19u b=0
XRBN3 dn3 bb3 vss rppd w=0.5u l=19u b=0

* VARACTORS
* Gates sit on vtune and the diffusions are AC-coupled to the tank, so frequency rises with vtune.
XCVP0 tankp sp0 cap_cmim w=18u l=18u $ 490 fF, 5 to 10 times the varactor
XCVN0 tankn sn0 cap_cmim w=18u l=18u
XMVP0 sp0 vtune sp0 vdd sg13_lv_pmos w=12u l=0.35u ng=6 as=1.74p ad=1.74p ps=12u pd=12u $ lowest bias, tunes the bottom of the window
XMVN0 sn0 vtune sn0 vdd sg13_lv_pmos w=12u l=0.35u ng=6 as=1.74p ad=1.74p ps=12u pd=12u
XRVP0 sp0 vb0 vss rppd w=0.5u l=19u b=0
XRVN0 sn0 vb0 vss rppd w=0.5u l=19u b=0
XCVP1 tankp sp1 cap_cmim w=18u l=18u
XCVN1 tankn sn1 cap_cmim w=18u l=18u
XMVP1 sp1 vtune sp1 vdd sg13_lv_pmos w=18u l=0.35u ng=9 as=2.61p ad=2.61p ps=18u pd=18u
XMVN1 sn1 vtune sn1 vdd sg13_lv_pmos w=18u l=0.35u ng=9 as=2.61p ad=2.61p ps=18u pd=18u
XRVP1 sp1 vb1 vss rppd w=0.5u l=19u b=0
XRVN1 sn1 vb1 vss rppd w=0.5u l=19u b=0
XCVP2 tankp sp2 cap_cmim w=18u l=18u
XCVN2 tankn sn2 cap_cmim w=18u l=18u
XMVP2 sp2 vtune sp2 vdd sg13_lv_pmos w=24u l=0.35u ng=12 as=3.48p ad=3.48p ps=24u pd=24u $ widest, because the top of the window tunes least
XMVN2 sn2 vtune sn2 vdd sg13_lv_pmos w=24u l=0.35u ng=12 as=3.48p ad=3.48p ps=24u pd=24u
XRVP2 sp2 vb2 vss rppd w=0.5u l=19u b=0
XRVN2 sn2 vb2 vss rppd w=0.5u l=19u b=0

* VARACTOR BIAS DIVIDER
* Taps at 0.97, 0.85 and 0.72 of vdd. The divider draws about 110 uA so that the taps recover
* within a few ns from the charge the varactors push into them at start-up.
XRD0 vdd vb2 vss rppd w=3u l=3.6u b=0
XRD1 vb2 vb1 vss rppd w=3u l=14.4u b=0
XRD2 vb1 vb0 vss rppd w=3u l=15.6u b=0
XRD3A vb0 vd3 vss rppd w=3u l=43.2u b=0 $ 86.4 um as two segments, to fit the block's height
XRD3B vd3 vss vss rppd w=3u l=43.2u b=0
.ends vco_tune
