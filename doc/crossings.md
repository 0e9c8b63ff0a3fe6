# Crossing corners

CI runs every bench at the three corners of the specification (tt, ss at 105 C and ff at -40 C).
Before the corners count as closed, each block's shortest bench also runs once, outside CI, at the
crossings that the supply and temperature ranges allow, the four conditions below, and at the two
conditions that move the bank's frequency furthest (ff_wcs_hot and ss_bcs_cold, Frequency extremes
and the bank's spread).
The slow-cold and fast-hot crossings keep the passives of their CI corner, and the passive crossings
keep the supply and temperature of their transistors' CI corner. The VCO bench takes the coil Q of
the transistors' CI corner (10 with ss, 12 with ff).

| Crossing | Transistors | res, cap, hbt | vdd | Temp | coil_q |
|---|---|---|---|---|---|
| ss_cold | ss | wcs | 1.14 V | -40 C | 10 |
| ff_hot | ff | bcs | 1.14 V | 105 C | 12 |
| ss_bcs | ss | bcs | 1.14 V | 105 C | 10 |
| ff_wcs | ff | wcs | 1.26 V | -40 C | 12 |
| ff_wcs_hot | ff | res bcs, cap and hbt wcs | 1.26 V | 105 C | 12 |
| ss_bcs_cold | ss | res wcs, cap and hbt bcs | 1.14 V | -40 C | 10 |

`make crossings` runs `benches/crossings.py`, which copies each block deck into
build/crossings/CROSSING/DECK/, sets the kit's corner sections, vdd and .temp there, runs one ngspice
a deck with at most two at a time, and prints one table a deck. A deck that stops or a figure that is
not printed is a failure, as is a missed criterion. `make crossings-vco` runs the VCO bench at the
same four corners through `benches/crossings.toml`, with the drawn vco_tune bank extracted. Neither
is part of CI. `benches/crossings.toml` is the CI configuration with the four crossings added, so
`signoff sim benches/crossings.toml BENCH --corner CROSSING` runs any bench of the specification at a
crossing and judges its rows there (`make crossings-vco`, `crossings-model`, `crossings-loop`,
`crossings-noise`, `crossings-spur`, `crossings-tunewin`). The block decks take about 6 CPU minutes a
crossing (mmd 3 to 5, pfdcp about 2, the rest 20 s), the VCO bench 9 to 11, the model bench about 9,
the noise bench about 4.5, the spur bench about 1.3 and the tunewin bench about 0.15 a run.
The block decks hold no bipolar device, so only the VCO configuration names the hbt corner.

Every block figure below is from a schematic. Each VCO table names the bank that was simulated; the
benches of the specification ran with the extracted bank.

## Frequency extremes and the bank's spread (2026-12-25)

The CI corners pair slow MOS with high-capacitance passives and heat, and fast MOS with
low-capacitance passives and cold, so their frequency shifts partly cancel. The kit's res and cap
corners are independent and the coil's Q does not follow the MOS corner, so the conditions that move
the bank furthest pair every factor that lowers its frequency, and every factor that raises it. The
spread below measures each factor apart; the two new crossings put them together.

Runs: `make spread` (`signoff sim benches/spread.toml vco --corner tt_mos_ff,...`, the vco bench with
tt moved by one factor at a time) and `signoff sim benches/crossings.toml vco --corner
ff_wcs_hot,ss_bcs_cold -j 2`, commit 5c0012d with the crossings of this section added, schematic
of the other blocks with the bank's merged extraction, 5.4 to 7.1 CPU minutes a run on a machine at
about half its usual speed. The tt figures are CI 8f4a402's (f_low 2.2868 GHz, f_high 2.5901 GHz).
Band 0's top is f_high_ghz, band 15's bottom f_low_ghz, each over the pump window (0.3 V to
vdd - 0.3 V); the window comparator's narrower span (DR41) is not applied here yet.

| Factor moved from tt | Band 0 top, low end (MHz from tt) | Band 15 bottom, low end | Band 0 top, high end | Band 15 bottom, high end | Band 0 top, span in MHz |
|---|---|---|---|---|---|
| MOS corner | ff: 2.5607 (-29.4) | ff: 2.2647 (-22.1) | ss: 2.6162 (+26.1) | ss: 2.3066 (+19.8) | 55.5 |
| cap corner | wcs: 2.5185 (-71.6) | wcs: 2.2138 (-73.0) | bcs: 2.6683 (+78.2) | bcs: 2.3673 (+80.5) | 149.8 |
| res corner | bcs: 2.5800 (-10.1) | bcs: 2.2790 (-7.8) | wcs: 2.5997 (+9.6) | wcs: 2.2934 (+6.6) | 19.7 |
| supply | 1.26 V: 2.5840 (-6.1) | 1.26 V: 2.2808 (-6.0) | 1.14 V: 2.5964 (+6.3) | 1.14 V: 2.2930 (+6.2) | 12.4 |
| temperature | 105 C: 2.5744 (-15.7) | 105 C: 2.2759 (-10.9) | -40 C: 2.6000 (+9.9) | -40 C: 2.2937 (+6.9) | 25.6 |
| coil Q | 12: 2.5830 (-7.1) | 12: 2.2819 (-4.9) | 10: 2.5981 (+8.0) | 10: 2.2918 (+5.0) | 15.1 |

The cap corner is more than half of the spread; the MOS corner and temperature follow. The res
corner (which the tail follows through the bias cell), the supply and the coil's Q make 47 MHz of
band 0's 278 MHz together, the part that the tail's design rather than the kit sets; how much of it
a change of the tail would take out was not run.

The coil's Q moves the bank the other way from the plan's pairing. The architecture (Frequency plan)
put Q 10 at the low end and Q 12 at the high end, but a lower Q raises the frequency here (+8.0 MHz
at Q 10, -7.1 MHz at Q 12, with the other factors at tt), so each crossing takes the other Q.
Both pairings were run:

| Crossing | Band 0 top | Band 15 bottom | Overlap | Kvco at vdd/2 | Kvco ratio | Band margin |
|---|---|---|---|---|---|---|
| ff_wcs_hot with Q 10, as planned | 2.4659 GHz | 2.1739 GHz | 45.19% | 66.27 MHz/V | 1.781 | 2.38 MHz |
| ff_wcs_hot with Q 12 (kept) | **2.4537 GHz** | 2.1651 GHz | 43.98% | 63.20 MHz/V | 1.564 | 2.66 MHz |
| ss_bcs_cold with Q 12, as planned | 2.7135 GHz | 2.4038 GHz | 42.66% | 61.35 MHz/V | 1.458 | 2.75 MHz |
| ss_bcs_cold with Q 10 (kept) | 2.7296 GHz | **2.4129 GHz** | 45.64% | 66.87 MHz/V | 1.527 | 3.56 MHz |

With Q 12, ff_wcs_hot's band 0 reaches 12.2 MHz less, and with Q 10 ss_bcs_cold's band 15 starts
9.1 MHz higher, so the crossings take those (benches/crossings.toml). The sum of the single moves
predicts 2.4501 and 2.4118 GHz, within 3.6 and 1.1 MHz of the runs.
Both range rows miss at the new crossings: band 0 reaches 2.4537 GHz against the 2.49 GHz of the
specification (2.495 GHz with the plan's 5 MHz to spare), and band 15 starts at 2.4129 GHz against
2.39 (2.385). Between the two the bank moves by a frequency ratio of 1.112 (band 0's top) to 1.114
(band 15's bottom), against the 1.105 that the plan took from the Q it had paired. To reach both
with 5 MHz to spare the bank must span 2.495 x 1.112 / 2.385 = 1.164 at one condition, a
capacitance ratio of 1.354 against today's 1.280 (2.7296 / 2.4129 at ss_bcs_cold), less whatever
the design cuts from the spread first. Not done here: the cut, the wider bank and its drawing, and
the other benches at these two crossings (signoff/pending, crossing_corners).

The vco bench over the lock window (DR41) at the six crossings: `signoff sim benches/crossings.toml
vco --corner ss_cold,ff_hot,ss_bcs,ff_wcs,ff_wcs_hot,ss_bcs_cold -j 6 --out
build/crossings/vco_dr41`, commit a5ee163 (the code of CI cf7aeb3), 2026-12-25, schematic of the
other blocks with the bank's merged extraction, 6.7 to 7.5 CPU minutes a run at about half the
machine's usual speed. At 1.14 V the comparator releases outside the pump window, so the lock
window is the pump window there; at 1.26 V lo releases at 0.3193 to 0.3195 V and hi at 0.9403 to
0.9405 V.

| Crossing | Lock window | Band 15 bottom | Band 0 top | Least overlap | Kvco at vdd/2 | Kvco ratio | Band margin |
|---|---|---|---|---|---|---|---|
| ss_cold | 0.3 to 0.84 V | 2.2482 GHz | 2.5710 GHz | 37.41% | 68.34 MHz/V | 1.611 | 1.88 MHz |
| ff_hot | 0.3 to 0.84 V | 2.3230 GHz | 2.6094 GHz | 47.22% | 66.81 MHz/V | 1.275 | 4.12 MHz |
| ss_bcs | 0.3 to 0.84 V | 2.3836 GHz | 2.6892 GHz | 42.18% | 61.37 MHz/V | 1.281 | 3.33 MHz |
| ff_wcs | 0.3195 to 0.9403 V | 2.1982 GHz | 2.4977 GHz | 45.74% | 69.23 MHz/V | 1.439 | 4.26 MHz |
| ff_wcs_hot | 0.3193 to 0.9405 V | 2.1656 GHz | **2.4527 GHz** (2.49 min) | 41.30% | 63.20 MHz/V | 1.503 | 2.20 MHz |
| ss_bcs_cold | 0.3 to 0.84 V | **2.4129 GHz** (2.39 max) | 2.7296 GHz | 45.64% | 66.87 MHz/V | 1.527 | 3.56 MHz |

Over the lock window ff_wcs still reaches 2.49 GHz, by 7.7 MHz (2.4982 GHz over the pump window
before), and ss_bcs starts at 2.3836 GHz, 6.4 MHz under 2.39. The two new crossings miss as over
the pump window; at ff_wcs_hot band 0 loses another 1.0 MHz to the lock window.

The divider's range (DR42). The lowest band 15 frequency that the vco bench finds is 2.1651 GHz at
ff_wcs_hot and the highest band 0 frequency 2.7296 GHz at ss_bcs_cold, so with 5% to spare the
divider must count from 2.057 to 2.866 GHz. The mmd deck now drives its modulus sequence at 2.05
and 2.9 GHz and counts the ratios 16 and 31 at 2.9 GHz. Run: `python3 benches/crossings.py --decks
mmd --corners all --jobs 8 --out build/crossings/mmd_range` (2026-12-25, schematic). At tt, ss, ff
and all six crossings every divider period counted its word (periods 7, missing 0, errors_next 0
at both frequencies) and the ratios counted 16 and 31. The delay from the input edge to div is
351 / 464 / 276 ps at 2.05 GHz at tt / ss / ff and 293 to 450 ps at the crossings (313 ps at
ff_wcs_hot, 421 ps at ss_bcs_cold); at 2.9 GHz the deck prints it modulo the input's 345 ps period
(6.7 ps at tt for 351 ps). The widened bank will reach further, so the deck's two frequencies are
checked again against its runs.

## Criteria

The decks print figures without limits, so the script holds them to the figures of the plan.

| Deck | Figure | Criterion | Reason |
|---|---|---|---|
| bias | icp_r1_v | 0.175 to 0.228 V | Icp R1 within a spread of 1.3 about 0.2 V |
| bias | start_us, restart_ns | 2 us, 1000 ns | bias and VCO start in 2 us, the sequencer's bias step is 1 us |
| bias | ib_off_na | 100 nA | off below 1% of the 10 uA outputs |
| loopfilter | thevenin_ohm | 400 ohm | preset source of the plan |
| loopfilter | settle_ns, c1/cp/vtune error at 0.2 us | 200 ns, 1 mV | 105 pF within 1 mV in 0.2 us |
| loopfilter | release_step_mv | 0.5 mV | preset to a fraction of a millivolt |
| loopfilter | leak_low_na, leak_high_na | 70 nA | below 1% of the 7 uA bleed |
| buffer | lop and lon swing | 0.8 vdd | rail-to-rail drive into the mixer |
| buffer | rise, fall, duty, skew | 100 ps, 45 to 55%, 20 ps | a quarter of the 410 ps period |
| pfdcp | skew_max_ps | 10 ps | complementary outputs aligned |
| pfdcp | sample_delay_ns, lead_delay_ns | 2.4 to 3.6 ns, 2.0 to 3.0 ns | 3 ns and about 2.5 ns within 20% |
| pfdcp | lockerr at 1 ns and 4 ns, both leads | 0, 1 | clear at the lock lead, flagged at 4 ns |
| pfdcp | pump current at the window ends | 90% of mid-rail | compliance 0.3 V to vdd - 0.3 V |
| mmd | missing, errors_next at 2.05 and 2.9 GHz | 0 | the divider counts each word from the lowest band 15 frequency to the highest band 0 frequency of any corner or crossing, with 5% to spare (DR42; 2.2 and 2.8 GHz before 2026-12-25) |
| mmd | count at ratios 16 and 31, at 2.9 GHz | 16, 31 | the ends of the ratio range (at 2.8 GHz before 2026-12-25) |

## Results on the design as it stands

These are the latest runs at each crossing, made after the mends that the runs below found: the loop
filter's off divider at rest through an always-on header, keepers on the detector's flip-flops,
10 Gohm node shunts in the detector-pump deck and the pump's transfer run, the fit's whole-window
runs read 40 ns after start-up, the vco bench's tail runs counted from 60 ns, and the bank's fixed
capacitor grown from 17.2 to 17.35 um halves (about 10 MHz lower). Every run is a schematic of the
other blocks with the bank's merged extraction, on 2026-12-23.

| Run | Command | Out folder | Commit | CPU minutes |
|---|---|---|---|---|
| vco at ss_bcs, ff_wcs | `signoff sim benches/crossings.toml vco --corner ss_bcs,ff_wcs -j 2` | build/crossings/lead-vco | 16fea6e | 11.73, 12.09 |
| vco at ss_cold, ff_hot | `signoff sim benches/crossings.toml vco --corner ss_cold,ff_hot -j 2` | build/crossings/lead-vco2 | 16fea6e | 9.49, 10.11 |
| loop at the four crossings | `signoff sim benches/crossings.toml loop --corner ss_cold,ff_hot,ss_bcs,ff_wcs -j 4` | build/crossings/lead-loop | 16fea6e | stopped, stopped, 26.77, 40.96 |
| loop at ss_cold, ff_hot, after the start's mend | `signoff sim benches/crossings.toml loop --corner ss_cold,ff_hot -j 2 --out build/crossings/loop` | build/crossings/loop | d531b42 | 32.88, 33.24 |
| loop at ss_cold, ff_hot, on the loop deck with KLU and xtrtol and the settling run from the block fits (2026-12-24) | the same | build/crossings/loop of a fresh clone | 31259b1 | 34.12, 31.81 |
| model at ff_hot | `signoff sim benches/crossings.toml model --corner ff_hot` | build/crossings/lead-model-ff_hot | 4f44597 | 15.29 |
| model at ss_cold | `signoff sim benches/crossings.toml model --corner ss_cold -j 1` | build/crossings/cross-model-b | ae787dd | fit 9.62, then stopped |
| model at ss_bcs, ff_wcs | `signoff sim benches/crossings.toml model --corner ff_hot,ss_bcs,ff_wcs -j 1` | build/crossings/cross-model | 409b02a | 8.94; fit 8.21, then stopped |
| noise at ss_cold, ff_wcs | `signoff sim benches/crossings.toml noise --corner ss_cold,ff_wcs -j 2` | build/crossings/lead-noise | 4f44597 | 6.9 a run |
| noise at ff_hot, ss_bcs | `signoff sim benches/crossings.toml noise --corner ss_cold,ff_hot,ss_bcs,ff_wcs -j 2` | build/crossings/cross-noise | 409b02a | 4.47, 4.30 |
| spur at the four crossings | `signoff sim benches/crossings.toml spur --corner ...` | build/crossings/cross-spur, cross-spur-b | 409b02a, ae787dd | 1.2 to 2.2 a run |
| block decks | `python3 benches/crossings.py --decks ... --corners all` | build/crossings/cross-decks, cross-decks-b | 409b02a, ae787dd | about 19 minutes of wall time |

The loop runs at ss_cold and ff_hot on d531b42 hold the divider's clock until 3.5 ns in every
transistor run, which puts the first divider edge at 8.000 and 5.849 ns (2.151 ns at ff_hot before),
and the twin and both steps count their first divider period alike (Loop design failures, Loop bench
starts at two crossings). Their every other printed figure: settling run started -39.9 / -48.5 ps
from its settled error, static offset 1.6118 / 1.6151 ns against the model's 1.6197 / 1.6282 ns,
pump answer 80.61 / 95.23 uA against the pump bench's 80.53 / 93.90 uA. The rerun on 31259b1, with
the loop deck's KLU and xtrtol and the settling run from the block fits, locked at both with the
same first divider edges and pump answers: settling run started -40.3 / -48.5 ps from its settled
error, static offset 1.6117 / 1.6153 ns against the model's 1.6197 / 1.6282 ns. The table below
gives its figures. The loop runs at ss_bcs and ff_wcs predate the hold.

The model runs on 409b02a and ae787dd predate the fit's later start and the bank's last 10 MHz; the
noise runs on 409b02a and the spur runs at ss_bcs and ff_wcs predate the detector's keepers; the
spur runs at ss_cold and ff_hot were repeated after them with the same ref_spur_dbc.

### Every row at every crossing

| Row | Limit | ss_cold | ff_hot | ss_bcs | ff_wcs | Run |
|---|---|---|---|---|---|---|
| range_low | 2.39 GHz max | 2.2479 met | 2.3228 met | 2.3835 met | 2.1972 met | vco, 16fea6e |
| range_high | 2.49 GHz min | 2.5707 met | 2.6093 met | 2.6892 met | 2.4982 met | vco, 16fea6e |
| band_overlap | 20% min | 37.7 met | 47.4 met | 42.3 met | 48.3 met | vco, 16fea6e |
| lock | locked | locked (spread 0.602 ps, drift -0.838 ps) (31259b1) | locked (spread 1.218 ps, drift -0.974 ps) (31259b1) | locked (spread 1.25 ps, drift -1.18 ps) | locked (spread 0.74 ps, drift +0.17 ps) | loop, 31259b1 at ss_cold and ff_hot, 16fea6e at the others |
| phase_step_agreement | 20% max | 2.82 met (31259b1) | 3.09 met (31259b1) | 1.72 met | 6.76 met | loop, as lock |
| freq_step_agreement | 20% max | 4.42 met (31259b1) | 4.99 met (31259b1) | 4.00 met | 7.57 met | loop, as lock |
| lock_typical, power | tt only | (locked, 4.762 mW printed) | (locked, 6.031 mW printed) | (5.645 mW printed) | (6.410 mW printed) | rows at tt alone |
| hop_settle | 20 us max | 10.78 met (bench) | 8.627 met | 8.535 met | 11.30 met (bench) | model |
| cold_start | 60 us max | 46.60 met (bench) | 44.631 met | 44.51 met | 46.79 met (bench) | model |
| bandwidth_min | 0.6 MHz min | 0.8304 met (bench) | 0.9454 met | 0.9029 met | 0.8920 met (bench) | model |
| bandwidth_max | 1.5 MHz max | 1.1418 met (bench) | 1.0315 met | 1.0779 met | 0.9371 met (bench) | model |
| peaking | 1.5 dB max | 1.293 met (bench) | 1.215 met | 1.235 met | 1.079 met (bench) | model |
| frac_spur | -45 dBc max | -89.0 in the hold (bench) | -87.5 met | -83.73 met | -90.0 in the hold (bench) | model |
| jitter, jitter_stretch | 3 ps, 2.5 ps max | 0.801 met | 0.800 met | 0.757 met | 0.906 met | noise |
| ref_spur | -40 dBc max | -68.82 met | -65.08 met | -64.19 met | -70.44 met | spur |
| ref_spur_mismatch | -40 dBc max | -67.99 worst met | -63.66 worst met | -63.46 worst met | -69.02 worst met | spur, five samples |
| logic and flow rows | | no corners | | | | the logic bench runs once around the model, the flow at its own Liberty corners |

(bench) marks a figure that the bench printed before it stopped on a later assertion, so signoff
reports the row as not measured there; it is judged here against the row's limit. The vco bench's
tail figures at the crossings: preset_shift_mhz +0.017 / +0.022 / -0.011 / +0.059 (0.2 MHz max),
tail_pushing -35.6 / -36.8 / -31.9 / -52.2 kHz/uA, the preset-high probe moving 3.7 / 0.0 / 0.0 /
22.3 kHz between the halves of its count (100 kHz max), in the order ss_cold, ff_hot, ss_bcs, ff_wcs.

What is still not met at the crossings:

- Model bench at ss_cold and ff_wcs: the temperature case stops on channel 32 (ss_cold) and 37
  (ff_wcs), where the lock flag rises before the frequency settles (Model design failures, Lock flag
  before settling in the temperature case at ff with wcs passives). This is the lock-detection fault
  of the pending item on the model's pump compliance; it needs a design change to lock detection.
- The VCO's tail gate settles 1.32 us after en at ss_cold, beyond the sequencer's 1 us VCO step (VCO
  design failures, Gate settling beyond the VCO step at ss, -40 C). Not a row of the specification.

## Window comparator

Run: `make crossings-tunewin` (`signoff sim benches/crossings.toml tunewin` at the four crossings,
no mismatch samples), commit 32f78fb, 2026-12-24, schematic bias cell and tunewin. The window
threshold row is met at every crossing; the CI corners' figures are in the datasheet (Window
comparator).

| Figure | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| lo falls / rises (mV) | 289.4 / 281.0 | 289.2 / 280.9 | 289.7 / 281.2 | 319.5 / 310.0 |
| hi rises / falls (mV) | 859.2 / 850.8 | 859.2 / 850.7 | 858.9 / 850.6 | 949.7 / 940.3 |
| threshold_error_mv (30 max) | 19.15 | 19.21 | 18.94 | 19.74 |
| hysteresis lo / hi (mV) | 8.43 / 8.40 | 8.32 / 8.48 | 8.46 / 8.37 | 9.47 / 9.44 |
| delay lo falling / rising (ns) | 48.9 / 53.9 | 56.9 / 49.8 | 62.3 / 47.8 | 45.0 / 60.9 |
| delay hi rising / falling (ns) | 67.3 / 95.8 | 73.6 / 95.3 | 68.1 / 95.6 | 88.3 / 91.1 |
| kick (fC on C1) | 0.26 | 0.57 | 0.22 | 0.50 |
| power (uW) | 8.83 | 10.79 | 10.95 | 10.30 |
| current 5 us after en falls (nA) | 8.5 | 116.1 | 25.1 | 11.2 |

The off current at ff_hot is the block's own leakage at ff and 105 C with en low.

## Results on the quiet tail

The runs of 2026-12-23 are on commit 409b02a: vco_core with the 110 uA reference copied 1:20, its
gate filtered by 470 kohm and 56 pF and bypassed while preset is high, and the pump's PMOS reference
branch at 40 uA. In every bench vco_tune is the drawn bank, Magic's extraction with parallel fingers
merged (the configuration's `extracted` key); every other block is a schematic. The loop filter's
off-state leak at ff_hot and the detector-pump deck at ss_cold are being mended apart from these runs
(Listed, not mended), so the loop bench, the model bench at ss_cold and the loopfilter and pfdcp
decks were not rerun on this commit. CPU minutes are each bench's own print.

| Run | Command | Out folder | CPU minutes |
|---|---|---|---|
| vco | `signoff sim benches/crossings.toml vco --corner ss_cold,ff_hot,ss_bcs,ff_wcs -j 2` | build/crossings/cross-vco | 10.40 / 10.55 / 9.11 / 8.77 |
| model | `signoff sim benches/crossings.toml model --corner ff_hot,ss_bcs,ff_wcs -j 1` | build/crossings/cross-model | stopped in the fit / 8.94 / stopped after the fit's 8.21 |
| noise | `signoff sim benches/crossings.toml noise --corner ss_cold,ff_hot,ss_bcs,ff_wcs -j 2` | build/crossings/cross-noise | stopped / 4.47 / 4.30 / stopped |
| spur | `signoff sim benches/crossings.toml spur --corner ss_cold,ff_hot,ss_bcs,ff_wcs -j 2` | build/crossings/cross-spur | 1.20 / 1.31 / 1.22 / 1.41, and about 6 for the five mismatch samples of each |
| decks | `python3 benches/crossings.py --decks bias,buffer,mmd --corners all --jobs 2` | build/crossings/cross-decks | about 11 minutes of wall time for all seven conditions |

CPU minutes are listed by crossing in the order ss_cold, ff_hot, ss_bcs, ff_wcs (the model run has
no ss_cold).

### Specification rows at the crossings

Rows as in the specification. A figure marked (bench) was printed by a bench whose run then failed,
so signoff reports its row as not measured at all four crossings; it is judged here against the
row's limit. Every figure comes from the schematic blocks and the extracted bank.

| Row | Limit | ss_cold | ff_hot | ss_bcs | ff_wcs | Run |
|---|---|---|---|---|---|---|
| range_low | 2.39 GHz max | 2.2573 met (bench) | 2.3312 met (bench) | 2.3926 missed (bench) | 2.2057 met (bench) | vco |
| range_high | 2.49 GHz min | 2.5843 met (bench) | 2.6212 met (bench) | 2.7022 met (bench) | 2.5106 met (bench) | vco |
| band_overlap | 20% min | 37.4 met (bench) | 47.4 met (bench) | 42.1 met (bench) | 48.2 met (bench) | vco |
| lock | 1 | not run | not run | not run | not run | loop: the mends came with too little time left for about 40 CPU minutes a crossing |
| lock_typical, power | tt only | no crossing | no crossing | no crossing | no crossing | rows at tt alone |
| phase_step_agreement | 20% max | not run | not run | not run | not run | loop, as lock |
| freq_step_agreement | 20% max | not run | not run | not run | not run | loop, as lock |
| hop_settle | 20 us max | 10.78 met (bench, B) | not measured | 8.535 met | 11.30 met (bench) | model |
| cold_start | 60 us max | 46.60 met (bench, B) | not measured | 44.51 met | 46.79 met (bench) | model |
| bandwidth_min | 0.6 MHz min | 0.8304 met (bench, B) | not measured | 0.9029 met | 0.8920 met (bench) | model |
| bandwidth_max | 1.5 MHz max | 1.1418 met (bench, B) | not measured | 1.0779 met | 0.9371 met (bench) | model |
| peaking | 1.5 dB max | 1.293 met (bench, B) | not measured | 1.235 met | 1.079 met (bench) | model |
| frac_spur | -45 dBc max | -89.0 in the hold (bench, B) | not measured | -83.73 met | -90.0 on channel 0 in the hold (bench) | model |
| jitter, jitter_stretch | 3 ps, 2.5 ps max | 0.801 met (B) | 0.8001 met | 0.7567 met | 0.9041 met (B) | noise |
| ref_spur | -40 dBc max | -68.82 met | -65.08 met | -64.19 met | -70.44 met | spur |
| ref_spur_mismatch | -40 dBc max | -68.05 worst met | -63.66 worst met | -63.46 worst met | -69.02 worst met | spur, five samples a crossing |
| logic and flow rows | | no corners | | | | the logic bench runs once around the model, the flow at its own Liberty corners |

(B) marks a run on merge commit ae787dd, after the loop filter's leak and the detector-pump
operating point were mended (After the loop filter and detector mends, below); every other figure is
from commit 409b02a.

Why a row is not run or not measured:

- ss_cold, model, on 409b02a: the pump's transfer run found no operating point there. On ae787dd the
  bench met cold start on 40 channels, 163 hops, the linear loop and the hold on channel 0, then
  stopped in the temperature case on channel 32 (lock flag at 11.56 us, settled at 12.36 us), the
  fault it shows at ff_wcs.
- ff_hot, model: the fit's first plateau (band 0, lowest vtune) still drifts by 0.284 MHz between
  its halves, against 0.258 MHz (Model bench design failures, Fit plateau still drifting at ff, 105 C
  and 1.14 V). No row printed.
- ff_wcs, model: the temperature case stops on channel 37, where the lock flag rises 11.56 us after
  the hop and the frequency settles at 12.70 us (model failures, Lock flag before settling in the
  temperature case at ff with wcs passives). The rows above come from the runs before it: cold start
  on 40 channels, 163 hops, the linear loop at every band and channel and the hold on channel 0; the
  frac_spur row's own near-integer channel was not reached, the hold's spur stands in.
- ss_cold, noise, on 409b02a: the same pump operating point as the model bench; met on ae787dd.
- ff_wcs, noise, on 409b02a: the edge-slew deck lost the first reference edge, because the detector
  started with up and dn at mid-rail (pfd failures, Detector start at ff with wcs passives); met on
  ae787dd, whose detector keepers hold the idle state.
- ff_wcs, vco: every range figure was printed, then the tail probe still moved by 123.6 kHz between
  the halves of its count, against 100 kHz (VCO design failures, Tail probe still settling at ff with
  wcs passives). One failed crossing leaves signoff's three vco rows not measured.

### vco_core and vco_tune

| Figure | ss_cold | ff_hot | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| f_low_ghz | 2.2573 | 2.3312 | 2.3926 (miss) | 2.2057 | 2.39 max |
| f_high_ghz | 2.5843 | 2.6212 | 2.7022 | 2.5106 | 2.49 min |
| overlap_pct | 37.42 | 47.37 | 42.08 | 48.16 | 20 min |
| band_margin_mhz | 2.11 | 4.19 | 3.39 | 4.61 | |
| kvco_mhz_per_v | 67.87 | 66.91 | 61.02 | 69.89 | |
| kvco_ratio | 1.588 | 1.283 | 1.284 | 1.577 | |
| power_mw (core) | 1.880 | 2.481 | 2.435 | 2.330 | |
| band nearest 2440 MHz | 6 | 9 | 13 | 2 | |
| tail_pushing_khz_per_ua | -34.09 | -36.33 | -31.62 | tail runs stopped | |
| f_preset_high_mhz | 2438.5504 | 2438.8013 | 2439.8557 | | |
| f_preset_low_mhz | 2438.5672 | 2438.8274 | 2439.8557 | | |
| preset_shift_mhz | 0.0167 | 0.0260 | 0.0000 | | 0.2 max |
| gate_below_diode_uv | 18.79 | 37.56 | 18.88 | | |
| gate_drift_uv | 1.3 | 1.9 | 10.5 | | |
| probe drift between halves (kHz) | 78.0 | 14.9 | 18.6 | 123.6 (over 100) | |
| ngspice steps, ms a step | 303,580, 2.06 | 303,580, 2.09 | 303,580, 1.80 | 281,993, 1.87 | |

The bypass moves the frequency by 26 kHz at most, well inside 0.2 MHz, where it was measured. Band 15
at ss_bcs sits 8.4 MHz higher than on Magic's netlist with the old tail (2.3842 GHz), which takes the
range's low end 2.6 MHz past its limit (Band and varactor layout failures, Band 15 above 2.39 GHz
again).

### Model bench

| Figure | ss_bcs | ff_wcs, before the temperature case |
|---|---|---|
| hop_settle_us (worst hop) | 8.535 (30 to 31) | 11.30 (28 to 38, pairs group) |
| coldstart_lock_us (worst channel) | 44.51 (14) | 46.79 (37) |
| bw_min_mhz (band, channel) | 0.9029 (15, 8) | 0.8920 (4, 0) |
| bw_max_mhz (band, channel) | 1.0779 (10, 39) | 0.9371 (1, 39) |
| peaking_db (band, channel) | 1.235 (15, 8) | 1.079 (1, 39) |
| frac_spur_dbc | -83.73 (channel 0) | -90.0 at 2 MHz in the hold on channel 0 |
| temperature case | locked without search, no fallback | stopped on channel 37 |
| vco_running_us, vco_gate_settled_us | 0.596, 0.677 | 0.799, 0.879 |
| fit CPU minutes (plateaus, start-up) | 8.11 (5.84, 0.67) | 8.21 (5.57, 0.98) |

Every assertion of the model bench held at ss_bcs: cold start on 40 channels, 163 hops, the hold and
the temperature case. At ff_wcs every assertion before the temperature case held.

### Noise bench

| Figure | ff_hot | ss_bcs |
|---|---|---|
| jitter_ps | 0.800 | 0.757 |
| L at 100 kHz / 1 MHz / 10 MHz (dBc/Hz) | -99.6 / -107.2 / -122.3 | -100.1 / -107.8 / -122.2 |
| vco_l_1mhz_dbc_hz (free running) | -113.41 | -115.22 |
| of which white, baseband | -116.36, -116.48 | -118.38, -118.09 |
| tail device, cross-coupled pairs | -119.56, -120.03 | -120.22, -123.06 |
| filter resistor, mirror diode, bias cell | -129.2, -150.0, -135.7 | -130.4, -150.5, -138.0 |
| vco_l_1mhz_margin_db (against -117) | -3.59 | -1.78 |
| jitter by source: VCO, pump, MASH, R1, bias (ps) | 0.521, 0.518, 0.214, 0.123, 0.121 | 0.433, 0.526, 0.216, 0.113, 0.159 |

The jitter row holds with room at both crossings; the VCO's free-running noise misses the
architecture's -117 dBc/Hz as it does at the CI corners (not a row of the specification).

### Spur bench

| Figure | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| ref_spur_dbc | -68.82 | -65.08 | -64.19 | -70.44 |
| worst of five mismatch samples | -68.05 | -63.66 | -63.46 | -69.02 |
| kvco_mhz_per_v | 69.11 | 66.32 | 56.17 | 71.14 |
| static_offset_ns | 0.942 | 0.928 | 0.971 | 0.946 |
| ripple on C1 / C2 / C3 (uV) | 1006 / 239 / 105 | 1613 / 393 / 171 | 2111 / 515 / 223 | 812 / 192 / 85 |

The ff_hot figure includes the loop filter's off-state leak, which is still unmended in this commit.

### Block decks: bias, buffer, mmd

Run: `crossings.py --decks bias,buffer,mmd --corners all` (schematic), commit 409b02a. Every deck met
every criterion at all seven conditions. Icp R1 spreads by 1.153 over them.

| Figure | tt | ss | ff | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| bias: ib_vco_ua | 110.4 | 103.5 | 117.6 | 102.9 | 117.1 | 129.9 | 94.46 |
| bias: icp_r1_v | 0.2011 | 0.2105 | 0.1910 | 0.2045 | 0.1948 | 0.2162 | 0.1875 |
| bias: start_us | 0.835 | 0.859 | 0.781 | 0.929 | 0.830 | 0.886 | 0.788 |
| bias: restart_ns | 172.4 | 224.9 | 122.6 | 164.4 | 180.8 | 204.1 | 139.2 |
| bias: ib_off_na | 0.036 | 0.420 | 0.060 | 0.058 | 2.00 | 0.420 | 0.062 |
| bias: own_power_uw | 29.2 | 26.6 | 32.1 | 24.4 | 31.3 | 33.2 | 25.9 |
| buffer: power_mw | 1.691 | 1.372 | 1.833 | 1.339 | 1.509 | 1.272 | 2.065 |
| buffer: lop_swing_v | 1.234 | 1.011 | 1.308 | 1.028 | 1.174 | 1.094 | 1.303 |
| buffer: rise_ps, fall_ps | 68.2, 60.4 | 86.9, 81.0 | 44.5, 41.8 | 82.8, 77.8 | 56.7, 56.0 | 81.1, 75.3 | 52.1, 48.9 |
| buffer: duty_pct | 50.46 | 51.06 | 50.99 | 51.96 | 51.34 | 51.30 | 50.98 |
| buffer: skew_ps | -1.9 | -4.4 | -4.0 | -8.0 | -5.5 | -5.3 | -4.0 |
| mmd: missing, errors_next at 2.2 and 2.8 GHz | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| mmd: count at ratio 16 / 31 | 16 / 31 | 16 / 31 | 16 / 31 | 16 / 31 | 16 / 31 | 16 / 31 | 16 / 31 |
| mmd: div_delay_ps at 2.2 GHz | 351 | 9.5 (464) | 275 | 431 | 342 | 450 | 293 |
| mmd: power_mw at 2.8 GHz | 1.42 | 1.16 | 1.76 | 1.15 | 1.37 | 1.17 | 1.72 |

The bias cell now gives the VCO its 110 uA line (94 to 130 uA over the seven conditions); every
figure of the table comes from this run. The deck folds div_delay_ps into one input period, so a delay
longer than a period reads short (ss: 9.5 ps at 2.2 GHz stands for 464 ps).

## After the loop filter and detector mends

The loop filter's off divider now rests at vdd through an always-on header, and the detector's
flip-flops have keepers on their dynamic nodes, with a 10 Gohm node shunt in the detector-pump deck
and the pump's transfer run. These runs are on merge commit ae787dd (2026-12-23), schematic blocks
and the extracted bank.

| Run | Command | Out folder | CPU minutes |
|---|---|---|---|
| model at ss_cold | `signoff sim benches/crossings.toml model --corner ss_cold -j 1` | build/crossings/cross-model-b | fit 9.62, then stopped in the temperature case |
| noise at ss_cold, ff_wcs | `signoff sim benches/crossings.toml noise --corner ss_cold,ff_wcs -j 2` | build/crossings/cross-noise-b | 5.53, 5.69 |
| decks | `python3 benches/crossings.py --decks loopfilter,pfdcp --corners all --jobs 2` | build/crossings/cross-decks-b | about 8 minutes of wall time |

The loopfilter and pfdcp decks met every criterion at all seven conditions, ss_cold included.

| Figure | tt | ss | ff | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| loopfilter: leak_low_na, leak_high_na | 0.001, 0.037 | -0.013, 0.026 | 0.003, 0.090 | 0.000, 0.003 | -0.452, 0.237 | -0.013, 0.026 | 0.003, 0.090 |
| loopfilter: settle_ns | 107.7 | 147.1 | 81.2 | 144.4 | 92.8 | 109.0 | 114.1 |
| loopfilter: c1_error_mv | 0.006 | 0.122 | 0.000 | 0.118 | 0.001 | 0.008 | 0.009 |
| loopfilter: release_step_mv | -0.050 | 0.120 | -0.278 | 0.144 | -0.164 | 0.044 | -0.121 |
| pfdcp: up_mid_ua, dn_mid_ua | 89.4, 89.0 | 89.2, 88.8 | 89.6, 89.1 | 87.8, 87.9 | 92.6, 91.5 | 90.4, 89.3 | 89.2, 88.9 |
| pfdcp: up_window_pct, dn_window_pct | 99.4, 98.4 | 98.5, 98.0 | 99.6, 98.6 | 99.4, 99.4 | 99.0, 97.3 | 98.4, 96.9 | 99.6, 98.9 |
| pfdcp: mismatch_mid_pct | 0.44 | 0.38 | 0.57 | -0.02 | 1.26 | 1.25 | 0.37 |
| pfdcp: slope_lock_ua | 87.1 | 86.7 | 87.0 | 86.3 | 88.7 | 87.6 | 86.8 |
| pfdcp: static_offset_ns | 0.962 | 0.960 | 0.962 | 0.959 | 0.958 | 0.956 | 0.964 |
| pfdcp: skew_max_ps | 6.1 | 7.6 | 4.3 | 8.6 | 5.7 | 7.8 | 4.2 |
| pfdcp: sample_delay_ns, lead_delay_ns | 3.04, 2.49 | 3.45, 2.71 | 2.68, 2.25 | 3.26, 2.71 | 2.92, 2.28 | 2.84, 2.18 | 3.31, 2.86 |
| pfdcp: lockerr at 1 ns / 4 ns, both leads | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 |
| pfdcp: power_uw | 276 | 255 | 299 | 247 | 272 | 259 | 297 |

Noise bench:

| Figure | ss_cold | ff_wcs |
|---|---|---|
| jitter_ps | 0.801 | 0.904 |
| L at 100 kHz / 1 MHz / 10 MHz (dBc/Hz) | -99.3 / -107.3 / -125.1 | -97.5 / -107.1 / -125.9 |
| vco_l_1mhz_dbc_hz, margin against -117 | -116.34, -0.66 | -113.06, -3.94 |
| tail device, cross-coupled pairs, filter resistor | -120.1, -123.8, -132.2 | -117.1, -119.5, -128.6 |
| jitter by source: VCO, pump, MASH, divider, bias (ps) | 0.412, 0.615, 0.163, 0.138, 0.155 | 0.650, 0.567, 0.144, 0.121, 0.114 |

Model bench at ss_cold, before the temperature case: least bandwidth 0.8304 MHz, greatest 1.1418
MHz, peaking 1.293 dB, worst hop 10.78 us (32 to 33, band 5), worst cold start 46.60 us, hold on
channel 0 within 5.72 kHz with a fractional spur of -89.0 dBc at 2 MHz. The VCO's start was slow
there: vco_running_us 1.27 and vco_gate_settled_us 1.32, beyond the sequencer's 1 us VCO step (VCO
design failures, Gate settling beyond the VCO step at ss, -40 C).

Spur bench at ss_cold and ff_hot (`signoff sim benches/crossings.toml spur --corner ss_cold,ff_hot
-j 2`, build/crossings/cross-spur-b): ref_spur_dbc -68.82 and -65.08, as on 409b02a, so the filter's
former leak did not set the spur at ff_hot; mismatch samples -67.99 worst of five at ss_cold and
-63.58 worst of the four that had finished at ff_hot when this note was written. 1.6 to 2.2 CPU
minutes a run.

The loop bench was not run at the crossings: the mends arrived with too little time left for its
40 CPU minutes a crossing. The vco bench was not rerun, since neither mend touches the VCO's
netlist.

## Results of the first crossing runs

These runs predate the quiet tail and the pump's new reference branch, and are kept for the loop
filter and the detector-pump deck, which were not rerun on commit 409b02a.

### loopfilter

Run: `crossings.py`, first run (schematic).

| Figure | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| thevenin_ohm | 138.6 | 118.2 | 126.6 | 130.5 |
| preset_mv | 563.8 | 581.7 | 567.2 | 633.8 |
| settle_ns | 144.9 | 93.2 | 109.5 | 114.5 |
| c1_error_mv | 0.119 | 0.001 | 0.008 | 0.010 |
| release_step_mv | 0.225 | 0.222 | 0.317 | -0.166 |
| leak_low_na | -0.004 | -230.4 (miss) | -5.61 | -0.513 |
| leak_high_na | 0.007 | -98.0 (miss) | -1.69 | 0.078 |

### pfd and chargepump

Run: `crossings.py`, first run (schematic), with the pump's old reference branch. At ss_cold the deck
stops before its first figure.

| Figure | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| up_mid_ua, dn_mid_ua | no operating point | 80.0, 79.1 | 78.1, 77.3 | 77.1, 76.8 |
| up_window_pct, dn_window_pct | | 99.1, 97.3 | 98.6, 96.8 | 99.6, 98.8 |
| slope_lock_ua | | 76.6 | 75.6 | 74.9 |
| static_offset_ns | | 0.966 | 0.946 | 0.960 |
| skew_max_ps | | 2.5 | 4.8 | 3.2 |
| sample_delay_ns | | 2.92 | 2.84 | 3.31 |
| lead_delay_ns | | 2.28 | 2.17 | 2.86 |
| lockerr at 1 ns / 4 ns, ref and divider leads | | 0 / 1, 0 / 1 | 0 / 1, 0 / 1 | 0 / 1, 0 / 1 |
| power_uw | | 221 | 209 | 242 |

### vco_core and vco_tune on the old tail

The VCO bench's rows at the crossings before the quiet tail, with Magic's netlist of the bank.

| Figure | ss_cold, schematic bank | ss_cold | ff_hot | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|---|
| f_low_ghz | 2.2496 | 2.2591 | 2.3375 | 2.3954 (miss) | 2.2091 | 2.39 max |
| f_high_ghz | 2.5945 | 2.5815 | 2.6230 | 2.6990 | 2.5114 | 2.49 min |
| overlap_pct | 42.9 | 36.5 | 46.5 | 41.9 | 47.4 | 20 min |
| band_margin_mhz | 3.09 | 1.50 | 3.81 | 3.01 | 4.36 | |
| kvco_mhz_per_v | 79.4 | 67.4 | 65.2 | 59.6 | 69.0 | |
| power_mw | 1.88 | 1.88 | 2.50 | 2.43 | 2.35 | |

The ss_bcs miss was mended by a larger fixed capacitor (2.3842 GHz on the recentred bank, below); the
merged extraction and the quiet tail then took it past the limit again (above).

## Failures and mends

### tspc23 miscounted at ff, 105 C and 1.14 V

At ff_hot the divider counted 24 at ratio 16 and took the wrong count for every word with p3 low.
The divider flop of the last cell pulled xa low through modout on top of p. While p was low, the node
between them floated near 0.45 V, and at each modout rise it shared its charge into xa, which rose to
0.34 V. With the low NMOS threshold of ff at 105 C, that was enough to drain ya through the evaluate
stack within a clock phase, so out toggled a second time. We swapped the stack so that p, which is
static for a period, sits next to xa and modout is below it. xa now stays below 0.1 V at the modout
rise. Run: a scratch transient of the mmd deck at ff_hot with ratio 16, then the mmd deck at all
seven conditions.

### cml2cmos lost the clock at ss, bcs passives and 2.8 GHz

At ss_bcs the first cell's output swings only about 0.28 V, because the rppd loads are 10% low. At
2.8 GHz the level shifter's amp node then moved only from 0.19 to 0.76 V, clk1 never fell below
0.59 V and the first TSPC cell stopped. A wider tail or input pair in cml2cmos pulled amp lower
still. Larger loads in cml23 (2.46 k and 2.6 k) restored the count, but would raise the swing at wcs
to about 0.4 V and move the first cell's timing. We widened both mirror PMOS of cml2cmos from 2u to
3u instead, which keeps the mirror at 1:1 and lifts amp's high level to 0.89 V, so clk1 now swings
from 0.03 to 1.15 V there. After both mends the late word at ss_cold and 2.8 GHz is gone as well.
We did not run the two mends apart to tell which one cleared it. Together they slow div by about
20 ps at every corner. Run: scratch
transients of the mmd deck at ss_bcs, 2.8 GHz, ratio 16, then the mmd deck at all seven
conditions.

## Listed, not mended

- VCO range at ss_bcs (mended once, see the end of this note, and missed again on the merged
  bank and the quiet tail). With ss transistors at 105 C and
  bcs capacitors, band 15 of the extracted bank started at 2395.4 MHz, 5.4 MHz above the 2.39 GHz
  that the range must reach. The other three
  crossings and the CI corners cover the range. The bank and its fixed capacitor are in vco_tune.
  Moving the range down by about 10 MHz (for example a slightly larger fixed
  capacitor, with the margin at ff_wcs of 21 MHz at the top) was left open there.
- Loop filter leakage at ff_hot. With preset low, the 60 um header of the preset divider leaks
  273 nA at 105 C and the footer 44 nA, so the filter sources 230 nA into cp at 0.3 V and 98 nA
  at vdd - 0.3 V, against our criterion of 70 nA. No crossing of the other three and no CI corner
  comes near (6 nA at most). The current moves the static lead by about 31 ps (230 nA times the
  reference period over the pump current), and the lead still clears the MASH swing by about 90 ps.
  A header at l = 0.2u would leak about 1.8 times less for the same on-resistance, which is still
  above the criterion.
- pfdcp at ss_cold. The deck finds no operating point (gmin and source stepping fail, "trouble with
  node ib"), also with a nodeset on the bias nodes. The pump alone has one at that condition (ib at
  0.62 V, bleed 6.78 uA at mid-rail). With `.options rshunt=1e10` in a scratch copy, as in the mmd
  deck, the DC part runs and the pump meets its criteria there (up 75.9, 75.9, 75.5 uA and down
  75.4, 75.9, 76.0 uA at 0.3 V, mid-rail and vdd - 0.3 V, mismatch -0.04%). The transfer curve then
  stops at the 4 ns divider lead, because the detector starts from the new operating point in the
  state where up leads, so dn never lasts 4 ns and the divider-lead measure finds no edge. The
  detector and pump figures at ss_cold are therefore missing. The deck needs the shunt and a
  defined start of the detector.

After these runs the fixed capacitor of the bank was raised from two 17 um halves to two 17.2 um halves, about 14 MHz lower near 2.4 GHz, to bring band 15 under 2.39 GHz at ss_bcs (Band and varactor layout failures, Band 15 above 2.39 GHz at ss with bcs passives). The VCO figures above are from the bank before that change. The ss_bcs crossing was then rerun on the new bank (`signoff sim benches/crossings.toml vco --corner ss_bcs --out build/crossings/vco_ss_bcs`, 2026-12-22, commit 1cb3073's sources, extracted bank): f_low_ghz 2.3842 (met, 5.8 MHz under 2.39), f_high_ghz 2.6820, overlap_pct 41.1, band_margin_mhz 3.04, kvco_mhz_per_v 60.3, power_mw 2.42. The other three crossings were not rerun on the new bank; the CI corners were (CI 93145b4).

### Found on the quiet tail (commit 409b02a)

- range_low at ss_bcs: band 15 starts at 2.3926 GHz, 2.6 MHz above 2.39. The merged extraction raised
  the bands by about 8 MHz there. About 15 fF more fixed capacitance in the bank (about 11 MHz down)
  would leave about 9 MHz at ss_bcs and at the top end at ff_wcs (2.5106 GHz now). The bank is the
  drawn block, and the change needs its DRC, LVS and every VCO corner again.
- vco bench at ff_wcs: the tail probe still moves by 123.6 kHz between the halves of its count after
  40 ns; vtune behind the output section and the lowest varactor tap are still recovering from the
  start (about 20 and 15 ns). The tail runs need a start that has settled at this crossing.
- model bench at ff_hot: the fit's first plateau (band 0, lowest vtune) drifts by 0.284 MHz
  against 0.258 MHz, from the same start transient, 30 ns after start-up.
- model bench at ff_wcs: the temperature case stops on channel 37 (lock flag at 11.56 us, settled at
  12.70 us), the lock-detection fault already listed for the CI corners.
- noise bench at ff_wcs: the detector started with up and dn at mid-rail and lost the first
  reference edge of the edge-slew deck; cleared by the detector's keepers (ae787dd).
- noise and model benches at ss_cold: the pump's operating point, as in the detector-pump deck;
  cleared by the node shunt and the keepers (ae787dd). The model bench at ss_cold then stops in the
  temperature case on channel 32, as at ff_wcs.
- VCO start at ss_cold: the tail gate settles 1.32 us after en, beyond the sequencer's 1 us VCO step.
- The loop filter's leak at ff_hot and the detector-pump deck at ss_cold above are mended (ae787dd):
  0.45 nA at most, and every detector and pump criterion met at all seven conditions.

Each is in the failure notes of its block, with its cause and what remains.
