.subckt bias en ib_vco ib_cp ib_div ib_buf ib_win vdd vss
* Multi-finger junctions are region estimates: as=ad=w*0.29u/2 and ps=pd=w.

* ENABLE
XMINVP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMINVN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMOFFB pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMOFFA pa en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMOFFK kick enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* START-UP
* The sense device must be long: at l=0.13u its threshold is too high to pull kick down
* against the pull-up, and the injector then stays half on.
XMSUP kick enb vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.044p ad=0.044p ps=0.88u pd=0.88u $ about 0.3 uA
XMSNS kick g vss vss sg13_lv_nmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ wins over pull-up at ss cold
XMSIN pb kick vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* PTAT CORE
XMB1 g g vss vss sg13_lv_nmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ weak inversion at 3 uA
XMB2 pb g sb vss sg13_lv_nmos w=32u l=1u ng=4 as=4.64p ad=4.64p ps=32u pd=32u $ ratio 4
XRB sb vss vss rppd w=0.5u l=54.5u b=0 $ sets the PTAT share
XMPB1 pb pb vdd vdd sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMPB2 g pb vdd vdd sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* PTAT INTO SUM NODE
XMB3 pa g vss vss sg13_lv_nmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ copy of MB1

* VGS CORE
XMA1 y x vss vss sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ moderate inversion, least process spread
XMA2 pa y x vss sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XRA x vss vss rppd w=0.5u l=95u b=0 $ about 7 uA of Vgs current
XMPA1 pa pa vdd vdd sg13_lv_pmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMPA2 y pa vdd vdd sg13_lv_pmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u

* OUTPUTS
XMO1 ib_vco pa vdd vdd sg13_lv_pmos w=110u l=2u ng=11 as=16p ad=16p ps=110u pd=110u $ 11:1 with MPA1, 110 uA: the VCO tail's mirror reference
XMO2 ib_cp pa vdd vdd sg13_lv_pmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u $ 1:1 with MPA1
XMO3 ib_div pa vdd vdd sg13_lv_pmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMO4 ib_buf pa vdd vdd sg13_lv_pmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMO5 ib_win pa vdd vdd sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ 1:10, 1 uA for the window comparator
.ends bias
