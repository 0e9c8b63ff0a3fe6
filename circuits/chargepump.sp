.subckt chargepump up upb dn dnb out ib vdd vss
* Fingered devices carry diffusion totals for alternating strips, 0.29u at the ends and 0.38u shared.

* NMOS BIAS
* ib enters a diode-connected cascode pair. The drop on XRn puts every NMOS mirror drain near
* 0.12 V, so the 88 uA copies match the reference with only 0.3 V left at out.
XMnref nbx nbg vss vss sg13_lv_nmos w=10u l=1u ng=5 as=2.1p ad=2.1p ps=14.1u pd=14.1u $ 10 uA, unit of 2u fingers
XMncref nbg ib nbx vss sg13_lv_nmos w=4u l=0.3u ng=5 as=0.84p ad=0.84p ps=6.9u pd=6.9u $ same density as the output cascodes
XRn ib nbg vss rppd w=0.5u l=40u b=0 $ about 21 k

* PMOS BIAS
* The up source copies this branch's flicker noise. At 40 uA and 20 units it is copied 2.2 times
* instead of 8.8, which cuts its share of the up current's noise by 6 dB at the same densities.
XMnpb npx nbg vss vss sg13_lv_nmos w=40u l=1u ng=20 as=8.0p ad=7.6p ps=52.0u pd=47.6u $ 40 uA copy, 20 units
XMncpb pbc ib npx vss sg13_lv_nmos w=16u l=0.3u ng=20 as=3.2p ad=3.04p ps=25.6u pd=23.6u
XRp pbg pbc vss rppd w=2u l=40u b=0 $ a quarter of XRn at four times its current, the same drop
XMpref pbx pbg vdd vdd sg13_lv_pmos w=80u l=1u ng=20 as=16.0p ad=15.2p ps=96.0u pd=87.6u $ 20 units of 4u fingers
XMpcref pbg pbc pbx vdd sg13_lv_pmos w=32u l=0.3u ng=20 as=6.4p ad=6.08p ps=43.2u pd=39.6u

* UP SOURCE
XMpsrc psx pbg vdd vdd sg13_lv_pmos w=176u l=1u ng=44 as=34.24p ad=33.44p ps=201.12u pd=192.72u $ 88 uA, 44 units, sets the loop gain
XMpcas pu pbc psx vdd sg13_lv_pmos w=70.4u l=0.3u ng=44 as=13.70p ad=13.38p ps=90.72u pd=87.12u $ narrow to keep pu light
XMpout out upb pu vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u $ 0.15 V drop at 88 uA
XMpdump dump up pu vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u

* DOWN SINK
XMnsrc nsx nbg vss vss sg13_lv_nmos w=88u l=1u ng=44 as=17.12p ad=16.72p ps=109.12u pd=104.72u $ 88 uA, 44 units
XMncas pd ib nsx vss sg13_lv_nmos w=35.2u l=0.3u ng=44 as=6.848p ad=6.688p ps=53.92u pd=51.92u $ narrow to keep pd light
XMnout out dn pd vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMndump dump dnb pd vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* BLEED
XMnbl blx nbg vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.92p ad=1.52p ps=13.92u pd=9.52u $ 8 uA, 4 fingers of 2u, 0.091 of the pump
XMncbl out ib blx vss sg13_lv_nmos w=3.2u l=0.3u ng=4 as=0.768p ad=0.608p ps=6.72u pd=4.72u

* DUMP FOLLOWER
* Two five-transistor followers with complementary inputs share the dump node, so one of them
* still tracks out at each end of the 0.3 V to vdd-0.3 V window.
XMnt ntail nbg vss vss sg13_lv_nmos w=20u l=1u ng=10 as=4.2p ad=3.8p ps=28.2u pd=23.8u $ 20 uA
XMn1 na out ntail vss sg13_lv_nmos w=4u l=0.25u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ small, it loads out
XMn2 dump dump ntail vss sg13_lv_nmos w=4u l=0.25u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMpl1 na na vdd vdd sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMpl2 dump na vdd vdd sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMpt ptail pbg vdd vdd sg13_lv_pmos w=40u l=1u ng=10 as=8.4p ad=7.6p ps=52.2u pd=43.8u $ 20 uA
XMp1 pa out ptail vdd sg13_lv_pmos w=8u l=0.25u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMp2 dump dump ptail vdd sg13_lv_pmos w=8u l=0.25u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMnl1 pa pa vss vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMnl2 dump pa vss vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* The followers can give only 40 uA, so XCdump carries the 88 uA that the idle side draws from
* dump while the other side drives out. It sags about 37 mV in a 1 ns pulse.
XCdump dump vss cap_cmim w=40u l=40u $ 2.4 pF

* OUTPUT WIRE
XCw out vss cparasitic c=20f $ route to the filter
.ends chargepump
