# CI budget design failures

## Whole run over 180 CPU minutes after the window comparator

The architecture (CI time) holds the whole of `.ci/run` to 180 CPU minutes, so that a machine of two
cores lands a submission inside CI's 120 minutes. Before the window comparator the two-core run of
CI e3b7e19 took 175.4. The comparator put 34 transistors and two kit buffers into every step of the
loop's transistor runs (7.59 ms a step against 6.55 at tt), its bench and fault, and the model
bench's comparator and fall-off runs, and CI bb52f85 took 200.8 on eight cores.

Cause. The work left is the benches' structure, not a setting: the loop bench's three 40-cycle
transistor runs (about 21 CPU minutes a corner at the usual speed), the model bench, which the pump
fault repeats at three corners because that fault must move a row of the model, and the reference
bands, the pump transfer and the divider delay that the loop, model and noise benches each settle
again at the same corner.

Attempts (History of runs: After the cuts of commits 565c6f2 to 7d10c75; CI 8f4a402 on eight and
on two cores; Third attempt):

1. Commits 565c6f2 to 7d10c75: the step bench and the model's block cases at -O0, the loop bench's
   first run ended at 16 ns, the loop and noise benches' band curve from restarted plateaus, the
   flow at a placement density of 0.50. About 190 CPU minutes at the usual speed, estimated from
   CI 7d10c75, which ran at half speed.
2. Commit 647ef6e: the vco bench's tuning curves from restarted plateaus (52,915 steps against
   105,084 at tt). CI 8f4a402: 188.5 CPU minutes on eight cores; its two-core run landed in
   104.5 minutes but took 205.0 CPU minutes with the machine slower that hour.
3. 2026-12-25: the rest measured apart. The flow on one thread saves under a minute on two cores
   and adds about 4 minutes to CI's wall time on eight; the loop deck's static control buffers as
   ideal sources save 4.7% of a transistor step but change the drive of the bank's switch gates.
   Neither was adopted.

Still missing. `ci_cpu_budget` stays in signoff/pending with the figures of CI 8f4a402. The next
step is structural: one settling of each reference band, of the pump transfer and of the divider
delay at a corner, shared by the benches that need them.
