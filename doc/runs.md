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
