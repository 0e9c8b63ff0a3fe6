# piafrac

piafrac is a fractional-N LC frequency synthesizer IP for the local oscillator of a 2.4 GHz
Bluetooth Low Energy transceiver on IHP SG13G2 at 1.2 V. A 96 MHz reference drives a type-II
charge-pump loop around a complementary cross-coupled LC VCO. A 4-bit binary-weighted cap_cmim bank
picks one of 16 bands and inversion-mode PMOS varactors tune inside it, so the VCO gain stays small
while the bank absorbs process and temperature. A multi-modulus divider (16 to 31) is driven by a
20-bit MASH 1-1-1, which gives a 91.6 Hz step.

```
 ref 96 MHz -> pfd -up/dn-> chargepump -> loopfilter -vtune-> vco_tune --+-- tankp/tankn -> buffer -> lop/lon
                ^                ^             ^ preset    b0..b3 ->      |   vco_core, coil (off-block)
                | div            | ib          |                          |
              retimer <- tspc23 x3 <- cml2cmos <- cml23 <-----------------+
                            ^ p1..p3               ^ p0
 bias -> 10 uA to chargepump and cml23, 110 uA to vco_core's tail mirror, 1 uA to tunewin
 tunewin on the filter's C1 node -> winlo, winhi (C1 out of the pump window) to the logic
 mash111 (clocked by div) -> p0..p3 through kit buffers
```

The circuits are hand-written ngspice subcircuits on the kit's sg13_lv devices, rppd and cap_cmim,
one leaf block a file in `circuits/`. The upper levels `vco`, `mmd` and `pll` only instantiate
leaves. The modulator is `rtl/mash111.sv`, which acts in the transistor loop through ngspice's
d_cosim with Verilator. The control logic in `rtl/` searches the band, keeps a band for each
channel, and flags lock only once the window comparator shows the loop inside its pump window.

## Results

Each figure below names the bench that made it and its source: the real-number model fitted to
block runs at that corner, the schematic, or the extracted layout of the drawn bank (vco_tune, the
one drawn block). Every bench of the piafrac configuration simulates the bank's extraction with
its parallel fingers merged and every wiring capacitor kept; the other blocks are schematics with
estimated wire loads. Every row except the one-off run on transistors comes from the whole
`signoff run` that `.ci/run` made in a fresh clone of commit 8f4a402 with an empty HOME on
2026-12-24 (CI 8f4a402), with the window comparator and its lock detection, the cuts of the CPU
budget and the vco bench's tuning curves from restarted plateaus; the integrator's
[datasheet](doc/datasheet.md) cites the same run. The vco rows marked CI cf7aeb3 come from the
whole run of commit cf7aeb3 on 2026-12-25, where the vco bench judges the bands over the lock
window (DR41); every other figure of that run equals CI 8f4a402's to the last digit.

| Figure | Value (tt / ss / ff) | Limit | Bench and source |
|---|---|---|---|
| Lowest frequency, band 15, over the lock window | 2.2869 / 2.2353 / 2.3298 GHz | 2.39 GHz max | vco, extracted bank, CI cf7aeb3 |
| Highest frequency, band 0, over the lock window | 2.5898 / 2.5491 / 2.6208 GHz | 2.49 GHz min | vco, extracted bank, CI cf7aeb3 |
| Least band overlap, over the lock window | 44.4 / 36.1 / 51.6 % | 20 % min | vco, extracted bank, CI cf7aeb3 |
| Kvco at vdd/2, band nearest 2440 MHz, and its ratio across the lock window | 63.7 / 67.4 / 63.9 MHz/V, ratio 1.31 / 1.30 / 1.25 | 52 to 73 (plan) | vco, extracted bank, CI cf7aeb3 |
| Lock window: the pump window inside the window comparator's release points | 0.3046 to 0.8955 / 0.3 to 0.84 / 0.3196 to 0.9408 V | printed (DR41) | vco, schematic window comparator, CI cf7aeb3 |
| VCO core power | 2.39 / 2.05 / 2.76 mW | | vco, extracted bank |
| VCO tail pushing (20 uA taken from the tail node) | -43.5 / -36.5 / -44.5 kHz/uA | printed | vco, extracted bank |
| VCO frequency with preset low less with preset high (the tail filter's bypass open against closed) | +31.4 / +9.4 / +63.2 kHz | 0.2 MHz (plan) | vco, from the filter's settled state, extracted bank |
| Reference spur, channel 39 | -67.68 / -69.79 / -64.87 dBc | -40 dBc max | spur, schematic detector, pump and filter with the extracted bank |
| Reference spur, 5 mismatch samples at tt | -67.89 to -66.33 dBc | -40 dBc max | spur, as above |
| Integrated jitter, 10 kHz to 10 MHz, channel 19 | 0.858 / 0.801 / 0.869 ps (VCO 0.60 / 0.42 / 0.64, pump 0.54 / 0.60 / 0.52) | 3 ps max, 2.5 ps stretch | noise, estimate from .noise and the VCO's impulse sensitivity, extracted bank |
| Phase noise at 1 MHz, in the loop | -107.4 / -106.5 / -107.9 dBc/Hz | | noise, estimate, extracted bank |
| VCO free-running noise at 1 MHz (white part, slow part) | -113.5 (-117.8, -115.5) / -115.4 (-118.5, -118.3) / -113.1 (-117.7, -115.0) dBc/Hz | -117 dBc/Hz (plan, missed) | noise, estimate, extracted bank |
| What the tail filter's resistor and the tail device each give alone at 1 MHz | -128.3 and -117.5 / -133.1 and -120.2 / -126.3 and -117.5 dBc/Hz | printed | noise, estimate |
| Worst table hop, 163 hops over all 40 channels, settled within 25 kHz | 10.03 / 11.33 / 8.75 us | 20 us max | model |
| Worst cold start to settled, with the 2 us VCO step | 47.21 / 48.33 / 45.87 us | 60 us max | model |
| Least closed-loop bandwidth | 0.893 / 0.959 / 0.856 MHz | 0.6 MHz min | model (linear loop, every band and channel) |
| Greatest closed-loop bandwidth | 1.016 / 1.067 / 0.952 MHz | 1.5 MHz max | model |
| Greatest peaking | 1.121 / 1.226 / 1.298 dB | 1.5 dB max | model |
| Fractional spur, near-integer channel | -90.64 / -90.70 / -90.03 dBc | -45 dBc max (stretch) | model |
| Window comparator, largest distance of a switching point from its window end | 4.58 / 19.01 / 19.58 mV; 4.54 to 8.88 mV over 5 mismatch samples at tt | 30 mV max | tunewin, schematic |
| Window comparator, hysteresis lo / hi, delay at 50 mV overdrive, kick on C1, power | 8.88 / 8.85 mV, 53 to 96 ns, 3.9 uV, 10.5 uW at tt (8.4 to 9.3 mV, 42 to 110 ns, 3.7 to 5.5 uV, 8.9 to 12.6 uW over the corners) | 5 to 20 mV, under 0.1 mV, under 20 uW (plan) | tunewin, schematic |
| Least time from settling to the lock flag, over every run | 5.19 / 4.23 / 6.61 us | 0 us min | model, 245 runs a corner |
| Table hop with its entry two codes off (window fallback), settled | 49.21 / 46.74 / 44.64 us | 60 us max | model |
| Temperature hops, searched at one end and hopped at the other: inside / edge / outside the window | 24 / 2 / 14, 16 / 4 / 20, 4 / 2 / 34 hops; worst 10.37 / 10.23 / 8.95 us inside, every outside hop fell back and settled within 50.27 / 53.23 / 49.54 us | 20 us inside, 60 us outside | model |
| Longest settling from the loop's close, and the hold-off's margin over it | 10.16 / 11.11 / 8.73 us, 37.8 / 26.0 / 60.4 % over the 14.0 us hold-off | 20 % min (plan) | model |
| Lock, two-run form | locked: spread 0.828 / 0.589 / 1.084 ps, drift -0.752 / -0.436 / -1.312 ps | within 10 ps, under 2 ps | loop, settling run (fitted VCO and divider) and three 40-cycle runs on transistors with the extracted bank |
| Lock, 192 cycles with every block on transistors (one-off, tt only) | locked: spread 1.04 ps, drift +0.07 ps, settled 1.6158 ns (settling run 1.6173 ns), 6.02 mW, 33.3 CPU min for 287,993 steps | within 10 ps, under 2 ps | `python3 benches/dev/full_lock.py` in the environment of `signoff sim signoff/piafrac.toml loop --corner tt`, 2026-12-23, commit 409b02a, schematics with the extracted bank, from the loop bench's probe start ([Loop design failures](doc/failures/loop.md#whole-transistor-loop-from-the-probes-lock-point)) |
| Settling run's start from its settled error | -46.4 / -43.4 / -48.0 ps | 40 ps (plan) | loop, settling run |
| Power of all analog blocks in lock, the window comparator included | 6.047 / 4.981 / 7.138 mW | 20 mW max at tt | loop, transistor run |
| Model against transistors, phase step | 2.63 / 2.11 / 5.16 % | 20 % max | loop, twin responses of the model and the transistors |
| Model against transistors, frequency step | 3.35 / 4.79 / 6.70 % | 20 % max | loop, as above |
| Model's VCO against the loop's at the transistors' lock point | -0.88 / +0.36 / -0.27 MHz | printed | loop |
| Static offset, transistors / model / difference | 1.6301 / 1.6264 ns / -3.8 ps, 1.6041 / 1.6168 ns / +12.7 ps, 1.6301 / 1.6348 ns / +4.7 ps | printed | loop (settling run and the model's own settling) |
| Pump answer in the stepped runs, and its transfer slope near lock | 88.0 / 82.6 / 93.0 uA and 87.1 / 81.9 / 92.5 uA | within 10 % of each other | loop, schematic |
| Logic bench failures (28 cases), fault on an off-range reference, unknowns after reset | 0, raised, 0 | 0, raised, 0 | logic (Verilator around the model at the plan's values; Icarus) |
| Worst setup slack, slow and fast Liberty corners, 5% derate | 0.694 ns | 0 ns min | flow, routed logic with the flow's own extraction |
| Worst hold slack, as above | 0.103 ns | 0 ns min | flow |
| Violations after detailed routing | 0 | 0 max | flow |
| vco_tune DRC errors, LVS, least-bit capacitance step | 0, match, 23.5 to 29.3 fF (23.5 at ff) | 0, match, 20 to 40 fF | signoff run of signoff/vco_tune.toml, Magic's extraction |

Every row of the specification is met at every corner, the four rows of the lock detection
included: the window comparator's thresholds (window_threshold, window_threshold_mismatch), the lock
flag's margin after settling (lock_after_settle) and the stale-table fallback
(stale_table_fallback). The jitter row is met since the VCO's tail
mirrors a 110 uA reference 1:20 through a gate filter with a 6 kHz corner, bypassed while preset
is high ([Noise and jitter](doc/design.md#noise-and-jitter)); the VCO's free-running noise still
misses the plan's -117 dBc/Hz. The agreement rows compare twin responses, each side started from its
own lock state ([Lock on transistors](doc/design.md#lock-on-transistors)). Every item that is not
met yet or not built yet, the plan's figures and the one-off runs included, is listed in
`signoff/pending` with its reason, and CI prints that list.

![Tuning curves at typical](doc/plots/tuning_curves_tt.png)

![Lock transient at typical](doc/plots/lock_tt.png)

![Step responses at typical](doc/plots/steps_tt.png)

![Cold start at typical](doc/plots/coldstart_tt.png)

The vco, loop and model benches write these plots, and the ones here come from the run folders of
CI 8f4a402. The step responses are each stepped run less its unstepped twin, on transistors and on
the model. `make loop`, `make vco` and `make model` copy the same plots from a `signoff sim` run at
tt. The cold start is the model around the control RTL at tt, on the channel with the slowest cold
start.

CI 8f4a402 ended SIGNOFF PASS for piafrac (spec 26 of 26 items in 1,272 s, faults 4 of 4 in
264 s) and SIGNOFF PASS for vco_tune, with exit 0, after 28.3 minutes of wall time on 8 cores and
188.5 CPU minutes. A second fresh clone of the same commit held to two cores (`taskset -c 0,1`)
passed the same way with the same figures in 104.5 minutes, inside the 120 that CI allows a
machine of two cores, but in 205.0 CPU minutes, with the machine slower that hour. Both are over
the budget of 180 CPU minutes that gives a two-core machine its margin, so `ci_cpu_budget` stays in
`signoff/pending` with what is left to cut (the [CPU budget](doc/runs.md#cpu-budget) gives each
bench's cost in both runs). The
[history of runs](doc/runs.md) gives every CI run, the release run and the failed runs, each with
its commit, date, wall time and verdict, and the CPU of each bench.

## Use

The project needs these tools on the PATH: `ngspice` (45, with the kit's OSDI models), `verilator`,
`iverilog`, `yosys` (with its built-in slang reader), `klayout`, `magic`, `netgen`, `openroad` with
the stock OpenROAD flow scripts at `$FLOW_HOME`, `make`, `g++`, Python 3.11 with the packages
in `requirements.txt`, the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command of this machine, which judges every figure against
the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. Today the run
ends `SIGNOFF PASS` for vco_tune and for piafrac: every row of the specification is met. The items in `signoff/pending` are the project's own (the plan's free-running VCO
noise, the crossing runs not yet repeated on the window comparator, the CI budget of 180 CPU
minutes, the drawn VCO core and the quadrature variant), and they stay open.

Three commands do the whole set-up and work on a fresh machine:

```
python3 -m pip install -r requirements.txt && make loop    # the loop at typical, with doc/plots/lock_tt.png and steps_tt.png
python3 -m pip install -r requirements.txt && make model   # the model at typical, with doc/plots/coldstart_tt.png and hop_worst_tt.png
python3 -m pip install -r requirements.txt && make test    # build, unit tests, signoff run, pending list
```

`make test` lints the RTL, builds the d_cosim library and the Verilator models from source,
synthesises the control logic, draws the bank, runs the unit tests with pytest, runs `signoff run` on
every configuration in `signoff/` (the flow bench takes the logic through the stock OpenROAD flow
there) and prints the pending list. `make flow` runs the flow alone. `make loop-channels` runs the
loop bench on channels 0 and 39 at tt, ss and ff, outside CI, whose loop bench runs channel 19.
`make crossings-vco` and its siblings run a bench at the six crossings, and `make spread` the vco bench
with one factor moved from tt at a time (doc/crossings.md), both outside CI. CI runs
`.ci/run`, which installs the packages and calls `make test`.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| band_search_last_pair | the band search takes the last two bands it tried as its final pair | logic_bench |
| chargepump_reference_width | the pump's NMOS reference unit drawn at half width, so every copy doubles | bandwidth_max (model) |
| vco_bypass_well_vdd | the tail filter's bypass PMOS with its n-well on vdd, which leaks into the filtered gate | `make tail-check` (the vco bench's preset-high-to-low frequency check at ss) |
| tunewin_hysteresis_unit | the window comparator's lo hysteresis unit drawn at 620 um instead of 62 um | window_threshold (tunewin) |
| missing_via4 | the via stack under each bank unit stops at Metal4 | lvs of vco_tune |
| bit0_as_bit1 | band bit 0 sized like bit 1 in schematic and drawing alike | lsb_step of vco_tune |

## Design notes

The [design notes](doc/design.md) hold what each bench measures and why the blocks are as they are.
Their sections are [Drawn bank](doc/design.md#drawn-bank),
[Reference spur](doc/design.md#reference-spur), [Noise and jitter](doc/design.md#noise-and-jitter),
[Crossings](doc/design.md#crossings), [Control logic](doc/design.md#control-logic),
[Control logic through the flow](doc/design.md#control-logic-through-the-flow),
[Model](doc/design.md#model), [Lock on transistors](doc/design.md#lock-on-transistors) and
[Development loop](doc/design.md#development-loop). The [crossing runs](doc/crossings.md), the
[design review](doc/design_review.rst) and the [failure notes](doc/failures/), one for each block or bench,
complete them.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, and the upper levels vco, mmd, pllfront and pll |
| benches/ | the vco, tunewin, model, loop, logic, flow, spur and noise command benches, block testbenches, the crossing runner, the coil model and bench support in pllbench/ |
| benches/tb/ | the closed-loop testbench of the control logic around the model, and the reset test |
| benches/dev/ | the development loop that swaps behavioural blocks for transistors one stage at a time |
| rtl/ | the control logic, mash111.sv and its d_cosim wrapper |
| model/ | the real-number models of the analog blocks, the step testbench and the linear loop |
| layout/ | the klayout.db script that draws vco_tune, and its plot |
| flow/ | the stock OpenROAD flow's settings, constraints and hooks for piafrac_ctrl, and the script that runs it |
| signoff/ | the configurations (piafrac of kind models, vco_tune of kind analog), the copy of the specification's limits, the bank's own limits, the locked limits of the drawn VCO core and of the quadrature variant (their configurations are not built yet) and the pending list |
| tests/ | unit tests of the measurement code, the model and the logic bench, inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the integrator's datasheet, the design notes, the history of runs, the design review table, design failure notes, crossing runs and plots |
