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
 bias -> 10 uA to chargepump, vco_core, cml23
 mash111 (clocked by div) -> p0..p3 through kit buffers
```

The circuits are hand-written ngspice subcircuits on the kit's sg13_lv devices, rppd and cap_cmim,
one leaf block a file in `circuits/`. The upper levels `vco`, `mmd` and `pll` only instantiate
leaves. The modulator is `rtl/mash111.sv`, which acts in the transistor loop through ngspice's
d_cosim with Verilator.

## Results

Each figure below names the bench that made it and its source: the real-number model fitted to
block runs at that corner, the schematic, or the extracted layout of the drawn bank (vco_tune, the
one drawn block). Every bench of the piafrac configuration simulates the bank's extraction with
its parallel fingers merged and every wiring capacitor kept; the other blocks are schematics with
estimated wire loads. Unless a row says otherwise, the figures come from the whole `signoff run`
that `.ci/run` made in a fresh clone of commit 7d5f075 on 2026-12-23 (CI 7d5f075). The integrator's
[datasheet](doc/datasheet.md) still quotes the earlier CI 93145b4, on Magic's own extraction.

| Figure | Value (tt / ss / ff) | Limit | Bench and source |
|---|---|---|---|
| Lowest frequency, band 15 | 2.2948 / 2.2438 / 2.3372 GHz | 2.39 GHz max | vco, extracted bank |
| Highest frequency, band 0 | 2.6032 / 2.5622 / 2.6352 GHz | 2.49 GHz min | vco, extracted bank |
| Least band overlap | 45.3 / 36.4 / 54.2 % | 20 % min | vco, extracted bank |
| Kvco at vdd/2, band nearest 2440 MHz | 64.7 / 66.9 / 64.1 MHz/V | 52 to 73 (plan) | vco, extracted bank |
| VCO core power | 2.38 / 2.04 / 2.78 mW | | vco, extracted bank |
| Reference spur, channel 39 | -67.05 / -69.25 / -64.52 dBc | -40 dBc max | spur, schematic detector, pump and filter with the extracted bank |
| Reference spur, 5 mismatch samples at tt | -67.31 to -66.84 dBc | -40 dBc max | spur, as above |
| Integrated jitter, 10 kHz to 10 MHz, channel 19 | 2.72 / 2.20 / 3.11 ps (VCO 2.61 / 2.04 / 3.02, pump 0.72 / 0.78 / 0.67) | 3 ps max (missed at ff) | noise, estimate from .noise and the VCO's impulse sensitivity, extracted bank |
| Phase noise at 1 MHz | -98.4 / -100.2 / -97.4 dBc/Hz | | noise, estimate, extracted bank |
| Worst table hop, 163 hops over all 40 channels, settled within 25 kHz | 9.76 (7 to 8) / 11.12 (22 to 23) / 8.43 (23 to 36) us | 20 us max | model |
| Worst cold start to settled | 45.66 (ch 15) / 47.07 (ch 32) / 44.33 (ch 27) us | 60 us max | model |
| Least closed-loop bandwidth | 0.904 / 0.966 / 0.865 MHz | 0.6 MHz min | model (linear loop, every band and channel) |
| Greatest closed-loop bandwidth | 1.014 / 1.063 / 0.949 MHz | 1.5 MHz max | model |
| Greatest peaking | 1.115 / 1.219 / 1.290 dB | 1.5 dB max | model |
| Fractional spur, channel 0, 2 MHz offset | -88.2 / -89.2 / -84.9 dBc | -45 dBc max (stretch) | model |
| Lock, two-run form | locked: spread 0.90 / 0.77 / 0.93 ps, drift -0.25 / -0.19 / -0.76 ps | within 10 ps, under 2 ps | loop, settling run (fitted VCO and divider) and three 40-cycle runs on transistors with the extracted bank |
| Settling run's start from its settled error | -45.6 / -41.8 / -47.0 ps | 40 ps (plan) | loop, settling run |
| Power of all analog blocks in lock | 5.89 / 4.85 / 6.96 mW | 20 mW max (at tt) | loop, transistor twin run |
| Model against transistors, phase step (worst cycle) | 5.97 (32) / 3.75 (36) / 4.08 (31) % | 20 % max | loop, twin responses of the model and the transistors |
| Model against transistors, frequency step (worst cycle) | 6.03 (28) / 4.94 (30) / 3.95 (33) % | 20 % max | loop, as above |
| Model's VCO against the loop's at the transistors' lock point | -0.33 / -0.58 / -1.93 MHz | printed | loop |
| Static offset, transistors / model / difference | 1.6182 / 1.6246 ns / +6.4 ps, 1.6156 / 1.6145 ns / -1.1 ps, 1.6363 / 1.6335 ns / -2.9 ps | printed | loop (settling run and the model's own settling) |
| Pump answer in the stepped runs, and its transfer slope near lock | 87.9 / 83.1 / 93.3 uA and 86.8 / 81.6 / 92.1 uA | within 10 % of each other | loop, schematic |
| Logic bench failures, fault on an off-range reference, unknowns after reset | 0, raised, 0 | 0, raised, 0 | logic (Verilator around the model at the plan's values; Icarus) |
| Worst setup slack, slow and fast Liberty corners, 5% derate | 0.659 ns | 0 ns min | flow, routed logic with the flow's own extraction |
| Worst hold slack, as above | 0.107 ns | 0 ns min | flow |
| Violations after detailed routing | 0 | 0 max | flow |
| vco_tune DRC errors, LVS, least-bit capacitance step | 0, match, 23.5 to 29.3 fF (23.5 at ff) | 0, match, 20 to 40 fF | signoff run of signoff/vco_tune.toml, Magic's extraction |

The jitter row misses at ff and stands in `signoff/pending` with its attempts
([Noise and jitter](doc/design.md#noise-and-jitter)). The agreement rows compare twin responses,
each side started from its own lock state ([Lock on transistors](doc/design.md#lock-on-transistors)).
Every other item that is not met yet or not built yet is listed in `signoff/pending` with its
reason, and CI prints that list.

![Tuning curves at typical](doc/plots/tuning_curves_tt.png)

![Lock transient at typical](doc/plots/lock_tt.png)

![Step responses at typical](doc/plots/steps_tt.png)

![Cold start at typical](doc/plots/coldstart_tt.png)

The vco, loop and model benches write these plots, and the ones here come from the run folders of
CI 7d5f075. The step responses are each stepped run less its unstepped twin, on transistors and on
the model. `make loop`, `make vco` and `make model` copy the same plots from a `signoff sim` run at
tt. The cold start is the model around the control RTL at tt, on the channel with the slowest cold
start.

CI 7d5f075 ended SIGNOFF OPEN for piafrac (spec 21 of 22 items in 1,780 s, the miss being jitter at
ff; faults 2 of 2 in 264 s) and SIGNOFF PASS for vco_tune, with exit 0 after 35.9 minutes of wall
time on 8 cores. The [history of runs](doc/runs.md) gives every CI run, the release run and the
failed runs, each with its commit, date, wall time and verdict, and the CPU of each bench.

## Use

The project needs these tools on the PATH: `ngspice` (45, with the kit's OSDI models), `verilator`,
`iverilog`, `yosys` (with its built-in slang reader), `klayout`, `magic`, `netgen`, `openroad` with
the stock OpenROAD flow scripts at `$FLOW_HOME`, `make`, `g++`, Python 3.11 with the packages
in `requirements.txt`, the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command of this machine, which judges every figure against
the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. Today the run
ends `SIGNOFF OPEN`, because the items in `signoff/pending` are still open.

Three commands do the whole set-up and work on a fresh machine:

```
python3 -m pip install -r requirements.txt && make loop    # the loop at typical, with doc/plots/lock_tt.png and steps_tt.png
python3 -m pip install -r requirements.txt && make model   # the model at typical, with doc/plots/coldstart_tt.png and hop_worst_tt.png
python3 -m pip install -r requirements.txt && make test    # build, unit tests, signoff run, pending list
```

`make test` lints the RTL, builds the d_cosim library and the Verilator models from source,
synthesises the control logic, draws the bank, runs the unit tests with pytest, runs `signoff run` on
every configuration in `signoff/` (the flow bench takes the logic through the stock OpenROAD flow
there) and prints the pending list. `make flow` runs the flow alone. CI runs
`.ci/run`, which installs the packages and calls `make test`.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| band_search_last_pair | the band search takes the last two bands it tried as its final pair | logic_bench |
| chargepump_reference_width | the pump's NMOS reference unit drawn at half width, so every copy doubles | bandwidth_max (model) |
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
| benches/ | the vco, model, loop, logic, flow, spur and noise command benches, block testbenches, the crossing runner, the coil model and bench support in pllbench/ |
| benches/tb/ | the closed-loop testbench of the control logic around the model, and the reset test |
| benches/dev/ | the development loop that swaps behavioural blocks for transistors one stage at a time |
| rtl/ | the control logic, mash111.sv and its d_cosim wrapper |
| model/ | the real-number models of the analog blocks, the step testbench and the linear loop |
| layout/ | the klayout.db script that draws vco_tune, and its plot |
| flow/ | the stock OpenROAD flow's settings, constraints and hooks for piafrac_ctrl, and the script that runs it |
| signoff/ | the configurations (piafrac of kind models, vco_tune of kind analog), the copy of the specification's limits, the bank's own limits and the pending list |
| tests/ | unit tests of the measurement code, the model and the logic bench, inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the integrator's datasheet, the design notes, the history of runs, the design review table, design failure notes, crossing runs and plots |
