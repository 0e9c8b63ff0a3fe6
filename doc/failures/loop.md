# Loop design failures

## A 192-cycle transistor run does not fit 30 minutes

The first timed run of the whole transistor loop (about 300 PSP devices, 1,564 circuit equations) took 15 ms of CPU a time step over its first 40 ns, where the VCO and divider start up, and 10.7 ms a step once running. At 8 ps steps the 192-cycle run needs about 245,000 steps, or 27 to 44 minutes at tt in three CI runs, as the step time follows the machine's load. Device evaluation was 91% of the time, so solver options could not close the gap. We moved lock to the two-run form: a 192-cycle settling run with a fitted VCO and a phase-domain divider around the transistor detector, pump, filter and bias, and a ten-cycle run with every block on transistors.

Run: the loop bench at tt, which prints the step time and the estimate (full_run_estimate_min).

## Settled error shifted by the modulator's start

The first settling run started 40 ps from the bleed's lead (0.95 ns) and was still drifting by 3.8 ps between its last two 32-cycle windows. Its corrected error settled at 1.67 ns, because the modulator gives its integer word for four cycles after reset, and the pump balances the raw error, whose mean then sits 0.67 ns away from the corrected one. The loop had in fact been started about 600 ps off. The bench now subtracts the mean accumulated quantization error of the modulator's sequence when it places the first reference edge.

Run: scratch settling run at tt, channel 19.

## Behavioural divider pulled the filter before the first edge

pwl() in an ngspice B source extends its first segment, so the phase-domain divider read -730 V at zero phase. The detector saw an edge at once, dn stayed high and vtune fell by 50 mV before the first reference edge. Both ends of the table are now flat. The bleed also discharged C2 during the 20 ns before the first reference edge, so the settling run now starts its first divider edge at 3 ns.

Run: scratch settling run at tt, first 20 ns.

## Whole transistor loop still drifting after 192 cycles

A one-off 192-cycle run at tt, outside CI and with every block on transistors, took 31.1 minutes of CPU for 279,126 steps. It did not meet the lock criterion. Started 78 ps from its settled error, it undershot by about 60 ps and then crept back by 4.2 ps between the last two 32-cycle windows, against 2 ps allowed. The spread in the last window was 2.7 ps. The settling run of the two-run form locks from a similar start, so the fitted VCO and divider settle faster than the transistors do. The cause is not found yet. The candidates are the VCO's slow start-up drift, leakage on C1 and the fit's Kvco. The model agreement rows will compare the two once the model exists.

Run: scratch run of the loop deck (benches/pllbench/loopdeck.py) at tt, channel 19, 192 cycles.
