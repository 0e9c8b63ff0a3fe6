# Model bench design failures

## VCO plateaus read low after a vtune step

The first plateau deck stepped vtune by 0.3 V and read each plateau 14 ns after its step. On band 0 at tt the plateaus at vdd/2 and at the top of the window read 0.29 and 0.31 MHz below separate runs. A 220 ns run of bands 8 and 15 with long plateaus showed why: the varactor bias taps and the AC-coupled diffusions move by up to 40 mV when the swing builds up and again at each step, and they recover through their 10 kohm feeds with about 8 ns. The frequency is 0.65 MHz low 22 ns after start-up and 0.22 MHz low 20 ns after a step, and it takes about 60 ns and 30 ns to come within 0.05 MHz. We now drive the step through 500 ohm instead of the loop's 8 k and read the first plateau after 30 ns and the others 22 ns after their steps, which leaves them about 0.2 to 0.35 MHz low at a cost of about 48 s a band. The separate runs of the VCO bench read 25 ns after start-up, so they are themselves 0.3 to 0.65 MHz low. Runs: scratch plateau decks and the 220 ns runs of bands 8 and 15 at tt, against the VCO bench's tt curves.

## Crossing times printed with six digits

ngspice prints measures and echoed vectors with six significant digits, so a crossing near 80 ns is known to 0.1 ps. Over an 8-cycle plateau that is about 70 kHz, and the half-window drift check tripped on steps of 0.15 MHz that were only rounding. The deck now subtracts the crossings inside ngspice and echoes the two half-window spans in ps (10 fs). Run: the first tt fit.

## Temperature override

The header sets the corner's temperature, and a later `.temp` line in the deck overrides it: ngspice reports "Doing analysis at TEMP = 105" and the bands move down by about 13 MHz from 27 C. The fit checks both the reported temperature of every run and that all bands move the way the temperature does. Run: band 8 at tt, 27 C and 105 C.

## Model traces the timing measure refused

Two faults outside the bench showed first as refusals of the settling measure, not as slow settling, which is why the measure refuses a trace rather than reading it. The testbench's trace times came from `$realtime * 1e-9`, which Verilator rounded to whole ns, so samples were 10 or 11 ns apart and the 1 us means were off by up to 2.4 MHz. With times fixed, the VCO phase was read at the reference edge before the model brought it up to date, so the 1 us means jumped by exactly one VCO cycle (1 MHz). Both were fixed in the testbench. Runs: cold start on channel 5 with the plan's parameters.

## Temperature case assumed every band outside the bound falls back

The first temperature case demanded a fallback search whenever the stored band could not reach the channel inside the pump window at the other temperature. At tt the clearest such case (channel 10, band 9 stored at 27 C) needs 0.928 V at 105 C, 28 mV past the 0.9 V window end, and the model locked there in 10.3 us with no search: its pump keeps full current up to the rail and its VCO curve is extrapolated past the window. No band at tt misses its channel by more than that, so the fallback never fires at tt. The case now asserts what DR17 and the sequencer promise: a band inside the bound locks within 20 us with no search, a hop that falls back refills a band inside the bound, and one outside the bound that still locks does so within 20 us like any table hop. The printout gives the vtune each stored band needs, so a lock past the window end is visible. At ff the clearest case (channel 32, band 9 stored at -40 C) needs 1.074 V at 105 C, 114 mV past the 0.96 V window end, and the model locked there as well. Whether the circuit's pump holds its current that far past its compliance window is not shown by the model, which has no compliance, so this case stays open until the pump model gets one. Runs: the temperature case with the plan's parameters and with the tt fit.

## Planted pump fault that stopped the bench instead of failing a row

The first planted fault drew the pump's up source at the down sink's width, which halves the up current and should have taken the least bandwidth to about 0.45 MHz. The run stopped in the pump bench instead: with the bleed unchanged the pump balances at a 2.16 ns lag, outside the lock runs (0.54 to 1.34 ns) where the pump bench measures, and a bench that stops catches nothing. Any fault of the up source alone that is large enough to move a loop row moves the balance point that far, because the bleed's share moves with it. The planted fault is now the pump's NMOS reference unit drawn at half width, which scales the up, down and bleed currents together: the balance point stays put and the loop gain doubles. Runs: the model bench at tt on a patched copy of the tree.

## A fit run started without the kit's models

In a fresh-clone CI run of commit 5cf84ab (2026-12-22) the model bench stopped at ss: ngspice read the VCO plateau deck of band 6 at 105 C with "Unknown model type psp103va" and an empty netlist. The fit runs its VCO decks from parallel threads in one folder, and each run copied the .spiceinit (which loads the kit's OSDI models) into that folder in place. A copy truncates the file first, so an ngspice starting at that moment read an empty .spiceinit. The run of commit 93145b4 an hour earlier, with the same bench code, did not hit it.

Fix: benches/pllbench/ngspice.py writes the .spiceinit under a name of its own and renames it over the old one, and skips the write when the file is already whole, so a starting ngspice sees the whole file (tests/test_ngspice.py).

## Fit over its CPU budget

The fit took about 27 CPU minutes a corner in CI (the design review, DR20 and DR24) and 21.4 in a rerun of the old runs at tt on Magic's netlist, against 10, and the pump fault reruns it at three corners. Its 32 plateau runs (16 bands at two temperatures, three plateaus each) took two thirds of that: each ran 87.5 ns at 8 ps, about 11,100 steps, at 3.4 ms a step on Magic's netlist of the bank, whose 92 fingers are simulated one by one. The pump, divider, start-up, filter, preset and bias runs take about 2 CPU minutes together. At 22 ns a step of settling each plateau run cannot come under about 0.4 CPU minutes, so 32 of them cannot fit in 10 minutes.

Fix, with the same physics and the same checks. The bank is simulated with its parallel fingers merged, which brings a plateau run from 37.7 s to 24.9 s of CPU (band 8, both netlists in one load). The varactor bias taps recover faster on the merged bank, so a plateau is read 18 ns after its step instead of 22 ns, no less settled than before (0.07 to 0.17 MHz low against 0.07 to 0.19 MHz). Only four bands (0, 5, 10 and 15) run over the whole window at each temperature; the other twelve run one plateau at vdd/2 from start-up, and their window ends come from the shared varactor term of 1/f^2, interpolated between the four in 1/f^2 at vdd/2. The drift check holds on every plateau that is measured. Against whole-window runs of all 16 bands at tt the interpolated points lie within 0.11 MHz and the gain within 0.9% (0.2 MHz and 1.6% with three reference bands). The loop bench and the noise bench still take their own band from a whole-window run.

The fit now takes 9.2 CPU minutes at tt (7.2 of them in plateau runs, 5.4 minutes of wall time for the whole model bench), and every model row at tt still holds (least bandwidth 0.904 MHz, greatest 1.014 MHz, peaking 1.12 dB, hop 9.76 us, cold start 45.7 us).

Runs: one plateau run of band 8 on each netlist; 190 ns runs of bands 8 and 15 with 60 ns plateaus for the settling; whole-window runs of all 16 bands at tt on the merged bank; the old fit at tt on Magic's netlist; `signoff sim signoff/piafrac.toml model --corner tt` (build/signoff/ci-model-tt-final).

## Fit plateau still drifting at ff, 105 C and 1.14 V

At the ff_hot crossing the model bench's fit stopped in its first whole-window run (band 0): plateau 0 read spans of 1548.38 and 1548.55 ps for the two halves of its 8 cycles, a fall of 0.284 MHz, where the fit allows 1e-4 (0.258 MHz at 2.58 GHz). Every other band and plateau of the same run settled within the limit.

Cause. The same start transient as the vco bench's tail probe at ff_wcs (VCO design failures, Tail probe still settling at ff with wcs passives): a scratch run of the band 0 deck held at 0.3 V reads 2582.75 MHz over the cycles from 20 ns, 2583.20 from 30 ns and 2583.12 to 2583.14 from 40 to 130 ns, so plateau 0, read 30 ns after start-up, still carries the last of an overshoot of the varactor taps and vtune. The window's first plateau is the one at the lowest vtune, where the varactors' charge moves most.

Fix. A fit run that starts below vdd/2, which is every whole-window run, now reads its first plateau 40 ns after start-up instead of 30 ns; runs that start at vdd/2 keep 30 ns, and the drift criterion stays. The model bench at ff_hot then met every row and assertion (commit 4f44597, `signoff sim benches/crossings.toml model --corner ff_hot --out build/crossings/lead-model-ff_hot`): hop 8.627 us, cold start 44.631 us, bandwidth 0.9454 to 1.0315 MHz, peaking 1.215 dB, frac_spur -87.5 dBc, the temperature case locked without a search.

Run: `signoff sim benches/crossings.toml model --corner ff_hot,ss_bcs,ff_wcs -j 1 --out build/crossings/cross-model` (commit 409b02a), then a 200 ns scratch run of the band 0 deck.

## Fit plateau after a step still moving at ff and 105 C

In the CI run of commit 3cf1993 the model bench at ff stopped in its fit: band 15 at the other temperature (105 C, ff, 1.26 V, bcs passives) read its third plateau, 18 ns after the step to the window's high end, 1.17e-4 apart between the halves of its count, where the fit allows 1e-4. The model bench at ff had passed in CI 07919eb, on the bank before its fixed capacitor grew and with the first plateau at 30 ns; which of the two changes moved it past the limit was not separated.

Cause. The step into the loop's output section and the varactor taps' recovery after it were still settling at 18 ns. A scratch run of the same deck in that run's header and netlist read 1.17e-4 with plateaus read 18 ns after each step and 0.12e-4 with 24 ns.

Fix. Every plateau after a step is now read 24 ns after it; the drift criterion stays.

Runs: the CI run of commit 3cf1993 (stopped after its spec part), then the band 15 deck at 105 C with 18 and 24 ns (scratch, the same run's header and netlist).

## Halted start-up run without a row count

The VCO start-up run now halts with ngspice's stop command once its swing reaches 90% of the settled swing. Its first run in the model bench at tt stopped the bench twice. ngspice reports the halt of this deck as "doAnalyses: Too many iterations without convergence" on the line after "condition met" (a small RC deck says "pause requested"), which the run helper took for a failure; and a halted run prints no "No. of Data Rows", while the row count that the deck echoes itself came after ngspice's progress line, which ends in a carriage return alone, so it did not start a line and the step count was refused.

Fix. The run helper excuses either halt message on the line after "condition met", and only for a run that is told it may halt; the deck ends the progress line with a bare echo before its row count, and echoes the count only when the run ended before its stop time. The halted run gives the same 90% point as the whole run (0.6820 us at tt) in 12,205 steps instead of 18,721.

Runs: `signoff sim signoff/piafrac.toml model --corner tt` on the uncommitted tree after 5bcdaf0 and on commit 0452b8f (each stopped), then on 4702ab5; the start-up deck of main's tt run with and without the halt (scratch).

