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

## Pump answer read from the filter's voltages

The ten-cycle transistor runs took the pump's answer as the difference of the charge held on the filter (C1, C2 and C3 times their node voltages, read half a period after a reference edge) between a run started late and one started early, over the difference of their summed errors. It read 72, 60 and 103 uA at tt, ss and ff, and 36 to 98 uA at tt on channels 0, 19 and 39, against a pump bench slope of about 86.5 uA. vtune carries about 52 mV peak to peak of ripple at the VCO's harmonics, so C3 times v(vtune) read at one instant is off by up to 13 fC, and four such readings went into a difference of about 60 fC. The pump is now read from its own output current: a zero-volt source that the loop deck places between the pump and the filter, integrated over whole reference periods that open 1.5 ns ahead of each reference edge, and the answer is the slope of a straight line through the charge of each cycle against the raw error of that cycle. The first four cycles, where the pump's dump node is still leaving its operating point (14 fC off the line in the second cycle), are left out. At tt (the 76 uA pump) the phase-step and frequency-step runs read 76.13 and 76.12 uA against the pump bench's transfer slope of 75.12 uA (+1.3%), with every cycle within 0.66 fC of the line, and they balance at a raw error of 0.9334 and 0.9336 ns against the bench's 0.9336 ns. The bench now gates the answer within 10% of the pump bench's slope.

Run: the loop bench at tt, channel 19.

## Whole transistor loop still drifting after 192 cycles

A one-off 192-cycle run at tt, outside CI and with every block on transistors, took 31.1 minutes of CPU for 279,126 steps. It did not meet the lock criterion. Started 78 ps from its settled error, it undershot by about 60 ps and then crept back by 4.2 ps between the last two 32-cycle windows, against 2 ps allowed. The spread in the last window was 2.7 ps. The settling run of the two-run form locks from a similar start.

Cause. The filter started about 6 mV above the loop's own lock point. The start comes from the VCO bench, where the tank drives one divider cell held at divide-by-2; in the loop it drives the whole divider. At the same vtune the loop's VCO runs 0.46 and 0.51 MHz faster on average in two 40-cycle runs (0.22 to 0.81 MHz over single divider periods once the start-up has passed), which at 71 MHz/V is about 6 mV on C1, and the plan's 1.1 ns of summed error a millivolt puts about 7 ns into the R1 C1 tail of 2 us, the length of the run. Two 40-cycle runs from the VCO bench's vtune showed it: started 52 ps and 10 ps from the settled error, they ended 94 ps and 223 ps below it and still falling. Which of the two loads moves the VCO was not separated.

Ruled out. The VCO's start-up: a 1.2 us free-running run (tt, band 8, the tuned vtune) comes within 0.06 MHz of its final frequency after 50 ns and stays within 5 kHz of it from 100 ns on, and the tuned frequency read from 80 ns is 11 kHz low, which is 0.15 mV. Leakage on C1: the settling run holds the same filter, pump and bias, and it locks with a drift of 0.64 ps. Kvco: over the 50 mV that vtune crossed in those runs, the offset moved by 0.7 and 4.1 MHz/V against a gain of 71 MHz/V, so the fit's gain is the loop's to within 6%.

Fix. This is a bench fault, not a circuit one. The loop bench now runs eight cycles on transistors near the expected error before the settling run, measures the loop's VCO against the fit after its first three periods, moves the fit by that offset and starts the settling run and both 40-cycle runs at the lock point that gives. At tt the offset read +0.403 MHz and the lock point 5.57 mV below the VCO bench's vtune; in the 40-cycle runs from there the loop's VCO then sat +0.039 and +0.077 MHz from the moved fit. The 192-cycle run was not repeated (31 minutes, about 74 at today's step time).

Run: scratch 40-cycle runs of the loop deck at tt, channel 19, and a scratch 1.2 us run of the VCO bench's deck; the loop bench at tt for the fix.

## Whole transistor loop from the probe's lock point

The 192-cycle run with every block on transistors was repeated at tt from the loop bench's own start, and it meets the lock criterion. The start is the one the bench hands its 40-cycle runs: band 7 tuned to 0.5251 V, the three-point fit, the first run, the eight-cycle probe (the loop's VCO +0.937 MHz from the VCO bench), the lock point 0.51103 V (14.08 mV below the VCO bench's vtune), and the reference placed at the bleed's lead less the modulator's mean quantization error. The deck is the 40-cycle twin's with 192 cycles. The bench's settling chain ran beside it from the same start.

| Figure | Whole loop on transistors | Settling run |
|---|---|---|
| Spread of the last 32 cycles | 1.04 ps | 0.96 ps |
| Drift between the last two windows | +0.07 ps | -0.25 ps |
| Settled error | 1.6158 ns | 1.6173 ns |
| Start from the settled error | +8.9 ps | -45.6 ps |

The window means were 1.5901, 1.5888, 1.6125, 1.6163, 1.6158 and 1.6158 ns. The dip of about 27 ps over the first 64 cycles is the tank's start: the VCO ran 3.93, 1.17 and 0.40 MHz below the moved fit over its first three divider periods, and then 0.084 MHz below it on average (0.120 MHz over the last window), which is 1.3 to 1.9 mV at 64.7 MHz/V, against 6 mV in the earlier run. C1 went from 0.51101 V to 0.51199 V and still rose by 0.11 and 0.14 mV over the last two windows, the end of that millivolt's R1 C1 tail, which moves the error by well under the 2 ps allowed. Every ratio matched the word on p0..p3, and the pump answered 87.63 uA. The loop drew 6.023 mW over the last window (31 reference periods): vco_core 2.379, buffer 1.713, cml23 0.791, cml2cmos 0.416, chargepump 0.211, bias 0.186, vco_tune 0.137, tspc23 0.122, pfd 0.052 and retimer 0.015 mW. The run took 33.28 minutes of CPU for 287,993 steps (6.93 ms a step, 1,500 steps a reference cycle). The whole script took 43.15 minutes of CPU and 37.5 minutes of wall time.

Run: benches/dev/full_lock.py at tt, channel 19, on commit 409b02a, in the header and netlist that `signoff sim signoff/piafrac.toml loop --corner tt` writes (schematics, with the merged extraction of the bank).

## Settling run balanced 14 ps late

The settling run drove the detector's divider input from its phase-domain source behind 50 ohm and 5 fF. Its pump balanced at a raw error of 0.9477 ns, against 0.9336 ns on the pump bench and 0.9334 ns in the transistor runs, where the divider edge comes from the retimer's gate, so the settled error it handed to the transistor runs and to the agreement sat about 16 ps high (1.6344 ns). The source now drives the detector through a kit buffer, with a second one as the clock buffer's load. A scratch settling run at tt then balanced at 0.9356 ns and settled at 1.6181 ns (spread 1.13 ps, drift -0.01 ps).

Run: the loop bench at tt and a scratch settling run from the same start with the buffer.

## Model's settling run too short for the frequency step

The model's equilibrium was first taken from 192 cycles of the step bench, as the transistor settling run is. Started with 20 mV on every filter capacitor, the model was still moving at the end (the R1 C1 tail), and its two runs gave equilibria 60 ps apart, one of them drifting by 12 ps. The model runs now go on for 1920 cycles, ten R1 C1 time constants, which costs under a second; both starts then settle at 1.6163 ns with a drift of 0.01 ps.

Run: the loop bench at tt and the step bench by hand from the same starts.

## Model misses the step agreement

At tt the loop bench scored 192.8% on the phase step and 84.3% on the frequency step. With the two fixes above, the settling run and both 40-cycle runs repeated by hand at tt (settled error 1.6181 ns) and 1920-cycle model runs, it scores 288.5% and 79.6%, with the equilibria 1.7 ps apart, so the miss is the response itself: the model's phase step drifts up to 104 ps while the transistors' falls to -38 ps. The model's VCO is the cause. The channel's band curve is a quadratic through three plateaus at 0.3, 0.6 and 0.9 V, which at the lock point lies 0.86 MHz below the VCO bench's tuned frequency and has a gain of 65.9 MHz/V against 71.2 MHz/V, and the loop's VCO runs another 0.40 MHz above the VCO bench's. Started at the transistor runs' filter voltage, the model's VCO is about 1.3 MHz slow, a frequency step of its own about as large as the 20 mV one. With the settling run's three-point fit moved to the loop's VCO in place of the band curve, the bench's first transistor runs against that settled error give 23.2% and 8.8%; that curve takes its offset from a loop run, so it is a diagnosis and not a model parameter. The fix belongs to the VCO fit and the VCO bench's loads: points around each band's lock region, a plateau settling time past the VCO's start-up (0.3 MHz low at 30 ns, 0.06 MHz at 50 ns), and the whole divider on the tank. Not done here.

Run: the loop bench at tt; scratch repeats of its settling and 40-cycle runs with the fixes; the step bench by hand on the bench's parameter file.

## Model's VCO fitted in a VCO bench that steps more coarsely than the loop

The model's band curve comes from three plateaus of the VCO bench, with one divider cell held at divide-by-2 on the tank. The note above put the loop's faster VCO down to the whole divider on the tank. It is not the divider. A scratch block run with the loop's loads showed it: the VCO, the bias, the whole divider dividing by 25 (the ratio the modulator gives most on channel 19) with its word from kit cells, the divider into the loop's two kit buffers, the buffer into the mixer load, and vtune through 8 kohm and 0.5 pF. It settles for 100 ns and then counts 8 divider periods. At tt, 8 ps steps, 0.6519, 0.6919 and 0.7319 V, it gives 2437.063, 2439.917 and 2442.718 MHz. That is 0.09 MHz below the VCO bench at the tuned point. Set against the two 40-cycle transistor runs divider period by divider period, with vtune averaged over each period, the loop's VCO runs 0.538 and 0.540 MHz faster than this fit (standard deviation 0.12 MHz). The offset is 0.45 to 0.68 MHz at every ratio from 23 to 28. The agreement with this fit was 128.1% on the phase step and 34.7% on the frequency step.

Cause. The trapezoidal rule runs an LC oscillator slow by about (2 pi f h)^2 / 12. At 8 ps steps and 2.44 GHz that is 0.125%, or 3 MHz. The block run steps at its 8 ps maximum throughout: at a 6 ps maximum it took 33,592 points in 201.5 ns, and it ran 1.340 MHz faster, which is the rule's 1.34 MHz, or 47.9 kHz per ps^2. The loop cuts its steps at the edges of the reference, detector, pump and modulator. It spends 32% of its time below 8 ps, with a time-weighted mean square step of 55.9 ps^2 against 64. At 47.9 kHz per ps^2 that puts the loop about 0.39 MHz above the block run. Neither the vtune node (0.23 mV below its source in the block run) nor the start-up (the halves of the count agree) accounts for the rest.

Third attempt, scratch only. The loaded block run took the loop's rms step, 7.48 ps, as its maximum step. It gives 2437.449, 2440.334 and 2443.106 MHz, a gain of 71.1 MHz/V, and at the probe's lock point (0.68617 V) 0.071 MHz below the channel. In the 40-cycle runs the loop's VCO then sits 0.122 and 0.127 MHz above the fit. The agreement is 45.4% on the phase step and 12.2% on the frequency step. The 7.48 ps comes from the loop's own runs, and it changes whenever the loop deck's events change, so the loop bench does not take it up: the bench still fits the model's band from the plateau runs, and the agreement rows stay open with these three attempts. The loaded fit also costs about 12.6 minutes of CPU a corner. A lasting fix needs the loop and the block runs on one step regime, for example a fixed step in both, which costs CPU in the loop.

Still missing. The phase step moves the VCO by only a few hundred kHz, so 0.1 MHz of offset already costs about 20 percentage points. With the fit moved onto the loop's VCO, as a diagnosis only, the figures are 22.2% and 8.6%. Two differences in the transistor runs' start state remain, and the model has neither of them. First, the VCO's first three divider periods run 2.6, 0.9 and 0.3 MHz slow while the tank leaves its initial condition. This holds the transistor error about 10 ps higher over cycles 1 to 5. Second, the VCO's start-up returns about 30 fC to the filter. This is the filter's charge less the pump's integrated current: +36 fC at 12 ns and +30 fC at 54 ns. It lifts vtune by 15 mV in the first cycle and C1 by about 0.3 mV, and it puts the transistor error about 10 ps lower from cycle 20 on. Beside these, a steady current of about 30 to 40 nA leaves the vtune node into the VCO: 0.23 mV across 8 kohm in the block run, and 13 fC over 330 ns in the loop. The model's filter has no such path.

Runs: loaded block runs at tt at 8, 7.48 and 6 ps (scratch); the phase and frequency 40-cycle transistor runs of the previous note, read again; 1920-cycle step-bench runs on the loop bench's parameter file with the band 8 curve replaced (scratch).

## Agreement from twin runs, each side from its own lock state

The three attempts above compared runs that each carried a start the other side lacked. The bench now follows the architecture's Agreement paragraph (Model and benches). The three 40-cycle transistor runs start together from one state near the lock point, the probe's lock point with its error estimate: an unstepped twin, the phase step (reference 40 ps early) and the frequency step (20 mV more on every filter capacitor). The model starts where its own band curve gives the channel, never at the transistors' filter voltage. It first settles from the transistors' error estimate over 1920 cycles, and its twin and both steps then start at the settled error it found. Each response is the stepped run less its twin, cycle by cycle, so the tank's start, the charge it returns to the filter and any residual offset from lock cancel on each side. The figure is unchanged: the largest per-cycle difference of the two responses over the first 40 cycles, as a share of the largest transistor deviation. Before subtracting, the bench checks that the twin has the stepped run's length and that the first three cycles differ by no more than the step allows. For the phase step that is 40 ps. For the frequency step it is k + 1 times the drift that 20 mV of Kvco gives in a reference period for cycle k, 4.6 ps a cycle at 56.5 MHz/V. Both carry a margin of 50%.

At tt (channel 19, band 7, the signoff schematic view; two runs gave the same figures): 1.45% on the phase step (worst at cycle 20, largest transistor deviation 40.0 ps) and 1.94% on the frequency step (cycle 0, 115.3 ps). The model's band curve lies 1.390 MHz below the channel at the transistors' lock point (0.71447 V), so the model starts at 0.74034 V, 25.9 mV higher. The equilibria are printed, not judged: the transistor settling run settles at 1.6356 ns and the model at 1.6246 ns, 11.0 ps apart. The stepped transistor runs pass the count, sign and pump checks (88.04 and 88.01 uA against the pump bench's 86.75, +1.5%). The first of the two runs did not lock, for the reason given in the next section; the second locked.

Runs: the loop bench at tt, twice.

## Settling run step

The settling run stepped at most 10 ps, about 1,060 steps a reference cycle, although its VCO is a phase integrator and only the edges need short steps.

First attempt: a 50 ps limit alone, 224 steps a cycle. The run did not lock: spread 13.9 ps, drift -2.2 ps. Each divider edge crossed mid-supply inside one whole 50 ps step. Cause: the divider edge comes from a B source of the VCO phase, which gives ngspice no breakpoint. Its truncation error control does not see a kit buffer's edge either, since the buffer's gate charge (about 1 fC) lies under the charge tolerance (10 fC). The edge therefore moved by up to half a step each cycle. A 1 nF capacitor on a copy of the edges, or the charge tolerance at 1 fC or 0.1 fC, still left 20 to 50 ps steps at the crossing. At 20 ps without a grid the spread was 4.9 ps.

Fix: the settling deck carries a source whose pwl corners are breakpoints every 20 ps. They cover -100 to +300 ps about each divider edge's time at the start frequency (the crossings fell 13 to 124 ps after it at tt) and -50 to +250 ps about each reference rise. The crossings then step by 1 to 9 ps. With a 50 ps limit, 40 cycles stayed within 2.4 ps of a 10 ps run. Over 192 cycles, though, the pump's charge a cycle moved by 1 to 2 fC from cycle 40 to 100, and the settled error by 16.8 ps. So 50 ps is too coarse for the pump between edges, and the bench takes 25 ps.

Comparison at tt, from the same deck and start (the first run's settling deck, 192 cycles):

| Max step, grid | Steps (a cycle) | CPU min | Settled error ns | Spread ps | Drift ps | Largest cycle difference from 10 ps |
|---|---|---|---|---|---|---|
| 10 ps, none (as before) | 203,065 (1,058) | 6.66 | 1.63724 | 1.167 | -1.379 | |
| 10 ps, grid | 224,850 (1,171) | 7.83 | 1.63681 | 1.092 | -1.507 | 1.17 ps |
| 25 ps, grid (adopted) | 109,195 (569) | 4.11 | 1.63652 | 0.876 | -1.217 | 1.92 ps |
| 50 ps, grid | 72,569 (378) | 2.65 | 1.62046 | 1.152 | 0.129 | 18.97 ps |
| 50 ps, none (first attempt) | 42,971 (224) | 1.74 | 1.63016 | 13.856 | -2.198 | 24.76 ps |

Against the 10 ps run, the adopted step moves the settled error by 0.72 ps, the spread by 0.29 ps and the drift by 0.16 ps. The lock criterion is unchanged.

Runs: scratch reruns at tt of the loop bench's settling deck (first run), with the step and grid above.

## Settling run started from its own settled error

The settling run used to start from the probe's lock point and the pump bench's balance, which left it -8.1, 20.5 and 0.6 ps from its settled error at tt, ss and ff, against the 40 ps of the lock form. A 128-cycle run of the same deck now starts from that estimate. The mean of its last 32 cycles gives the deck's settled error. The 192-cycle run's reference then moves so that its first error lies 40 ps below that, taken from the short run's own first error. At tt the settling run started -38.6 ps from its own settled error with the 50 ps step of the first run, and -45.8 ps with the 25 ps step and the grid. The second figure misses by 5.8 ps. Cause: the short run started 35.1 ps above its settled error (1.6649 ns), and after 128 cycles it still lay on the R1 C1 tail. Its last 32 cycles read 1.6298 ns against the 192-cycle run's 1.6356 ns. A short run started closer, for example from the probe's own corrected error, or a longer short run would close it. We have not done that: the lock form asks for a settling run started 40 ps from its own settled error, and the start now lies 40 ps from the settled error that a run of the same deck finds, which the 4 to 6 ps of the short run's tail only enlarges. On the merged extraction of the bank the start read -45.6 ps at tt (spread 0.90 ps, drift -0.25 ps, locked), so the item has left the pending list.

Runs: the loop bench at tt, twice, and once more on the merged extraction of the bank.

## Loop bench starts at two crossings

The loop bench ran once at the four crossings (`signoff sim benches/crossings.toml loop --corner ss_cold,ff_hot,ss_bcs,ff_wcs -j 4 --out build/crossings/lead-loop`, 2026-12-23, commit 16fea6e, schematic blocks and the extracted bank). At two of them it stopped on its own checks of its start, before any row was printed:

- ff_hot (ff, 105 C, 1.14 V). The first run, with the reference held, put the first divider edge at 2.151 ns (4.6 to 5.5 ns at the other crossings). The probe places the first reference edge the expected error (about 1.6 ns) ahead of it, and its first charge window opens 1.5 ns ahead of that, at -0.98 ns, before the trace starts, so the charge measure refused the run. Where the divider's first edge falls within a reference period depends on the VCO's start and the divider's initial count, so any corner can land there.
- ss_cold (ss, -40 C, 1.14 V). The probe, the settling run (locked, spread within the criterion, -39.9 ps start) and the phase step were sound (first cycles +40.00, +39.93, +39.72 ps against the model's +40.00, +39.91, +39.71 ps). The frequency step's first cycle differed from its twin by -413.55 ps against the 9.15 ps that the step allows, and stayed about 414 to 427 ps below it. 413 ps is one VCO period at 2.44 GHz: with 20 mV more on the filter the VCO starts a little faster, and the divider's first count takes one VCO cycle more than the twin's, so the two runs did not start alike and the bench refused the comparison.

Cause. Both are the bench's start, not the loop: a first reference window that can fall before time zero, and a first divider count that can differ by one VCO cycle between two runs that start at different filter voltages. The bench's checks caught both, as they should.

Mend. Every transistor run of the loop bench (the first run with the reference held, the probe, the twin and both steps) now holds the divider's clock from the operating point until 3.5 ns. A switch from the level shifter's inner node to ground keeps the clock of the TSPC cells and the retimer high, and opens to 1 Tohm at 3.5 ns. The tank runs from time zero as before. No divider edge can come before release, so the first falls well past 3.2 ns, and the twin's and the steps' dividers start counting at one instant from one state, with tanks less than a hundredth of a cycle apart (20 mV at about 65 MHz/V is 1.3 MHz, over 3.5 ns). The steps keep the architecture's definition: the phase step's reference is 40 ps early from the run's start, the frequency step's 20 mV sit on every filter capacitor from time zero, and the VCO runs at the stepped frequency through the hold, so the divider's edges carry the phase it gains there. The model side is therefore unchanged. The bench also refuses a start whose first charge window, with the phase step's earlier reference, would open before time zero. In held-reference scratch runs of the first deck on channel 19, near the middle of the channel's band, the first divider edge fell at 5.85 ns at ff_hot (2.15 ns free), 8.00 ns at ss_cold (5.13 ns), 7.95 ns at tt (4.65 ns), 8.09 ns at ss (5.61 ns) and 7.86 ns at ff (4.56 ns), and every period counted its word.

Runs after the mend: `signoff sim benches/crossings.toml loop --corner ss_cold,ff_hot -j 2 --out build/crossings/loop` (2026-12-23, commit d531b42, schematic blocks with the extracted bank). Both locked and met both agreement rows. At ss_cold the first divider edge fell at 8.000 ns, and the run gave spread 0.785 ps, drift -0.496 ps, phase 2.67% and frequency 4.33%, with the frequency step's first cycles -4.78, -10.87 and -16.89 ps against the model's -5.66, -11.31 and -16.90 ps (32.88 CPU minutes). At ff_hot the first edge fell at 5.849 ns, and the run gave spread 1.202 ps, drift -0.954 ps, phase 3.02% and frequency 5.07% (33.24 CPU minutes). Every divider period of the stepped runs counted its word, and both pump answers lay within 1.5% of the pump bench. The hold changes the start of every transistor run at tt, ss and ff too. Those corners were not rerun on channel 19 here; CI reruns them. A rerun on commit 31259b1 (2026-12-24, the loop deck with KLU and xtrtol, the settling run from the block fits) locked at both again: spread 0.602 / 1.218 ps, drift -0.838 / -0.974 ps, phase 2.82 / 3.09 %, frequency 4.42 / 4.99 %, with the same first divider edges (History of runs, Loop bench at ss_cold and ff_hot).

## Divider held with its clock low

The first form of the hold above kept the divider's clock low (the level shifter's inner node at vdd). In the loop bench at ff_hot (`signoff sim benches/crossings.toml loop --corner ss_cold,ff_hot -j 2`, 2026-12-23, commit 1bd9d6d, schematic blocks with the extracted bank, 33.27 CPU minutes) the first divider edge came at 3.786 ns, just after release, and the period after it counted 21 VCO cycles for a word of 25. Every transistor run therefore started four VCO cycles (1.6 ns) off lock. The count check failed and lock read 0. The agreement rows (19.45% phase, 14.37% frequency) came from runs that were slewing, not from a response about lock. Cause: with the clock held low, the TSPC cells' dynamic nodes rest in the state that the operating point leaves, here one at the end of a count. Held-reference scratch runs at ff_hot, ss_cold, tt, ss and ff showed the same. With the clock low, ff_hot counted 21 for 25, and the first edge came at 11.2 to 11.7 ns at the other four. With the clock high, every period counted its word, and the first edge came 4.4 to 4.6 ns after release. The hold now keeps the clock high. The same run at ss_cold, with the clock low, locked: first divider edge 11.695 ns, spread 0.703 ps, drift -0.418 ps, settling run -40.6 ps from its settled error. The frequency step's first cycles read -6.93, -12.98 and -18.97 ps against its twin, against the model's -5.66, -11.31 and -16.90. Phase agreement was 2.52% and frequency agreement 4.87%, for 38.44 CPU minutes. That run is kept for the record and superseded by the run above.

## Tuning search through the count's print resolution

The loop bench tunes the channel's vtune until a 64-cycle count, 80 ns after start, reads within 20 kHz of the channel. The count took its frequency from three crossing times that ngspice prints to six digits, and a crossing past 100 ns prints to 1 ps. That is about 93 kHz over the 26 ns of the count, so the count moved in steps up to about 93 kHz as vtune moved, which is more than its 20 kHz tolerance. The secant took its slope from its last two points, and two close points turned that scatter into a wild slope. An earlier run on channel 0 or 39 at one corner stopped after eight secant steps, 34 kHz from the target. At ss_cold on commit 1bd9d6d, the tune took nine 80 ns runs. Three of its points, at 0.468267, 0.468398 and 0.469020 V, read -36.45, +28.67 and +75.18 kHz from the crossings. Rerun reading the spans (below), they read -8.55, +0.98 and +45.32 kHz, a straight line of 72 MHz/V. Two fixes, neither touching the tolerance:

- The count reads its two half-count spans as measures of their own, whole ps and fraction apart, each printed to six digits. That is 1e-6 ps, so the print no longer limits the count.
- The search (vco.search_vtune) takes its slope from a least-squares line through every point measured, once the points span 200 kHz (the guess of 60 MHz/V before that). Its next point is the mean of the roots that this slope gives through each point within 100 kHz of the target, which averages their scatter. With no point that near, it steps from the nearest point. A falling slope or a root outside the window raises, as before.

Unit tests: 400 synthetic bands of 52 to 73 MHz/V with curvature and a scatter of 18 kHz rms that depends on vtune alone. The replaced secant misses 5 of them: on one it went from -61 and -56 kHz at two points 0.9 mV apart to a 6 MHz/V slope and +683 kHz. The search meets all 400 in 4.0 runs on average. With the spans, tune took 4 runs at ss_cold and 3 at ff_hot, and 3 or 4 on channels 0 and 39 at tt, ss and ff, where the loop bench locked and met both agreement rows at every corner (`make loop-channels`, commit d531b42).

## Settling run started from the probe's lock point

The settling run took the VCO bench's three-point fit moved by the offset that the eight-cycle transistor probe measured, and it started at the probe's lock point. Its figures therefore followed how the loop deck stepped. With `set xtrtol=7` on the loop deck, the probe's lock point moved by 18 mV at ff and the settling run's drift by 0.178 ps, against 0.134 ps, a tenth of its margin, although the settling deck has no code model and did not change. Cause: the two-run form's settling run must be fitted to the block benches ("the settling run with behavioural oscillator and dividers, fitted to their benches at that corner"), and a figure of a transistor run had reached it.

Fix. The settling run's VCO is now the fit unshifted, started where that fit gives the channel, within 0.3 mV of the tuned vtune. Its divider delay, and the model's, come from the divider's block run at the channel's band, which agrees with the first transistor run's to within 1.6 ps. The 40-cycle transistor runs keep the probe's lock point. The settling run now starts 14.3, 4.4 and 21.4 mV higher at tt, ss and ff. It locks at every corner. Its start lies -46.4, -43.4 and -48.0 ps from its settled error, its spread reads 0.828, 0.612 and 1.076 ps, and its settled error moved by 2.0, 0.3 and 0.6 ps. Its drift grew from -0.565, -0.249 and -0.652 ps to -0.752, -0.442 and -1.236 ps, against 2 ps. Why the drift follows the start voltage this much at ff was not investigated. With the settling run off the transistor runs, xtrtol moved none of the settling figures. Every figure that the transistor runs feed moved by less than a tenth of its margin, so xtrtol is back on the loop deck.

With xtrtol, the probe read the loop's VCO +0.306, +0.290 and +0.201 MHz from the VCO bench's fit at tt, ss and ff, against +0.891, +0.290 and +1.391 MHz at trtol 1. So most of the offset that the note "Whole transistor loop still drifting after 192 cycles" put down to the divider's load on the tank came from the time-step control: at trtol 1 the tank runs up to 1.2 MHz faster than at the VCO bench's trtol 7 with the same 8 ps limit. Which of the two is nearer the circuit was not measured.

Runs: `signoff sim signoff/piafrac.toml loop --corner tt,ss,ff -j 3` on 2026-12-23 and 24, commit ebd1f65, and the same with xtrtol (tree of commit 01209be), schematic blocks with the merged extraction of the bank, against CI 89eb35f.

## Pump meter inside the pll cell

The loop bench read the pump's output current through a zero-volt source, vpump, that stood in the pll cell itself, between pllfront's pump output and the loop filter's cp input. Electrically it was a wire and moved no figure, but it placed an ideal element between two of the IP's analog blocks in the product netlist, where a top-level LVS or an integrator's own flow meets a voltage source with no device behind it. No check read circuits/ for such elements, and the loop bench read the current at that very source, so no run could show it. The pll cell now joins the pump and the filter on one net, cp, and the loop deck parts them again with a meter of its own when it writes the upper levels into the deck (`port_meter` in benches/pllbench/loopdeck.py). tests/test_circuits.py fails on any V, I, E, F, G, H, B, S, W or A element inside a subcircuit under circuits/, and it failed on that one line before the change.

Runs: the loop deck written before and after the change, which differ by one comment line, and `signoff sim signoff/piafrac.toml loop --corner tt` after it on 2026-12-25 (schematic blocks with the extracted bank), whose figures equal CI 8f4a402's to the last digit, and CI fd964fd, whose 28 figures equal CI cf7aeb3's.
