rc step for the raw file reader
vin in 0 pulse(0 1.2 1n 100p 100p 4n 10n)
vdd vdd 0 1.2
r1 in out 1k
c1 out 0 1p
rload vdd 0 2k
.tran 0.1n 6n
.control
run
set filetype=binary
write rc_step_binary.raw v(in) v(out) i(vdd)
set filetype=ascii
write rc_step_ascii.raw v(in) v(out) i(vdd)
.endc
.end
