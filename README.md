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

Every figure below comes from a simulation of the schematic (no block is drawn yet) or from the
real-number model fitted to schematic block runs at that corner. Each names the bench and corner
that made it. They come from the whole `signoff run` that `.ci/run` made in a fresh clone. The vco
bench's come from a second such run, because in the first it outlasted its 20-minute time-out under
the load of the other benches (it took about 28 minutes in the second, with a time-out of 90).

| Figure | Value (tt / ss / ff) | Limit | Run |
|---|---|---|---|
| Lock, two-run form | locked: spread 1.12 / 1.02 / 1.46 ps, drift -0.10 / -0.22 / 0.08 ps | within 10 ps, under 2 ps | loop bench, schematic |
| Power of all analog blocks in lock | 5.86 / 4.81 / 6.92 mW | 20 mW max (at tt) | loop bench, transistor run |
| Lowest frequency, band 15 | 2.291 / 2.238 / 2.338 GHz | 2.39 GHz max | vco bench, schematic |
| Highest frequency, band 0 | 2.620 / 2.574 / 2.659 GHz | 2.49 GHz min | vco bench, schematic |
| Least band overlap | 51.0 / 42.7 / 59.0 % | 20 % min | vco bench, schematic |
| Hop across the band, settled within 25 kHz | 9.43 (29 to 1) / 9.36 (39 to 0) / 7.22 (33 to 15) us | 20 us max | model bench, model |
| Cold start to settled | 45.96 (ch 20) / 46.92 (ch 35) / 44.32 (ch 31) us | 60 us max | model bench, model |
| Least closed-loop bandwidth | 0.904 / 0.958 / 0.877 MHz | 0.6 MHz min | model bench, model |
| Greatest closed-loop bandwidth | 1.033 / 1.073 / 0.964 MHz | 1.5 MHz max | model bench, model |
| Greatest peaking | 1.11 / 1.23 / 1.28 dB | 1.5 dB max | model bench, model |
| Fractional spur, channel 0 (2 MHz offset) | -88.7 / -89.1 / -87.8 dBc | -45 dBc max (stretch) | model bench, model |
| Model against transistors, phase step | 289.3 / 54.2 / 201.4 % | 20 % max | loop bench, model and schematic |
| Model against transistors, frequency step | 79.7 / 18.4 / 57.7 % | 20 % max | loop bench, model and schematic |
| Difference of the equilibria, model less transistors | -2.1 / 10.1 / 11.4 ps | printed | loop bench |
| Logic bench failures | 0 | 0 | logic bench, model at the plan's values |
| Fault status on an off-range reference | raised | raised | logic bench |
| Outputs unknown after reset | 0 | 0 | logic bench, Icarus |
| Pump up current and bleed at vdd/2 | 77.4 / 72.7 / 82.3 uA and 6.99 / 6.60 / 7.45 uA | 76 uA and 7 uA (design) | pump bench (benches/pllbench/pump.py), schematic |
| Pump transfer slope near lock | 75.1 / 70.7 / 79.8 uA | | pump bench, schematic |
| Pump answer in the transistor step runs | 76.1 / 71.8 / 80.5 uA | within 10 % of the slope | loop bench, schematic |
| Static offset, corrected / raw | 1.619 / 1.594 / 1.620 ns and 0.940 / 0.915 / 0.941 ns | printed | loop bench, schematic |
| Settling run's start from its settled error | 19.9 / 41.1 / 20.0 ps | 40 ps (plan) | loop bench, schematic |
| Kvco at vdd/2, band nearest 2440 MHz | 75.5 / 78.5 / 76.5 MHz/V | 52 to 73 (plan) | vco bench, schematic |

The agreement rows miss, so they stand in `signoff/pending` with three recorded attempts. The
model's VCO curve for the channel's band is fitted in VCO runs that take 8 ps steps throughout,
while the loop cuts its steps at every edge, and the trapezoidal rule runs an LC oscillator slow by
about (2 pi f h)^2 / 12. The loop's VCO therefore reads about 0.4 MHz faster than the fit at the same
vtune, and the model's phase-step response walks away from the transistors' by that much. A scratch
fit at the loop's rms step gave 45.4% and 12.2% (doc/failures/loop.md).

The bandwidth and peaking rows are judged over every band that the search can choose for each of the
40 channels. The measured Kvco sits about 25% above the plan, and a linear estimate with the first
pump (88 uA) put the peaking at ss at 1.42 dB, or 1.59 dB with the bias spread of Icp R1. The pump
is now 76 uA with a 7 uA bleed (doc/failures/chargepump.md), which keeps the static lead near
0.95 ns.

![Tuning curves at typical](doc/plots/tuning_curves_tt.png)

![Lock transient at typical](doc/plots/lock_tt.png)

![Cold start at typical](doc/plots/coldstart_tt.png)

The loop bench, the vco bench and the model bench write these plots, and `make loop`, `make vco`
and `make model` copy them into doc/plots/. The cold start is the model around the control RTL at
tt, on the channel with the slowest cold start.

Every row of the specification that is not met yet, and every block, model and planted fault not
built yet, is listed in `signoff/pending` with its reason. CI prints that list.

## Control logic

The control logic is `rtl/piafrac_ctrl.sv` and the modules below it, one a file. It runs on the
96 MHz reference, except `mash111`, which runs on the retimed divider output. The channel word
crosses into the divider domain by a request and acknowledge pair, and the divider edge count comes
back as a 12-bit Gray count through two flops. Yosys (`make synth`, typical sg13g2 cells) maps it to
3,656 cells and 63,844 um2, of which 713 are flops.

| Address | Register | Fields | Reset | Access |
|---|---|---|---|---|
| 0x00 | CONTROL | enable (0), start (1), hop (2), recalibrate (3), direct word (4) | 0 | start, hop and recalibrate are pulses that read 0 |
| 0x04 | CHANNEL | channel (5:0), 0 to 39 | 19 | read and write |
| 0x08 | WORD | integer (24:20), fraction (19:0), 0x18E5605 to 0x19F020C (24.896 to 25.938) | 0x196AAAB | read and write |
| 0x0C | TABLE_INDEX | entry (5:0), 0 to 39 | 0 | read and write |
| 0x10 | TABLE_ENTRY | band (3:0), valid (8) of the entry at TABLE_INDEX | invalid | read and write |
| 0x14 | STATUS | state (3:0), locked (4), lost (5), fault (6), cause (10:8), band (15:12), channel (21:16) | 0x00138000 | read only |
| 0x18 | IRQ | pending lock, lost, fault (2:0), write 1 to clear; enables (10:8) | 0 | read and write |

A write outside a field's range, a write to STATUS and any access to another address answer with
PSLVERR and change nothing. PREADY is always high. The fault causes are 1 and 2 for a search that
ended at band 0 or 15 with the count still below or above its window, 3 for a channel word that the
divider domain never acknowledged, and 4 for a searched band that did not lock.

The sequencer steps through off, bias (1 us), VCO start (1 us), preset (0.2 us), search or table
load, close, wait for lock and locked. A hop from any running state goes back through preset, and a
hop or recalibrate written during a search restarts it with the new channel, so no entry mixes two
channels. The search is a SAR over b3..b0 with 256-cycle counts of divider edges, then the SAR result
and its neighbour across the target are compared by 1024-cycle counts and the nearer is kept. Each
band change is followed by 0.3 us of settling. lock_detect is cleared while preset is high, holds
off for 960 cycles (10 us, the worst-case settling) and then asks for 128 clean cycles of lockerr.
It reports loss of lock after 4 flagged cycles in 16 or a drift of 2 in the divider-minus-reference
edge count, and the sequencer then searches that channel again and refills its entry. A table hop
that has not locked after 1472 cycles (15.3 us, the hold-off plus 512) falls back to a search and
refills the entry, so a table filled at another temperature mends itself. A table hop at a fixed
temperature never starts a search.

## Model

`model/` holds a real-number model of every analog block, one a file: bias (start-up time), vco
(phase integrated from the fitted band curves f(band, vtune), with a second set fitted at the other
end of the temperature range), mmd (ratio 16 + p, read 1 ns after the divider edge, and the fitted
delay), pfd (reset delay, lockerr sample and lead window), chargepump (up, down and bleed currents
and the charge a cycle that places the balance where the pump bench finds it) and loopfilter (the
exact state of R1, C1, C2, R3 and C3, with the preset source). `model/pll_model.sv` closes them into
the analog loop. Each model bench run fits the parameters from its own block runs at the corner
(all 16 bands over the pump window at both temperatures, the pump and detector bench, the divider
delay, an AC fit of the loop filter and the bias start-up), writes them to its run folder and runs
`piafrac_ctrl` around the model in Verilator: cold start on all 40 channels, hops across the band
both ways, hold, and a search at one temperature followed by hops at the other. Without a
parameter file the model takes the plan's values, which the logic bench uses.

Hop and cold-start times are read from the model's frequency error, never from the lock flag.
Settled is the end of the last 1 us window whose mean error exceeds 25 kHz, in a run that goes on
at least 40 us past it, and the bench fails if the lock flag rises before that point. The
bandwidth and peaking come from the linear loop (`model/linear_loop.py`) with the same fitted
parameters, over every band the search can pick for each channel.

## Lock on transistors

A 192-cycle loop run with every block on transistors needs about 250,000 time steps, over 30 minutes
of CPU a corner, so the loop bench takes the specification's two-run form at every corner:

- The settling run keeps the bias, detector, pump and loop filter on transistors (the shared upper
  level `circuits/pllfront.sp` and the loop filter), with the reference and the divider edge through
  kit buffers. The VCO is a phase integrator whose frequency is a quadratic fitted to transistor VCO
  runs at that corner, and the divider follows the modulator's bit-exact sequence
  (benches/pllbench/mash.py, checked against the RTL in tests/test_mash.py) with the divider delay
  measured on transistors at that corner. It runs 192 reference cycles. Locked means that over the
  last 32 cycles the corrected error stays within 10 ps of its own mean and that mean moves less
  than 2 ps from the 32 cycles before.
- Before it, eight cycles on transistors find the loop's own lock point. At the same vtune the VCO
  in the loop runs about 0.4 MHz faster than in the VCO bench, where it drives one divider cell, and
  a start 6 mV off that point leaves a tail that outlasts a 192-cycle run (doc/failures/loop.md).
- Two 40-cycle runs have every analog block on transistors and the modulator in d_cosim. The phase
  step starts 40 ps off the settled error, and the frequency step starts at the settled error with
  20 mV more on every filter capacitor. Each must show that every divider period counts 16 plus the
  word on p0..p3. The pump's charge is read from its own output current (a zero-volt source between
  the pump and the filter in the pll upper level), over whole reference cycles, and its slope
  against the raw error must lie within 10% of the pump bench's transfer slope, which also fixes the
  correction's sign. The power figure is taken from the last cycles of the phase-step run.

The loop bench prints `locked = 1` only when all of these hold. The corrected error is the divider
edge minus the reference edge less the modulator's accumulated quantization error, computed from
the ratios that the divider used. Its settled value (static_offset_ns, 1.619 ns at tt) holds the
pump's balance (raw_static_offset_ns, 0.940 ns at tt, close to the bleed's lead) plus the
modulator's start latency: for four cycles after reset the modulator gives its reset word, so the
accumulated error starts about four VCO periods times the fraction away, and this part moves with
the channel.

The same bench runs the model (`build/model/Vtb_step`) from the same starts with parameters from
its own block runs, takes each response from its own equilibrium (the model's from a 1920-cycle
run of its own), and prints the largest per-cycle difference over the first 40 cycles as a share
of the largest transistor deviation (phase_step_error_pct, freq_step_error_pct), with the
difference of the equilibria.

The settling run is placed from the probe's lock point and the pump bench's balance. At tt and
ff it started only about 20 ps from its settled error, not the plan's 40 ps, so the lock shown
there is from a smaller step. This stands in the pending list.

A one-off 192-cycle run at tt with every block on transistors took 31.1 minutes of CPU and crept by
4.2 ps between its last two windows. It had been started about 6 mV above the loop's lock point,
which the probe above now corrects. The run was not repeated after the fix, so the item stays in
the pending list.

## Development loop

Before the transistor loop, `benches/dev/swap.py` closed the loop at tt with a phase-domain VCO and
an ideal fractional divider, and swapped the other blocks for transistors one stage at a time. Each
stage ran 192 reference cycles from a 40 ps start (schematic, channel 19, no modulator).

| Stage | Settled error | Spread, last 32 cycles | Drift between windows |
|---|---|---|---|
| behavioural detector, pump and filter | 945.5 ps | 0.16 ps | -0.04 ps |
| transistor loop filter | 945.6 ps | 0.18 ps | -0.19 ps |
| transistor detector and pump | 938.2 ps | 0.26 ps | 0.71 ps |
| transistor bias | 938.8 ps | 0.25 ps | 0.69 ps |

## Use

The project needs these tools on the PATH: `ngspice` (45, with the kit's OSDI models), `verilator`,
`iverilog`, `yosys` (with its built-in slang reader), `make`, `g++`, Python 3.11 with the packages in `requirements.txt`, the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command of this machine, which judges every figure against
the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. Today the run
ends `SIGNOFF OPEN`, because the items in `signoff/pending` are still open.

Two commands do the whole set-up and work on a fresh machine:

```
python3 -m pip install -r requirements.txt && make loop    # the loop at typical, with doc/plots/lock_tt.png
python3 -m pip install -r requirements.txt && make model   # the model at typical, with doc/plots/coldstart_tt.png
python3 -m pip install -r requirements.txt && make test    # build, unit tests, signoff run, pending list
```

`make test` lints the RTL, builds the d_cosim library and the Verilator models from source,
synthesises the control logic, runs the unit tests with pytest, runs `signoff run` on every configuration in `signoff/` and prints the pending list. CI runs
`.ci/run`, which installs the packages and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, and the upper levels vco, mmd, pllfront and pll |
| benches/ | the vco, model, loop and logic command benches, block testbenches, the coil model and bench support in pllbench/ |
| benches/tb/ | the closed-loop testbench of the control logic around the model, and the reset test |
| benches/dev/ | the development loop that swaps behavioural blocks for transistors one stage at a time |
| rtl/ | the control logic, mash111.sv and its d_cosim wrapper |
| model/ | the real-number models of the analog blocks, the step testbench and the linear loop |
| signoff/ | the configuration, the copy of the specification's limits and the pending list |
| tests/ | unit tests of the measurement code, the model and the logic bench, inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design review table, design failure notes and plots |
