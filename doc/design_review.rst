Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only
the requirements and the plan. They worked concrete cases by hand and with short linear-loop and MASH
scripts. No circuit was simulated in that review. A second reading of the plan against the
specification added DR9 to DR12, and a review of the revised logic and model plan added DR13 to
DR17. A review of the built specification, which read the netlists, the benches' logs and plots,
the pending list and the failure notes, reran CI in a fresh clone and ran checks of its own, added
DR18 to DR20, and a reading of the plan revised after it added DR21 to DR24. A review of the plan
beyond the specification (lock detection, CI time, the drawn core and the quadrature variant)
added DR25 to DR32. A reviewer who had no part in the design then read the built window
comparator and lock-detection logic against the architecture, with short runs of its own on the kit
and on the RTL, and found DR33 to DR37. A review of the VCO's range at the pairings that the
corners leave out added DR38 to DR42. Each finding below was
checked against the plan's own numbers, and the fix is in the architecture. No limit was eased.

The last column names the test or run that covers the finding. Where that test does not exist yet,
the row says so and the item is on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Started 100 ps off, a healthy loop undershoots and recovers along R1 C1. The last 32 cycles
       still swing by 11 to 16 ps, and pump mismatch adds a static offset of 8 to 27 ps, so an
       absolute 10 ps window reads a locked loop as unlocked.
     - high
     - Start 40 ps off and run 192 cycles. Locked means the last 32 cycles stay within 10 ps of their
       own mean and that mean moves less than 2 ps from the 32 cycles before. The mean is printed,
       not judged.
     - Loop bench lock decision (row lock_typical). Tests of the measurement in tests/test_phase.py
       on synthetic traces: settled with a 1 ns offset, drifting 3 ps, swapped edges, missing edges.
   * - DR2
     - A Kvco spread of 1.78, Kvco/N across channels, bcs passives and a Vth-referenced bias together
       push the loop gain out of the bandwidth and peaking window (1.50 dB at ff, channel 0).
     - high
     - R1 20 k, C1 100 pF, C2 5 pF, Icp 88 uA (window 0.64 to 1.59 of nominal gain). Kvco held to
       52 to 73 MHz/V over the pump window. The bias sums a falling and a rising current so that
       Icp R1 spreads by less than 1.3. No count trim.
     - The model bench's bandwidth_min, bandwidth_max and peaking rows, over every band that the
       search can pick for each channel at every corner. The schematic bank read 75 to 79 MHz/V at
       vdd/2 and the pump went to 76 uA. The drawn bank reads about 17% less, and the pump is back
       at 88 uA (doc/failures/chargepump.md). benches/bias.sp gives an Icp R1 spread of 1.15 over
       the corners and crossings.
   * - DR3
     - At 0.64 of nominal gain the error first stays within 10 ps after cycle 222, and a 2.7 us run
       would take 18 to 37 minutes a corner.
     - high
     - The DR1 criterion with a 40 ps start settles within 192 cycles. The first typical run times
       one step, and a run over 30 minutes moves lock to the two-run form.
     - The loop bench prints the CPU time of each run and the estimate for a 192-cycle transistor
       run (full_run_estimate_min) at every corner. At tt the estimate was 44, 30 and 27 minutes in
       three CI runs, so lock uses the two-run form (the design notes, Lock on transistors).
   * - DR4
     - On channel 19 the MASH swings the detector error from -828 to +845 ps, so the pump crosses
       zero and a 10% mismatch folds shaped noise to 1.7 to 3.2 ps of jitter.
     - medium
     - A constant 8 uA bleed keeps the pump on one side over the whole swing.
     - The loop bench shows the static offset (about 1 ns), and the spur bench the balance over five
       mismatch samples (ref_spur_mismatch). The noise bench does not model the folding of the
       modulator's noise by pump mismatch, so that part of the jitter is not estimated.
   * - DR5
     - An edge-count lock detector moves only when the phase error passes a whole reference period,
       so lock would be raised 1.33 us after closing while settling to 25 kHz takes 7.9 us.
     - medium
     - The pfd gives lockerr. Lock after 128 clean cycles, loss of lock after 4 flagged cycles in 16
       or a cycle slip. Timing figures come from the model's frequency error, never from the flag.
     - lockerr is built in the pfd and tested in benches/pfdcp.sp. rtl/lock_detect.sv holds the
       counts, and the model bench fails a run whose lock flag rises before the frequency has
       settled.
   * - DR6
     - C1 sits behind R1, so a 0.2 us preset moves it only 11% of the way, and a 20 mV step on vtune
       alone decays in 4 ns.
     - medium
     - The preset switches also tie the C1 node to a gated divider of 400 ohm or less. The
       frequency-step run puts the same 20 mV on every filter capacitor.
     - benches/loopfilter.sp measures the preset settling (within 1 mV in 82 to 148 ns over the
       corners). The loop bench's frequency-step run puts 20 mV on every filter capacitor.
   * - DR7
     - During band search the pump keeps driving the preset source and pulls the VCO onto target
       from a band away, so the nearest-band choice is arbitrary.
     - medium
     - The pfd holds both flip-flops in reset while preset is high, and the preset source is 400 ohm
       or less.
     - The reset is built into the pfd and the preset divider measures 110 to 146 ohm
       (benches/loopfilter.sp, every corner). The model holds the detector in reset while preset
       is high, and the model bench's cold starts on all 40 channels search with it.
   * - DR8
     - At ss the step grows to 24.9 MHz and the window leaves 16.9 MHz each side, so a 512-cycle
       count can leave a channel outside the window.
     - medium
     - The final choice uses 1024-cycle counts (2.4 MHz a count), and each band's half-range must
       exceed half a step plus one count at every corner.
     - The vco bench prints band_margin_mhz at every corner. The model bench checks the band that
       each of the 40 cold starts chooses against the bound with the fitted curves at every corner
       (row cold_start).
   * - DR9
     - The agreement rows compare responses that still hold the static offset of about 0.95 ns.
       A 20% share of that is 190 ps, while the phase step is 40 ps and the frequency step moves
       the error by at most 118 ps, so a model that never responds passes.
     - high
     - Each response is taken from its own equilibrium and the largest per-cycle difference is
       divided by the largest transistor deviation (DR15).
     - benches/pllbench/agreement.py, run by the loop bench (rows phase_step_agreement and
       freq_step_agreement). tests/test_agreement.py: a model that does not respond scores 100%
       and fails.
   * - DR10
     - After a hop the divider can lead by up to about 7 ns, and a lead ends before lockerr samples
       at 3 ns, so lock is raised 1.33 us after the hop while the frequency is still about 0.6 MHz
       off. The old lock flag can also survive the preset.
     - high
     - lockerr flags leads of the divider as well as lags. lock_detect is cleared while preset is
       high and holds lock off for 960 reference cycles (10 us) before it counts 128 clean cycles.
     - The pfd flags a divider lead longer than 2.25 to 2.71 ns over the corners (benches/pfdcp.sp).
       The logic bench cases lock_holdoff and lock_frequency, and the model bench, which fails when
       the lock flag rises before the settling point of DR13 in any cold start or hop.
   * - DR11
     - The search can drop band 8, 3 MHz from the target, and finish on bands 6 and 7, so the fine
       count picks band 7 with the channel outside its pump window.
     - medium
     - The final pair is the SAR result and its neighbour across the target, compared by
       1024-cycle counts.
     - The logic bench case band_boundary, the planted fault band_search_last_pair (caught by
       logic_bench), and the model bench's cold start on all 40 channels at every corner.
   * - DR12
     - A table filled at -40 C and used at 105 C can hold a band whose channel has left the pump
       window, because drift eats the margin of the half-range rule.
     - high
     - A table hop that shows no lock by its own fallback timeout searches that channel again and
       refills the entry (DR14).
     - The logic bench case temperature and the model bench's temperature case (DR17). At tt with
       band 8 and vtune fixed at 0.692 V the VCO moves from 2448.4 MHz at -40 C to 2426.5 MHz at
       105 C (scratch run of the vco bench's frequency measure, schematic). The drift has not
       been measured again on the drawn bank; the datasheet derives its recalibration step from it.
   * - DR13
     - After a hop the 1 us average of a ringing error passes through zero, so the first entry
       into 25 kHz reads up to 7 times fast.
     - high
     - Settled is the end of the last 1 us window whose mean error exceeds 25 kHz, in a run that
       goes on at least 40 us past it.
     - benches/pllbench/settling.py, used by the model bench for cold_start and for hop_settle
       over 163 table hops that reach every channel from the farthest, from its neighbour and in
       Bluetooth LE order. At ss the slowest of them settle about 0.5 us before the lock flag rises.
       tests/test_settling.py: a ringing error whose average crosses zero early reads the late
       settling, and a run that ends 39 us after settling fails.
   * - DR14
     - Lock cannot rise before the hold-off plus 128 cycles, so a fallback on no lock within the
       hold-off re-searches every healthy hop.
     - high
     - The fallback timeout is 1472 reference cycles (15.3 us), beyond the earliest healthy lock
       at 1088 cycles (11.3 us).
     - The logic bench case table_hop asserts that a table hop at a fixed temperature starts no
       search, and the case temperature forces the fallback.
   * - DR15
     - Subtracting the transistor equilibrium from both responses leaves the model's own
       equilibrium shift in the figure, so a model with correct dynamics can fail.
     - high
     - Each response is taken from its own equilibrium, the model's from its own settling run
       started the same way (1920 cycles, ten R1 C1 time constants). The equilibria's difference is
       printed, and the pump bench gives the model its charge a cycle at the lock pulse widths.
     - The loop bench (equilibrium_shift_ps) and tests/test_agreement.py: a model offset by a
       constant passes, one with twice the loop gain fails.
   * - DR16
     - Near the midpoint of two bands a count error under one count picks the farther band in
       about 3% of searches, so a check that demands the nearest band fails a correct design.
     - medium
     - The check is the DR8 bound. The nearest band is demanded only where the two distances differ
       by more than two counts.
     - The logic bench cases band_boundary and band_midpoint, and the model bench's 40 cold starts
       at every corner.
   * - DR17
     - Each corner fits the VCO at one temperature, so the cold-search hot-hop case would borrow
       another corner's fit.
     - medium
     - The model bench also fits all 16 bands at the other end of the temperature range with the
       same process, supply and passives.
     - The model bench's temperature case at every corner. In every run so far each stored band
       locked again without a search, because the pump model keeps its current up to the rails, so
       the fallback outcome is exercised only by the logic bench, which forces it by holding lockerr
       (pending item model_pump_compliance).
   * - DR18
     - The model started at the transistors' filter voltage, where its fitted band sits 0.5 to 1.3
       MHz off the channel. The trapezoidal rule runs the loop's LC oscillator about 0.4 MHz faster
       than the 8 ps block runs, and the fitted quadratic reads another 0.86 MHz low at tt. The
       model then runs a frequency step of its own about as large as the 20 mV one, and the phase
       step scores 60 to 289%. The transistor runs also carry start effects that the model lacks,
       the tank's first divider periods running slow and about 30 fC returned to the filter.
     - not graded
     - Each side starts from its own lock state with the same perturbation, the model at the filter
       voltage where its band curve gives the channel. With the twin subtraction of DR22 this
       start matters little, but it keeps the model inside its own operating range.
     - The loop bench's rows phase_step_agreement and freq_step_agreement at every corner, with the
       model's VCO offset printed (model_vco_offset_mhz). tests/test_loopbench.py: a model whose
       band curve is 1 MHz off starts where its own curve gives the channel.
   * - DR19
     - vco_core mirrors the bias cell's 10 uA 1:220 into its tail through a gate filter at 0.8 MHz.
       The flicker noise of the mirror's diode and of the bias cell passes below that corner, and
       the tank moves 18 to 40 kHz per uA of tail current through its common mode, so the VCO sits
       near -98 dBc/Hz at 1 MHz against a budget of -117, and the jitter reaches 3.11 / 2.16 /
       3.12 ps at tt / ss / ff.
     - not graded
     - A mirror reference of at least 100 uA (1:20 or less), mirror and tail at twice the minimum
       length or more, and a tail gate filter with its corner at or below 20 kHz whose resistor is
       bypassed while preset is high.
     - Built in vco_core: a 110 uA reference from the bias cell mirrored 1:20, mirror and tail at
       0.3 um, and a gate filter of 470 kohm and 56 pF (a 6 kHz corner) bypassed while preset is
       high or en is low. CI 07919eb, noise bench (estimate): jitter 0.83 / 0.81 / 0.89 ps at tt / ss
       / ff, met at every corner. The VCO's free-running noise at 1 MHz reads -113.8 / -115.0 /
       -112.8 dBc/Hz, still short of the plan's -117 (pending row vco_free_running_noise: the tail
       device's own flicker noise and the white part). The vco bench's range rows hold on the new
       core with the extracted bank, and the model bench's cold start (45.67 / 47.07 / 44.31 us)
       takes the VCO's start from a run that begins with en low and preset high.
   * - DR20
     - CI took 50 to 63 minutes of wall time against 30. The extracted bank makes every VCO run about
       three times slower, the loop bench spends 47 to 72 CPU minutes a corner and the model bench's
       fit 27, and the pump fault reruns that fit at three corners.
     - not graded
     - A CPU budget a corner for each bench from measured step counts, faults included, with the
       bench's own profile printed. Runs are made cheaper with the same physics and never by
       weaker checks.
     - Each bench's printed CPU minutes and steps, and the CI wall time in
       `the history of runs <runs.md>`__.
   * - DR21
     - A 20 kHz tail gate filter needs about 1.6 Mohm on 5 pF. A few nA of leakage on the gate node
       at ff, 105 C and 1.14 V sags it by about 5 mV once preset falls, which moves the VCO 1.7 to
       3.8 MHz against a band-search margin of 2.05 MHz at ss. Search and fallback both run with the
       bypass closed and keep choosing the same band, so a hot hop can cycle through fallbacks
       without a fault.
     - not graded
     - No leaking device on the filtered side of the gate. The off pull-down and every switch
       junction sit on the diode side, the bypass stays closed while en is low, and leakage times
       the resistor stays under 0.1 mV.
     - Built: the off pull-down sits on the diode side, and the bypass is a PMOS whose n-well is
       tied to the diode side. CI 07919eb, vco bench: the frequency with preset low less that with
       preset high is +31.8 / +9.3 / +68.4 kHz at tt / ss / ff, with the gate 32 / 16 / 52 uV
       below the diode, within 0.2 MHz. The tail check (make tail-check, ss, 105 C, 1.14 V) and
       its planted fault vco_bypass_well_vdd (the n-well on vdd: -0.497 MHz) guard it. At the
       four crossings the difference is +0.017 / +0.022 / -0.011 / +0.059 MHz (ss -40 C, ff
       105 C 1.14 V, ss bcs, ff wcs; vco bench, commit 16fea6e, doc/crossings.md).
   * - DR22
     - A pre-roll of a few cycles before each step leaves the 30 fC of the tank's start in the
       compared cycles, because it leaves only through R1 C1, and the settling run's VCO sits 0.04
       to 0.08 MHz off the loop's. A perfect model would score 25 to 40%.
     - not graded
     - Each response is the stepped run less an unstepped twin from the identical start, on both
       sides, with no pre-roll. One twin serves both steps, and the three transistor runs go side
       by side.
     - The loop bench's rows phase_step_agreement and freq_step_agreement at every corner.
       tests/test_agreement.py: a start transient common to a stepped run and its twin leaves the
       response unchanged, twice the loop gain or none fails, and a twin of another length or from
       another start fails.
   * - DR23
     - Above its corner the tail filter's resistor adds current noise of gm^2 4kTR (fc/f)^2. With
       1.6 Mohm and 5 pF at ss that is about -111 dBc/Hz at 1 MHz, 1.6 to 2 ps of jitter, and below
       about 2 pF it alone breaks 3 ps.
     - not graded
     - R C^2 of at least 4e-16 s F at a tail gm of 20 mS, scaling with gm^2 (for example 47 pF and
       170 kohm), or a lower gm by degeneration.
     - Built: 470 kohm and 56 pF give R C^2 of 14.8 / 20 / 10.7e-16 s F with the corner's passives
       at tt / ss / ff, against 4.2 / 1.7 / 7.5e-16 at the tail's gm of 21 / 13 / 27 mS. CI 07919eb,
       noise bench: the filter resistor alone gives -128.7 / -132.4 / -126.0 dBc/Hz at 1 MHz.
   * - DR24
     - The revised loop bench's three transistor runs cost 33 to 40 CPU minutes a corner at 15.9 ms
       a step against a first budget of 25, the noise bench 12.4 to 17.6 against 8 and the model
       fit 27 against 10, and the serial chain of one corner alone takes 20 to 30 minutes of wall
       time.
     - not graded
     - Budgets from measured step counts with the faults counted, the three transistor runs side by
       side, a step time near 7 ms on a lighter extracted netlist before the loop's budget is
       adopted, and the model fit at 10 CPU minutes or less. CI aims at 30 minutes and stays under
       40.
     - Each bench's printed CPU minutes and steps, and the CI wall time in
       `the history of runs <runs.md>`__.
   * - DR25
     - In the model bench's temperature case at ss with -40 C and at ff with wcs passives, a stored
       band that barely reaches its channel leaves the loop near a rail, where it slips a few ps a
       cycle with lockerr clean, and the lock flag rose before the frequency settled.
     - high
     - A window comparator (tunewin) on the filter's C1 node. Lock needs the window in for the 128
       clean cycles, a table hop whose window stays out falls back to a search, a searched band out
       of the window steps once and then faults (cause 5), drift in lock is a status bit. The model's
       pump and VCO carry their measured fall-off past the window, fitted at each corner.
     - The tunewin bench's rows window_threshold and window_threshold_mismatch at every corner. The
       model bench's lock_margin_us (row lock_after_settle) over every run, its stale-table hop
       (fallback_settle_us, row stale_table_fallback) and its temperature sweep over all 40
       channels, in CI. The logic bench's cases window_fallback, window_step_fault,
       window_end_fault, window_step_lock and window_holds_lock. Not yet rerun at the crossings
       (crossing_corners in signoff/pending).
   * - DR26
     - The worst table hop settles in 11.28 us at ss and 11.30 us at ff with wcs passives, while the
       flag may rise at the 10 us hold-off plus 128 cycles.
     - high
     - The hold-off is the register HOLDOFF, reset 1,344 cycles (14.0 us), 1.2 times the 11.30 us
       above rounded up. The model bench prints the longest settling from the loop's close and the
       margin of the reset value over it, and fails below 20%.
     - The model bench's lock_margin_us and hold-off margin at tt, ss and ff in CI; the logic bench's
       holdoff_write, holdoff_range, holdoff_at_close and lock_holdoff. The crossings have not been
       rerun with the register (crossing_corners).
   * - DR27
     - At ss and -40 C the tail gate settles 1.32 us after en, past the sequencer's 1 us VCO step.
     - medium
     - The VCO step lasts 2 us (192 cycles).
     - The logic bench's cold_start case times the step at 2.00 us, and the model bench's cold start
       runs with it. The vco bench's gate settling at ss -40 C is from before the change and has not
       been rerun (crossing_corners).
   * - DR28
     - In the quadrature variant only I carries the first divider cell's input, so I lags Q by
       about 6 degrees.
     - medium
     - Q carries a copy of cml23's input load.
     - Not built yet: quadrature_variant in signoff/pending.
   * - DR29
     - CI took 267 CPU minutes and 139 minutes of wall time in a fresh clone held to two cores,
       against CI's limit of 120 minutes on a machine that may have only two cores.
     - high
     - The whole of CI fits 180 CPU minutes, build and tests included, with a table of every bench
       and fault kept and summed against 180. Cheaper runs of the same physics, never weaker checks.
     - The CPU budget in `the history of runs <runs.md>`__: each bench's printed CPU in CI e3b7e19
       held to two cores (89.8 minutes, 175.4 CPU minutes, 173.9 summed) beside CI 71648dd on
       eight cores, summed against 180, each cut with its paired runs. With the window comparator
       the budget is open again (`ci_cpu_budget` in signoff/pending): CI 8f4a402 took 188.5 CPU
       minutes on eight cores, and the same commit held to two cores passed in 104.5 minutes but
       took 205.0 CPU minutes on a slower hour.
   * - DR30
     - The temperature case sorted hops by the search margin, not by the pump window, so it asked
       for a fallback where the loop correctly locks.
     - medium
     - Each hop is sorted by its stored band's fitted curve at the hop temperature against the window
       as the comparator sees it: inside (lock point past both release points by more than 2 mV, no
       search and settled within 20 us), outside (beyond a trip point, a fallback that refills and
       settles within 60 us) and edge (between, either outcome within 60 us). The 2 mV guard is an
       estimate from the R1 C1 tail, not a measurement (DR34).
     - The model bench's temperature sweep over all 40 channels at tt, ss and ff, which prints the
       count and worst settling of each group and fails on a hop whose outcome contradicts its group.
   * - DR31
     - A fallback watched in hold would preset and search a locked LO that drifts past a window end.
     - high
     - The window triggers a fallback only between the loop's closing and its first lock. In lock,
       256 cycles out in a row set the drift bit and its interrupt, and lock stays.
     - The logic bench's drift case (lock and the LO held, no preset or search, the drift bit and its
       interrupt 256 cycles after the window went out) and window_holds_lock.
   * - DR32
     - The drawn core's configuration had no locked limits.
     - medium
     - vco_core.limits.toml is locked with the tank swing and the core current.
     - The locked file is copied into signoff/. The drawn core is not built yet: vco_core_drawn in
       signoff/pending.
   * - DR33
     - A hold-off written during acquisition ended the attempt at once. The sequencer compared the
       live register with a timer that counts from the close, so 600 written 1,400 cycles after the
       close of a searched band gave FAULT with cause 4 and the LO was lost, a table hop fell back
       (lock at 56.78 us instead of 15.56 us), and 4095 written then had no effect.
     - high
     - The sequencer copies HOLDOFF at each close, and the copy serves both lock_detect's hold-off and
       the no-lock timeout, so a write acts from the next close.
     - The logic bench's holdoff_at_close (800 and 4095 written about 1,404 cycles after the close on
       searched and table hops), which fails on the RTL before the fix.
   * - DR34
     - The comparator's thresholds sit within 30 mV of the window ends but not outside them: at ff
       (1.26 V) the ladder puts lo at 0.3105 and 0.3195 V and hi at 0.9406 and 0.9494 V, inside the
       pump window. In runs of the plan's model with the measured switching points, a lock point
       3.4 mV above lo's release point at tt undershot below it after the close and crept back on
       the R1 C1 tail, the window stayed out for 199 cycles and the hop fell back (lock at 53.49 us
       instead of 15.56 us). Lock points 5.4 and 6.4 mV above gave 184 and 155 cycles. At ss a lock
       point at 0.850 V, outside the window, lies below hi's trip point and locked without a search.
     - medium
     - Not fixed in the circuit: the architecture's taps at vdd/4 and 3 vdd/4 cannot keep both
       switching points outside the window at 1.26 V and within 30 mV of it at 1.14 V. The
       temperature sort judges each hop against the comparator's own switching points at the corner
       (DR30), so such hops are sorted by what the logic sees. Open: the sort's 2 mV guard is below
       the 3.4 mV at which a fallback was seen, and no healthy run has measured an excursion near a
       release point. A hop whose lock point falls there is a bench failure, not a silent pass.
     - The model bench's temperature sweep at every corner (no contradiction at tt, ss or ff in the
       runs of 5281a0c) and its window_excursion_us, zero in every healthy run there. The crossings
       are to be rerun (crossing_corners).
   * - DR35
     - Two of ten mismatch samples of the tunewin bench at ss -40 C stopped on a time step too small
       where an output switched (nodes hi and the enable inverter). A check that stops fails.
     - low
     - Schmitt inverters after both second stages, so an output no longer glitches while its slow
       stage crosses the threshold. A run that still stops on a time step too small is run again at
       0.8 of its maximum step, at most twice, and the bench prints how many runs were repeated.
     - The tunewin bench at every corner and its five samples at tt in CI, and the crossing runs
       (doc/failures/tunewin.md).
   * - DR36
     - winlo and winhi were unconstrained in the logic's timing constraints, and a cause-5 fault left
       its channel's table entry valid, so the next hop repeated the step and the fault.
     - low
     - winlo and winhi get the asynchronous input's max delay with the hold check false, as rst_n. A
       cause-5 fault clears its channel's valid bit.
     - The flow's check_setup clean on the routed logic and the flow rows met; the logic bench's
       window_step_fault and window_end_fault, which expect the entry cleared.
   * - DR37
     - About 0.2 to 0.3 us after en rises, lo pulses high for about 30 ns at every corner, and hi too
       at ss -40 C, before the ladder and the second stages settle.
     - low
     - None in the circuit: the logic ignores the window until WAIT_LOCK, at least 3 us after en.
       The datasheet states it. The model's comparator, gated by the bias being ready, does not show
       the pulse.
     - The logic's sequence (the window acts only in WAIT_LOCK), in every logic bench case.
   * - DR38
     - The CI corners and the four crossings pair the tank's frequency shifts so that they partly
       cancel. At the two pairings left out the range rows miss: on 2026-12-25 the vco bench gave
       band 0 at 2.4537 GHz at ff_wcs_hot against 2.49, and band 15 at 2.4129 GHz at ss_bcs_cold
       against 2.39 (with coil Q 12 and 10: the plan's pairing, Q 10 and 12, gave 2.4659 and
       2.4038 GHz, since a lower Q raises the frequency here).
     - high
     - The two crossings are added with res, cap and coil_q set apart (benches/crossings.toml), the
       spread is measured one factor at a time (make spread; the cap corner 150 MHz of band 0's
       278, the MOS corner 56, temperature 26, res 20, coil Q 15, supply 12). Not built yet: the
       cut of the spread and the bank widened to a frequency ratio of 1.164 at one condition
       (capacitance ratio 1.354 against 1.280), with the varactor and Icp where overlap and the
       search margin need them.
     - The vco bench at the six crossings (doc/crossings.md, Frequency extremes and the bank's
       spread); range_low and range_high miss there and stand in signoff/pending under
       crossing_corners.
   * - DR39
     - The loop bench's step model carries no fall-off past the pump window, so a brief excursion
       of vtune past a window end in its first cycles stops the bench.
     - medium
     - Not built yet: the step model gets the model bench's fall-off, fitted at the corner.
     - None yet; to be the loop bench on channels 0, 19 and 39 at every corner and crossing, and a
       unit test that drives the step model past each window end.
   * - DR40
     - The model bench's temperature case stops on a hop that can never settle (a channel searched
       cold with no band hot), and every model row at that condition goes unmeasured.
     - medium
     - Not built yet: such a hop becomes a counted outcome that the logic ends in the fault status
       with the range cause, printed as a figure whose miss fails the bench after every other
       figure.
     - None yet; to be the model bench at every corner and crossing, and a test with a band table
       that cannot reach one channel.
   * - DR41
     - At 1.26 V the window comparator's switching points lie inside the pump window over which the
       range, overlap and search margin are judged, so a band counted as reaching a channel may
       not lock there.
     - medium
     - The vco bench measures the comparator's release points at its corner (the tunewin bench's
       ramp run) and takes every tuning curve from the lock window, lo's rising point or 0.3 V to
       hi's falling point or vdd - 0.3 V, so range, overlap, the search margin and the Kvco ratio
       are judged there (0.3046 to 0.8955 V at tt, 0.3 to 0.84 V at ss, 0.3196 to 0.9408 V at
       ff). Not built yet: the model bench's table hop at 1.26 V with its lock point at 0.305 V.
     - The vco bench at tt, ss and ff in CI (lock_window_low_v and lock_window_high_v printed) and
       its unit tests of the window; the model bench's hop is still to come.
   * - DR42
     - The widened bank runs below the divider's checked range of 2.2 to 2.8 GHz, and band search
       counts the divider at every band.
     - medium
     - The mmd deck drives its modulus sequence at 2.05 and 2.9 GHz and counts the ratios 16 and 31
       at 2.9 GHz: the lowest band 15 frequency of any corner or crossing (2.1651 GHz at
       ff_wcs_hot) and the highest band 0 frequency (2.7296 GHz at ss_bcs_cold) with 5% to spare.
     - The mmd deck at tt, ss, ff and the six crossings (2026-12-25: every word and both ratios
       counted everywhere; doc/crossings.md). To be checked again against the widened bank.
   * - NL1
     - A zero-volt source in the pll cell parted the pump from the loop filter.
     - low
     - The pll cell joins them on one net, and the loop deck adds its own meter.
     - tests/test_circuits.py, on every subcircuit under circuits/.
