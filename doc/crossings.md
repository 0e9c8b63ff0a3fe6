# Crossing corners

CI runs every bench at the three corners of the specification (tt, ss at 105 C and ff at -40 C).
Before the corners count as closed, each block's shortest bench also runs once, outside CI, at the
crossings that the supply and temperature ranges allow. We ran them at the four conditions below.
The slow-cold and fast-hot crossings keep the passives of their CI corner, and the passive crossings
keep the supply and temperature of their transistors' CI corner. The VCO bench takes the coil Q of
the transistors' CI corner (10 with ss, 12 with ff).

| Crossing | Transistors | res, cap, hbt | vdd | Temp | coil_q |
|---|---|---|---|---|---|
| ss_cold | ss | wcs | 1.14 V | -40 C | 10 |
| ff_hot | ff | bcs | 1.14 V | 105 C | 12 |
| ss_bcs | ss | bcs | 1.14 V | 105 C | 10 |
| ff_wcs | ff | wcs | 1.26 V | -40 C | 12 |

`make crossings` runs `benches/crossings.py`, which copies each block deck into
build/crossings/CROSSING/DECK/, sets the kit's corner sections, vdd and .temp there, runs one ngspice
a deck with at most two at a time, and prints one table a deck. A deck that stops or a figure that is
not printed is a failure, as is a missed criterion. `make crossings-vco` runs the VCO bench at the
same four corners through `benches/crossings.toml`, with the drawn vco_tune bank extracted. Neither
is part of CI. The block decks take about 6 CPU minutes a crossing (mmd 3 to 5, pfdcp about 2, the
rest 20 s), and the VCO bench 15 to 35 minutes a crossing, depending on the load of the machine.
The block decks hold no bipolar device, so only the VCO configuration names the hbt corner.

Every block figure below is from a schematic. The VCO figures name the bank that was simulated.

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
| mmd | missing, errors_next at 2.2 and 2.8 GHz | 0 | the divider counts each word from 2.2 to 2.8 GHz |
| mmd | count at ratios 16 and 31 | 16, 31 | the ends of the ratio range |

## Results

### bias

Run: `crossings.py`, first run (schematic). Icp R1 spreads by 1.153 over the four crossings.

| Figure | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| ib_cp_ua | 9.382 | 10.65 | 11.82 | 8.602 |
| icp_r1_v | 0.2045 | 0.1948 | 0.2162 | 0.1875 |
| start_us | 0.871 | 0.810 | 0.866 | 0.752 |
| restart_ns | 36.5 | 63.1 | 78.4 | 14.6 |
| ib_off_na | 0.058 | 2.00 | 0.420 | 0.079 |
| own_power_uw | 24.4 | 31.3 | 33.2 | 26.0 |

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

### buffer

Run: `crossings.py`, first run (schematic).

| Figure | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| power_mw | 1.339 | 1.509 | 1.272 | 2.065 |
| lop_swing_v | 1.028 | 1.174 | 1.094 | 1.303 |
| rise_ps, fall_ps | 82.8, 77.8 | 56.7, 56.0 | 81.1, 75.3 | 52.1, 48.9 |
| duty_pct | 51.96 | 51.34 | 51.30 | 50.98 |
| skew_ps | -8.0 | -5.5 | -5.3 | -4.0 |
| off_supply_na | 3.2 | 239 | 36.8 | 26.0 |

### pfd and chargepump

Run: `crossings.py`, first run (schematic). At ss_cold the deck stops before its first figure.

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

### mmd (cml23, cml2cmos, tspc23, retimer)

Before: `crossings.py`, first run, with the circuits as they were. After: `crossings.py --decks mmd
--corners all`, with both mends below, at the CI corners and the crossings (schematic).

| Figure | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| before: errors_next at 2.2 / 2.8 GHz | 0 / 1 | 2 / 2 | 0 / no edges | 0 / 0 |
| before: count at ratio 16 / 31 | 16 / 31 | 24 / 31 | no edges | 16 / 31 |
| after: missing, errors_next at 2.2 and 2.8 GHz | 0 | 0 | 0 | 0 |
| after: count at ratio 16 / 31 | 16 / 31 | 16 / 31 | 16 / 31 | 16 / 31 |
| after: div_delay_ps at 2.2 GHz | 431 | 342 | 450 | 292 |
| after: power_mw at 2.8 GHz | 1.15 | 1.37 | 1.17 | 1.72 |

After the mends the deck also meets every criterion at tt, ss and ff. The divider delay at tt grew
from 332 to 351 ps. The deck folds div_delay_ps into one input period, so a delay longer than a
period reads short (ss: 9.5 ps at 2.2 GHz stands for 464 ps).

### vco_core and vco_tune

The VCO bench's rows at the crossings.

| Figure | ss_cold, schematic bank | ss_cold | ff_hot | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|---|
| f_low_ghz | 2.2496 | 2.2591 | 2.3375 | 2.3954 (miss) | 2.2091 | 2.39 max |
| f_high_ghz | 2.5945 | 2.5815 | 2.6230 | 2.6990 | 2.5114 | 2.49 min |
| overlap_pct | 42.9 | 36.5 | 46.5 | 41.9 | 47.4 | 20 min |
| band_margin_mhz | 3.09 | 1.50 | 3.81 | 3.01 | 4.36 | |
| kvco_mhz_per_v | 79.4 | 67.4 | 65.2 | 59.6 | 69.0 | |
| kvco_ratio | 1.685 | 1.658 | 1.309 | 1.326 | 1.578 | |
| power_mw | 1.88 | 1.88 | 2.50 | 2.43 | 2.35 | |

The first column comes from `signoff sim benches/crossings.toml vco --corner ss_cold` before the
layout key was added, with the bank's schematic of the last commit (one 0.93 pF fixed capacitor).
The others come from the same configuration with the layout key, so vco_tune is the drawn bank
extracted by Magic and the other blocks are schematics. `make layout` wrote the GDS at 05:26 and
again at 06:05, and the two extractions are identical. The band nearest 2440 MHz moves from band 9
at ff_hot to band 2 at ff_wcs.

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

- VCO range at ss_bcs (mended since, see the end of this note). With ss transistors at 105 C and
  bcs capacitors, band 15 of the extracted bank started at 2395.4 MHz, 5.4 MHz above the 2.39 GHz
  that the range must reach. The other three
  crossings and the CI corners cover the range. The bank and its fixed capacitor are in vco_tune,
  which we did not edit. Moving the range down by about 10 MHz (for example a slightly larger fixed
  capacitor, with the margin at ff_wcs of 21 MHz at the top) is left to the bank's owner.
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
  defined start of the detector, which belongs to the deck's owner.

After these runs the fixed capacitor of the bank was raised from two 17 um halves to two 17.2 um halves, about 14 MHz lower near 2.4 GHz, to bring band 15 under 2.39 GHz at ss_bcs (doc/failures/vco_tune.md). The VCO figures above are from the bank before that change. The ss_bcs crossing was then rerun on the new bank (`signoff sim benches/crossings.toml vco --corner ss_bcs --out build/crossings/vco_ss_bcs`, 2026-12-22, commit 1cb3073's sources, extracted bank): f_low_ghz 2.3842 (met, 5.8 MHz under 2.39), f_high_ghz 2.6820, overlap_pct 41.1, band_margin_mhz 3.04, kvco_mhz_per_v 60.3, power_mw 2.42. The other three crossings were not rerun on the new bank; the CI corners were (CI 93145b4).
