# tunewin

## No headroom under the hi pair

The first cut gave the hi comparator an NMOS pair of 16/2 um on a PMOS mirror of 2/4 um. At
1 uA the pair's gate-source voltage is only about 0.27 V, so with its inputs at vdd - 0.3 V its
source sat at 0.63 V while the mirror's diode held the drains at vdd - 0.5 V. The pair ran in triode
with 10 to 60 mV across it: both halves carried the same current with c1 54 mV below the tap, the
first stage had a gain of about 2, and the second stage's output crept over 25 mV of input instead
of switching. The pair is now 16/4 um (a larger gate-source voltage) and the mirror 16/4 um in
weak inversion (a smaller one), which leaves 0.12 V across the pair at ss (0.15 V at tt) and
gives a clean switch within a fraction of a millivolt.

Run: scratch operating points of the block at tt with c1 stepped through the hi tap, and the
block's own DC sweeps up and down through both ends.

## Reference switched between two ladder nodes chattered

The first hysteresis took each comparator's reference from one of two ladder nodes 8 mV apart,
through a pair of switches driven by the comparator's output. On a ramp of 0.5 mV/us at tt, lo rose,
fell 6 ns later and rose again 17 ns after that. The switch that opened put its channel charge on
the reference gate, which had no other hold in that moment, while the second stage still crossed the
inverter's threshold slowly. A 1 pF capacitor on each ladder node did not cure it: lo rose, fell 9
ns later and rose again 240 ns after that, with the reference 2 mV on the wrong side of c1 for tens
of nanoseconds.

Each reference is now one fixed tap, and the comparator's output shorts a hysteresis unit in the
ladder's series string on the side of the tap away from its rail. The tap then only ever moves
toward the new state, and the switch's gate charge pushes the same way (an NMOS switch for lo, a
PMOS switch for hi). The capacitors are gone. No run since has shown a second edge, at 0.5 and 1
mV/us at tt, ss and ff and at 2 mV/us at tt.

Run: the tunewin bench's ramp deck at tt at 1 and 0.5 mV/us (scratch runs outside signoff,
schematic).

## Load mismatch moved lo by 7 mV

With the lo pair at 8/2 um and its NMOS mirror at 2/4 um in moderate inversion, the mirror's gm
was about three quarters of the pair's, so its threshold difference reached the input almost whole.
Mismatch sample 2 at tt had 5.5 mV between the mirror's halves and put lo 7 mV low, and five
samples spread lo over 10 mV. The pair is now 16/1 um in weak inversion and the mirror 1/8 um in
strong inversion, which it can afford because the PMOS pair's source sits near 0.7 V: 0.3 V
stays across the pair at ss. Over 20
fixed seeds in DC sweeps the lo spread fell from 1.70 to 1.00 mV (one sigma), and with the hi
mirror at 16/4 um instead of 8/2 um the hi spread fell from 1.54 to 1.05 mV. Sample 2 now puts lo
4.7 mV low, and the worst of the five samples reads 8.9 mV from its window end at tt.

Run: `signoff sim signoff/piafrac.toml tunewin --corner tt` with its five mismatch samples before
and after, and scratch DC sweeps of the block over seeds 1 to 20 with the kit's mismatch models.

## Output glitched while its second stage crossed the threshold

With plain inverters after the 1 uA second stages, the planted fault tunewin_hysteresis_unit put
hi's switching point at 1.01 V at ff, where the pair has a little less headroom and the second
stage's output crept through the inverter's threshold. hi rose, fell 1 ns later and rose again 2 ns
after that: the inverter's own edges, through its gate-drain capacitance, moved the slow node back
and forth by about 10 mV across the threshold before the ladder's feedback took hold. At tt the same
run stopped on a time step too small at that moment. The clean block showed no such glitch in 21
runs, but nothing in it prevented one. Both first inverters are now Schmitt inverters (six
transistors, 0.5/0.3 um), so a slow second stage can no longer hand the output an edge and take it
back. The fault now reads 62.1 / 73.5 / 50.5 mV at tt / ss / ff instead of stopping the bench.

Run: `signoff sim signoff/piafrac.toml tunewin --corner tt,ss,ff --samples 0` on a scratch copy with
the fault's patch applied, before and after (schematic).

## Bench: trapezoidal ringing and runs stopped on their time step

Three faults of the bench rather than the block. With the trapezoidal rule and 1 us steps the slow
nodes rang from point to point once en fell, and the off current read 1.1 uA; Gear integration reads
10 to 25 nA there. A delay run at tt stopped on a time step too small at a node of the enable path,
and a 1 Tohm shunt on every node (1 pA a volt, against 70 to 200 pA of gate current on c1) ran it
through. With 1 ns edges on the delay steps two of 15 mismatch runs still stopped; 10 ns edges cured
those. After that about one run in 15 still stopped as an output switched, always naming a rail-tied
enable node (enb in the bias cell or in tunewin, or en), under Gear and trap alike and with the kit
flops' clock held either way, while a separate enable buffer for the bias cell, wire capacitors on
en and enb, a shunt of 10 Gohm, a larger gmin and more iterations a step each only moved the failure
to other runs. The same deck at 0.8 of its maximum step ran through in 8 of 9 such cases, so the
bench now reruns a stopped run at 0.8 and then 0.64 of its step and prints how many runs it repeated
(runs_repeated). In run tunewin 32f78fb two of the 18 runs were repeated once. A run that stops
three times fails.

Run: the tunewin bench's ramp and delay decks at tt, ss and ff and their mismatch samples, 35 decks
under each setting (scratch runs outside signoff, schematic).
## Bench time-out counted the wait for core tokens

CI of commit c4e9b68 on eight cores ended SIGNOFF FAIL with spec ERROR: two of the five mismatch samples of the tunewin bench at tt had not finished after the bench's 10 minutes, so window_threshold_mismatch had no value for them. Each sample needs only about 0.35 CPU minutes, but each of its ngspice runs first waits for one of the machine's core tokens, and the loop bench's transistor runs held them. The machine ran at about half the speed of CI bb52f85 that day (the unchanged vco bench took 11.07 / 11.05 / 11.89 CPU minutes against 5.19 / 4.97 / 5.74), so a loop run held its token for 15 minutes or more, and sample 4 wrote its first deck at 17:54 and had no result by the time-out. The bench's time-out is now 60 minutes, which covers the longest run that can hold a token; its own work and its rows are unchanged.

Run: `.ci/run` in a fresh clone of c4e9b68 with an empty HOME, 2026-12-24, 17:37 to 18:40 UTC, eight cores.
