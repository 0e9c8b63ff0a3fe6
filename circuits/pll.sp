.subckt pll ref en preset b0 b1 b2 b3 p0 p1 p2 p3 tankp tankn lop lon div lockerr vtune vdd vss

* BIAS
* ib_buf stays unloaded, because the output buffer biases itself.
xbias en ib_vco ib_cp ib_div ib_buf vdd vss bias

* DETECTOR AND PUMP
xpresetb presetb preset vdd vss sg13g2_inv_1
xpfd ref div presetb up upb dn dnb lockerr vdd vss pfd
xcp up upb dn dnb cp ib_cp vdd vss chargepump
xlf cp vtune preset vdd vss loopfilter

* OSCILLATOR, DIVIDER AND OUTPUT
xvco tankp tankn vtune b0 b1 b2 b3 ib_vco en vdd vss vco
xmmd tankp tankn p0 p1 p2 p3 div ib_div vdd vss mmd
xbuf tankp tankn lop lon en vdd vss buffer

.ends pll
