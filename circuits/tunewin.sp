.subckt tunewin c1 en ib lo hi vdd vss
* c1 reaches the gates of XMP1 and XMN5 alone. The hysteresis is a resistor ratio of vdd.

* ENABLE
XMENP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, drives gates only
XMENN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* LADDER
* 1 uA at 1.2 V. Each comparator's reference is a tap with its hysteresis unit on the side away
* from its rail, and the comparator's own output shorts that unit, which moves the tap by vdd/150
* toward the other switching point. The end units are equal, so the two taps mirror each other
* about vdd/2 and centre on vdd/4 and 3 vdd/4. With en low the footer opens and every node rests
* at vdd.
XRTOP vdd th vss rppd w=0.5u l=575.9u b=0 $ 296 k
XRHH th nh vss rppd w=0.5u l=62.0u b=0 $ 32 k, hi hysteresis
XRMID nh nl vss rppd w=0.5u l=1058.2u b=0 $ 544 k
XRHL nl tl vss rppd w=0.5u l=62.0u b=0 $ lo hysteresis
XRBOT tl foot vss rppd w=0.5u l=575.9u b=0
XMFOOT foot en vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ about 300 ohm, 0.1 mV on the taps
* The switches move the taps only toward the new state, and their gate charge pushes the same way.
XMSL nl xbl tl vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ on while lo is high, 0.5 k against 32 k
XMSH nh xbh th vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ on while hi is high

* BIAS
* 1 uA from the bias cell. Long devices keep the copies within a few percent.
XMNB ib ib vss vss sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMNT tailh ib vss vss sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ hi pair tail, 1 uA
XMNS outh ib vss vss sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ hi second stage, 1 uA
XMNR pb ib vss vss sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 1 uA into the PMOS reference
XMPB pb pb vdd vdd sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ the size of its copies
XMPT taill pb vdd vdd sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ lo pair tail, 1 uA
XMPS outl pb vdd vdd sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ lo second stage, 1 uA

* LO COMPARATOR
* PMOS pair near 0.3 V. The diode sits on the c1 side so that the device on c1 sees a drain that
* hardly moves. The pair's source sits near 0.7 V, so the load can take strong inversion and still
* leave 0.3 V across the pair at ss, and the load's threshold spread reaches the input at a
* quarter of its size.
XMP1 dl1 c1 taill vdd sg13_lv_pmos w=16u l=1u as=4.64p ad=4.64p ps=32.58u pd=32.58u $ weak inversion, 0.55 mV of threshold spread
XMP2 dl2 tl taill vdd sg13_lv_pmos w=16u l=1u as=4.64p ad=4.64p ps=32.58u pd=32.58u
XMN1 dl1 dl1 vss vss sg13_lv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ strong inversion, a quarter of the pair's gm
XMN2 dl2 dl1 vss vss sg13_lv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN3 outl dl2 vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the load's W/L, trips at balance against XMPS
XMLOFF outl enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds outl low while en is low
* Schmitt inverter: outl moves at 1 uA into its gate load, and a plain inverter at its threshold
* let the output glitch on the millivolts that its own edges put back onto outl.
XMLIP1 lsp outl vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum; the feedback pair narrower
XMLIP2 xal outl lsp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMLIPF lsp xal vss vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMLIN2 xal outl lsn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMLIN1 lsn outl vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMLINF lsn xal vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMLJP xbl xal vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, drives the hysteresis switch
XMLJN xbl xal vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* lo = en and not xal
XMLNP1 lon1 enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ series pair twice the NMOS width, into a flop's D and the route
XMLNP2 lo xal lon1 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMLNN1 lo enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMLNN2 lo xal vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XCwlo lo vss cparasitic c=10f $ route to the logic's synchroniser

* HI COMPARATOR
* NMOS pair near vdd - 0.3 V, its diode again on the c1 side. Only about 0.12 V is left across the
* pair at ss, so the load stays in weak inversion and takes area instead.
XMN5 dh1 c1 tailh vss sg13_lv_nmos w=16u l=4u as=4.64p ad=4.64p ps=32.58u pd=32.58u $ 0.49 mV of threshold spread
XMN6 dh2 th tailh vss sg13_lv_nmos w=16u l=4u as=4.64p ad=4.64p ps=32.58u pd=32.58u
XMP5 dh1 dh1 vdd vdd sg13_lv_pmos w=16u l=4u as=4.64p ad=4.64p ps=32.58u pd=32.58u $ weak inversion for headroom, so large for matching
XMP6 dh2 dh1 vdd vdd sg13_lv_pmos w=16u l=4u as=4.64p ad=4.64p ps=32.58u pd=32.58u
XMP7 outh dh2 vdd vdd sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ twice the load's W/L, trips at balance against XMNS
XMHOFF outh en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ holds outh high while en is low
* Schmitt inverter, as on lo
XMHIP1 hsp outh vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHIP2 xah outh hsp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHIPF hsp xah vss vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMHIN2 xah outh hsn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMHIN1 hsn outh vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMHINF hsn xah vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMHJP xbh xah vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHJN xbh xah vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* hi = en and not xbh
XMHNP1 hin1 enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMHNP2 hi xbh hin1 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMHNN1 hi enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHNN2 hi xbh vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XCwhi hi vss cparasitic c=10f
.ends tunewin
