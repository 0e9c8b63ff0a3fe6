.subckt mmd inp inn p0 p1 p2 p3 div ib vdd vss

* FIRST CELL AND LEVEL SHIFT
X0 inp inn mod1 p0 out0p out0n mod0 ib vdd vss cml23
Xconv out0p out0n clk1 vdd vss cml2cmos

* TSPC CELLS
X1 clk1 mod2 p1 clk2 mod1 vdd vss tspc23
X2 clk2 mod3 p2 clk3 mod2 vdd vss tspc23
X3 clk3 vdd p3 clk4 mod3 vdd vss tspc23

* RETIMER
* mod3 rises before any cell reads its p bit, so the word set after a div edge sets
* the very next period.
Xret clk1 mod3 div vdd vss retimer
.ends mmd
