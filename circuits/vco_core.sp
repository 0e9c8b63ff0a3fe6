.subckt vco_core tankp tankn ib en preset vdd vss
* Multi-finger junctions are region estimates: as=ad=w*0.29u/2 and ps=pd=w.

* ENABLE
XMENP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMENN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* BYPASS CONTROL
* bypn = not (preset or not en): low, closing the bypass, while preset is high or en is low. With
* en low the gate falls through the bypass to about the PMOS threshold and on through the resistor.
XMNB1 bypn preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMNB2 bypn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMPB1 norm preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ series pair of the NOR, twice the width
XMPB2 bypn enb norm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* TAIL MIRROR
* The tail's current noise moves the frequency through the tank's common mode, so the mirror is
* built for low noise: a 110 uA reference from the bias cell copied 1:20 (not 10 uA copied 1:220),
* both devices at 0.3 um (over twice the minimum length), and a gate filter whose corner sits far
* below the loop bandwidth. Nothing that leaks sits on the filtered gate: the off pull-down is on
* the diode side, and the bypass is a PMOS whose n-well is tied to the diode side, so that its
* junction on the gate side has no voltage across it.
XMOFF ib enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ tail off while en is low, on the diode side
XMD ib ib vss vss sg13_lv_nmos w=11u l=0.3u ng=11 as=1.6p ad=1.6p ps=11u pd=11u $ 11 tail fingers: 1:20 mirror
* Filter: 470 kohm and 56 pF, a corner of 6 kHz. Above it the resistor's own noise reaches the
* tail as gm^2 4kT / (w^2 R C^2), so R C^2 is sized to the tail's gm as 4e-16 s F at 20 mS
* scaled by gm^2: 21 / 13 / 27 mS at tt / ss / ff needs 4.2 / 1.7 / 7.5e-16, and 470 kohm on
* 56 pF gives 14.8 / 20 / 10.7e-16 with the corner's passives (419 kohm and 50.5 pF at ff).
XRF ib gate vss rppd w=0.5u l=925u b=0 $ 470 kohm at tt: gate 35 / 21 / 54 uV below the diode with the bypass open (tt / ss / ff)
XCF1 gate vss cap_cmim w=68.3u l=68.3u $ eight times 7 pF: 56 pF
XCF2 gate vss cap_cmim w=68.3u l=68.3u
XCF3 gate vss cap_cmim w=68.3u l=68.3u
XCF4 gate vss cap_cmim w=68.3u l=68.3u
XCF5 gate vss cap_cmim w=68.3u l=68.3u
XCF6 gate vss cap_cmim w=68.3u l=68.3u
XCF7 gate vss cap_cmim w=68.3u l=68.3u
XCF8 gate vss cap_cmim w=68.3u l=68.3u
* Bypass: its source sits at the diode's 0.44 to 0.48 V, barely over the PMOS threshold, so it is
* wide: at 10 um the gate took over 2 us to charge; at 100 um it is within 1% 0.62 / 0.76 /
* 0.93 us after en rises (ff / tt / ss), inside the sequencer's 1 us VCO step.
XMBYP gate bypn ib ib sg13_lv_pmos w=100u l=0.13u ng=20 as=14.5p ad=14.5p ps=100u pd=100u $ n-well on ib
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
