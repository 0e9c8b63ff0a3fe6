.subckt pllfront ref div en preset pump ib_vco ib_div ib_win lockerr vdd vss
* Bias, detector and pump, shared by the pll cell and the settling run. pump goes to the loop
* filter's cp input.

* BIAS
* ib_buf stays unloaded, because the output buffer biases itself.
xbias en ib_vco ib_cp ib_div ib_buf ib_win vdd vss bias

* DETECTOR AND PUMP
* The detector is held in reset while preset is high.
xpresetb presetb preset vdd vss sg13g2_inv_1
xpfd ref div presetb up upb dn dnb lockerr vdd vss pfd
xcp up upb dn dnb pump ib_cp vdd vss chargepump
.ends pllfront
