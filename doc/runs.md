# History of runs

Every CI run and release run below is a whole `signoff run` of the project's configurations. A CI
run is `.ci/run` in a fresh clone of the named commit, with an empty HOME, on the 8-core machine
that the other runs share. It builds everything, runs the unit tests and then `signoff run` on every
configuration in `signoff/`. The architecture, Budgets, aims CI at 30 minutes of wall time and holds
it under 40, so each run's wall time is given here. Times are UTC. Where a source does not give a
field, the table says "not recorded".

The verdict gives the last line of each configuration, piafrac's first and vco_tune's once the bank
was drawn. Only `SIGNOFF PASS` signs a configuration off. `SIGNOFF OPEN` means that every check that
failed stands in `signoff/pending` with its reason, and the run still exits 0.

## CI runs

| Run | Commit | Date and time | Wall time | Verdict |
|---|---|---|---|---|
| First full run of the first-cut loop | not recorded | 2026-12-21 | 22.7 min, with other simulations on the machine | not recorded |
| Last run of the first-cut loop | not recorded | 2026-12-21 | 14.6 min | SIGNOFF OPEN, exit 0 |
| Acceptance CI, first-cut loop | not recorded | not recorded | 838 s (14.0 min) | passed |
| Control logic and model, first run | 45955a8 | 2026-12-22, 01:47 to 02:57 | 70 min | SIGNOFF FAIL (spec ERROR) |
| Control logic and model, second run | 1421f6f | 2026-12-22, 02:57 to 04:00 | 63 min | SIGNOFF OPEN, exit 0 |
| Acceptance CI, control logic and model | not recorded | not recorded | 3,837 s (64.0 min) | passed |
| Drawn bank | 0fc8889 | 2026-12-22 | about 2 h 10 min, on a machine shared with other runs | SIGNOFF OPEN for piafrac, SIGNOFF PASS for vco_tune |
| Acceptance CI, drawn bank, spur and noise | not recorded | not recorded | 5,848 s (97.5 min) | passed |
| CI 93145b4 | 93145b4 | 2026-12-22, 16:14 to 17:12 | 57.6 min | SIGNOFF OPEN for piafrac, SIGNOFF PASS for vco_tune, exit 0 |
| Layout rule fix | 5cf84ab | 2026-12-22 | not recorded, stopped before the end | spec ERROR, no verdict line |
| Fit folder fix | e53626b | 2026-12-22, from 18:38 | 50.6 min (3,036 s) | SIGNOFF OPEN for piafrac, SIGNOFF PASS for vco_tune, exit 0 |
| Acceptance CI, flow, 40-channel hops and datasheet | not recorded | not recorded | 2,765 s (46.1 min) | passed |
| Model items and twin runs, first run | 1681879 | 2026-12-23, 00:17 to 00:55 | 37.9 min (2,276 s), vco_tune not run | SIGNOFF FAIL for piafrac (spec ERROR) |
| Configurations side by side | a6a2330 | 2026-12-23, 00:59 to 01:32 | 33.3 min (1,999 s) | SIGNOFF FAIL for piafrac (spec ERROR), SIGNOFF PASS for vco_tune |
| CI 7d5f075 | 7d5f075 | 2026-12-23, 01:38 to 02:14 | 35.9 min (2,154 s) | SIGNOFF OPEN for piafrac, SIGNOFF PASS for vco_tune, exit 0 |
| CI a5960ef | a5960ef | 2026-12-23, 02:38 to 03:13 | 35.4 min (2,123 s) | SIGNOFF OPEN for piafrac, SIGNOFF PASS for vco_tune, exit 0 |
| Quiet VCO tail, first run | 7b1c7e0 | 2026-12-23, 06:21 to 07:12 | 50.7 min (3,040 s), over the 40-minute budget | SIGNOFF PASS for piafrac, SIGNOFF PASS for vco_tune, exit 0 |
| CI 07919eb | 07919eb | 2026-12-23, 07:28 to 08:07 | 38.0 min (2,282 s) | SIGNOFF PASS for piafrac, SIGNOFF PASS for vco_tune, exit 0 |
| CI 37aa02f | 37aa02f | 2026-12-23, 14:02 to 14:36 | 33.5 min (2,010 s; spec 1,538 s, faults 376 s) | SIGNOFF PASS for piafrac, SIGNOFF PASS for vco_tune, exit 0 |
| Two-core run, first try | 89eb35f | 2026-12-23, 22:38 to 23:42 | stopped after 64 min, held to cores 0 and 1 | no verdict: stopped with the vco bench at three corners and the loop bench at tt done |
| Six cores beside it | 89eb35f | 2026-12-23, 22:39 to 23:24 | 45.0 min (2,698 s; spec 2,268 s, faults 297 s) on cores 2 to 7 | SIGNOFF OPEN for piafrac (spec 22 of 26 items, the four open ones pending), SIGNOFF PASS for vco_tune, exit 0 |
| CI 71648dd | 71648dd | 2026-12-24, 00:29 to 00:57 | 28.3 min (1,697 s; spec 1,323 s, faults 238 s) | SIGNOFF OPEN for piafrac (spec 22 of 26 items, the four open ones pending), SIGNOFF PASS for vco_tune, exit 0 |
| Two cores, CI e3b7e19 | e3b7e19 | 2026-12-24, 02:06 to 03:36 | 89.8 min (5,386 s; spec 4,529 s, faults 678 s), held to cores 0 and 1 | SIGNOFF OPEN for piafrac (spec 22 of 26 items, the four open ones pending), SIGNOFF PASS for vco_tune, exit 0 |
| CI a11781b | a11781b | 2026-12-24, 04:24 to 04:58 | 34.4 min (2,067 s; spec 1,622 s, faults 306 s) | SIGNOFF OPEN for piafrac (spec 22 of 26 items, the four open ones pending), SIGNOFF PASS for vco_tune, exit 0 |
| CI 1a4f085 | 1a4f085 | 2026-12-24, 05:00 to 05:36 | 35.6 min (2,136 s; spec 1,670 s, faults 306 s) | SIGNOFF OPEN for piafrac (spec 22 of 26 items, the four open ones pending), SIGNOFF PASS for vco_tune, exit 0 |
| Two cores, window comparator, first try | 8074c21 | 2026-12-24, 09:08 to 10:02 | stopped by hand after 54 min, held to cores 0 and 1 beside the six-core run below, to free the machine for the eight-core run | no verdict: stopped with the vco bench at three corners done and the loop bench at tt and ss running |
| Six cores beside it, window comparator | 8074c21 | 2026-12-24, 09:08 to 09:53 | 44.3 min (2,658 s; spec 2,036 s, faults 388 s) on cores 2 to 7, 216.4 CPU min (12,818 s user, 168 s system) | SIGNOFF PASS for piafrac (spec 26 of 26, faults 4 of 4), SIGNOFF PASS for vco_tune, exit 0 |
| CI bb52f85 | bb52f85 | 2026-12-24, 10:02 to 10:33 | 30.8 min (1,847 s; spec 1,390 s, faults 230 s), 200.8 CPU min (11,901 s user, 147 s system) | SIGNOFF PASS for piafrac (spec 26 of 26, faults 4 of 4), SIGNOFF PASS for vco_tune, exit 0 |
| Two cores, CPU cuts, first try | c4e9b68 | 2026-12-24, 17:04 to 17:28 | stopped by hand after 24 min, held to cores 0 and 1: the machine ran at about half its usual speed (the vco bench 8.88 / 8.48 CPU min at tt / ss against 4.44 / 4.33 in the two-core run of e3b7e19, the same 143,814 steps a corner) | no verdict: the vco bench at three corners done and the loop bench at tt running |
| CI c4e9b68 | c4e9b68 | 2026-12-24, 17:37 to 18:40 | 62.5 min (spec 2,991 s, faults 483 s), 440.2 CPU min (26,161 s user, 252 s system) | SIGNOFF FAIL for piafrac (spec ERROR: two tunewin mismatch samples timed out waiting for core tokens), vco_tune not run, exit 2 |
| CI 7d10c75 | 7d10c75 | 2026-12-24, 18:49 to 19:47 | 57.4 min (spec 2,646 s, faults 475 s), 396.3 CPU min (23,557 s user, 220 s system), with the machine at about 0.48 of CI bb52f85's speed | SIGNOFF PASS for piafrac (spec 26 of 26, faults 4 of 4), SIGNOFF PASS for vco_tune, exit 0 |
| CI 8f4a402 | 8f4a402 | 2026-12-24, 22:53 to 23:21 | 28.3 min (spec 1,272 s, faults 264 s), 188.5 CPU min (11,161 s user, 152 s system) | SIGNOFF PASS for piafrac (spec 26 of 26, faults 4 of 4), SIGNOFF PASS for vco_tune (DRC, LVS, extraction, spec 2 of 2, faults 2 of 2), exit 0 |
| Two cores, CI 8f4a402 | 8f4a402 | 2026-12-24 23:22 to 2026-12-25 01:07 | 104.5 min (spec 5,136 s, faults 896 s), held to cores 0 and 1, 205.0 CPU min (12,151 s user, 150 s system), with the machine slower than during the eight-core run | SIGNOFF PASS for piafrac (spec 26 of 26, faults 4 of 4), SIGNOFF PASS for vco_tune, exit 0 |
| CI 7c259d5 | 7c259d5 | 2026-12-25, from 03:55 | stopped by make after the unit tests, about 3 minutes | no verdict: one unit test failed (test_mmd_log_with_a_lost_edge_fails), exit 2 |
| CI cf7aeb3 | cf7aeb3 | 2026-12-25, 04:03 to 04:58 | 54.6 min (spec 2,556 s, faults 491 s), 386.5 CPU min (22,969 s user, 224 s system), with the machine at about 0.48 of CI 8f4a402's speed | SIGNOFF PASS for piafrac (spec 26 of 26, faults 4 of 4), SIGNOFF PASS for vco_tune, exit 0 |
| CI 05e74a6 | 05e74a6 | 2026-12-25, 05:11 to 06:19 | 67.6 min (spec 3,088 s, faults 644 s), 463.8 CPU min (27,535 s user, 292 s system), with the machine slower still (a twin-run step 19.19 ms against 7.42 in CI 8f4a402) | SIGNOFF PASS for piafrac (spec 26 of 26, faults 4 of 4), SIGNOFF PASS for vco_tune, exit 0 |
| CI fd964fd | fd964fd | 2026-12-25, 15:45 to 16:23 | 37.6 min (spec 1,675 s, faults 333 s), 250.9 CPU min (14,848 s user, 208 s system), with the machine slower than in CI 8f4a402 (a twin-run step 10.79 ms against 7.42) | SIGNOFF PASS for piafrac (spec 26 of 26, faults 4 of 4), SIGNOFF PASS for vco_tune, exit 0 |
| CI bc4ce63 | bc4ce63 | 2026-12-25, 17:09 to 17:46 | 37.2 min (spec 1,671 s, faults 319 s), 241.9 CPU min (14,316 s user, 198 s system), with the machine slower than in CI 8f4a402 (a twin-run step 10.88 ms against 7.42) | SIGNOFF PASS for piafrac (spec 26 of 26, faults 4 of 4), SIGNOFF PASS for vco_tune, exit 0 |

The acceptance rows are the CI runs recorded when each stage of the work was accepted. Their
records give the wall time and that CI passed, but neither the commit nor the last lines.

We note below what each run showed.

- First-cut loop. The first full run took 22.7 minutes while other simulations shared the machine.
  The last ran the build, 71 unit tests and `signoff run` with the vco and loop benches at three
  corners side by side in 14.6 minutes. It met lock_typical, lock at tt, ss and ff in the two-run
  form, the power row and the three range rows, on the schematic. Over five CI runs the loop bench
  estimated a 192-cycle run with every block on transistors at 44, 30, 27, 29 and 26 minutes of
  CPU, as the step time follows the machine's load, and lock therefore takes the two-run form.
- 45955a8. The spec check reported ERROR because the vco bench outlasted its 20-minute time-out
  under the load of the other benches (it had taken 17 minutes alone). Every other row behaved as
  listed, and both faults were caught. The bench's time-out was then raised to 90 minutes.
- 1421f6f. spec passed 14 of 22 items in 2,791 s, with every failing row on the pending list, and
  the vco bench met range_low, range_high and band_overlap in about 28 minutes. faults passed 2 of 2
  in 840 s. The loop bench (47 to 72 minutes of CPU a corner) and the model bench's fit (about 26
  minutes a corner, run again at three corners for the pump fault) dominate.
- 0fc8889. The first run on the drawn bank, whose analog figures are identical to those of CI
  93145b4. It took about 2 h 10 min on a machine shared with other runs.
- CI 93145b4. piafrac's spec passed 19 of 22 items in 2,582 s. The three misses are
  phase_step_agreement, freq_step_agreement and jitter, all pending. Its faults passed 2 of 2 in
  755 s. vco_tune passed DRC, LVS, pex, lsb_step (23.5 to 29.3 fF) and both faults. 480 unit tests
  passed. A `signoff run --release` of commit fca2527 ran beside it at low priority. The README's
  results table and the datasheet come from this run.
- 5cf84ab. The run stopped with spec ERROR. At ss an ngspice of the model bench's fit read an empty
  .spiceinit, truncated by a parallel run copying it into the same folder, and so had no kit models.
  The failure was latent in every earlier run. The run was stopped, and commit e53626b places the
  file by rename ([Model bench design failures](failures/model_bench.md)).
- e53626b. spec gave the same figures and the same three pending misses, 19 of 22 items in
  2,256 s. faults passed 2 of 2 in 680 s, and vco_tune passed with both faults caught. The commits
  after it, up to 46b52a8, change two README paragraphs and one comment in the layout rule.

- 1681879. The first run with the twin agreement, the merged extraction of the bank, the cheaper
  model fit and the pump and VCO models that fall off toward the rails. spec passed 16 of 22 items
  in 1,807 s: the model bench stopped at ss and ff on its assertion that the lock flag rises only
  once the frequency has settled, in the temperature case (channel 18 at ff, 13.15 us against
  53.22 us; channel 35 at ss, 12.13 us against 27.76 us), so every model row failed there. faults
  passed 1 of 2 in 370 s. The model went back to its earlier form and the fault stands in the
  pending list ([Model design failures](failures/model.md)).
- a6a2330. The two configurations ran side by side under one make with two jobs. vco_tune passed
  in under a minute. piafrac's spec passed 18 of 22 items in 1,591 s and its faults 2 of 2 in 294 s,
  but the flow bench failed: the outer make's jobserver reached the stock flow's own make through
  the bench, which then ran its steps in parallel and missed a rule (`2_1_floorplan.sdc`). The
  configurations run one after the other again, and the flow keeps three cores.
- CI 7d5f075. spec passed 21 of 22 items in 1,780 s, the miss being jitter at ff (3.11 ps, pending),
  and faults 2 of 2 in 264 s, 12% of the run. vco_tune passed every check and caught both faults.
  537 unit tests passed. The README's results table comes from this run.
- CI a5960ef. The loop and spur benches take their CPU minutes and step counts from the shared
  ngspice helpers. spec passed 21 of 22 items in 1,711 s with every figure equal to CI 7d5f075's,
  and faults 2 of 2 in 302 s. Bench CPU minutes: loop 36.9 / 32.0 / 44.7, model 9.1 / 8.9 / 9.6,
  vco 9.3 / 8.8 / 9.7, noise 4.7 / 4.8 / 5.4, spur 1.4 / 1.4 / 1.4 (tt / ss / ff), flow 13.8.
- Quiet VCO tail, first run. spec passed 22 of 22 items in 2,206 s, and faults 3 of 3 in 728 s:
  piafrac signed off for the first time, but the run took 50.7 minutes. Bench CPU minutes: loop
  48.9 / 38.6 / 58.4, model 10.3 / 10.3 / 12.9, vco 11.9 / 11.2 / 13.4, noise 5.6 / 7.4 / 7.9, spur
  1.8 to 2.1 a run (tt / ss / ff), flow 16.8. The benches together started about 20 ngspice
  processes on the 8 cores, and time-sliced the loop bench took a third more CPU for the same steps
  than alone (36.4 minutes at tt). The flow bench, last in the queue, started at 30 minutes and
  ended the spec part at 38. The fault on the pump reran the model bench with two at a time, so
  its three corners ran in two batches of about six minutes. The loop bench's per-run CPU, taken
  from ngspice's transient time, read more than the bench's own count (its blocks figure came out
  negative). The fix: every ngspice run holds one of as many machine-wide tokens as there are
  cores, the loop bench takes each run's CPU from its own process, its VCO fit runs beside the
  first transistor run, and the model bench's fit and model runs go six and four at a time.
- CI 07919eb. spec passed 22 of 22 items in 1,815 s, every figure equal to the first run's, and
  faults 3 of 3 in 351 s; vco_tune passed every check. 634 unit tests passed. The README's results
  table, the datasheet and the plots come from this run. With at most 8 ngspice processes at a time
  the loop bench took 35.8 / 29.7 / 45.1 CPU minutes (25.2 / 24.1 / 26.3 minutes of wall time).
  The spec part ended with the flow bench, which started at 26.1 minutes, last in the queue, and
  ran 5.9 minutes; the pump fault's model bench ran its three corners in two batches of 3.2 and
  2.6 minutes. CI stays under 40 minutes, but over the aim of 30.

- 89eb35f, two runs side by side. The limits of the window comparator's rows and of the drawn
  core and the quadrature variant were copied from the lock, and their rows stand in the pending
  list. The cuts of the CPU budget below (up to the model bench's and the vco, noise and spur
  benches') and the loop bench's new start were in. A fresh clone held to cores 0 and 1 (taskset)
  and a second held to cores 2 to 7 ran at the same time, each with an empty HOME. The six-core
  run ended SIGNOFF OPEN for piafrac, every failing item on the pending list, with spec 22 of 26
  items and faults 3 of 3, and SIGNOFF PASS for vco_tune, in 45.0 minutes and 220 CPU minutes
  (user 13,043 s, system 148 s). Side by side the two runs slowed each other: a step of the loop
  deck at ff took 9.7 ms against 7.2 in CI 37aa02f, and the loop bench printed 37.6 / 31.9 /
  50.9 CPU minutes. The two-core run had finished the vco bench at three corners and the loop
  bench at tt (36.9 CPU minutes) after 64 minutes, and would have passed 110, so it was stopped.
  Neither run is a measure of a machine of its own; the CPU table below comes from the runs
  after further cuts.
- CI 71648dd, on eight cores, with every cut of the CPU budget in but the noise bench's 20 ns push
  runs and the flow's core count. spec passed 22 of 26 items (the four open ones are the window
  comparator's, pending) and faults 3 of 3; vco_tune passed every check; 703 unit tests passed.
  The whole run took 185.1 CPU minutes (user 10,973 s, system 131 s). The loop bench printed
  30.02 / 28.85 / 30.80 CPU minutes and locked at tt, ss and ff (spread 0.828 / 0.612 / 1.076 ps,
  drift -0.752 / -0.442 / -1.236 ps), with 2.37 / 2.14 / 5.12 % phase and 3.01 / 4.79 / 6.58 %
  frequency step agreement and 6.036 / 4.972 / 7.125 mW.
- Two cores, CI e3b7e19. A fresh clone with an empty HOME, `.ci/run` under /usr/bin/time and
  `taskset -c 0,1`, nothing else running on the machine. It passed in 89.8 minutes, under the 110
  that the budget allows a machine of two cores, and 175.4 CPU minutes (user 10,402 s, system
  120 s): the CPU table above comes from it. spec passed 22 of 26 items in 4,529 s, the four open
  ones being the window comparator's rows, pending; faults 3 of 3 in 678 s; vco_tune passed every
  check. Every figure of the loop bench equals CI 71648dd's; the noise bench's jitter was 0.8569 /
  0.8008 / 0.869 ps.
- CI a11781b, on eight cores, the last commit of the CPU budget's work (code as in e3b7e19 but
  for one function of the model bench that writes the same decks). It passed the same way in 34.4
  minutes and 229.8 CPU minutes (user 13,591 s, system 155 s). The loop bench took CI 71648dd's
  step counts to the step and gave its figures to the last digit, but every bench took about a
  quarter more CPU: a step of the twin run at tt cost 7.46 ms against 6.55 in CI 71648dd and 6.32
  in the two-core run, the logic bench 0.04 CPU minutes against 0.02. The machine itself ran
  slower during this run; the cause was not looked into. A two-core run at that speed would take
  about a quarter more than CI e3b7e19's 175.4 CPU minutes, near 220 (an estimate, not a run), so
  the budget holds on this machine at the speed of CI e3b7e19's run and not at a quarter less.
- CI 1a4f085, on eight cores, after the model bench's counted_run took its end from the count
  windows (the same deck text byte for byte). It passed the same way in 35.6 minutes and 236.8 CPU
  minutes (user 14,051 s, system 157 s), with the loop figures of CI 71648dd to the last digit
  and a twin-run step at tt of 8.80 ms, slower still than in CI a11781b. Bench CPU (tt / ss /
  ff): loop 39.08 / 36.49 / 39.30, model 6.88 / 6.60 / 6.78, model under the pump fault 7.54 /
  7.75 / 6.80, vco 6.35 / 6.42 / 7.55, noise 4.70 / 4.80 / 5.38, spur 1.47 / 1.40 / 1.78 and
  samples 1.55 to 1.84, flow 19.27, logic 0.02 and 0.03 under its fault, tail check 1.71 clean
  and 1.54 under its fault: 227.9 for the benches against 167.9 in the two-core run.

- CI c4e9b68, the CPU budget's cuts in. Every figure of every bench equals CI 7d10c75's below,
  but two of the tunewin bench's five mismatch samples at tt had not finished when the bench's
  10-minute time-out came, so window_threshold_mismatch had no value for them and spec ended in
  ERROR. Their runs were waiting for core tokens that the loop bench's transistor runs held
  ([Window comparator design failures](failures/tunewin.md#bench-time-out-counted-the-wait-for-core-tokens)).
  Its faults passed 4 of 4.
- CI 7d10c75, the tunewin bench's time-out at 60 minutes. Every row met: the model, tunewin, logic,
  lock and power figures equal CI bb52f85's to the last digit; the agreement moved from 2.31 /
  2.16 / 5.06 to 2.63 / 2.11 / 5.16 % (phase) and from 3.00 / 4.82 / 6.57 to 3.35 / 4.79 / 6.70 %
  (frequency), with the loop's model on the restarted band curve; the jitter is 0.8575 / 0.8008 /
  0.8690 ps; the flow's slack 0.6942 ns setup and 0.1030 ns hold. The machine ran at about 0.48 of
  CI bb52f85's speed, which the CPU budget below takes into account.
- CI 8f4a402, the vco bench's tuning curves from restarted plateaus, on eight cores with an empty
  HOME and the machine at its usual speed (a Python loop of 20 million additions took 1.30 s,
  against 1.34 s on an earlier day). Every row met. The model, tunewin, logic, jitter, lock, power
  and agreement figures equal, to the last digit, those that the README's results table gave for
  CI 7d10c75; the flow's slack is 0.6942 ns setup and 0.1030 ns hold again. The vco bench's
  figures are those of its own section below (f_low 2.2868 / 2.2353 / 2.3291 GHz, f_high 2.5901 /
  2.5491 / 2.6217 GHz, overlap 45.06 / 36.12 / 53.86 %, Kvco at vdd/2 63.69 / 67.36 / 63.94
  MHz/V). The reference spur reads -67.68 / -69.79 / -64.87 dBc, and -67.89 to -66.33 dBc over
  the five samples at tt (-67.03 / -69.24 / -64.59 and -67.24 to -66.69 in CI 07919eb; the
  README did not give CI 7d10c75's).
- Two cores, CI 8f4a402. A second fresh clone of the same commit with an empty HOME, `.ci/run`
  under /usr/bin/time and `taskset -c 0,1`, started when the eight-core run had ended, with
  nothing else running but short speed probes. Every figure of report.json equals the eight-core
  run's (28 of 28), and both configurations passed, in 104.5 minutes of wall time, under the 120
  that CI allows a machine of two cores, but in 205.0 CPU minutes, over the budget of 180. The
  machine ran slower than during the eight-core run: the same Python loop took 1.46 to 2.56 s on
  free cores against 1.30 s before it, and a step of the loop's twin run at tt, the same 55,586
  steps, 7.97 ms against 7.42.
- CI 7c259d5, the divider's deck moved to 2.05 and 2.9 GHz (DR42). The unit tests stopped it: the
  crossing runner's test still fed the mmd deck's reader a log at 2.2 and 2.8 GHz, which now lacks
  every figure the deck names. The full test suite had not been run after the deck's change, only
  the runner's own runs. The test's log moved to the new frequencies in commit ce0a6b4.
- CI cf7aeb3, with the two frequency-extreme crossings (outside CI), the divider's deck at 2.05 and
  2.9 GHz and the vco bench's lock window (DR41). Both configurations passed. 27 of the 28 figures of
  report.json equal CI 8f4a402's to the last digit; range_low, whose worst is at ff, moved from
  2.3291 to 2.3298 GHz, since the lock window starts at lo's release, 0.3196 V, there. The vco
  bench's other figures: f_high 2.5898 / 2.5491 / 2.6208 GHz, overlap 44.38 / 36.12 / 51.63 %,
  Kvco ratio 1.309 / 1.295 / 1.252, band margin 4.19 / 2.90 / 5.88 MHz (tt / ss / ff; ss, whose
  window is the pump window, equal to the last digit). The machine ran at about half its usual
  speed: a step of the loop's twin run took 16.95 ms against 7.42 for the same 55,586 steps, and
  the benches that did not change took 346.4 CPU minutes against 166.3 (2.08 times). The vco
  bench took 19.08 CPU minutes for 282,181 steps (about 2,400 more a corner for the comparator's ramp
  run) against 10.72. Divided by 2.08 the whole run comes to about 186 CPU minutes and 26 minutes
  of wall time on eight cores, an estimate, not a run; as run it took 54.6 minutes, over the 40.

| Bench (CPU min as printed) | tt / ss / ff, and samples | CI cf7aeb3 | CI 8f4a402 |
|---|---|---|---|
| loop | 69.64 / 65.94 / 73.34 | 208.92 | 96.88 |
| vco | 6.14 / 6.32 / 6.62 | 19.08 | 10.72 |
| model | 11.28 / 11.23 / 11.82 | 34.33 | 18.38 |
| model, fault chargepump_reference_width | 12.31 / 12.54 / 11.34 | 36.19 | 19.07 |
| tunewin, 3 corners and 5 samples | 0.239 / 0.250 / 0.237; 0.239, 0.280, 0.219, 0.285, 0.292 | 2.04 | 1.08 |
| tunewin, fault tunewin_hysteresis_unit | 0.311 / 0.274 / 0.343 | 0.93 | 0.46 |
| noise | 8.21 / 8.37 / 7.67 | 24.25 | 10.17 |
| spur, 3 corners and 5 samples | 2.21 / 2.34 / 2.76; 2.41, 2.73, 2.43, 2.46, 2.54 | 19.88 | 9.52 |
| flow | 17.56 | 17.56 | 9.46 |
| logic and its fault | 0.10 and 0.12 | 0.22 | 0.09 |
| tail check, fault vco_bypass_well_vdd | 2.11 | 2.11 | 1.16 |
| **Benches** | | **365.5** | **176.99** |
| **Whole run** | | **386.5** | **188.5** |

- CI 05e74a6, the last commit of the day's code (later commits change docs and the pending list
  only). Both configurations passed and all 28 figures of report.json equal CI cf7aeb3's. The
  machine ran at about 0.39 of its usual speed (a step of the twin run 19.19 ms for the same
  55,586 steps), so the run took 67.6 minutes and 463.8 CPU minutes; neither judges the budget.
- CI fd964fd, with the pump and the loop filter on one net in the pll cell and the pump's meter
  written by the loop deck (the deck differs from before by one comment line). Both configurations
  passed and all 28 figures of report.json equal CI cf7aeb3's; the loop bench took the same steps
  (55,586 in the twin run at tt, 109,286 in the settling run). No bench's work changed, so the CPU
  below is the machine's speed that hour (the loop bench 1.38 times CI 8f4a402's, the vco bench
  1.22 times) and does not judge the budget.

| Bench (CPU min as printed) | tt / ss / ff, and samples | CI fd964fd | CI 8f4a402 |
|---|---|---|---|
| loop | 44.65 / 42.68 / 45.96 | 133.29 | 96.88 |
| vco | 4.18 / 4.32 / 4.57 | 13.07 | 10.72 |
| model | 7.90 / 7.92 / 7.52 | 23.34 | 18.38 |
| model, fault chargepump_reference_width | 7.88 / 8.27 / 7.94 | 24.09 | 19.07 |
| tunewin, 3 corners and 5 samples | 0.207 / 0.151 / 0.161; 0.186, 0.198, 0.205, 0.180, 0.170 | 1.46 | 1.08 |
| tunewin, fault tunewin_hysteresis_unit | 0.247 / 0.243 / 0.208 | 0.70 | 0.46 |
| noise | 3.87 / 4.03 / 3.98 | 11.88 | 10.17 |
| spur, 3 corners and 5 samples | 1.32 / 1.11 / 1.30; 1.17, 1.38, 1.35, 1.34, 1.40 | 10.37 | 9.52 |
| flow | 13.53 | 13.53 | 9.46 |
| logic and its fault | 0.05 and 0.05 | 0.10 | 0.09 |
| tail check, fault vco_bypass_well_vdd | 1.44 | 1.44 | 1.16 |
| **Benches** | | **233.3** | **176.99** |
| **Whole run** | | **250.9** | **188.5** |

- CI bc4ce63, whose commits since fd964fd change documents only. Both configurations passed, and
  the loop bench took the same steps (55,586 in the twin run at tt). Its figures in report.json
  that CI fd964fd's record names (power 6.047 mW, phase step 5.16 %, frequency step 6.70 %) are the same. This run's fault log has a
  tail check for the clean copy as well as for the fault, and both are listed below. The CPU is
  again the machine's speed that hour, not a change of work, and does not judge the budget.

| Bench (CPU min as printed) | tt / ss / ff, and samples | CI bc4ce63 |
|---|---|---|
| loop | 43.23 / 42.30 / 42.32 | 127.85 |
| vco | 4.41 / 4.34 / 4.71 | 13.46 |
| model | 7.68 / 8.14 / 8.11 | 23.93 |
| model, fault chargepump_reference_width | 6.72 / 6.72 / 8.29 | 21.73 |
| tunewin, 3 corners and 5 samples | 0.205 / 0.146 / 0.193; 0.228, 0.205, 0.191, 0.189, 0.211 | 1.57 |
| tunewin, fault tunewin_hysteresis_unit | 0.193 / 0.174 / 0.157 | 0.52 |
| noise | 4.01 / 4.17 / 4.30 | 12.48 |
| spur, 3 corners and 5 samples | 1.39 / 1.31 / 1.39; 1.41, 1.58, 1.59, 1.46, 1.33 | 11.46 |
| flow | 11.33 | 11.33 |
| logic and its fault | 0.04 and 0.04 | 0.08 |
| tail check, clean copy and fault vco_bypass_well_vdd | 1.30 and 1.29 | 2.59 |
| **Benches** | | **227.0** |
| **Whole run** | | **241.9** |

### CPU of each bench in CI 07919eb

| Bench | tt | ss | ff | Runs in CI, faults counted | CPU min in CI |
|---|---|---|---|---|---|
| loop | 35.8 (25.2 min wall) | 29.7 (24.1) | 45.1 (26.3) | 3 | 111 |
| model | 9.9 | 10.2 | 10.2 | 3, and 3 for chargepump_reference_width (9.1 / 9.1 / 9.6) | 58 |
| vco | 10.5 | 10.0 | 11.7 | 3 | 32 |
| noise | 5.0 | 5.1 | 5.7 | 3 | 16 |
| spur | 1.4 | 1.3 | 1.3 | 3, and 5 mismatch samples at tt (1.35 to 1.45 each) | 11 |
| flow | 13.5 (5.9 min wall) | | | 1 | 13.5 |
| tail check | 0.8 | | | 1 for vco_bypass_well_vdd, and once on the clean copy | under 2 |
| logic | 0.02 | | | 1, and 1 for band_search_last_pair after a model rebuild | under 3 |

The whole of spec took about 214 CPU minutes, 27 minutes on 8 cores at full use. The aim of 30
minutes needs the flow bench to start earlier or the loop bench's CPU lower.

### CPU of each bench in CI 7d5f075

Each bench prints its own CPU minutes (`bench_cpu_min`, from the operating system's count for its
child processes). The loop bench also prints, for each ngspice run, its steps and its transient
time as ngspice reports it. Under the load of a whole CI run (about 18 processes on 8 cores) that
time follows the wall clock, so its ms a step (16 to 18) reads about twice the 7.1 to 7.2 ms that a
loop bench alone at tt measured on the merged bank.

| Bench | tt | ss | ff | Runs in CI, faults counted | CPU min in CI |
|---|---|---|---|---|---|
| loop | 40.0 (25.5 min wall) | 35.1 (23.6) | 48.1 (28.2) | 3 | 123 |
| model (fit 8.2 / 8.0 / 8.9) | 9.2 | 9.0 | 9.9 | 3, and 3 for chargepump_reference_width | about 56 |
| vco | 9.3 | 8.8 | 9.7 | 3 | 28 |
| noise | 4.7 | 5.6 | 6.4 | 3 | 17 |
| spur | 1.7 | 1.6 | 1.6 | 3, and 5 mismatch samples at tt (1.3 to 1.5 each) | 12 |
| flow | 12.8 | | | 1 | 13 |
| logic | 0.02 | | | 1, and 1 for band_search_last_pair after a model rebuild | under 3 |

The loop bench's three corners are the critical path: they start first and end last, at 23.6 to
28.2 minutes of wall time each. The whole of spec needs about 220 CPU minutes, 28 minutes on 8 cores
at full use, so the aim of 30 minutes needs the loop bench's CPU lower still.

## CPU budget

CI may run on a machine of only two cores, whose limit is 120 minutes, so the whole of `.ci/run`
must fit in 180 CPU minutes, build and unit tests included (the architecture, CI time). The table
below gives every bench and fault at every corner from the bench's own printed CPU
(`bench_cpu_min`), and the build, the unit tests and the logic and layout configurations from
their own timings, summed against 180. The whole run's own CPU (user plus system time of
`.ci/run` under /usr/bin/time) stands beside the sum. It is larger, since contention slows every
process: on this 8-core machine a step of the loop deck took 7.2 ms with the machine lightly
loaded and 9.7 ms with eight ngspice processes beside each other. Every later change that adds a
bench or a configuration adds its line here.

The budget is judged on a two-core run of a fresh clone with an empty HOME, held to cores 0 and 1
by `taskset -c 0,1` with nothing else on the machine. The table below is from CI e3b7e19, before the
window comparator. The last two-core run, of commit 8f4a402 with the comparator, its bench, its
fault and the lock cases of the model bench, is in its own section further down (CI 8f4a402 on
eight and on two cores). The column for CI bb52f85 is that eight-core run, where each bench
carries some contention. The five lines below the benches are not printed by any bench: in the
two-core column they were timed once with /usr/bin/time in a fresh clone of e3b7e19 held to core 7,
and in the bb52f85 column they are the figures of runs outside CI named in the line.

| Line | CPU min a corner, two-core run e3b7e19 (tt / ss / ff) | Two-core run e3b7e19 | Eight-core CI 71648dd | Eight-core CI bb52f85, tt / ss / ff | CI bb52f85 |
|---|---|---|---|---|---|
| loop bench | 29.20 / 26.39 / 28.24 | 83.83 | 89.67 | 33.22 / 32.24 / 33.62 | 99.08 |
| vco bench | 4.44 / 4.33 / 5.44 | 14.21 | 15.84 | 5.19 / 4.97 / 5.74 | 15.90 |
| model bench | 4.77 / 4.84 / 5.36 | 14.97 | 16.57 | 5.92 / 5.71 / 6.67 | 18.30 |
| model bench, fault chargepump_reference_width | 5.58 / 5.69 / 5.75 | 17.02 | 16.31 | 5.46 / 5.60 / 5.22 | 16.28 |
| tunewin bench (3 corners, then 5 mismatch samples at tt) | | | | 0.18 / 0.13 / 0.14; samples 0.15, 0.16, 0.13, 0.17, 0.13 | 1.19 |
| tunewin bench, fault tunewin_hysteresis_unit | | | | 0.14 / 0.16 / 0.12 | 0.42 |
| noise bench | 3.76 / 3.47 / 4.24 | 11.47 | 11.63 | 3.54 / 3.49 / 3.63 | 10.66 |
| spur bench (3 corners, then 5 mismatch samples at tt) | 1.07 / 1.12 / 1.30; samples 1.32, 1.30, 1.39, 1.29, 1.09 | 9.88 | 9.65 | 1.12 / 1.05 / 1.26; samples 1.18, 1.27, 1.16, 1.12, 1.06 | 9.22 |
| flow bench (no corner) | 14.02 | 14.02 | 15.31 | 14.40 | 14.40 |
| logic bench (no corner) | 0.02 | 0.02 | 0.02 | 0.04 | 0.04 |
| logic bench, fault band_search_last_pair | 0.02 | 0.02 | 0.03 | 0.04 | 0.04 |
| tail check on the clean copy (`make tail-check`) | 1.19 | 1.19 | 1.26 | 1.16 | 1.16 |
| tail check, fault vco_bypass_well_vdd | 1.24 | 1.24 | 1.11 | 1.02 | 1.02 |
| build (`make build`: lint, co-simulation, model, synthesis, layout of the bank) | 3.86 | 3.86 | not timed | not timed again | 3.86 (e3b7e19) |
| unit tests (`pytest tests`) | 0.31 (703 cases) | 0.31 | not timed | 839 cases in 19.8 s of wall time on the merged tree | 0.33 |
| fault band_search_last_pair's build (`make logic-sim` on the patched copy) | 1.31 | 1.31 | not timed | 1.96, timed on two cores beside other simulations | 1.96 |
| vco_tune configuration (`signoff run signoff/vco_tune.toml`: DRC, LVS, extraction, spec, faults) | 0.40 | 0.40 | not timed | not timed again | 0.40 (e3b7e19) |
| packages (`apt-get` and `pip` in `.ci/run`) | 0.10 | 0.10 | not timed | not timed again | 0.10 (e3b7e19) |
| **Sum** | | **173.85** | 177.40 for the benches alone | | **194.36**, of which 187.71 for the benches |
| Whole run, user plus system time of `.ci/run` under /usr/bin/time | | **175.4** (10,402 s user, 120 s system) | 185.1 (10,973 s user, 131 s system) | | 200.8 (11,901 s user, 147 s system) |

The two-core sum of e3b7e19 was 173.85 CPU minutes against 180, and the whole run's own CPU on
two cores 175.4 (the difference is signoff's own work: netlists, the lock check, the fault copies).
On eight cores the same benches took about 5% more CPU in CI 71648dd (177.4 against 167.9) and the
whole run 185.1 CPU minutes in 28.3 minutes of wall time.

CI bb52f85 takes 187.7 CPU minutes for its benches on eight cores, 10.3 more than CI 71648dd. The
benches that did not change (vco, noise, spur, tail check) take 38.0 there against 39.5 in 71648dd, so the machine ran at about
the same speed. What grew:

- The loop bench, 99.1 against 89.7. It takes exactly the same steps (55,586 in the twin run at
  tt), and a step of the twin run costs 7.59 ms against 6.55, since the pll now holds the window
  comparator's 34 transistors and two kit buffers on its outputs.
- The model bench and its fault, 34.6 against 32.9: the comparator's runs (0.13 to 0.17 CPU min
  a corner), the fall-off's rail count runs (0.17 to 0.20) and the 40-hop temperature sweep.
- The tunewin bench and its fault, 1.6, which are new.

Scaled by the 5% of eight cores against two, the benches would take about 178 CPU minutes on two
cores and the table's sum about 184, an estimate rather than a run. The budget of 180 is therefore
missed by about 4 CPU minutes: the item `ci_cpu_budget` in signoff/pending. The loop bench is the
place to cut, since it carries half the budget and grew most.

### After the cuts of commits 565c6f2 to 7d10c75

CI 7d10c75 ran on a machine at about half the speed of CI bb52f85, so its CPU minutes are given as
printed and beside them divided by the slow-down that the unchanged work shows. The vco, model,
spur and tunewin benches did the same runs with the same steps in both (the vco bench 143,814 steps
a corner, the model bench's figures equal to the last digit) and took 93.11 CPU minutes against
44.61, a factor of 2.087; a step of the loop's twin run, the same 55,586 steps, took 15.85 ms
against 7.59 (2.09). The speed-adjusted column is that estimate, not a run.

| Line | CI 7d10c75, tt / ss / ff | CI 7d10c75 | Divided by 2.087 | CI bb52f85 |
|---|---|---|---|---|
| loop bench | 66.97 / 65.67 / 72.27 | 204.91 | 98.2 | 99.08 |
| vco bench | 10.13 / 10.10 / 11.05 | 31.28 | 15.0 | 15.90 |
| model bench | 13.55 / 13.80 / 12.73 | 40.08 | 19.2 | 18.30 |
| model bench, fault chargepump_reference_width | 11.76 / 11.82 / 11.68 | 35.26 | 16.9 | 16.28 |
| tunewin bench, 3 corners and 5 samples | 0.240 / 0.244 / 0.202; samples 0.221, 0.304, 0.313, 0.369, 0.324 | 2.22 | 1.06 | 1.19 |
| tunewin bench, fault tunewin_hysteresis_unit | 0.268 / 0.297 / 0.322 | 0.89 | 0.43 | 0.42 |
| noise bench | 6.85 / 7.28 / 6.45 | 20.58 | 9.86 | 10.66 |
| spur bench, 3 corners and 5 samples | 2.25 / 2.17 / 2.73; samples 2.52, 2.64, 2.45, 2.47, 2.30 | 19.53 | 9.36 | 9.22 |
| flow bench | 17.01 | 17.01 | 8.15 | 14.40 |
| logic bench and its fault | 0.08 and 0.08 | 0.16 | 0.08 | 0.08 |
| **Benches** | | **371.9** | **178.2** | **187.71** |
| build, `make build` in a fresh clone on two cores, nothing else running (17:29 UTC) | | 8.23 | 3.94 | 12.72 at the same speed for 58806bb (6.09 divided) |
| **Whole run, user plus system time of `.ci/run`** | | **396.3** | **189.9** | 200.8 |

At CI bb52f85's speed the benches would take about 178.2 CPU minutes on eight cores, 9.5 fewer,
and the whole run about 190, 10.9 fewer. The loop bench saves less than its steps promise (0.9 of
the 2.1 minutes that the shorter first run and band curve take out at that speed), since its
share of the factor is an average. The flow bench gives the largest cut (8.2 against 14.4), then
the build (3.9 against 6.1) and the noise bench (9.9 against 10.7). Scaled by the 5% that eight
cores cost over two, the whole run comes to about 180 CPU minutes on two cores, at the budget with
no margin; that is an estimate, and the two-core run that would judge it could not be made at the
machine's speed that day, so `ci_cpu_budget` stays in signoff/pending. The wall time on eight cores,
57.4 minutes as run, would be about 27.5 minutes at CI bb52f85's speed. The next cuts with most in
them are the settling chain's 128-cycle short run (about 6 CPU minutes a corner together with the
192-cycle run), the model bench, which the pump fault runs again at three corners, and the vco
bench's 54 tuning-curve runs, whose settling the restarted plateaus of the model bench could take
out.

Before the cuts (CI 4c44f69 on eight cores) the three largest lines were the loop bench (31.4 /
24.3 / 39.2, 94.9), the model bench with its pump fault (9.5 / 9.2 / 9.9 and about 9.1 to 9.6 a
corner under the fault, about 57) and the vco bench (9.4 / 8.9 / 10.2, 28.5); the whole run took
267 CPU minutes and 139 minutes of wall time on two cores. After them the three largest are the
loop bench (83.8), the model bench with its fault (32.0) and the flow bench (14.0), with the vco
bench at 14.2.

### CI 8f4a402 on eight and on two cores

Both runs are of commit 8f4a402, with the vco bench's tuning curves from restarted plateaus (its
own section below), in fresh clones with an empty HOME: CI 8f4a402 on eight cores, then the
two-core run held to cores 0 and 1. Each bench's CPU is as it printed it (`bench_cpu_min`; the
tail check's `tail_check_cpu_min`). The line "the rest" is the whole run's CPU less the benches:
the build, the unit tests, the logic fault's build, the vco_tune configuration, the packages, the
tail check on the clean copy and signoff's own work.

| Line | CI 8f4a402, eight cores, tt / ss / ff | CI 8f4a402 | Two cores, tt / ss / ff | Two cores |
|---|---|---|---|---|
| loop bench | 32.23 / 31.09 / 33.56 | 96.88 | 34.05 / 33.60 / 38.49 | 106.14 |
| vco bench | 3.58 / 3.46 / 3.68 | 10.72 | 3.64 / 3.51 / 3.37 | 10.52 |
| model bench | 6.19 / 6.34 / 5.85 | 18.38 | 6.90 / 6.88 / 7.27 | 21.05 |
| model bench, fault chargepump_reference_width | 6.12 / 6.25 / 6.70 | 19.07 | 7.70 / 7.11 / 7.19 | 22.00 |
| tunewin bench, 3 corners and 5 samples | 0.145 / 0.129 / 0.129; samples 0.137, 0.125, 0.130, 0.157, 0.130 | 1.08 | 0.243 / 0.178 / 0.163; samples 0.192, 0.140, 0.193, 0.160, 0.142 | 1.41 |
| tunewin bench, fault tunewin_hysteresis_unit | 0.163 / 0.153 / 0.140 | 0.46 | 0.228 / 0.201 / 0.180 | 0.61 |
| noise bench | 3.42 / 3.30 / 3.45 | 10.17 | 3.43 / 3.73 / 3.60 | 10.76 |
| spur bench, 3 corners and 5 samples | 1.19 / 1.07 / 1.28; samples 1.25, 1.20, 1.20, 1.16, 1.17 | 9.52 | 1.13 / 1.11 / 1.19; samples 1.08, 1.23, 1.22, 1.30, 1.12 | 9.38 |
| flow bench | 9.46 | 9.46 | 8.88 | 8.88 |
| logic bench and its fault | 0.04 and 0.05 | 0.09 | 0.04 and 0.05 | 0.09 |
| tail check, fault vco_bypass_well_vdd | 1.16 | 1.16 | 1.34 | 1.34 |
| **Benches** | | **176.99** | | **192.18** |
| the rest | | 11.6 | | 12.8 |
| **Whole run, user plus system time of `.ci/run`** | | **188.5** | | **205.0** |
| Wall time | | 28.3 min | | 104.5 min |

The two runs took the same steps (55,586 in the loop's twin run at tt, 109,286 in its settling
run) and gave the same figures, but the machine was slower during the two-core run: a step of the
twin run at tt took 7.97 ms against 7.42, the model bench 21.05 CPU minutes against 18.38, and a
Python loop of 20 million additions 1.46 to 2.56 s on free cores against 1.30 s before it. So the
two-core run carries the machine's slow-down rather than less contention, and neither run meets
the budget: 188.5 CPU minutes on eight cores at the usual speed, 8.5 over 180, and 205.0 on two
cores that day, 25 over, although the two-core run landed in 104.5 minutes, inside the 120 of CI.
Against CI bb52f85 (200.8 on eight cores) the cuts took out 12.3 CPU minutes, the vco bench's
restarted plateaus 5.2 of them (10.72 against 15.90) and the flow bench 4.9 (9.46 against 14.40).
`ci_cpu_budget` stays in signoff/pending.

What is left is structural rather than a setting. The loop bench is 55% of the benches and its
three transistor runs of 40 cycles (about 21 CPU minutes a corner) carry the agreement rows. The
model bench counts twice, since the pump fault must move a row of the model and so repeats it at
three corners (37.5 CPU minutes together); a minute taken from its fit saves two. The benches
settle the same reference bands at the same corner several times over, each with its own points:
the vco bench's curves (5 points, 52,915 steps at tt), the model bench's fit (3 points at two
temperatures, 25,659 steps a temperature), the loop bench's tune and the noise bench's band
curve; and the loop and noise benches run the same pump transfer deck (14,661 steps each at tt).

### Third attempt: where the CPU goes, measured apart (2026-12-25)

The machine ran at about half its usual speed all day: the vco bench at tt took 7.20 CPU minutes
for the same 91,645 steps that took 3.58 in CI 8f4a402 (2.01 times), a step of the loop's twin run
14.30 ms against 7.42 (1.93 times), and the Python loop of 20 million additions 2.56 to 5.13 s
against 1.30. A two-core run could not judge the budget that day, so each candidate below was
measured apart on the free machine, in runs of commit 5c0012d (`signoff sim signoff/piafrac.toml
BENCH --corner tt`, and scratch copies of its decks and flow). Every run took CI 8f4a402's steps.

Shares of each bench at tt (CPU minutes as printed that day):

| Bench | Total | Parts |
|---|---|---|
| loop | 59.37 | twin 13.25, phase step 13.47, frequency step 13.15 (67% together); settling chain 10.39 (short run 4.48, 192-cycle run 5.91); tune and fit 3.46; probe 2.77; blocks 1.32; divider 0.96; first run 0.55; model 0.06 |
| model | 11.56 | fit 9.05 (plateaus at both temperatures 4.03, pump 1.90, divider 1.01, start-up 0.85, rails 0.39, window comparator 0.31, swing 0.25, others 0.31); model runs 2.51 (hop sweep 1.44) |
| noise | 5.91 | the VCO's phase noise 2.98; band, pump, filter and device noise 2.93 (20 runs, 87,123 steps) |
| spur | 2.70 | band and lock point 1.26 (six 12 ns runs), probe 0.41, lock run 1.03 |
| vco | 7.20 | 91,645 steps |

The build in a fresh clone, one target at a time, user CPU: lint 2.0 s, co-simulation library 11.5 s,
Vtb_step 48.2 s, Vmodel_cases 99.5 s, Vtb_piafrac 270.9 s, synthesis 11.6 s, the bank's layout
4.6 s (7.9 minutes with system time). The logic fault's build makes Vtb_piafrac once more.

Candidates tried, none adopted:

- The flow with one thread in every step. Alone on the free machine the flow as it runs in CI
  (three threads to global route, every core for the detailed route) took 1,204 s user and 47 s
  system in 406 s of wall time; with one thread throughout it took 956 s and 19 s, but 970 s of
  wall time. The detailed router went through the same violations (920, 110, 81, then 0) and took
  613 s of CPU against 769, and 613 s of wall time against 129. Pin access runs twice, in the
  stock global route step and again in the detailed route (133 and 138 CPU seconds on one thread).
  On two cores the flow already runs two or three threads (8.88 CPU minutes in the two-core run
  of 8f4a402 against 9.46 on eight), so one thread would save well under a minute where the
  budget is judged, and add about 4 minutes at the usual speed to the end of CI's queue on eight.
- The loop deck's six kit buffers that hold en, preset and b0 to b3 replaced by ideal sources. A
  60 ns scratch run of the twin deck at tt took 133.2 s against 139.9 s (4.7% less), about
  3 CPU minutes over the three corners' transistor runs. b0 to b3 reach the gates of the bank's
  switches directly, where the tank couples through each switch's gate capacitance, so a stiff
  source in place of a gate's output would change what the runs simulate. Not the same physics.
- The model bench's repetition under the pump fault, the settling chain's short run and the
  transistor runs were looked at again, as in the section above: the fault must move a row of the
  model and every model row holds at three corners; the short run places the 192-cycle run's
  start 40 ps from its own settled error, as the architecture asks (a start placed from the model
  would lie 27 to 44 ps off); the 40-cycle runs are the specification's.

This third attempt found no cut of the same physics beyond a minute or two. `ci_cpu_budget` stays
in signoff/pending with its best figures (CI 8f4a402: 188.5 CPU minutes on eight cores at the
usual speed; 205.0 on two cores, which landed in 104.5 minutes). What would move it is a change of
the benches' structure: the reference bands, the pump transfer and the divider delay that the
loop, model and noise benches each settle again at the same corner.

### Cuts

Each cut below is a cheaper run of the same physics. Where a run's step count or length came down,
a rerun at both settings shows every figure it feeds moving by less than a tenth of its margin to
the limit. The runs of each record shared the machine with other benches, so their CPU minutes are
given as printed and the step counts are the fair comparison. One cut that failed that test, xtrtol
on the loop deck, was taken out again.

### Loop bench: KLU, xtrtol and the settling run's step

Runs: `signoff sim signoff/piafrac.toml loop --corner C --out build/signoff/rN_C`, the three corners
side by side on the 8-core machine under the load of other benches (load average 8 to 10), schematic blocks with the extracted bank.
Old setting: the loop bench at tt on 4c44f69 (same code as 37aa02f, under load, 38.91 CPU min), and
CI 37aa02f at ss and ff. The loop bench is deterministic, so equal figures mean equal runs.

CPU under load is not comparable between runs: the ss runs with and without xtrtol took 31.74 and 35.30 CPU
minutes for the same step counts (to within a few steps), against 25.1 in CI 37aa02f, and
one settling deck took 1.93 and 2.34 ms a step in two runs of the same 109,2xx steps. Step counts
and iterations are therefore the measure of each cut below; CPU is given as printed.

#### xtrtol on the loop deck, first try (commit 5bcdaf0; taken out, then adopted after the settling run's change below)

Run r1: commit 5bcdaf0 with KLU on the loop deck (the loop deck of 6011903; its settling deck
still on the default solver).

The modulator's d_cosim makes ngspice cut trtol to 1 for the whole transistor loop; `set xtrtol=7`
restores the default. Steps of each transistor run (old, then r1):

| Run | tt | ss | ff |
|---|---|---|---|
| first (40 ns, reference held) | 5,636 / 5,022 | 5,022 / 5,022 | 6,674 / 5,022 |
| probe (8 cycles) | 14,618 / 13,030 | 13,146 / 13,147 | 17,452 / 13,020 |
| twin, 40 cycles | 61,991 / 55,168 | 55,285 / 55,285 | 73,886 / 55,158 |
| phase step | 61,984 / 55,163 | 55,277 / 55,280 | 73,923 / 55,153 |
| frequency step | 61,983 / 55,168 | 55,283 / 55,285 | 73,968 / 55,158 |
| transistor CPU min (three runs) | 24.23 / 21.02 | 21.26 / 18.97 | 37.44 / 21.03 |
| bench_cpu_min | 38.91 / 34.77 | 35.30 / 31.74 | 54.35 / 35.02 |

Old steps and CPU at tt from the 4c44f69 run, at ss and ff from run r2 (KLU, no xtrtol, the same
steps as the sparse solver to within a few tenths of a percent); all under load.

At ss the cut changes nothing (trtol 1 did not limit the step there); at tt it takes 11% of the
transistor runs' steps, and at ff 25%.

Figures, old against r1, and the move against a tenth of the margin to the limit:

| Figure (limit) | tt old / r1 | ss old / r1 | ff old / r1 | Largest move, tenth of margin |
|---|---|---|---|---|
| spread_ps (10) | 0.911 / 0.819 | 0.66 / 0.663 | 0.97 / 0.973 | 0.092 at tt, 0.909 |
| drift_ps (2) | -0.572 / -0.627 | -0.25 / -0.248 | -0.70 / -0.842 | **0.142 at ff, 0.130** |
| phase_step_error_pct (20) | 2.71 / 2.24 | 2.14 / 2.20 | 6.00 / 5.19 | 0.81 at ff, 1.40 |
| freq_step_error_pct (20) | 3.09 / 2.59 | 4.45 / 4.46 | 6.92 / 6.31 | 0.61 at ff, 1.31 |
| power_mw (20) | 6.037 / 6.036 | 4.972 / 4.972 | 7.123 / 7.124 | 0.001 |
| pump answer against the pump bench's slope (10 %) | 88.01 against 87.13 uA, +1.01 % / 88.02 against 87.13, +1.02 % | 82.63 against 81.85 (r2) / 82.63 against 81.85, +0.95 % | 92.94 against 92.54, +0.43 % (r2) / 92.98 against 92.54, +0.48 % | 0.05 points at ff, 0.96 |
| locked, count, sign | 1, 1, 1 / 1, 1, 1 | 1 / 1, 1, 1 | 1 / 1, 1, 1 | |
| start_offset_ps (printed) | -45.2 / -46.0 | / -43.1 | / -48.1 | |
| lock_point_v (printed) | 0.67728 / 0.68653 | 0.45271 (r2) / 0.45271 | 0.62278 (r2) / 0.64094 | |

The drift at ff moves by 0.142 ps against 0.130 ps allowed, so xtrtol is not adopted and commit
f0d50d8 takes it out again. Every other figure at every corner moves by less than a tenth of its
margin. The drift moves because the loop's VCO runs slower with xtrtol, so the probe's lock point
and the settling run's start move (by 18 mV at ff); the settling deck itself is unchanged.

#### KLU on the loop and settling decks (commit 6011903; adopted)

`.options klu` on both decks. The settling chain rerun from the bench's own decks (scratch: the
short deck regenerated identically from run r1's deck, then `loopbench.settling` with KLU) gave
the same time points and figures as the default solver at tt and ss:

| Corner | Short run steps | 192-cycle run steps | start_offset_ps | spread_ps | drift_ps | pump_gain_settle_ua |
|---|---|---|---|---|---|---|
| tt, sparse (r1) / KLU | 72,975 / 72,975 | 109,248 / 109,248 | -46.0 / -46.01 | 0.819 / 0.819 | -0.627 / -0.627 | 88.07 / 88.07 |
| ss, sparse (r1) / KLU | 72,946 / 72,946 | 109,195 / 109,195 | -43.1 / -43.06 | 0.663 / 0.663 | -0.248 / -0.248 | 82.68 / 82.68 |

On a 32-cycle cut of the tt short deck run alone, KLU took the same 52,440 transient iterations in
40.8 s of CPU against 42.0 s (3%). On the loop deck a scratch rerun of the tt probe gave identical iteration
counts and figures and 4.5% less CPU. Run r2 below is the adopted code (KLU, no xtrtol) at all
three corners.

Run r2, the adopted code (commit f0d50d8: KLU, no xtrtol), against the old setting:

| Figure (limit) | tt old / r2 | ss old / r2 | ff old / r2 | Largest move, tenth of margin |
|---|---|---|---|---|
| spread_ps (10) | 0.911 / 0.934 | 0.66 / 0.663 | 0.97 / 0.980 | 0.023 at tt, 0.909 |
| drift_ps (2) | -0.572 / -0.567 | -0.25 / -0.248 | -0.70 / -0.664 | 0.036 at ff, 0.130 |
| phase_step_error_pct (20) | 2.71 / 2.82 | 2.14 / 2.14 | 6.00 / 6.40 | 0.40 at ff, 1.40 |
| freq_step_error_pct (20) | 3.09 / 2.98 | 4.45 / 4.45 | 6.92 / 6.89 | 0.11 at tt, 1.69 |
| power_mw (20) | 6.037 / 6.037 | 4.972 / 4.972 | 7.123 / 7.123 | 0 |
| pump answer, phase step, against the slope | 88.01 against 87.13 uA / 88.01 against 87.13 | 82.63 against 81.85 (r2) | 92.94 against 92.54 (r2) | |
| locked | 1 / 1 | 1 / 1 | 1 / 1 | |
| Steps: first, probe, twin, phase, frequency | 5,636, 14,618, 61,991, 61,984, 61,983 / 5,636, 14,612, 61,997, 62,001, 61,972 | 5,022, 13,146, 55,285, 55,277, 55,283 (r2) | 6,674, 17,452, 73,886, 73,923, 73,968 (r2) | |
| Steps: short and 192-cycle settling runs | 72,978, 109,277 / 72,978, 109,279 | 72,946, 109,195 (r2) | 73,135, 109,378 (r2) | |
| bench_cpu_min | 38.91 / 38.51 | 25.1 (CI) / 35.30 | 39.8 (CI) / 54.35 | |

The r2 runs ran beside r1's scratch reruns and other benches: ff took 54.35 CPU
minutes (transistor runs 10.2 ms a step) against 39.8 in CI for the same code less KLU, so its CPU
says nothing about CI. With the sparse solver the ss figures repeat CI 37aa02f's; KLU is not
bit-identical on the loop deck (at tt the probe's per-period VCO offsets differ by up to 5 kHz from
the old run's), and at ff its figures move by at most 0.40 points of agreement and 0.036 ps of
drift, each within a tenth of its margin. At tt r2 took the old run's step counts to within 0.05%
and 38.51 CPU minutes against 38.91 (transistor runs 23.81 against 24.23), both under load.

Against r2 at ff (same solver), xtrtol moves the drift by 0.178 ps (-0.664 to -0.842) against a
tenth of the margin of 0.134 ps: the same verdict. It cut the ff transistor runs from 73,886 to
55,158 steps (25%) and their CPU from 37.44 to 21.03 minutes (both runs under load).

#### Settling run at a 30 ps step (not adopted)

The same scratch chain with KLU and a 30 ps limit instead of 25 ps (the grid unchanged), against
the 25 ps chain of run r1 (KLU gives that chain's figures exactly, above):

| Corner | Steps, short + 192-cycle (25 ps / 30 ps) | spread_ps | drift_ps | start_offset_ps | Tenth of the drift's margin |
|---|---|---|---|---|---|
| tt | 182,223 / 161,760 (-11.2%) | 0.819 / 0.877 | -0.627 / -0.979 | -46.0 / -46.5 | 0.143 |
| ss | 182,141 / 161,623 | 0.663 / 0.620 | -0.248 / -0.258 | -43.1 / -43.3 | 0.175 |
| ff | 182,401 / 161,670 | 0.973 / 1.259 | -0.842 / -0.500 | -48.1 / -47.2 | 0.130 |

The drift moves by 0.35 ps at tt and 0.34 ps at ff, so 30 ps is not adopted.

#### Why a settling step costs 2 ms, and what else was looked at

- The settling deck (32 cycles of the tt short deck, sparse solver): 18,580 steps, 52,440
  iterations (2.8 a step), 0 rejected, 41.5 s, of which device loading 38.0 s (92%), factor and
  solve 1.8 s. That is 0.72 ms an iteration for the about 150 kit transistors of the bias,
  detector, pump, filter switches and kit cells (PSP through OSDI). Neither the iterations nor the
  grid dominate: without the grid the same cycles take 13,980 steps (25% fewer) at 0.68 ms an
  iteration (6% less), and the grid is what holds the edges (Settling run step). `.options
  bypass=1` changed nothing (same iterations).
- The short run cannot be shorter: its last 32 cycles read 1.5988, 1.6194, 1.6224 and 1.6228 ns at
  64, 96, 112 and 128 cycles (tt, 4c44f69) against the 192-cycle run's 1.6280 ns, so a shorter run
  moves the start by up to 29 ps. The pump bench's balance had left the start -8.1 to 20.5 ps off
  (Settling run started from its own settled error).
- The three 40-cycle runs step at 1,379 to 1,382 steps a reference cycle with xtrtol, against 1,302
  at their 8 ps limit: a coarser step leaves the block runs' step regime that the agreement needs
  (Model's VCO fitted in a VCO bench that steps more coarsely than the loop). Their last 1.6 cycles
  give the 41st ratio of the count check, so they were not cut.
- vco.tune (5 runs of 80 ns and 4 of 25 ns at tt, 2.5 to 3.4 CPU min), the first run and the probe
  were left alone here; the tuning search changed with the loop bench's start (below).

#### Settling run from the block fits (commit ebd1f65; adopted)

The settling chain (the 128-cycle short run and the 192-cycle run) took its VCO from the VCO
bench's three-point fit moved by the offset that the eight-cycle transistor probe measured, started
at the probe's lock point, and took the divider delay from the first transistor run. Its figures
therefore followed the loop deck's step control: with xtrtol the probe's lock point moved by 18 mV
at ff and the drift by 0.178 ps (xtrtol on the loop deck, above). The specification's two-run form
asks for "the settling run with behavioural oscillator and dividers, fitted to their benches at
that corner". Commit ebd1f65 gives the settling run:

- the VCO bench's three-point fit, unshifted, started where that fit gives the channel
  (`loopbench.settling_start`, which refuses a point outside the fit's three points or on a
  falling stretch). That point lies within 0.3 mV of the tuned vtune;
- the divider delay from the divider's block run at the channel's band (`fit.divider_delay`, the
  model bench's run: preset high, word 25, 38 ns at 8 ps, 0.47 to 0.51 CPU minutes, run beside the
  first run so it adds no wall time). The model's parameter file takes the same delay. Keeping the
  first run's delay would have left one input of the settling run and the model on the loop deck's
  step control. The two agree to within 1.6 ps: 331.6 / 29.0 / 260.9 ps from the block run against
  332.3 / 27.4 / 261.3 ps from the first run at tt / ss / ff. Within the settling run the delay only
  shifts every divider edge by a fixed phase.

The 40-cycle transistor runs keep the probe's lock point and its moved fit. The bench prints the
settling run's start (`settle_start_v`) beside the transistors' lock point (`lock_point_v`), both
divider delays (`divider_delay_ps`, `first_run_divider_delay_ps`) and `divider_cpu_min`. The
static offsets now read "settling run" and "model", and the transistor runs' VCO is reported
against the fit moved by the probe.

Runs, all `taskset -c 2-7 signoff sim signoff/piafrac.toml loop --corner tt,ss,ff -j 3`, schematic
blocks with the merged extraction of the bank, 2026-12-23 23:35 to 2026-12-24 00:25 UTC. The two
runs went side by side beside a CI run on cores 0 and 1 and other benches (load 6 to 11),
so their CPU is not comparable with CI:

- run m (method): commit ebd1f65, out build/r_method of the worktree.
- run x (xtrtol): commit ebd1f65 with commit 5bcdaf0's hunk (tree 77464500, committed as 01209be),
  out build/r_xtrtol, run from a scratch clone of the branch.
- Old: CI 89eb35f (the divider hold included), and run r2 of commit f0d50d8 (before the hold).

Run m's transistor runs gave CI 89eb35f's step counts to the step and its agreement, power and
pump figures to the last digit. The loop bench is deterministic, so the only difference is the
settling chain.

##### Method: old against run m

| Figure (limit) | tt r2 / CI / m | ss r2 / CI / m | ff r2 / CI / m |
|---|---|---|---|
| locked (1) | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 |
| spread_ps (10) | 0.934 / 0.906 / 0.828 | 0.663 / 0.656 / 0.612 | 0.980 / 0.991 / 1.076 |
| drift_ps (2) | -0.567 / -0.565 / -0.752 | -0.248 / -0.249 / -0.442 | -0.664 / -0.652 / -1.236 |
| phase_step_error_pct (20) | 2.82 / 2.76 / 2.76 | 2.14 / 2.21 / 2.21 | 6.40 / 6.34 / 6.34 |
| freq_step_error_pct (20) | 2.98 / 3.64 / 3.64 | 4.45 / 4.80 / 4.80 | 6.89 / 7.43 / 7.43 |
| power_mw (20 at tt) | 6.037 / 6.037 / 6.037 | 4.972 / 4.972 / 4.972 | 7.123 / 7.124 / 7.124 |
| settling run's start, V | 0.67728 (r2 lock point) / 0.67732 / 0.69165 | 0.45271 / 0.45288 / 0.45724 | 0.62278 / 0.62260 / 0.64396 |
| start_offset_ps (40, plan) | -45.2 / -45.3 / -46.4 | -43.1 / -43.1 / -43.4 | -48.1 / -48.0 / -48.0 |
| static_offset_ns (settling run) | / 1.6281 / 1.6301 | / 1.6038 / 1.6041 | / 1.6295 / 1.6301 |
| static_offset_difference_ps (model less settling run) | / -1.70 / -3.75 | / +13.08 / +12.72 | / +5.37 / +4.71 |
| pump_gain_settle_ua | / 88.05 / 88.07 | / 82.69 / 82.68 | / 92.98 / 93.01 |

r2 figures as recorded for f0d50d8 above; its row "settling run's start" is the probe's lock point
of r2, which was the settling run's start then. Every row is met at every corner. The settling run
now starts 14.3, 4.4 and 21.4 mV higher than before at tt, ss and ff (by the probe's offset:
+0.891, +0.290, +1.391 MHz). Its spread and settled error move by less than 0.1 ps and 2 ps, but its
drift grows by 0.19 ps at tt and ss and by 0.58 ps at ff, where it is now -1.236 ps against 2 ps.
Why the drift follows the start voltage this much was not investigated (loop design failures,
Settling run started from the probe's lock point).

##### xtrtol: run m against run x

With the settling chain off the transistor runs, `set xtrtol=7` on the loop deck (the hunk of
commit 5bcdaf0) was tried again. Every figure that the transistor runs feed must move by less than a
tenth of its margin (taken from run m's figure):

| Figure (limit) | tt m / x | ss m / x | ff m / x | Largest move, tenth of margin |
|---|---|---|---|---|
| phase_step_error_pct (20) | 2.76 / 2.37 | 2.21 / 2.14 | 6.34 / 5.12 | 1.22 at ff, 1.366 |
| freq_step_error_pct (20) | 3.64 / 3.01 | 4.80 / 4.79 | 7.43 / 6.58 | 0.85 at ff, 1.257 |
| power_mw (20) | 6.037 / 6.036 | 4.972 / 4.972 | 7.124 / 7.125 | 0.001, 1.396 at tt |
| pump answer, phase step, against the slope (10 %) | 88.01 / 88.02 against 87.13 uA (+1.01 / +1.02 %) | 82.63 / 82.63 against 81.85 | 92.95 / 92.99 against 92.54 (+0.44 / +0.49 %) | 0.05 points at ff, 0.96 |
| pump answer, frequency step | 87.97 / 87.96 | 82.66 / 82.66 | 93.00 / 93.02 | 0.02 points |
| count_right, correction_right, pump_right | 1, 1, 1 / 1, 1, 1 | 1, 1, 1 / 1, 1, 1 | 1, 1, 1 / 1, 1, 1 | |
| locked | 1 / 1 | 1 / 1 | 1 / 1 | |
| spread_ps, drift_ps, start_offset_ps, static_offset_ns | equal | equal | equal | 0 |
| settling runs' steps, short + 192-cycle | 72,961 + 109,286 both | 73,020 + 109,172 both | 73,151 + 109,187 both | |
| lock_point_v (printed) | 0.67732 / 0.68662 | 0.45288 / 0.45288 | 0.62260 / 0.64079 | |
| probe's VCO offset (printed) | +0.891 / +0.306 MHz | +0.290 / +0.290 | +1.391 / +0.201 | |
| model_vco_offset_mhz (printed) | -1.446 / -0.925 | +0.254 / +0.254 | -1.395 / -0.365 | |

The settling chain, the divider's block run and the model gave the same figures, step counts and
inputs in both runs, as they no longer read any transistor run. Every figure fed by the transistor
runs moves by less than a tenth of its margin, the closest being the phase agreement at ff (1.22
points against 1.366). xtrtol is adopted (commit 01209be).

Steps and CPU of the transistor runs (first, probe, twin, phase, frequency):

| Corner | Steps, m | Steps, x | Transistor CPU min (three 40-cycle runs), m / x | bench_cpu_min, m / x |
|---|---|---|---|---|
| tt | 5,644, 15,090, 62,469, 62,468, 62,466 | 5,030, 13,448, 55,586, 55,581, 55,586 (-11%) | 26.71 / 20.61 | 40.23 / 33.71 |
| ss | 5,030, 13,463, 55,601, 55,594, 55,604 | 5,030, 13,463, 55,604, 55,596, 55,601 (0%) | 19.39 / 18.31 | 31.86 / 31.41 |
| ff | 6,702, 18,014, 74,452, 74,485, 74,536 | 5,030, 13,438, 55,576, 55,571, 55,576 (-25%) | 32.67 / 21.01 | 48.32 / 34.55 |

Both runs under the same load (6 benches side by side on cores 2 to 7). Against CI 89eb35f
(37.62 / 31.93 / 50.85 CPU minutes), the divider's block run adds about 0.5 CPU minutes a corner,
and xtrtol takes 22,900 transistor steps at tt and 63,000 at ff, about 3 and 10 CPU minutes at
CI 89eb35f's step times (7.5 to 8.7 ms a step at tt, 8.5 to 10.0 at ff); ss is unchanged. Channels
0 and 39 and the crossings ss_cold and ff_hot were rerun on the adopted code afterwards (Runs
outside CI). Not run: `benches/dev/full_lock.py` (its settling chain still takes the moved fit, as a
record of that one-off).

### Model bench

The model bench (`python3 benches/loop.py model`) was cut from 11.79 / 9.84 / 11.75 to 5.92 / 5.72 / 6.17
CPU minutes at tt / ss / ff (`bench_cpu_min`). The two sets of runs were made on different machine
loads, which the comparison below explains. Four cuts: plateaus from restarted short runs, a start-up run
that halts at its swing, count runs ended by the tank's own period, and the model's testbench
compiled at -O2. Nothing judged was removed. Every row, both temperatures, all 16 bands, the
drift check of every plateau, the 40 cold starts, every hop and sweep, the hold and the linear loop
at every band and channel still run, with their checks as before.

Runs, all `signoff sim signoff/piafrac.toml model --corner C`, schematics with the extracted bank,
2026-12-23:

| Run | Commit | Time (UTC) | Conditions |
|---|---|---|---|
| Old setting, tt, ss, ff | 5bcdaf0 (model bench as in CI 37aa02f) | 20:15 to 20:32, one corner after the other | other benches on the machine, load 8 to 9 on 8 cores |
| Cuts 1 and 2, tt, ss, ff | 4702ab5 | 22:17 to 22:22, three corners side by side | load falling from about 8 to 1 |
| All four cuts, tt, ss, ff | 6477a56 (HEAD 65d1806 differs in a comment and a failure note) | 22:29 to 22:32, side by side | load 3 to 6 |
| Pump fault, tt | 4702ab5 with tests/faults/chargepump_reference_width.patch, scratch copy | 22:26 to 22:28 | as above |

The old setting gave the figures of CI 37aa02f to the last digit at all three corners.

#### Figures, old setting (5bcdaf0) against all cuts (6477a56)

| Figure | tt old, new | ss old, new | ff old, new | Tenth of the margin (tt / ss / ff) |
|---|---|---|---|---|
| Worst hop (us, limit 20) | 9.777, 9.753 | 11.276, 11.153 | 8.365, 8.462 | 1.02 / 0.87 / 1.16 |
| Worst cold start (us, limit 60) | 45.560, 45.919 | 46.803, 47.133 | 44.574, 44.472 | 1.44 / 1.32 / 1.54 |
| Least bandwidth (MHz, limit 0.6) | 0.9010, 0.8931 | 0.9643, 0.9588 | 0.8592, 0.8563 | 0.030 / 0.036 / 0.026 |
| Greatest bandwidth (MHz, limit 1.5) | 1.0124, 1.0163 | 1.0629, 1.0673 | 0.9474, 0.9519 | 0.049 / 0.044 / 0.055 |
| Greatest peaking (dB, limit 1.5) | 1.117, 1.121 | 1.219, 1.226 | 1.296, 1.298 | 0.038 / 0.028 / 0.020 |
| Fractional spur (dBc, limit -45) | -88.67, -88.70 | -88.77, -88.78 | -88.09, -88.06 | 4.4 / 4.4 / 4.3 |

Every figure moved by less than a tenth of its margin. The largest moves against that tenth were
the least bandwidth at tt (0.0079 MHz against 0.030) and the cold start at tt (0.36 us against 1.44).
The bandwidth rows kept their channels and bands. The temperature case locked without a search at
every corner. The worst cold-start channel changed (tt 38 to 12, ss 6 to 7, ff 38 to 6), and so did
the worst hop at ss and ff (ss 37 to 38 became 36 to 38, ff 5 to 6 became 20 to 31). The slowest
cold starts lie within a few tenths of a us of each other (at tt the old run's four slowest
spanned 45.40 to 45.56 us), so the worst channel changes with small shifts. The fitted
band frequencies moved by -0.08 to +0.45 MHz (new less old). The commit with cuts 1 and 2 alone
(4702ab5) gave the same band frequencies and the same model figures as 6477a56 at all three corners.

Pump fault: bandwidth_max missed, 1.7617 MHz against 1.5 at tt, so the fault is still caught
(bench_cpu_min 6.67).

#### CPU minutes and steps

| | tt old, new | ss old, new | ff old, new |
|---|---|---|---|
| bench_cpu_min | 11.79, 5.92 | 9.84, 5.72 | 11.75, 6.17 |
| fit_cpu_min | 10.90, 5.09 | 9.00, 4.87 | 10.77, 5.26 |
| plateaus (fit_plateau_cpu_min; steps) | 7.86, 2.45; 208,352, 51,388 | 6.50, 2.28; 208,352, 51,709 | 7.55, 2.46; 208,352, 51,061 |
| start-up run (fit_startup_cpu_min; steps) | 1.17, 0.51; 18,721, 10,741 | 0.87, 0.57; 18,456, 12,299 | 1.11, 0.54; 17,832, 10,825 |
| model runs in Verilator (model_cpu_min) | 0.89, 0.84 | 0.85, 0.84 | 0.98, 0.91 |

The fit's other block runs were left as they were. The bench now prints their CPU and steps too,
at 6477a56 (tt / ss / ff): pump transfer 1.31 / 1.17 / 1.36 (27,687 steps), divider 0.53 / 0.57 /
0.59 (4,758), swing 0.13 / 0.12 / 0.14 (3,758), held tank 0.05 / 0.05 / 0.06 (1,550), and filter,
preset and bias together about 0.1.

The old runs were made on a fully loaded machine, the new ones on a lighter one, so their CPU
minutes are not like for like. The step counts are. In CI 37aa02f the old bench read 10.2 / 9.9 /
10.1, against 11.79 / 9.84 / 11.75 here. ff read 6.17 in the run of all four cuts, just over 6.

#### Cut 1: plateaus from restarted short runs

Old: 32 plateau runs a corner, from a plain start. At each temperature, bands 0, 5, 10 and 15 ran
over the whole window (the first plateau read at 40 ns, each later one 24 ns after its step, 12,895
steps). The other twelve bands ran one plateau at vdd/2, read at 30 ns (4,383 steps). That is
208,352 steps at 8 ps. Nearly all of that time went on the slow recovery of the varactor
diffusions and the bank's switch nets through their 10 kohm feeds, about 8 ns. In steady state
the cycle mean of every net inside vco_tune equals its DC value.

New: each reference band has one settling run (1,770 steps): 6 ns on its first plateau, then 4 ns
after each step. The state at the last peak of the coil current before each plateau ends starts a
count run. In that state every net of vco_tune is shifted onto its DC mean. That mean is taken
over the last two cycles and carried forward by its change from the two before. At the peak the
coil's voltage is zero, so the operating point under .ic gives the coil its current. Each count
run reads the same 8-cycle count and drift check 2 ns after the restart. The other twelve bands
have no settling run: they restart from the reference states at vdd/2, interpolated in the band
code. Each bank bit's switch nets come from the nearest reference band that sets that bit alike.
The result is 8 settling runs and 48 count runs a corner.

Accuracy against scratch runs to 60 to 80 ns from the plain start (tt, main's tt header):

| Plateau | Long run | Old | New |
|---|---|---|---|
| band 0 at 0.3 / 0.6 / 0.9 V (MHz) | 2551.14 / 2571.32 / 2590.09 | 2551.09 / 2571.23 / 2590.04 | 2551.10 / 2571.32 / 2590.01 |
| band 7 at 0.6 V | 2434.27 | 2434.06 | 2434.39 |
| band 8 at 0.6 V | 2418.04 | 2417.82 | 2418.07 |
| band 15 at 0.6 V | 2302.15 | 2302.07 | 2302.15 |

Without the shift onto the DC means, a restart from the state of band 8 drifted by 0.3 MHz.
Accuracy against long runs was measured at tt only.

#### Cut 2: start-up run halted at its swing

Old: the VCO's start from en low ran until 40 ns after the held-tank run's gate settled. New: the
same deck halts (ngspice `stop when`) where v(tankp) - v(tankn) first exceeds 90% of the settled
swing, the last point that the start-up measure reads. On main's tt deck the halted run gave the
identical 90% point (0.6820 us) in 12,205 steps against 18,721. In the bench, vco_running_us moved
from 0.6820 / 0.8219 / 0.5624 to 0.6832 / 0.8222 / 0.5628 us, because the run's seed follows the
band's new frequency at vdd/2. The run function now accepts ngspice's halt message for a run that is
told it may halt ([Model bench design failures](failures/model_bench.md#halted-start-up-run-without-a-row-count)).

#### Cut 3: count runs ended by their own period

A count run ended at 2 ns plus ten periods of the slowest band (2 GHz). It now ends at 2 ns plus
ten periods of its own tank: from the settling run for the reference plateaus, and interpolated
like the state for the other bands. The measured edges are the same. Between 4702ab5 and 6477a56
the plateau steps at tt went from 56,544 to 51,388, and every band frequency and model figure
stayed the same at all three corners.

#### Cut 4: the model's testbench compiled at -O2

Verilator compiled its generated code at -Os by default. mk/model.mk now passes OPT_FAST=-O2 and
OPT_GLOBAL=-O2. The far sweep of tt (79 hops) ran in 13.7 s of CPU against 19.1 s, and its trace
was the same to the last character. model_cpu_min fell from 0.99 / 0.97 / 0.99 (4702ab5) to 0.84
/ 0.84 / 0.91 (6477a56), and the model figures stayed the same. The build of the three model
binaries takes more CPU: 3.50 CPU minutes at -O2 against 2.96 at -Os, measured on different loads.
CI builds them once, and the band_search_last_pair fault rebuilds Vtb_piafrac. Over the six model
bench runs of CI the net gain is about 0.5 to 1 CPU minute.

#### Tried and not kept

- `.options klu` on the pump's transfer deck and on the divider deck: same output, 81.7 s against
  91.8 s and 36.3 s against 38.3 s, each pair run side by side under load. Not used.
- The 12 single-plateau bands from their own settling runs instead of the interpolated state,
  uncommitted, tt: plateaus took 4.09 CPU minutes, and the figures were within 0.0004 MHz and 0.12
  us of the kept version's.

#### Not done

- The pump's transfer deck, the divider run and the swing run are unchanged. The pump deck is shared
  with the loop and noise benches, which run it too.
- The loop and noise benches still take their band curve from the plain plateau runs.
- The new fit was not run at the crossings.
- The pump fault ran at tt only, on 4702ab5's bench code. 6477a56 changes only where the count runs
  end and how the testbench is compiled.

### vco, noise and spur benches

Commits df680bb and d95853c. Every run below is `signoff sim
signoff/piafrac.toml BENCH --corner C` on the extracted bank, with the old setting run from a
clean export of commit 5bcdaf0 (whose vco, noise and spur figures equal those of CI 37aa02f at
tt) or, where marked, taken from CI 37aa02f. All runs shared the 8 cores with other benches
(load 8 to 12), so CPU minutes read 10 to 30% over a quiet machine and are given as measured;
ngspice's Newton iterations a time point are the same in the old and the new curve decks (3.32,
`.options acct`, band 7 at tt), so a bench's CPU goes with its steps, and the CI estimate is
CI 37aa02f's CPU times the ratio of steps.

**vco bench.** Three cuts, no check removed:

- The tuning curves (54 runs) take short runs, 8 cycles after 10 ns read from the span of the
  count (0.01 ps), in place of 24 cycles after 25 ns: 1,938 steps a run against 4,821. The
  varactors' diffusions recover from the start through their 10 k feeds with about 8 ns, and a
  step in vtune settles no faster than a fresh start (band 7 at tt: 185 kHz left 25 ns after a
  step, 171 to 353 kHz 25 ns after a start), so several points in one run save nothing. A short
  run reads 1.5 to 2.0 MHz below the old one at every band and vtune, so the overlap moves little.
- The kvco runs (vdd/2 +-25 mV, 24 cycles after 25 ns, unchanged) run on the deck with the core
  on its own supply and give the core power and the tail node's mean as the mean of the two. The
  separate power run at vdd/2 and the tail check's probe run (60 ns, 32 cycles) go; the three
  tail runs start from the gain runs' tail mean (0.3015 V at tt against the probe's 0.3014 V).
  `make tail-check` keeps its probe.
- KLU in every transient VCO deck (curves, gain, tail, kicks, pushes). The figures are the
  sparse solver's; factoring is about a tenth of a step here, so it saves a few percent.

| Figure (tt) | limit | old (5bcdaf0) | new (df680bb) | move | a tenth of the margin |
|---|---|---|---|---|---|
| f_low_ghz | 2.39 max | 2.2865 | 2.2850 | -1.5 MHz | 10.4 MHz |
| f_high_ghz | 2.49 min | 2.5899 | 2.5882 | -1.7 MHz | 10.0 MHz |
| overlap_pct | 20 min | 45.13 | 45.43 | +0.30 | 2.51 |
| preset_shift_mhz | 0.2 (the bench's check) | 0.0296 | 0.0296 | 0 | 0.017 |
| kvco_mhz_per_v | 52 to 73 (plan) | 63.685 | 63.685 | 0 | 0.93 |
| kvco_ratio | printed | 1.303 | 1.337 | +0.034 | |
| band_margin_mhz | printed | 4.50 | 4.73 | +0.23 | |
| power_mw | printed | 2.3874 | 2.3864 | -0.04% | |
| tail_pushing_khz_per_ua | printed | -43.59 | -43.41 | +0.4% | |
| gate_below_diode_uv | printed | 32.065 | 32.077 | +0.01 | |
| runs, steps | | 61, 313,581 | 59, 143,814 (46%) | | |
| CPU min, measured | | 10.58 (2.02 ms a step) | 5.68 (2.37 ms a step) | | |
| CPU min, CI estimate | 5 (aim) | 9.6 / 9.3 / 10.2 (CI 37aa02f) | 4.4 / 4.3 / 4.7 | | |

An intermediate setting, 12 cycles after 12 ns with the power run kept as the tail probe's
source, gave at tt f_low 2.2854, f_high 2.5887, overlap 45.44, band_margin 4.90, preset shift
0.0315 MHz in 175,635 steps (6.66 CPU min); it would not have met 5 minutes at ff.

At ss (df680bb against 5bcdaf0): f_low 2.2349 to 2.2335 (-1.4 MHz; a tenth of the margin 15.5),
f_high 2.5487 to 2.5467 (-2.0 MHz; 5.9), overlap 36.31 to 36.44 (+0.14; 1.63), preset shift
0.0075 to 0.0094 MHz (+1.9 kHz; 19), kvco 67.361 (equal), power 2.0466 to 2.0455 mW, pushing
-36.59 to -36.40 kHz/uA, gate below the diode 15.659 to 15.679 uV. The printed kvco_ratio moves
from 1.286 to 1.424 and band_margin_mhz from 3.13 to 2.52: at ss the short runs read the middle
of the window 0.3 to 0.4 MHz further below the old runs than its ends, which bends the 5-point
bands. Neither has a limit, but both are now a coarser design figure than before. 143,814 steps,
5.09 CPU min measured at 2.12 ms a step (the old run 11.14 at 2.13).

At ff (df680bb against 5bcdaf0): f_low 2.3289 to 2.3275 (-1.4 MHz; a tenth of the margin 6.1),
f_high 2.6217 to 2.6203 (-1.4 MHz; 13.2), overlap 53.94 to 54.38 (+0.44; 3.39), preset shift
0.0632 to 0.0651 MHz (+1.9 kHz; 13.7), kvco 63.944 (equal), kvco_ratio 1.288 to 1.334,
band_margin_mhz 6.69 to 7.07, power 2.7611 to 2.7587 mW, pushing -44.51 (equal), gate below
the diode 52.504 to 52.511 uV. 143,825 steps, 6.17 CPU min measured at 2.57 ms a step (the old
run 12.96 at 2.48). Every judged figure moved by less than a third of a tenth of its margin.

**noise bench.** Four cuts:

- The pump is measured at its nine lock lags alone (`pump.measure_lock`): the eight wide lags
  give the lock detector's sample and lead times, which no figure of the noise bench uses. The
  slope, static offset and reset come from the same nine runs as before, so they are identical
  (27,687 to 14,661 steps).
- The band search takes the vco bench's short runs (4 x 1,938 steps against 4 x 4,821); the
  band is the same at tt, and the tank swing it gives the edge slews moved the divider
  jitter by 0.0001 ps at tt.
- The kick run takes 150 steps a cycle after 20 cycles in place of 200 after 30 (60,410 to
  about 45,000 steps).
- KLU in the kick and push runs (not in any .noise deck; the held-noise deck keeps `.options
  sparse` and its solver check).

| Figure (tt) | old (5bcdaf0) | new (d95853c) |
|---|---|---|
| jitter_ps (limit 3; a tenth of the margin 0.21) | 0.8598 | 0.8605 |
| vco_l_1mhz_dbc_hz (plan -117, missed by 3.55 dB) | -113.45 | -113.43 |
| vco_white_1mhz_dbc_hz | -117.83 | -117.81 |
| vco_baseband_1mhz_dbc_hz | -115.42 | -115.39 |
| vco_cross_coupled_pairs_1mhz_dbc_hz | -120.52 | -120.45 |
| jitter_vco_ps, jitter_pump_ps | 0.602, 0.5455 | 0.6031, 0.5455 |
| l_1mhz_dbc_hz (in the loop) | -107.38 | -107.37 |
| band, lock point, Kvco, pump slope and offset | 7, 0.7032 V, 55.78 MHz/V, 87.13 uA, 0.944 ns | the same |
| steps | 140,510 | 99,443 (71%) |
| CPU min, measured | 5.09 (2.17 ms a step) | 4.66 (2.81 ms a step, under heavier load) |

At ss and ff (d95853c against CI 37aa02f): jitter 0.8044 / 0.8719 ps against 0.804 / 0.871, VCO
free-running noise at 1 MHz -115.30 / -113.06 dBc/Hz against -115.31 / -113.06 (white -118.52 /
-117.72, baseband -118.11 / -114.87), jitter_vco_ps 0.4272 / 0.6447, jitter_pump_ps 0.5951 /
0.5152; 99,413 / 99,500 steps, 3.96 / 4.63 CPU min measured (2.39 / 2.79 ms a step).

At tt the band search, pump and kick cuts alone (before the kick change) gave every figure equal
to the old run's to the printed digit but jitter_divider_ps (0.1004 to 0.1003), in 115,980 steps.
CI estimate from the old tt run's CPU of each deck (kicks 113 s, transfer 69 s, band runs 40 s,
pushes 32 s, plateau run 26 s, edge slews 17 s, the rest 25 s): 73% of the old, so 3.4 / 3.3 /
3.7 CPU minutes against CI 37aa02f's 4.6 / 4.5 / 5.1: tt and ss meet 3.5, ff does not yet.

**spur bench.** Two cuts:

- The gain at the lock point is the chord between the lock point's own short run and the
  secant's previous point on the lock band when that lies 12.5 to 50 mV away (16.6 mV at tt),
  or else one short run 25 mV from the lock point toward vdd/2, in place of two runs 25 mV
  either side. The short runs now read the span of the count (0.01 ps), as the gain runs did.
  kvco 66.53 to 66.04 MHz/V at tt (-0.7%), which moves the spur by 0.06 dB.
- The probe and lock runs at a 60 ps step in place of 40 ps.

| Figure | old tt / ss / ff (5bcdaf0 at tt, CI 37aa02f at ss and ff) | new tt / ss / ff (d95853c) |
|---|---|---|
| ref_spur_dbc (limit -40; a tenth of the margin 2.5 to 2.8 dB) | -67.62 / -69.74 / -64.83 | -67.68 / -69.79 / -64.88 |
| ref spur, 5 mismatch samples | -67.76 to -66.35 at tt | -67.81 to -66.26 at tt (-70.50 to -69.29 at ss, -65.01 to -63.77 at ff) |
| kvco_mhz_per_v | 66.526 at tt | 66.042 / 68.076 / 67.194 |
| static_offset_ns, balance_error_ps | 0.9331, -0.03 at tt | 0.9323, -0.18 / 0.9281, -1.08 / 0.9411, +0.04 |
| ripple1_uv, ripple2_uv, ripple3_uv | 1200.4, 287.51, 126.00 at tt | 1200.2, 287.32, 125.74 at tt |
| runs, steps | 10, 35,148 at tt | 8, 25,871 / 25,677 / 26,114 (74%); samples 25,885 to 28,335 |
| CPU min, measured | 1.53 at tt (2.61 ms a step) | 1.20 / 1.06 / 1.44 (2.77 / 2.46 / 3.31 ms a step); samples 1.20 to 1.27 at tt |

CI estimate: 74% of CI 37aa02f's 1.2 to 1.3, so 0.9 to 1.0 a run.

With the gain cut alone (40 ps) the spur read -67.68 dBc at tt in 30,257 steps and the samples
-67.81 to -66.26 dBc, one sample taking the extra gain run.

**Checks.** `make tail-check` after the change: PASS, preset shift +0.0072 MHz, 1.61 CPU min
(its probe kept). The fault vco_bypass_well_vdd applied to a scratch copy: "FAIL: the frequency
with preset low differs from that with preset high by -0.4887 MHz". Unit tests: 651 passed.

**Not done.** The noise bench at ff needs about 5% more: the push runs' 30 ns of settling is
the next candidate. A trial at 20 ns at tt (on top of d95853c) gave jitter 0.8569 ps, VCO noise
-113.49 dBc/Hz (white -117.83, baseband -115.48) in 95,693 steps, 3.82 CPU min; it is not
committed, since ss and ff were not run. The noise bench's plateau run (fit.band_curve, 12,895 steps) is the model bench's
function and keeps its drift check. The tail runs keep 60 ns and 32 cycles: at ff their drift
check needs them.

### Small cuts with equal figures (commits c0146a0, 78cd145, 73b4422)

All runs on 2026-12-23 (23:30 to 00:45 UTC), held to cores 2 to 7 (`taskset -c 2-7`) beside a CI run on
cores 0 and 1 and other loop benches, which held most of the shared core tokens.
Schematic blocks with the extracted bank. Scratch copies of commit dcc97a3 ("old") and of the
changed tree ("new"); the VCO and pump runs below are the benches' own functions
(`vco.tune`'s band search and precise search, `pump.measure` and `pump.measure_lock`) run on the
header and netlist that `signoff sim signoff/piafrac.toml noise` wrote at each corner. CPU under
that load is given as printed; step counts are the comparison.

#### Tune's band search on the short runs (c0146a0; adopted, exact)

`vco.tune` picked its band by successive approximation at vdd/2 with 25 ns / 24-cycle runs
(4,821 steps each); it now takes the tuning curves' short runs (10 ns / 8 cycles read from the
span of the count, 1,938 steps), as the noise bench's band search already did. The precise
64-cycle search after it is unchanged, so with the same band it gives the same vtune exactly.

| Channel, corner | Band, old / new | Band search, MHz at vdd/2 by band, old (full runs) | new (short runs) | Tuned vtune, free-running f |
|---|---|---|---|---|
| 19, tt | 7 / 7 | 4: 2490.43, 6: 2452.51, 7: 2433.98, 8: 2417.72 | 2488.41, 2450.54, 2431.97, 2415.79 | 0.691729 V, 2440.005 MHz |
| 19, ss | 4 / 4 | 4: 2446.98, 5: 2426.77, 6: 2407.32, 8: 2369.97 | 2444.59, 2424.42, 2405.00, 2367.84 | 0.456966 V, 2439.982 MHz |
| 19, ff | 9 / 9 | 8: 2456.25, 9: 2438.93, 10: 2422.77, 12: 2392.11 | 2454.76, 2437.43, 2421.28, 2390.63 | 0.643978 V, 2440.001 MHz |

The short runs read 1.5 to 2.4 MHz below the full runs at every band, and the nearest band lies
at least 6 MHz from the target, so the choice has room. Channels 0 and 39 at tt were queued but did not get a core token
before the end (the machine's tokens were held by other loop benches), so they were not shown.
Cost: four band runs a corner (at 19: four distinct bands each corner), 19,284 steps to 7,752, about
0.4 CPU min a loop corner, 1.2 in CI (3 loop corners); `benches/dev/full_lock.py` likewise.

#### Loop bench's pump at its lock lags (78cd145; adopted, exact)

`model_blocks()` ran `pump.measure` (the currents sweep and 17 transfer lags); it now runs
`pump.measure_lock` (the sweep and the 9 lock lags). Each lag is an ngspice run of its own
(alterparam, reset), so the 9 lock runs are the same runs. The step bench (model/tb_step.sv
around pll_model) reads cp_up_a, cp_dn_a, cp_bleed_a, cp_q_offset_c (chargepump) and
pfd_reset_s (pfd); lockerr_sample_s and lockerr_lead_s set only the pfd's lockerr output, which
tb_step connects and never reads. Rerunning the loop bench's four model runs at tt (first, lock,
phase and frequency step, 1,920 cycles; parameter file of the loop bench at tt on main) with
the measured lock error times, with the plan's (3.0 and 2.5 ns) and with 6.0 and 0.5 ns gave
byte-identical step files, equal to the bench's own. The parameter file now holds the plan's
values for the two and says so; cp_q_offset_c comes from the lock runs by the same formula
(`pump.model_charge`).

| Corner | Steps, 17 lags / 9 lags | CPU min (under load) | Slope near lock | Static offset | Model charge | Reset |
|---|---|---|---|---|---|---|
| tt | 27,692 / 14,666 | 1.20 / 0.64 | 87.1281 uA, equal | 0.94366 ns, equal | +0.4311 fC, equal | 292.51 ps, equal |
| ss | 27,692 / 14,666 | 1.08 / 0.58 | 81.8476 uA, equal | 0.93409 ns, equal | +1.6555 fC, equal | 405.54 ps, equal |
| ff | 27,727 / 14,693 | 1.30 / 0.66 | 92.5417 uA, equal | 0.95210 ns, equal | -0.6819 fC, equal | 214.35 ps, equal |

Every figure equal to the last printed digit (the comparison is of the full floating-point
values). The lock error's measured times (tt 3.015 / 2.488 ns, ss 3.422 / 2.719, ff 2.665 / 2.251)
are no longer printed by the loop bench; the model bench measures and uses them as before.
The loop's pump plot (pump_CORNER.png, not committed) shows the 9 lock lags. Cost: about 0.6 CPU
min a loop corner, 1.8 in CI. The loop bench itself was not rerun: its inputs are equal.

#### The logic fault's build (73b4422; adopted)

band_search_last_pair patches rtl/band_search.sv, which only Vtb_piafrac (the logic bench's
simulator, benches/logic.py) compiles. `make logic-sim` builds that binary alone; the fault's
build is now `make logic-sim`. Scratch copies with every model, RTL and testbench source touched
(as after a fresh patch): `make model-sim` 109 s wall, 189 s user + 14 s system; `make logic-sim`
51 s wall, 80 s + 5 s: about 2 CPU min saved in CI. `python3 benches/logic.py` on the patched copy:
4 failures (band_boundary, direct_word, offrange_high, fault_recovery), errors = 4,
offrange_fault = 0, so logic_bench fails; on the clean copy: errors = 0, offrange_fault = 1,
reset_unknowns = 0. `signoff run --only faults` was not run. A unit test dry-runs the fault's
make target as if the patched file were new and checks that it rebuilds Vtb_piafrac and no other.

#### Noise bench's push runs at 20 ns of settling (commit b201bcc; adopted)

`signoff sim signoff/piafrac.toml noise --corner tt,ss,ff -j 3`, old = dcc97a3 (PUSH_SETTLE 30 ns),
new = the same with 20 ns. The old run at tt and the new run at ff did not get a core token to run
their kick runs in the last 25 minutes and were stopped. The old tt column gives the figures of
d95853c, the new ff column a later run on its own, and the cells left empty were not printed by
those runs:

| Figure | tt old / new | ss old / new | ff old / new |
|---|---|---|---|
| jitter_ps (limit 3, stretch 2.5; a tenth of the stretch margin 0.16 to 0.17) | 0.8605 (d95853c) / 0.8569 | 0.8044 / 0.8008 | 0.8719 / 0.869 |
| jitter_vco_ps, jitter_pump_ps | / 0.5978, 0.5455 | 0.4272, 0.5951 / 0.4203, 0.5951 | 0.6447, 0.5152 / 0.6407, 0.5152 |
| vco_l_1mhz_dbc_hz (plan -117, missed) | -113.43 (d95853c) / -113.49 | -115.30 / -115.40 | -113.06 / -113.1 |
| vco_white, vco_baseband at 1 MHz (dBc/Hz) | / -117.83, -115.48 | -118.52, -118.11 / -118.53, -118.30 | -117.72, -114.87 / -117.71, -114.94 |
| l_1mhz_dbc_hz (in the loop) | / -107.40 | -106.46 / -106.49 | -107.85 / -107.87 |
| steps | / 95,693 | 99,413 / 95,663 | 99,500 / 95,749 |
| bench_cpu_min (under load) | / 3.74 | 3.78 / 3.68 | 4.58 / 4.28 |

The ss and ff old figures equal those of d95853c (above), so the model bench's plateau changes
since then did not move the noise bench there. At tt the 20 ns run repeats the earlier trial
(0.8569 ps, -113.49 dBc/Hz, 95,693 steps) exactly; the old tt figure of d95853c is 0.8605 ps,
-113.43 dBc/Hz. Jitter moves by 0.004 ps at tt and ss against a tenth of the margin of 0.16. The
VCO's free-running noise, a plan figure already missed, moves by 0.06 (tt) and 0.10 dB (ss); its
baseband part, which the pushing sets, by 0.09 and 0.19 dB. ff at 20 ns ran afterwards on its own
(`signoff sim signoff/piafrac.toml noise --corner ff`, the working tree of b201bcc, whose summary
prints three decimals): jitter 0.8719 to 0.869 ps, the free-running noise -113.06 to -113.1 dBc/Hz,
its baseband part -114.87 to -114.94. Every figure moved by well under a tenth of its margin, so the
cut was adopted. Saving: about 3,750 steps a corner, 0.15 CPU min, 0.5 in CI.

#### Pump transfer deck with an earlier measured cycle (not adopted)

`pump.measure` at MEASURED_CYCLE 2 in place of 3 (the stop at 20.7 ns in place of 31.1 ns):

| Corner | Steps | Slope near lock | Static offset | Model charge | Reset | Lock error sample, lead |
|---|---|---|---|---|---|---|
| tt, cycle 3 / 2 | 27,692 / 18,456 | 87.128 / 87.121 uA | 0.94366 / 0.94321 ns | +0.431 / +0.472 fC | 292.51 / 292.50 ps | 3.015, 2.488 / 2.998, 2.483 ns |
| ss, cycle 3 / 2 | 27,692 / 18,456 | 81.848 / 82.020 uA | 0.93409 / 0.93291 ns | +1.656 / +1.755 fC | 405.54 / 405.51 ps | 3.422, 2.719 / 3.406, 2.660 ns |

The lock error flags of the 17 lags were the same. The second cycle still carries the start: the
model's charge offset moves by 0.04 fC at tt and 0.10 fC (6%) at ss, and the slope by 0.2% at ss.
Adopting it needs the model bench at tt, ss and ff (hop, cold start, bandwidth, peaking, frac
spur) and the loop's pump answer at both settings; those runs were not made, so it is not adopted.
ff at cycle 2 was queued and stopped before it ran.

### Core tokens under taskset

Every ngspice run holds one of as many machine-wide tokens as there are cores. The count came from
os.cpu_count(), which gives the machine's cores under taskset, so a run held to two cores started
eight ngspice processes that time-sliced on two. The count now follows the cores that the process
may run on (os.sched_getaffinity), which is the machine's count on a machine of two cores. The
flow bench counted the machine's cores for its detailed route (getconf), so under taskset its router
started eight threads. Since commit b613be8 it takes the cores that the run may use as well. The
flow bench alone under `taskset -c 0,1` then gave the same slack as on eight cores (0.6589 ns setup,
0.1067 ns hold), no routing violation, in 14.32 CPU minutes, against 15.31 in CI 71648dd on eight.

### Cuts after the window comparator (commits 565c6f2 to 511b761)

Four changes, each the same work done more cheaply; no run and no check was removed. The runs
below shared the 8-core machine with other benches and builds (load 2 to 8), which on this machine
raises the CPU of the same work by up to a factor of two, so step counts and figures are the
comparison and CPU minutes are given as printed.

**Model build (565c6f2).** The step bench (Vtb_step) and the block cases of the unit tests
(Vmodel_cases) are compiled at -O0. They run for seconds in a whole CI run, while their C++ took
157 s and 364 s of CPU at -O2; at -O0 it took 72 s and 117 s. The step bench's 1,920-cycle run of
the loop bench at tt took 0.88 s against 0.09 s with a byte-identical output, and the 51 tests that
run both binaries 3.8 s against 1.9 s. The model bench's and the logic bench's testbench
(Vtb_piafrac) stays at -O2: at -O0 its compile took 96 s against 290 s, but the logic bench ran in
55 s against 5 s and the model bench runs it for about a minute a corner; at -O1 its compile took
264 s against 242 s at -O2 (both on cores 2 to 5). Keeping its object files for the logic fault's
rebuild saves nothing, since every one of its 31 files was compiled again.
`make build` in fresh clones side by side, commit 58806bb held to cores 0 and 1 and commit c4e9b68
to cores 2 and 3, nothing else on the machine (2026-12-24, 17:29 UTC): 763 s of CPU (737.9 s user,
25.3 s system) in 434 s of wall time before, 494 s (471.0 s user, 23.5 s system) in 283 s after.
The build line of the CPU table had carried 3.86 minutes, timed on e3b7e19 before the window
comparator's model and cases; the old build now takes 12.7.

**Loop bench's first run (7cbb824).** The run with the reference held now ends at 16 ns, past the
first divider edge (7.71 to 8.15 ns in the loop bench's runs on channels 0 and 39, 8.00 and 5.85 ns
at ss_cold and ff_hot, below), instead of 40 ns: 2,030 steps against 5,030 at tt. Its deck is
otherwise the same, and the first divider edge came out at 7.91020444 ns in both. The divider delay
in the loop, printed only, is now read from the probe's later edges (`loop_divider_delay_ps`,
332.0 ps at tt) instead of the first run's two later edges (332.4 ps); the block run gives 331.6 ps.

**Flow (9313888).** The global route now reduces Metal2's capacity by 80% and placement packs each
bin to 0.50 instead of 0.60, which took the detailed router's violations after iterations 0 to 3
from 1,854, 628, 618 and 3 to 920, 110, 81 and 0 ([Logic design failures](failures/logic.md#detailed-route-spent-most-of-the-flows-cpu-on-metal2-conflicts)).
`python3 benches/flow.py` under `taskset -c 6,7`, one run a setting on the loaded machine:

| Setting | bench_cpu_min | Global route CPU | Detailed route CPU | Setup / hold slack | Route violations |
|---|---|---|---|---|---|
| Old (58806bb) | 32.58 | 228 s | 1,454 s | 0.6671 / 0.0971 ns | 0 |
| Metal2 at 0.8 alone | 26.55 | 173 s | 1,228 s, and a second route of 3.1 CPU min after an antenna diode | 0.6718 / 0.1046 ns | 0 |
| Metal2 at 0.8 and density 0.50 (adopted) | 17.96 | 194 s | 665 s | 0.6942 / 0.1030 ns | 0 |
| The adopted setting again, lighter load | 20.18 | | | 0.6942 / 0.1030 ns | 0 |

The routed wire grows from 161 to 175 mm. The two changes were not run apart at density 0.50.

**Band curve of the loop and noise benches (511b761).** Both benches took the channel's band over
the window from the plain plateau deck, 12,895 steps. They now take it as the model bench does,
from a settling run and one restarted count run a plateau (`fit.reference_curve`), about 4,000
steps; the plain plateau deck, which nothing else ran, is gone. Noise bench at tt: 87,123 steps
against 95,693, jitter 0.8575 ps against 0.8569 ps (b201bcc) and the VCO's free-running noise at
1 MHz -113.49 dBc/Hz, unchanged. Loop bench at tt: band 7 reads f0 2397.854 MHz, f1 64.534 MHz/V,
f2 -6.450 MHz/V2 against 2398.041, 63.565 and -5.539, and the model's start moves from 0.70319 to
0.70239 V, where its Kvco is 55.5 MHz/V against 55.8. That run also held the tune cut below, which
moves the transistor runs, so its agreement figures (2.69 and 3.33 %) are not those of the adopted
code; CI 7d10c75 gives those (2.63 / 2.11 / 5.16 % and 3.35 / 4.79 / 6.70 %).

Tried and not kept:

- The tune's precise runs counting after 60 ns instead of 80 ns (band 7 at its tuned vtune read
  1.2 kHz below the 80 ns run, and 29 kHz below after 40 ns, against the tune's 20 kHz). At tt the
  settling run's start moved by 0.02 mV and its fit's low point by 24 kHz, and the settling run's
  drift from -0.752 to -1.027 ps, against a tenth of its margin of 0.125 ps, so it was taken out
  again.
- A probe of 6 cycles instead of 8: the probe's pump answer needs three cycles past the four it
  skips, and the bench stopped there.
- OpenMP's passive wait policy on the flow: 34.54 against 35.00 CPU minutes under the same load,
  the same slack; the router's threads were not spinning.

### vco bench's tuning curves from restarted plateaus (commit 647ef6e)

The vco bench's tuning curves took each of the 16 bands at 5 fine points from a plain start, each
run long enough to settle and count: 105,084 of its 143,814 steps at tt. They are now taken as the
loop and model benches take a band (`fit.tuning_curves`): one settling run a reference band
(0, 5, 10 and 15) through the five points, then one count run a band and point, each at its own
band code, the bands between the references restarted from states interpolated between them.
No band or point was dropped, and every one is still counted at its own code. Runs of the bench
alone (`signoff sim signoff/piafrac.toml vco --corner C`) on the 8-core machine while it ran at
about half its usual speed:

| Corner | Steps, old | Steps, new | bench_cpu_min, old | bench_cpu_min, new |
|---|---|---|---|---|
| tt | 143,814 | 91,645 | 9.805 | 7.05 |
| ss | 143,814 | 92,170 | 10.096 | 7.736 |
| ff | 143,825 | 91,239 | 11.044 | 7.67 |

The curves' part fell from 105,084 to 52,915 steps at tt. Figures, old against new (schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| f_low_ghz | 2.2850 / 2.2868 | 2.2335 / 2.2353 | 2.3275 / 2.3291 |
| f_high_ghz | 2.5882 / 2.5901 | 2.5467 / 2.5491 | 2.6203 / 2.6217 |
| overlap_pct | 45.4250 / 45.0605 | 36.4449 / 36.1193 | 54.3797 / 53.8630 |
| kvco_ratio | 1.3373 / 1.3147 | 1.4243 / 1.2950 | 1.3344 / 1.2855 |
| band_margin_mhz | 4.7287 / 4.3565 | 2.5249 / 2.8991 | 7.0693 / 6.6270 |

kvco_mhz_per_v, the power and the tail figures did not change. The new figures are the better
ones: against plain starts counted for 64 cycles after 80 ns at tt, the restarted runs read within
0.06 MHz, where the old short plain runs read 1.6 to 2.3 MHz low, since their count began before
the tank's amplitude had settled. KLU in the count decks made ngspice stop with "out of memory",
so they keep the default solver.

Looked at and not kept:

- The loop bench's settling run cannot be made shorter. Its mean over the last 32 cycles at 32,
  64 and 128 cycles reads 1612, 1600 and 1624 ps at tt, still on the R1·C1 tail; a start predicted
  from the model would be off by -3.75, +12.7 and +4.7 ps at tt, ss and ff, where the lock form
  needs a start within 40 ps.
- The pump fault cannot move to a cheaper row: ref_spur reads -65 to -70 dBc against a limit of
  -40 and does not see a doubled current, and bandwidth_max is bound to the model's
  bw_max_mhz.
- The model build: the model simulator's build takes 482 s of user CPU of about 515 s, of which
  Vtb_piafrac takes about 298 s and its root__0.cpp (a coroutine of 38,012 lines) 104 s. -O0 on
  that file changed nothing, clang 14 was far slower, Verilator's no_inline_task stops with
  IMPURE, and `--output-split-cfuncs 2000` built in 248 s against 298 s with an identical sweep
  output, on a machine whose speed moved too much to tell; it was not compared side by side and
  is not adopted.
- Smaller cuts judged not worth their risk: an earlier measured cycle in the pump deck, restarts
  for the tune's 80 ns runs and for the vco bench's gain and tail runs, and further flow settings.

## Release run

`signoff run --release` ran once on both configurations, in a fresh clone of commit fca2527 (the
flow bench in, the 40-channel hops not yet), at low priority beside other runs. With `--release`
the pending list excuses nothing.

| Run | Commit | Date and time | Wall time | Verdict |
|---|---|---|---|---|
| Release, both configurations | fca2527 | 2026-12-22, 15:46 to 17:31 | 105 min | SIGNOFF FAIL for piafrac, SIGNOFF FAIL for vco_tune |
| Release, vco_tune after the layout rule fix | working tree of 1cb3073 with the new rule | 2026-12-22 | not recorded | SIGNOFF PASS |

- piafrac. spec passed 19 of 22 items in 5,482 s. The three that failed are phase_step_agreement
  (285.02 % at ff, 60.12 to 285.02 % over the corners, limit 20), freq_step_agreement (104.67 % at
  tt, 26.73 to 104.67 %, limit 20) and jitter (3.1175 ps at ff, 2.1553 to 3.1175 ps, limit 3). It
  noted the stretch rows too, frac_spur met (-88.44 dBc at worst) and jitter_stretch missed
  (3.1175 ps against 2.5). faults passed 2 of 2. Every other row, the three flow rows among them,
  passed.
- vco_tune. DRC, LVS, pex, lock and spec passed, but faults passed 1 of 2, because bit0_as_bit1
  was not caught. Its layout build had raced the other fault's build in the kit's PCell loader
  ([Band bank and varactor layout failures](failures/vco_tune.md)). The layout rule now gives each
  KLayout run its own temporary folder and fails when no GDS is written, and the second release
  run of vco_tune with that rule caught both faults.

The three failed rows of piafrac stand in `signoff/pending`, each with three recorded attempts and
its best figure (phase step 45.4 % and frequency step 12.2 % at tt from a scratch fit that the
bench does not use, jitter 3.12 ps at ff). Under the rules of sign-off they can stand at a release
only with an out_of_reach entry in the locked limits, which the project does not write. The
project's own open items (crossing_corners, model_pump_compliance, full_transistor_lock,
lock_start_offset) are not checks of `signoff` and are listed in `signoff/pending` with their
reasons.

## Runs outside CI

| Run | Commit | Date | Time | Result |
|---|---|---|---|---|
| 192 cycles at tt with every block on transistors | not recorded | 2026-12-21 | 31.1 min of CPU, 279,126 steps | not locked |
| 192 cycles at tt with every block on transistors, from the loop bench's probe start (`benches/dev/full_lock.py`) | 409b02a | 2026-12-23 | 33.3 min of CPU, 287,993 steps (43.2 for the whole script) | locked: spread 1.04 ps, drift +0.07 ps |
| every bench of the specification at the four crossings (`benches/crossings.toml`) | 409b02a to 16fea6e | 2026-12-23 | 9 to 41 min of CPU a bench and crossing | every measured row met; see Crossing corners |

The first 192-cycle run started 78 ps from its settled error and still crept by 4.2 ps between its
last two 32-cycle windows, against 2 ps, with a spread of 2.7 ps. It had started about 6 mV above the
loop's own lock point, which the loop bench now finds first with a short probe. The repeat from that
start locks, and full_transistor_lock has left the pending list ([Loop design failures](failures/loop.md)).
The runs at the crossings, with what they found and what stays open, are in [Crossing corners](crossings.md).

### Loop bench on channels 0 and 39

`make loop-channels` runs `signoff sim signoff/piafrac.toml loop -D channel=N --corner tt,ss,ff -j 3 --out build/channels/loopN` for N = 0 and 39, outside CI. CI's loop bench still runs channel 19 (the configuration's channel variable). The runs below were made on 2026-12-24, 03:44 to 04:21 UTC, in a fresh clone of commit 31259b1 (the loop deck with KLU and xtrtol, the settling run from the block fits), with schematic blocks and the extracted bank. The target's two commands ran side by side from one script, beside the two crossing runs of the next table, eight loop benches on the 8 core tokens. Each bench printed its own CPU minutes. Lock takes the two-run form. Agreement is the twin-response figure. The first divider edge is that of the held-reference first run, with the divider's clock held until 3.5 ns.

| Channel | Corner | Band | Lock (spread, drift) | Phase step % | Frequency step % | Power mW | First divider edge | CPU min |
|---|---|---|---|---|---|---|---|---|
| 0 | tt | 9 | locked (0.683 ps, -0.259 ps) | 5.00 | 6.15 | 5.998 | 8.033 ns | 32.07 |
| 0 | ss | 6 | locked (0.566 ps, 0.006 ps) | 3.54 | 5.72 | 4.942 | 8.150 ns | 31.07 |
| 0 | ff | 11 | locked (1.383 ps, -0.549 ps) | 5.67 | 7.35 | 7.064 | 7.952 ns | 34.52 |
| 39 | tt | 4 | locked (0.746 ps, -0.473 ps) | 1.14 | 3.91 | 6.026 | 7.789 ns | 32.66 |
| 39 | ss | 2 | locked (0.560 ps, -0.416 ps) | 1.28 | 4.14 | 4.962 | 7.905 ns | 32.04 |
| 39 | ff | 6 | locked (1.165 ps, -1.066 ps) | 4.17 | 6.12 | 7.105 | 7.709 ns | 34.95 |

Every divider period of the stepped runs counted its word (count_right 1), and every pump answer lay within 10% of the pump bench (pump_right 1). The settling run started 39.7 to 52.1 ps from its settled error (start_offset_ps, printed; the plan asks about 40 ps); ff on channel 0 started furthest off.

The first runs, on commit d531b42 (2026-12-23, before KLU, xtrtol and the settling run from the block fits), had locked at every corner too: channel 0 spread 0.743 / 0.557 / 1.208 ps and drift -0.346 / 0.131 / -0.759 ps at tt / ss / ff, agreement 5.00 / 3.52 / 5.67 % and 6.15 / 5.72 / 7.34 %; channel 39 spread 0.794 / 0.555 / 1.148 ps, drift -1.061 / 0.060 / -0.881 ps, agreement 0.87 / 1.28 / 4.17 % and 1.17 / 4.14 / 6.12 %. At tt channel 39 then took band 5; the band search on the short runs (commit c0146a0) takes band 4, where the same channel lies at 0.4389 V.

### Loop bench at ss_cold and ff_hot

`signoff sim benches/crossings.toml loop --corner ss_cold,ff_hot -j 2 --out build/crossings/loop` ran on 2026-12-24, 03:44 to 04:19 UTC, in the same clone of commit 31259b1 beside the channel runs above, with schematic blocks and the extracted bank. The table gives every row that the loop bench prints there.

| Row | Limit | ss_cold | ff_hot |
|---|---|---|---|
| lock | locked | locked (spread 0.602 ps, drift -0.838 ps) | locked (spread 1.218 ps, drift -0.974 ps) |
| lock_typical (judged at tt in CI) | locked | locked | locked |
| power | 20 mW max | 4.762 | 6.031 |
| phase_step_agreement | 20% max | 2.82 | 3.09 |
| freq_step_agreement | 20% max | 4.42 | 4.99 |
| printed: band, vtune | | 5, 0.4684 V | 8, 0.4772 V |
| printed: settling run's start from its settled error | 40 ps (plan) | -40.3 ps | -48.5 ps |
| printed: static offset, settling run / model | | 1.6117 / 1.6197 ns | 1.6153 / 1.6282 ns |
| printed: pump answer, phase / frequency step, and the pump bench's slope | within 10% | 80.61 / 80.69 and 80.53 uA | 95.23 / 95.24 and 93.90 uA |
| printed: first divider edge (reference held) | at least 3.2 ns | 8.000 ns | 5.849 ns (2.151 ns before the hold) |
| bench_cpu_min | | 34.12 | 31.81 |

The run on commit d531b42 (2026-12-23) had locked there as well: spread 0.785 / 1.202 ps, drift -0.496 / -0.954 ps, 2.67 / 3.02 % phase and 4.33 / 5.07 % frequency agreement, 32.88 / 33.24 CPU minutes.

Earlier runs, superseded and kept in the loop design failures:
- Commit 1bd9d6d held the divider's clock low. At ss_cold that run locked (spread 0.703 ps, drift -0.418 ps; 2.52% phase, 4.87% frequency; 38.44 CPU minutes). At ff_hot its first divider period counted 21 for a word of 25, so lock read 0 (19.45% and 14.37% came from slewing runs; 33.27 CPU minutes).
- Commit 16fea6e stopped at both crossings on the bench's start checks.
