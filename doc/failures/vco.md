# VCO design failures

## Tail current too low at ss

With cross-coupled pairs of 60 um (NMOS) and 120 um (PMOS) the tank common mode settled near 0.6 V at ss, which left the NMOS tail only 54 mV of drain voltage. The tail sat deep in triode and gave 1.29 mA instead of 1.8 mA, and the start-up gain margin at ss with coil Q 10 came out at 1.96 in the lowest band. We widened the pairs to 100 um and 200 um, which lowers both gate-source voltages and raises the tail drain to about 0.1 V before start-up, and raised the mirror ratio to 220:1 to recover the current lost in the tail. The failing case was the AC start-up margin deck at ss, band 15, vtune at vdd/2.

## Frequency drift after start-up

A 150 ns transient at tt (band 8, vtune 0.6 V) drifted by 9 to 15 MHz over the first 100 ns, with a time constant of about 25 ns. When the oscillation starts, the tail node rises from its DC value of about 0.1 V to an average of about 0.3 V. The step coupled through the gate-drain capacitance of the 550 um tail into the mirror gate, and with the mirror in weak inversion a 9 mV kick moved the tail current by about 20%. We cut the tail to 220 um of 1 um fingers, so the mirror runs in moderate inversion and the coupling capacitance is smaller. The benches also start the tail node at a quarter of vdd with an initial condition, after which the same run settles to within 0.1 MHz in 40 ns and within 10 kHz in 80 ns.

## Varactor bias taps pulled by the tank swing

The varactor diffusions are AC-coupled, so when the swing builds up their average charge moves and the bias taps are pushed by up to 60 mV. With 31 kohm feed resistors and a divider of about 15 kohm per tap the taps took more than 50 ns to recover, which showed as a slow frequency drift of several MHz in the same 150 ns run. The feed resistors are now about 10 kohm and the divider draws about 115 uA, which brings the recovery below 10 ns at a cost of about 4% of tank Q.

## Targets still missed

Three targets of the plan are not met by this first cut, and none of them is a row of the specification.

- Kvco at vdd/2 reads 75.5, 78.5 and 76.5 MHz/V at tt, ss and ff against 52 to 73 MHz/V. Cutting the varactors by about 12% would bring it in, but would shrink the band margin at ss from 4.7 MHz to about 2 MHz, so we left it until the band step is revisited.
- The core draws 2.41 mW at tt against a budget of 2.2 mW. Less tail current would cut the start-up margin at ss, which is already short.
- The start-up gain margin at ss with Q 10 is 2.42 in band 15 against 2.5 (3.19 in band 0, 2.68 in band 8), from a scratch AC run at vtune = vdd/2.

Runs: the vco bench at tt, ss and ff, and the scratch start-up margin deck at ss.

## Gate drift read from the tail's ripple

The vco bench's tail runs first read the filtered gate's drift as its value at the end of the count less that at its start. At tt they printed 57 to 60 uV in every run, preset high and low alike, against a gate that does not move: the tail node swings at twice the carrier, and through the tail's gate-drain capacitance the gate carries a ripple of about 100 uV, so two single points read its phase. Averaged over whole cycles (the second half of the count against the first) the same run drifts by 0.5 uV, and the bench now reads the gate, its depth below the diode and its drift that way.

Run: the vco bench at tt (extracted bank), then its preset-low tail run rerun in scratch with the averages.

## Start step held on the filtered gate

Every VCO deck starts the tail node at a quarter of vdd. While oscillating it sits 20 mV higher at ff (0.3356 V against 0.315 V), and the step that the start makes reaches the gate through the same capacitance as 44 uV (the diode moves by 0.5 uV). With the bypass closed that charge leaves in about 0.2 us; with it open it stays for 12 us, so the preset-low run measured a gate 44 uV above its settled value, 16 uV above the diode's mean over the count where the operating point put it 28 uV below. The frequency difference read 5.5 kHz at ff. The tail runs now start the tail node at its mean from a probe run with preset high: the gate then sits 24.1 uV below the diode's mean over the count against 27.8 uV at the operating point, and the difference reads 35 kHz, in the sense that the leakage sets: a lower gate, less tail current and a higher frequency. At tt and ss the gate sits 14.8 and -6.2 uV below the diode's mean against 17.0 and 8.3 uV at the operating point. The 14.5 uV left at ss remain with the tail node started at its mean; with a tail gm of 20 to 30 mS and -36 kHz/uA they are worth 10 to 15 kHz, against the 0.2 MHz that the plan allows.

Run: scratch tail runs at ff (band 10, vtune 0.63 V) on the corner's netlist, before and after; then the vco bench at tt, ss and ff.

## Pushing with the bypass open

A first pushing run took the 20 uA from the tail node with preset low. The added current moves the tail node's mean, and the start step then left a different charge on the gate than in the run without it: at tt it gave -42.8 kHz/uA where the same pair with preset high gives -43.8 kHz/uA. The bench measures pushing with preset high, where the gate follows the diode as it does at DC once the filter has settled.

Run: scratch tail runs at tt (band 8, vtune 0.6 V).

## Tail figures

These runs, and the slips below, had the filter resistor at 220 kohm; it is now 470 kohm, which doubles the leakage times R (the CI figures are in the history of runs).

From `signoff sim signoff/piafrac.toml vco` at each corner, extracted bank with every other block on its schematic, on the band nearest 2440 MHz at vdd/2. Pushing is the frequency change for 20 uA taken from the tail node, which adds to the current that the pairs carry, with preset high. The preset-low run starts from its operating point, the filter's state after many time constants, in which the resistor carries only the gate's leakage.

| Corner | Band | Pushing (kHz/uA) | Preset high (MHz) | Preset low (MHz) | Low less high (kHz) | Gate below the diode, operating point / over the count (uV) | Gate drift over the count (uV) | Bench CPU (min), steps |
|---|---|---|---|---|---|---|---|---|
| tt | 7 | -43.88 | 2444.7786 | 2444.7954 | +16.8 | 17.0 / 14.8 | +0.5 | 11.04, 303,581 |
| ss | 5 | -36.14 | 2438.8274 | 2438.8329 | +5.6 | 8.3 / -6.2 | +2.1 | 11.06, 303,581 |
| ff | 10 | -44.26 | 2432.2763 | 2432.3114 | +35.1 | 27.8 / 24.1 | +0.8 | 13.64, 303,628 |

The four tail runs (a probe and three measured) take 28,784 of those steps, 9.5% of the bench. The CPU minutes were taken with the machine loaded by other runs (2.18 to 2.69 ms a step).

## No slip in the new tail reaches a locked row

A planted slip in the new tail was meant to push the jitter row past 3 ps or move a range row of the vco bench. The table has the slips tried, each a one-line change to circuits/vco_core.sp, with the noise bench's jitter (channel 19, extracted bank) and the VCO figures that bear on the vco bench's rows. The clean tail gives 0.92 ps at tt, of which the VCO 0.49 ps, at -114.3 dBc/Hz at 1 MHz.

| Slip | Change | Jitter (ps) | VCO at 1 MHz (dBc/Hz) | Other figures |
|---|---|---|---|---|
| bypass polarity | XMBYP drawn as an NMOS: closed in lock, open while preset is high | 2.40 tt, 2.67 ff | -98.9 tt, -97.9 ff | the filter is gone in lock; the gate still starts at the diode's voltage in the benches |
| filter capacitor, one side a tenth | units of 68.3 x 6.83 um, 5.6 pF | 1.49 tt | -110.6 tt | corner 130 kHz |
| filter capacitor, both sides a tenth | units of 6.83 x 6.83 um, 0.56 pF | 2.29 tt | -101.6 tt | corner 1.3 MHz |
| mirror ratio of the first cut | diode of one finger, 1:220 from the 110 uA reference | 0.76 tt | -119.3 tt | band 0 at vdd - 0.3 V: 2506.7 MHz tt, 2497.4 MHz ss (range_high needs 2490 MHz); band 15 at 0.3 V: 2218.6 MHz tt; core 5.14 mW tt; Kvco 46.8 MHz/V |
| off pull-down on the filtered gate | XMOFF drain on gate | | | preset low less high: +13.0 kHz ss, gate 20.4 uV below the diode (8.3 uV clean) |
| bypass n-well on vdd | XMBYP bulk on vdd | | | preset low less high: -0.286 MHz ss (gate 430 uV above the diode), +33 kHz ff. The whole vco bench at ss prints every figure and exits 1 with the failure, and signoff then reports the three range rows as not measured (11.5 CPU minutes) |

Even with no filter in lock the jitter stays 0.33 ps under the limit at ff, of which the loop's own sources give about 0.8 ps in quadrature; a tail with the first cut's mirror ratio runs quieter and 65 to 96 MHz lower at the top of the range (ss, tt), still 7 MHz inside range_high at ss. Only the bypass's n-well on vdd breaks a figure: the vco bench's difference between preset low and high, at ss, where the bench fails and says why. That figure is not a locked row, and a bench that stops is no caught fault for a row, so the slip is planted against a check of its own (next section).

Run: noise bench on patched copies in scratch at tt and ff (4.7 to 5.7 CPU minutes each); single VCO runs at the range ends at tt and ss on the mirror slip's netlist; the vco bench's tail runs at ss and ff on the pull-down and n-well slips' netlists, and the whole vco bench at ss on a patched copy with the n-well slip.

## The n-well slip planted against the tail check

`make tail-check` (benches/tailcheck.py) runs the vco bench's three tail runs alone at the hot slow corner (ss, 105 C, 1.14 V, wcs passives) on the schematic bank, band 8 at vdd/2, and fails when preset low and high differ by more than 0.2 MHz. It takes about 1 CPU minute. The fault vco_bypass_well_vdd (tests/faults/vco_bypass_well_vdd.patch) ties the bypass's n-well to vdd, and signoff's faults check expects the check to fail with its message. With the 470 kohm resistor the clean check reads +9.1 kHz (gate 15.6 uV below the diode) and the patched copy -0.497 MHz (gate 811 uV above the diode).

Run: `make tail-check` in the repository and in a patched copy, before CI.

## Tail probe still settling at ff with wcs passives

At the ff_wcs crossing (ff, 1.26 V, -40 C, wcs) the vco bench measured every band and range figure and then stopped in its first tail run, the probe with preset high: the frequency moved by 123.6 kHz between the halves of its 32-cycle count, against the bench's 100 kHz. The other crossings read 78.0 (ss_cold), 14.9 (ff_hot) and 18.6 kHz (ss_bcs) in the same run.

Cause. Not the tail node's start: the probe deck rerun with the tail node started at its mean (0.392 V instead of a quarter of vdd) still moves by 112 kHz. A 160 ns run of the same deck shows the tank at 2447.84 / 2448.27 / 2448.50 / 2448.58 MHz over 16-cycle windows from 30, 40, 60 and 100 ns. Two nodes are still moving at 40 ns: vtune, fed through the filter's output section, is pulled 4 mV low by the varactor gates' charge as the swing builds and comes back with about 20 ns (0.6258 V at 20 ns, 0.6288 at 40 ns, 0.6298 at 100 ns, at 70 MHz/V), and the lowest varactor bias tap sp0 falls from 0.923 to 0.903 V with about 15 ns. The swing is largest at ff with 1.26 V and the wcs resistors are slowest, so only this crossing outlasts the 40 ns.

Fix. This is the bench's start, not the product, where the tank runs for 1 us before the loop closes. The tail runs now count from 60 ns instead of 40 ns; the drift criterion stays at 100 kHz. At ff_wcs on the new bank (commit 16fea6e) the tail runs then read preset_shift_mhz +0.059, tail_pushing -52.2 kHz/uA and gate_below_diode 43.4 uV; at ss_bcs -0.011 MHz. The tail check at ss, 105 C and 1.14 V still passes with the longer start (`make tail-check` on commit 4f44597, gate 15.6 uV below the diode); its planted fault runs in CI.

Runs: the vco bench at the four crossings (build/crossings/cross-vco, commit 409b02a), then scratch reruns of its ff_wcs probe deck (tail start 0.392 V; 160 ns with the tap and vtune averages); after the fix, `signoff sim benches/crossings.toml vco --corner ss_bcs,ff_wcs -j 2 --out build/crossings/lead-vco` (commit 16fea6e).

## Gate settling beyond the VCO step at ss, -40 C

At the ss_cold crossing the model bench's start-up run read vco_running_us 1.27 and vco_gate_settled_us 1.32 (0.60 and 0.68 at ss_bcs, 0.80 and 0.88 at ff_wcs), beyond the sequencer's 1 us VCO step, which the plan asks the gate to meet. The bypass PMOS has its source at the diode's 0.54 V there, and its threshold is highest when cold. The cold start still settled within 46.60 us on every channel, since the search's first window follows, but the first SAR counts may read a VCO still moving.

What remains. A stronger bypass at the cold corners (wider, or an NMOS beside the PMOS) or a longer VCO step in the sequencer. Not a row of the specification.

Run: `signoff sim benches/crossings.toml model --corner ss_cold -j 1 --out build/crossings/cross-model-b` (merge commit ae787dd).
