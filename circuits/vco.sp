.subckt vco tankp tankn vtune b0 b1 b2 b3 ib en preset vdd vss
xcore tankp tankn ib en preset vdd vss vco_core
xtune tankp tankn vtune b0 b1 b2 b3 vdd vss vco_tune
.ends vco
