.subckt cml2cmos inp inn out vdd vss

* DIFFERENTIAL STAGE
* inp drives the output side, so the rising edge of out, which clocks the chain, takes the
* direct path and not the mirror.
XMt tail vdd vss vss sg13_lv_nmos w=2u l=0.3u as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; about 150 uA
XMa mir inn tail vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMb amp inp tail vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMpa mir mir vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u  ; lifts amp's high level at ss, 105 C
XMpb amp mir vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* OUTPUT INVERTER
XMn out amp vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; drives about 25 fF of clock
XMp out amp vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XCw out vss cparasitic c=5f
.ends cml2cmos
