.subckt vco_core tankp tankn ib en vdd vss
* Multi-finger junctions are region estimates: as=ad=w*0.29u/2 and ps=pd=w.

* ENABLE
XMENP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMENN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* TAIL MIRROR
XMD ib ib vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one tail finger, moderate inversion
* The mirror copies the diode's and the bias cell's flicker noise 220 times into the tail, and the
* tail current moves the frequency by about 18 kHz/uA through the tank's common mode. A 0.8 MHz
* corner cuts that noise where the loop stops correcting it, and its 0.2 us time constant still
* settles within the sequencer's 1 us of VCO start.
XRF ib gate vss rppd w=0.5u l=77u b=0 $ about 40 kohm
XCF gate vss cap_cmim w=57.7u l=57.7u $ 5 pF, also keeps the 2f ripple off the diode
XMOFF gate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ tail off while en is low
* The tail has 220 fingers instead of 180 because before start-up it sits at 0.1 to 0.2 V of
* drain voltage and loses about a fifth of its current there.
XMT tail gate vss vss sg13_lv_nmos w=220u l=0.3u ng=220 as=31.9p ad=31.9p ps=220u pd=220u

* CROSS-COUPLED PAIRS
XMN1 tankp tankn tail vss sg13_lv_nmos w=100u l=0.13u ng=20 as=14.5p ad=14.5p ps=100u pd=100u $ start-up margin at ss
XMN2 tankn tankp tail vss sg13_lv_nmos w=100u l=0.13u ng=20 as=14.5p ad=14.5p ps=100u pd=100u
XMP1 tankp tankn vdd vdd sg13_lv_pmos w=200u l=0.13u ng=40 as=29p ad=29p ps=200u pd=200u $ tank common mode near 0.65 V
XMP2 tankn tankp vdd vdd sg13_lv_pmos w=200u l=0.13u ng=40 as=29p ad=29p ps=200u pd=200u

* TANK WIRING
XCWP tankp vss cparasitic c=20f
XCWN tankn vss cparasitic c=20f
.ends vco_core
