.subckt cml23 inp inn modin p outp outn modout ib vdd vss

* BIAS
XMbias ib ib vss vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; reference diode, tail finger width
XRbt vdd ckbias vss rppd w=0.5u l=20u b=0
XRbb ckbias vss vss rppd w=0.5u l=40u b=0
XRbp ckbias ckp vss rppd w=0.5u l=60u b=0  ; 31 k, corner far below 2.2 GHz
XRbn ckbias ckn vss rppd w=0.5u l=60u b=0

* INPUT COUPLING
* The clock gates sit at 0.8 V whatever the tank's own level, so the tails keep headroom
* at the clock crossings.
XCcp inp ckp cap_cmim w=6u l=6u  ; 54 fF against about 25 fF of gates
XCcn inn ckn cap_cmim w=6u l=6u
XCwp ckp vss cparasitic c=4f
XCwn ckn vss cparasitic c=4f

* Multi-finger devices carry half the single-stripe junction area and perimeter per terminal.

* DIVIDER FLOP, MASTER
XMt1 t1 ib vss vss sg13_lv_nmos w=32u l=0.5u ng=16 as=4.64p ad=4.64p ps=32.29u pd=32.29u  ; 150 uA, same finger as the diode
XMc1 s1 ckn t1 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMh1 h1 ckp t1 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMd1a mn outn s1 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMd1b mp outp s1 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMx1a mn mp h1 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u  ; loop gain about 2 in hold
XMx1b mp mn h1 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XRl1a vdd mp vss rppd w=0.5u l=4.15u b=0  ; 2.2 k, 0.33 V swing
XRl1b vdd mn vss rppd w=0.5u l=4.15u b=0

* DIVIDER FLOP, SLAVE
XMt2 t2 ib vss vss sg13_lv_nmos w=32u l=0.5u ng=16 as=4.64p ad=4.64p ps=32.29u pd=32.29u
XMc2 s2 ckp t2 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMh2 h2 ckn t2 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMd2a outn mp s2 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMd2b outp mn s2 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMx2a outn outp h2 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMx2b outp outn h2 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XRl2a vdd outp vss rppd w=0.5u l=4.15u b=0
XRl2b vdd outn vss rppd w=0.5u l=4.15u b=0

* DELAY FLOP, MASTER
XMt3 t3 ib vss vss sg13_lv_nmos w=32u l=0.5u ng=16 as=4.64p ad=4.64p ps=32.29u pd=32.29u
XMc3 s3 ckn t3 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMh3 h3 ckp t3 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMd3a dn outp s3 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMd3b dp outn s3 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMx3a dn dp h3 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMx3b dp dn h3 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XRl3a vdd dp vss rppd w=0.5u l=4.15u b=0
XRl3b vdd dn vss rppd w=0.5u l=4.15u b=0

* DELAY FLOP, SLAVE
XMt4 t4 ib vss vss sg13_lv_nmos w=32u l=0.5u ng=16 as=4.64p ad=4.64p ps=32.29u pd=32.29u
XMc4 s4 ckp t4 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMh4 h4 ckn t4 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMd4a modoutn dp s4 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMd4b modout dn s4 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMx4a modoutn modout h4 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMx4b modout modoutn h4 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XRl4a vdd modout vss rppd w=0.5u l=4.15u b=0
XRl4b vdd modoutn vss rppd w=0.5u l=4.15u b=0

* SWALLOW
* For the one input cycle after out falls, with modin and p high, twice the latch current
* is pulled from mp so that the master holds 0 and out stays low one cycle longer.
XMi1 mp modout ni vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMi2 vdd modoutn ni vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMim ni modin nj vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMip nj p nk vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMit nk ib vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=9.28p ad=9.28p ps=64.29u pd=64.29u  ; 300 uA

* WIRE LOADS
XCwoutp outp vss cparasitic c=2f
XCwoutn outn vss cparasitic c=2f
XCwmp mp vss cparasitic c=2f
XCwmn mn vss cparasitic c=2f
.ends cml23
