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

Every figure below comes from a schematic simulation (no block is drawn yet). Each names the bench
and corner that made it.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lock at typical (two-run form) | locked: spread 0.81 ps, drift -0.64 ps | within 10 ps, under 2 ps | loop bench, tt |
| Lock at ss and ff (two-run form) | locked at both: spread 0.84 / 1.13 ps, drift 0.81 / -0.62 ps | within 10 ps, under 2 ps | loop bench, ss / ff |
| Power of all analog blocks in lock | 5.84 mW | 20 mW max | loop bench, tt, transistor run |
| Lowest frequency, band 15 | 2.291 / 2.238 / 2.338 GHz | 2.39 GHz max | vco bench, tt / ss / ff |
| Highest frequency, band 0 | 2.620 / 2.574 / 2.659 GHz | 2.49 GHz min | vco bench, tt / ss / ff |
| Least band overlap | 51.0 / 42.7 / 59.0 % | 20 % min | vco bench, tt / ss / ff |
| Kvco ratio over the pump window | 1.34 / 1.30 / 1.30 | 1.4 (plan) | vco bench, tt / ss / ff |
| Kvco at vdd/2, band nearest 2440 MHz | 75.5 / 78.5 / 76.5 MHz/V | 52 to 73 (plan) | vco bench, tt / ss / ff |
| Band half-range margin | 6.3 / 4.7 / 9.1 MHz | above 0 | vco bench, tt / ss / ff |

The figures come from the whole `signoff run` that `.ci/run` made in a fresh clone, with the vco
and loop benches at tt, ss and ff. At tt the settled corrected error is 1.644 ns and the settling run started 77 ps from it. In
three such runs the settling run took 9.2, 5.5 and 5.2 minutes of CPU and the two transistor runs
5.4, 3.8 and 3.4 minutes, because the step time depends on the load of the machine. The figures
themselves were the same in every run. The Kvco of the
fitted VCO at the channel is 71.2 MHz/V. The measured pump answer in the transistor runs (charge
difference over summed error difference) is 72, 60 and 103 uA at tt, ss and ff against a pump of
88 uA; only its sign is judged.

The Kvco at vdd/2 and the core power (2.41 mW against a budget of 2.2 mW) miss the plan's targets,
and the start-up gain margin in band 15 at ss reads 2.42 against 2.5 in a scratch AC run. These are
targets of the plan rather than rows of the specification, and doc/failures/vco.md gives the reasons.

![Tuning curves at typical](doc/plots/tuning_curves_tt.png)

![Lock transient at typical](doc/plots/lock_tt.png)

The loop bench and the vco bench write both plots, and `make loop` and `make vco` copy them into doc/plots/.

Every row of the specification that is not met yet, and every block, model and planted fault not
built yet, is listed in `signoff/pending` with its reason. CI prints that list.

## Lock on transistors

A 192-cycle loop run with every block on transistors needs about 250,000 time steps. From the step
time of the ten-cycle transistor runs, the loop bench estimates it at tt in every run. Three CI runs
gave 44, 30 and 27 minutes, since the step time follows the load on the machine, where the vco
and loop benches of all three corners run side by side. That is at or near the 30 minutes a corner that the specification
allows for one run, so the loop bench takes the specification's two-run form at every corner:

- The settling run keeps the bias, detector, pump and loop filter on transistors, with the reference
  through a kit buffer. The VCO is a phase integrator whose frequency is a quadratic fitted to three
  transistor VCO runs at that corner, and the divider is a phase-domain model whose edges follow the
  modulator's bit-exact sequence (benches/pllbench/mash.py, checked against the RTL in
  tests/test_mash.py) and the divider delay measured on transistors at that corner. It starts at
  least 40 ps from the settled phase error (the bench prints start_offset_ps) and runs 192
  reference cycles. Locked means that over the last 32
  cycles the corrected error stays within 10 ps of its own mean and that mean moves less than 2 ps
  from the 32 cycles before.
- The transistor runs have every analog block on transistors and the modulator in d_cosim, and last
  ten reference cycles each. They start 40 ps either side of the settled error of the first run.
  Each must show that every divider period counts 16 plus the word on p0..p3. The difference of the
  charge that the two runs put on the filter must have the sign that pulls the error back, and the
  bench prints it as a pump gain (charge over summed error, about 88 uA when right). The power
  figure is taken from the last four cycles of the run started late.

The loop bench prints `locked = 1` only when all of these hold.

A one-off 192-cycle run at tt, outside CI and with every block on transistors, took 31.1 minutes of
CPU. It did not meet the lock criterion: its error still crept by 4.2 ps between the last two
windows (doc/failures/loop.md), so the transistors settle more slowly than the fitted settling run.
The item stays open in the pending list. The phase error is the divider edge
minus the reference edge, corrected by the modulator's accumulated quantization error, which is
computed from the ratios that the divider actually used (VCO edges between divider edges).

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
`make`, `g++`, Python 3.11 with the packages in `requirements.txt`, the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command of this machine, which judges every figure against
the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. Today the run
ends `SIGNOFF OPEN`, because the items in `signoff/pending` are still open.

Two commands do the whole set-up and work on a fresh machine:

```
python3 -m pip install -r requirements.txt && make loop    # the loop at typical, with doc/plots/lock_tt.png
python3 -m pip install -r requirements.txt && make test    # build, unit tests, signoff run, pending list
```

`make test` builds the RTL lint and the d_cosim library from source, runs the unit tests with
pytest, runs `signoff run` on every configuration in `signoff/` and prints the pending list. CI runs
`.ci/run`, which installs the packages and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, and the upper levels vco, mmd and pll |
| benches/ | the vco and loop command benches, block testbenches, the coil model and bench support in pllbench/ |
| benches/dev/ | the development loop that swaps behavioural blocks for transistors one stage at a time |
| rtl/ | mash111.sv and its d_cosim wrapper |
| signoff/ | the configuration, the copy of the specification's limits and the pending list |
| tests/ | unit tests of the measurement code and the modulator model, with inputs in tests/cases/ |
| doc/ | design review table, design failure notes and plots |
