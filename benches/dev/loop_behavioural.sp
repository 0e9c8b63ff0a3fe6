* piafrac loop with behavioural blocks, for development
* Phase-domain VCO and ideal fractional divider, XSPICE detector, controlled-source pump, ideal filter.

.param vdd=1.2
.param fref=96e6
.param nratio={2440e6/96e6}
.param kvco=60e6
.param vstart=0.6
.param lead=0.987e-9

* REFERENCE
vref refa 0 pulse(0 {vdd} {20n-lead} 50p 50p {0.5/fref-50p} {1/fref})

* VCO PHASE, IN CYCLES
bfreq 0 phase i = 2440e6 + kvco*(v(vtune) - vstart)
cphase phase 0 1
.ic v(phase)=0

* IDEAL FRACTIONAL DIVIDER
* The first rising edge falls at 20 ns.
bdiv diva 0 v = {vdd}*(0.5 + 0.5*tanh(50*sin(2*pi*(v(phase)/nratio - 2440e6*20e-9/nratio))))*(time > 15n)

* DETECTOR
aref [refa] [refd] tocmos
adiv [diva] [divd] tocmos
.model tocmos adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
ahigh high pullup
.model pullup d_pullup
alow low pulldown
.model pulldown d_pulldown
aup high refd low reset upd upbd flop
adn high divd low reset dnd dnbd flop
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
aclear [upd dnd] reset clear
.model clear d_and(rise_delay=150p fall_delay=20p)
aout [upd dnd] [up dn] toanalog
.model toanalog dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* PUMP WITH BLEED
gup 0 cp cur='88u*v(up)'
gdn cp 0 cur='88u*v(dn)'
ibleed cp 0 8u

* FILTER
r1 cp c1 20k
c1 c1 0 100p
c2 cp 0 5p
r3 cp vtune 8k
c3 vtune 0 0.5p
.ic v(cp)={vstart} v(c1)={vstart} v(vtune)={vstart}

.tran 10p 2.03u
.control
run
set filetype=binary
write loop_behavioural.raw v(refa) v(diva) v(vtune) v(phase) v(cp)
.endc
.end
