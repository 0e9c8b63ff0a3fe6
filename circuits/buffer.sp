.subckt buffer inp inn lop lon en vdd vss
* Multi-finger junctions are region estimates: as=ad=w*0.145u and ps=pd=w.
* Each side has three inversions, so inp drives lon and inn drives lop.

* INPUT COUPLING
XCCP inp ap cap_cmim w=6u l=6u $ 55 fF, about 7 fF seen by the tank
XCCN inn an cap_cmim w=6u l=6u
XRFP bp ap vss rppd w=0.5u l=40u b=0 $ 20 k, corner well below 2.4 GHz
XRFN bn an vss rppd w=0.5u l=40u b=0

* SELF-BIASED INPUT INVERTERS
XM1PP bp ap vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ gain at ss and -40 C
XM1NP bp ap fp vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM1PN bn an vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM1NN bn an fn vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ENABLE
* With en low the input inverters lose their footers and their outputs are pulled high,
* so no stage carries static current and both outputs rest high.
XMFP fp en vss vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMFN fn en vss vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMUP bp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMUN bn en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* PRE-DRIVERS
* The always-on foot copies the enable footer of the input stage, so that both trip points
* move together over corners and the DC-coupled chain stays centred.
XM2PP cp bp vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM2NP cp bp gp vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMGP gp vdd vss vss sg13_lv_nmos w=12u l=0.13u as=3.48p ad=3.48p ps=24.58u pd=24.58u
XM2PN cn bn vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM2NN cn bn gn vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMGN gn vdd vss vss sg13_lv_nmos w=12u l=0.13u as=3.48p ad=3.48p ps=24.58u pd=24.58u

* DRIVERS
XM3PP lon cp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=1.74p ad=1.74p ps=12u pd=12u $ 150 fF in about 60 ps
XM3NP lon cp vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=0.87p ad=0.87p ps=6u pd=6u
XM3PN lop cn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=1.74p ad=1.74p ps=12u pd=12u
XM3NN lop cn vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=0.87p ad=0.87p ps=6u pd=6u
.ends buffer
