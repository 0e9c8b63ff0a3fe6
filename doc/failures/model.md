# model

## Divider edges on a nanosecond grid

The first step-bench run put every reference and divider edge on a whole nanosecond, so the phase error moved in 1 ns steps. Verilator 5.046 rounds `$realtime` to the time unit when it appears inside a product (`$realtime * 1e-9`), although it keeps the fraction in a plain assignment or a difference. All model code now takes the time from `model_params::now_s()`, which copies `$realtime` into a variable first.

Run: model/tb_step.sv at the plan values, channel 19 word, 200 cycles.

## Stale timers fired as the current plan

Around the control logic the averaged VCO frequency of each reference period came out as whole multiples of 96 MHz (2304, 2400, 2496 MHz) while vtune stood still. The VCO's timers were delayed nonblocking assignments that carry a plan number, and Verilator evaluates their right-hand side when they land, not when they are made. A superseded timer then carried the current number, the VCO took it for its edge plan and moved its phase to the next count edge ahead of time. The bias and VCO start-up timers had the same hazard. Every timer is now a forked process holding an automatic copy of its number.

Run: benches/tb/tb_piafrac.sv coldstart scenario on channel 19 around pll_model, plan values.

## No divider edge in the step bench

The step bench starts with en high and the VCO running from time 0, so `running` never changed and the divider, which opened its first period on a change of `running`, waited for ever. The divider now looks at its inputs once after time 0 as well.

Run: model/tb_step.sv at the plan values, first run.

## Every parameter reported missing

A complete parameter file failed with "required parameter 'bias_start_s' is missing". Verilator's `$sscanf` returns -1 when the line ends before the last conversion, so a `name value` line, read with a third field to catch extra text, counted as empty and was skipped. The reader now judges the fields by what they hold.

Run: tests/test_model_sv.py, parameter file cases.

## Preset case compared against the wrong start

The first preset test compared the model with the matrix exponential from the initial voltages, but the filter had run open for the 10 ns before preset rose, so the answers differed by 0.1 V. The mistake was in the test; the reference solution now runs open for those 10 ns first.

Run: tests/test_model_sv.py::test_filter_preset_pulls_every_node.

## Temperature fallback never exercised by the fitted model

In the model bench's temperature case every stored band locked without a search at tt, ss and ff, and the fallback (search, refill, settle) was only ever shown by the logic bench holding lockerr. Two omissions in the model let any band reach its channel: the pump kept its full current up to the rails, and the VCO curve ran straight on past the pump window with the slope at the window's end. The circuit does neither. A DC sweep of the pump at tt gives the up current 86.0 uA at vdd - 0.2 V, 64.5 at vdd - 0.1 V and 38.1 at vdd - 0.05 V, and the down current 70.1 uA at 0.1 V and 44.4 at 0.05 V (89.6 and 89.2 uA at vdd/2). Plateau runs at tt tuned bands 8 and 15 by 7.1 and 6.0 MHz from 0.9 V to 1.2 V and band 8 by 7.0 MHz from 0.3 V to 0 V, where the straight extrapolation gave 15.6, 14.0 and 17.2 MHz.

First attempt, not kept. The pump bench swept each current from rail to rail and the model took up, down and bleed at 0, 50, 100, 150, 200 and 300 mV from each rail, each as a share of its value at the window's end. Past the window the VCO's gain fell by e every 0.14 V, a width from the tt runs. The temperature case sorted each stored band at the other temperature into inside the DR8 bound, between, or unreachable: past the band's curve at 0 V, or past the highest vtune at which the up pulse that balances the bleed still ends before the lock error's sample (1.152 V at tt, 1.215 V at ff). An unreachable band had to fall back. On Magic's extraction of the bank, at tt no candidate channel's band was unreachable, and the bench printed the margins: the farthest case, channel 18 on band 7 at 105 C, needed 0.976 V, kept 3.25 MHz of reach and locked without a search in 7.66 us. At ff the stored band of channel 21 (band 9 from -40 C) missed its channel by 4.69 MHz at 105 C, and the hop fell back, refilled band 7 and settled 58.15 us after the command. At ss (bands up 19.0 MHz at -40 C) channel 38 on band 2 needed 0.054 V, did not lock within the fallback timeout, fell back, refilled band 3 and settled 58.56 us after the command. Band 9 at ff and 105 C gave a fall-off width of 0.16 to 0.21 V against the model's 0.14 V.

Runs: build/signoff/model-model-tt, build/signoff/model-model-ss and build/signoff/model-model-ff (the model fitted to block runs on the extracted bank), plus scratch pump sweeps and plateau runs past the window at tt, and band 9 at ff and 105 C.

## Width past the window fitted at each corner, and a lock flag on a slowly slipping band

The model's gain past the pump window falls by e every 0.14 V at every corner, a width taken once from plateau runs at tt and 27 C. We tried fitting it at each corner: bands 5 and 10, which bracket the channels' bands, ran one more plateau at the rail toward which the temperature case tunes (vdd when the other end of the range is hotter, 0 V when colder), and the width of the model's form was solved through each band's window end, its slope there and that point. At 105 C the runs gave 0.206 and 0.187 V at tt (0.197 V for the model) and 0.228 and 0.210 V at ff (0.219 V), all wider than the constant; at ss, toward 0 V at -40 C, 0.173 and 0.152 V (0.162 V). The fit took 8.65, 9.18 and 8.51 CPU minutes at tt, ff and ss.

With these widths the model bench stopped at ff and at ss on its assertion that the lock flag rises only once the frequency is within 25 kHz. At ff the stored band of channel 18 (band 10 from -40 C) reached to 1.33 MHz short of its channel at 105 C instead of 4.69 MHz. The railed loop then slips by about 6 ps a reference cycle, so the up pulse grows from zero to the lock error's 3 ns sample over about 500 cycles with lockerr clean, the lock flag rose 14.49 us after the hop, and only the loss of lock that followed started the fallback, which settled at 55.0 us. At ss channel 35 on band 3 at -40 C needs 0.109 V, where the gain past the window has fallen to a small share of its value at the window's end, so the loop settled only at 17.29 us while the lock flag rose at 11.56 us, the earliest it can.

Cause. lockerr and the edge count cannot tell a slow slip or a loop of collapsed gain from lock: the clean stretch of a slip grows as the offset shrinks, and the hold-off assumes the loop gain of the pump window. This is a fault of the lock detection, which the constant width hides at ff and ss, not of the fit.

The same happened with the constant width once the bench simulated the merged extraction of the bank, whose bands sit 7 to 18 MHz higher. In the CI run of commit 1681879 the model bench stopped at ff (channel 18: lock flag 13.15 us after the hop, frequency settled at 53.22 us) and at ss (channel 35: 12.13 us against 27.76 us), so every model row at those corners failed.

Not fixed. The fix belongs to the design, for example a comparator pair that tells the logic when vtune leaves the pump window, so that lock_detect withholds lock and the sequencer falls back, or a short count of the stored band before a table hop closes the loop. Both change the architecture and its hop timing, and need their review. Until then the model keeps its earlier form, a pump at full current up to the rails and a VCO curve that runs straight on past the window, under which every stored band reaches its channel, and the row model_pump_compliance stays pending with these attempts.

Runs: the model bench at tt, ff and ss with the per-corner width (signoff sim on the extracted bank, scratch branch).


## VCO start taken from its operating point

On the quiet tail (a 110 uA reference copied 1:20, the gate filtered by 220 kohm and 56 pF and bypassed while preset is high) the model bench still fitted the VCO's start from a 30 ns run that began at the operating point with en high, so the bias cell was already running and the tail gate already at its final value. It gave vco_start_s = 3.2 ns at tt, and the model's VCO ran 0.24 us after en, while the circuit's tank reaches 90% of its swing 0.68 us after en: after the bias cell starts, the gate charges through the bypass for about 0.5 us.

Cause. The deck's start state: it left out the bias cell's start and the gate's charge.

Fix. The start-up run begins as the sequencer starts the VCO: en low, preset high, then en rising through a kit buffer, with a 0.1 uA current at the band's frequency across the tank standing in for its noise. vco_start_s is the time from the VCO's reference current reaching 90% of its final value to the tank reaching 90% of the swing that the same oscillator settles to from its operating point. At tt (band 7) the reference is at 90% 0.225 us after en, the gate within 1% at 0.756 us and the tank at 90% at 0.684 us, so vco_start_s = 0.459 us, and the model's VCO runs bias_start_s + vco_start_s = 0.691 us after en.

Run to 1 us after en with steps of at most 100 ps, the start-up cost 1.40 / 1.16 / 2.80 CPU minutes at tt / ss / ff (25,486 / 19,456 / 41,329 steps, against 3,758 before), which put the fit at 12.0 CPU minutes at ff, over its budget of 10. Once the tank oscillates ngspice takes about 30 ps steps, and at ff it oscillated for 0.44 us after its 90% point. The tank's run now ends 40 ns after the tail gate is within 1%, a time taken from a run with the tank held by 50 ohm at 1 ns steps (1,554 steps at ff); in the runs to 1 us the tank reached 90% 60 to 76 ns before the gate settled. At ff the start-up then took 0.97 + 0.05 CPU minutes (17,757 + 1,554 steps) with every figure unchanged.

Runs: the model bench at tt, ss and ff before and after each change (signoff sim on the extracted bank).

## Lock flag before settling in the temperature case at ff with wcs passives

At the ff_wcs crossing the model bench met its cold start on 40 channels (worst 46.79 us), its 163 hops (worst 11.30 us) and the hold (channel 0, 3.56 kHz, fractional spur -90.0 dBc), then stopped in the temperature case: on channel 37, searched at -40 C and hopped at 105 C, the lock flag rose 11.56 us after the command and the frequency settled at 12.70 us. At 105 C the fitted bands sit 20 to 24 MHz below their -40 C frequencies.

Cause. The lock detection fault above (Lock flag before the frequency settles): a hop whose stored band barely reaches its channel settles slowly with lockerr clean, and the flag rises at the hold-off plus 128 cycles.

What remains. The design change to lock detection listed above. The model bench at ss_cold stops the same way on channel 32 (lock flag at 11.56 us, settled at 12.36 us; merge commit ae787dd, build/crossings/cross-model-b). Until then hop_settle, cold_start, the bandwidth rows, peaking and frac_spur at ff_wcs and ss_cold are not printed, although the runs before the temperature case met them.

Run: `signoff sim benches/crossings.toml model --corner ff_hot,ss_bcs,ff_wcs -j 1 --out build/crossings/cross-model` (commit 409b02a).

## Fall-off names built from a conditional on string literals

The first model bench run with the fitted fall-off stopped in the cold start on channel 0 at tt: "vco: band 9 at 0.2991 V lies past the pump window, and the parameter file gives no fall-off there", although the file held all 64 widths.

Cause. vco.sv built each width's name as `$sformatf("vco_%stail_%s_%0d", set != 0 ? "other_" : "", side == ABOVE ? "high" : "low", k)`. String literals in a conditional are packed vectors, so the shorter one of each pair is padded with zero bytes and no name matched the file's.

Fix. The names come from two arrays of strings, and a model case (tests/test_model_sv.py) reads a different width on each side and at each temperature.

Run: the model bench at tt (`signoff sim signoff/piafrac.toml model --corner tt`), before and after the fix.

## Fall-off fitted at each corner, on lock detection without the window

With the pump's compliance from a rail-to-rail sweep and the VCO's fall-off fitted at tt (bands 5 and 10 at 0 V and vdd at both temperatures), the new temperature sweep stopped on its second hop: channel 1's stored band 9 needs 0.922 V at 105 C, and the hop locked without a search 11.56 us after the command while C1 had been above the window's end for 5.12 us. The fall-off lets the loop reach such a lock point slowly, so 14 of the 40 hops (lock points 0.905 to 1.001 V) locked without a search in this state, the lock-detection fault of the attempts above (DR25).

Cause. The logic's lock detection did not look at the window.

Fix. The control logic's lock detection and fallback on the window comparator (lock only with the window in after the hold-off register, a table hop whose window stays out for 192 cycles before its first lock falls back). With it, at tt every hop of the sweep whose lock point lies outside the window fell back and settled 40.1 to 50.3 us after the command, and the 24 inside it settled within 10.4 us without a search (Fall-off restored on lock detection with the window, below).

Runs: the model bench at tt before the merge of the logic (stopped as above) and after it.

## Fall-off restored on lock detection with the window

With the logic's window inputs, the model keeps the measured fall-off at every corner: the pump's currents from a rail-to-rail DC sweep and the VCO's gain past the window from count runs at both rails of bands 5 and 10, at both ends of the temperature range, each restarted from the state at the nearer window end (about 0.2 CPU minutes and 4,550 steps at tt). The temperature sweep then shows fallbacks at every corner (the 14 / 20 / 34 hops of 40 whose lock point lies outside the window at tt / ss / ff and one edge hop at tt and at ff, every fallback settled within 50.3 / 53.2 / 50.4 us), the stale-table hop falls back and settles in 49.2 / 46.7 / 44.6 us, and the lock flag rises at least 5.2 / 4.2 / 6.6 us after the frequency settles over every run. No healthy run showed the window out between its close and its lock, so the window's persistence has not yet been tried against an excursion.

Runs: `signoff sim signoff/piafrac.toml model --corner tt` (then ss, ff) on commit 5281a0c.
