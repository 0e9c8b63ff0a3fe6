.subckt coil tankp tankn vss coil_q=11
.param lcoil=2.5n fq=2.44g
.param cox=40f rsub=500
* The series resistance is set so that the whole coil, substrate loss included, has Q = coil_q at fq.
.param gsub={(6.283185*fq*cox)**2*rsub/2}
.param rs={6.283185*fq*lcoil*(1/coil_q-6.283185*fq*lcoil*gsub)}

* SERIES BRANCH
L1 tankp mid {lcoil}
R1 mid tankn {rs}

* SHUNT CAPACITANCE AND SUBSTRATE LOSS
C1 tankp subp {cox}
R2 subp vss {rsub}
C2 tankn subn {cox}
R3 subn vss {rsub}
.ends coil
