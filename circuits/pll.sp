.subckt pll ref en preset b0 b1 b2 b3 p0 p1 p2 p3 tankp tankn lop lon div lockerr winlo winhi vtune vdd vss

* BIAS, DETECTOR AND PUMP
xfront ref div en preset cp ib_vco ib_div ib_win lockerr vdd vss pllfront

* FILTER AND WINDOW COMPARATOR
xlf cp vtune c1 preset vdd vss loopfilter
xwin c1 en ib_win winlo winhi vdd vss tunewin

* OSCILLATOR, DIVIDER AND OUTPUT
xvco tankp tankn vtune b0 b1 b2 b3 ib_vco en preset vdd vss vco
xmmd tankp tankn p0 p1 p2 p3 div ib_div vdd vss mmd
xbuf tankp tankn lop lon en vdd vss buffer

.ends pll
