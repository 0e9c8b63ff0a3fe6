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
one drawn block; every bench of `signoff run` simulates its extracted netlist). Unless the Run
column says otherwise, the figures come from the whole `signoff run` that `.ci/run` made in a fresh
clone of commit 93145b4 on 2026-12-22 (CI 93145b4). The integrator's
[datasheet](doc/datasheet.md) gives the same figures with its pins, registers and modes.

| Figure | Value (tt / ss / ff) | Limit | Bench and source |
|---|---|---|---|
| Lowest frequency, band 15 | 2.288 / 2.236 / 2.331 GHz | 2.39 GHz max | vco, extracted bank |
| Highest frequency, band 0 | 2.585 / 2.544 / 2.617 GHz | 2.49 GHz min | vco, extracted bank |
| Least band overlap | 44.0 / 34.9 / 53.1 % | 20 % min | vco, extracted bank |
| Kvco at vdd/2, band nearest 2440 MHz | 62.1 / 65.7 / 62.9 MHz/V | 52 to 73 (plan) | vco, extracted bank |
| VCO core power | 2.39 / 2.04 / 2.77 mW | | vco, extracted bank |
| Reference spur, channel 39 | -67.76 / -69.89 / -65.09 dBc | -40 dBc max | spur, schematic detector, pump and filter with the extracted bank |
| Reference spur, 5 mismatch samples at tt | -67.78 to -67.20 dBc | -40 dBc max | spur, as above (signoff sim at tt on 2026-12-22; the CI run met the row) |
| Integrated jitter, 10 kHz to 10 MHz, channel 19 | 3.11 / 2.16 / 3.12 ps (VCO 3.02 / 1.98 / 3.03, pump 0.71 / 0.77 / 0.67) | 3 ps max (missed at tt and ff) | noise, estimate from .noise and the VCO's impulse sensitivity, extracted bank |
| Phase noise at 1 MHz | -98.0 / -100.5 / -97.5 dBc/Hz | | noise, estimate, extracted bank |
| Worst table hop, 163 hops over all 40 channels, settled within 25 kHz | 9.78 (28 to 37) / 11.06 (5 to 6) / 8.51 (23 to 38) us | 20 us max | model |
| Worst cold start to settled | 45.66 (ch 28) / 47.01 (ch 35) / 44.58 (ch 22) us | 60 us max | model |
| Least closed-loop bandwidth | 0.871 / 0.933 / 0.833 MHz | 0.6 MHz min | model (linear loop, every band and channel) |
| Greatest closed-loop bandwidth | 0.989 / 1.036 / 0.916 MHz | 1.5 MHz max | model |
| Greatest peaking | 1.135 / 1.185 / 1.320 dB | 1.5 dB max | model |
| Fractional spur, channel 0, 2 MHz offset | -89.0 / -89.2 / -88.4 dBc | -45 dBc max (stretch) | model |
| Lock, two-run form | locked: spread 0.93 / 0.75 / 1.22 ps, drift -0.52 / -0.32 / -0.31 ps | within 10 ps, under 2 ps | loop, settling run (fitted VCO and divider) and two 40-cycle runs on transistors with the extracted bank |
| Power of all analog blocks in lock | 5.89 / 4.85 / 6.96 mW | 20 mW max (at tt) | loop, transistor run, schematic with the extracted bank |
| Model against transistors, phase step | 272.3 / 60.1 / 285.0 % | 20 % max (missed) | loop, model and transistors |
| Model against transistors, frequency step | 104.7 / 26.7 / 91.7 % | 20 % max (missed) | loop, model and transistors |
| Difference of the equilibria, model less transistors | -9.0 / 13.0 / 7.2 ps | printed | loop |
| Pump answer in the transistor runs, and its transfer slope near lock | 88.0 / 83.0 / 93.1 uA and 86.8 / 81.6 / 92.1 uA | within 10 % of each other | loop, schematic |
| Static offset, corrected / raw | 1.634 / 1.602 / 1.626 ns and 0.955 / 0.923 / 0.947 ns | printed | loop, schematic |
| Settling run's start from its settled error | -8.1 / 20.5 / 0.6 ps | 40 ps (plan) | loop, settling run |
| Logic bench failures, fault on an off-range reference, unknowns after reset | 0, raised, 0 | 0, raised, 0 | logic (Verilator around the model at the plan's values; Icarus) |
| Worst setup slack, slow and fast Liberty corners, 5% derate | 0.659 ns (slow) | 0 ns min | flow, routed logic with the flow's own extraction |
| Worst hold slack, as above | 0.107 ns (fast) | 0 ns min | flow |
| Violations after detailed routing | 0 | 0 max | flow |
| vco_tune DRC errors, LVS, least-bit capacitance step | 0, match, 23.5 to 29.3 fF (23.5 at ff) | 0, match, 20 to 40 fF | signoff run of signoff/vco_tune.toml, extracted bank |

The two agreement rows and the jitter row miss, and they stand in `signoff/pending` with three
recorded attempts each. The design notes explain why, under
[Misses and the pump](doc/design.md#misses-and-the-pump),
[Lock on transistors](doc/design.md#lock-on-transistors) and
[Noise and jitter](doc/design.md#noise-and-jitter). Every other row of the specification that is
not met yet, and every item not built yet, is listed in `signoff/pending` with its reason, and CI
prints that list.

![Tuning curves at typical](doc/plots/tuning_curves_tt.png)

![Lock transient at typical](doc/plots/lock_tt.png)

![Cold start at typical](doc/plots/coldstart_tt.png)

The loop bench, the vco bench and the model bench write these plots. The ones here were copied from
the run folders of CI 93145b4 (extracted bank); `make loop`, `make vco` and `make model` copy the
same plots from a `signoff sim` run at tt instead, which simulates the schematic bank. The cold
start is the model around the control RTL at tt, on the channel with the slowest cold start.

CI 93145b4 ended SIGNOFF OPEN for piafrac (19 of 22 items, the three misses above) and SIGNOFF PASS
for vco_tune, after 57.6 minutes of wall time on 8 cores, over the 30 minutes aimed at. The
[history of runs](doc/runs.md) gives every CI run, the release run and the failed runs, each with
its commit, date, wall time and verdict.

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
python3 -m pip install -r requirements.txt && make loop    # the loop at typical, with doc/plots/lock_tt.png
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
