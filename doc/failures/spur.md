# spur

The spur bench (benches/spur.py) holds the bias, detector, pump and loop filter on transistors, with the vco_tune cell on vtune, at the pump's own balance and with the divider edges of the modulator's sequence on channel 39. It takes the ripple on vtune at 96 MHz and its harmonics over 24 reference cycles and turns it into sidebands with the VCO gain measured at the lock point. The pump and detector needed no change. The notes below are the bench's own failures and one finding about the row.

## Time step too coarse for the ripple

A first try at a 50 ps largest step read 1066 uV at 96 MHz and put the pump's balance 17 ps early, against 1049 uV and the balance of a 10 ps run. At 20 ps the run took 30,762 steps. A 40 ps step reads 1046 uV and a balance within 2 ps of the 10 ps run in 16,023 steps, and the bench uses it.

Run: the tt lock deck of the bench (schematic bank) rerun in scratch at 10, 20, 30, 40 and 50 ps.

## Sample check read a start-up transient

Probe and lock runs must be one mismatch sample, so the bench compares a pump current that both runs print. The first check read it 2.5 ns into the run, before the first edge, where the pump is still settling from its operating point. It read -9.77, -10.22 and -13.23 uA at a 20, 10 and 50 ps step, so it tested the step as well as the sample. The bench now reads it at time 0, which is the operating point and agreed to every digit at all three steps.

Run: the same scratch reruns.

## CPU over budget with the drawn bank

The first version cost 5.6 CPU minutes a run on the schematic bank and 8.6 with the extracted bank, whose VCO runs take about three times as long. Most of it was the band search and secant of tune() on 38 ns VCO runs, the 20 ps step and a 56-cycle lock run. The bench now finds the band and lock point with 20 ns runs to 0.5 MHz, measures the gain with the same runs, steps at 40 ps, and takes a 14-cycle probe and a 40-cycle lock run (16 cycles of start, 24 measured). It costs 4.1 to 5.3 CPU minutes a run, measured with the machine loaded by other runs. A 16-cycle start with 24 cycles measured reads the fundamental within 0.8% of a 24-cycle start with 32 measured.

Run: spur bench at tt, schematic bank (5.58 min) and extracted bank (8.58 and 6.36 min, then 4.03 min).

## Gain read in steps of 2 MHz/V

The first full run read 66.61, 66.64 and 66.61 MHz/V at tt, ss and ff. The VCO bench's runs print each crossing time to six digits, 0.1 ps in about 12 ns, so over a 12-cycle count and 50 mV the gain came in steps of about 2 MHz/V, and the three corners fell on the same step. The bench now has the run print the span of the count itself, to 0.01 ps, and reads 66.82 MHz/V at tt. Runs of the length that tune() uses give 66.02 MHz/V with the same fix, so the short runs read 1.2% high, or 0.1 dB on the figure.

Run: spur bench at tt, ss and ff (extracted bank), then the two gain runs at tt in scratch at both lengths.

## No pump or detector slip reaches the limit

A planted slip in the pump or detector was meant to push ref_spur above -40 dBc, which needs about 22 times the ripple. The ripple at 96 MHz is set by the charge that the pulses carry each cycle, which must balance the bleed, about 73 fC. Delivered as a narrow pulse each cycle, that charge makes 14 uA peak of current at 96 MHz. The largest current at 96 MHz that the pump can make is a square wave of its full 76 uA, whose fundamental is 48 uA, and one swinging from the full source to the full sink gives 97 uA. Those are 10.8 and 16.8 dB above the design, about -58 and -52 dBc at tt. A slip that keeps the loop locked therefore cannot fail the row, and one that breaks the pump stops the lock altogether. Swapping the gates of the up switches makes the pump answer a longer lag with less charge (-58.2 uA at tt, -51.6 uA at ss, -60.9 uA at ff), so the bench reports that the loop has no lock point and exits non-zero. A bench that gives no value is not a caught fault, so that slip is not planted.

Slips in the loop filter come closer. C2 written on the C1 node gave -44.27 dBc at tt (17.6 mV of ripple on vtune), and C2 written from cp to vtune, as if copied from the R3 line, gave -40.19 dBc at tt and -39.41 dBc at ff with the 88 uA pump. That last one fails the row only at ff and by 0.6 dB, which the next change to the bank or the pump could undo, so it is not planted either. The second circuit fault is instead a sizing slip in the bank (tests/faults/vco_tune_bit0_as_bit1.patch), caught by the bank's own lsb_step row.

Run: spur bench on patched copies at tt, ss and ff (extracted bank).

## Figures

The figures below come from one `signoff sim signoff/piafrac.toml spur -j 2` run, with the vco_tune extracted by Magic and every other block on its schematic. Channel 39 (2480 MHz) is the top of the band, where Kvco is highest because it goes as f cubed. The first harmonic is the worst in every run.

| Run | Band, vtune | Kvco (MHz/V) | Static offset (ns) | vtune ripple at 96 / 192 / 288 MHz (uV) | ref_spur (dBc) | CPU (min) |
|---|---|---|---|---|---|---|
| tt | 5, 0.563 V | 66.8 | 0.926 | 1049 / 251 / 110 | -68.75 | 4.85 |
| ss | 3, 0.608 V | 66.5 | 0.932 | 816 / 193 / 85 | -70.97 | 4.62 |
| ff | 7, 0.571 V | 67.1 | 0.946 | 1407 / 343 / 149 | -66.16 | 5.33 |
| tt sample 1 | 5, 0.600 V | 65.2 | 0.904 | 1088 / 261 / 115 | -68.65 | 4.07 |
| tt sample 2 | 5, 0.715 V | 57.6 | 0.960 | 1159 / 277 / 121 | -69.18 | 4.46 |
| tt sample 3 | 5, 0.518 V | 67.3 | 0.936 | 1082 / 260 / 114 | -68.41 | 4.69 |
| tt sample 4 | 5, 0.506 V | 67.3 | 0.951 | 1026 / 245 / 107 | -68.88 | 5.11 |
| tt sample 5 | 5, 0.471 V | 65.6 | 0.935 | 995 / 238 / 104 | -69.37 | 4.97 |

The static offset is the mean lag of the divider at the detector over the measured cycles, which lies within 3.5 ps of the balance that the lock run's own charges give. The samples use the kit's mismatch libraries with seeds 1 to 5, and each differs from the others in its pump (73.8 to 80.1 uA of answer, balance 0.904 to 0.960 ns) and in its VCO. The CPU times were taken with the machine loaded by other runs. The plan's -63 dBc came from about 0.3 mV of ripple. The bench measures about 1 mV on vtune and 4.4 mV on cp at tt, and with 66.8 MHz/V that gives the -68.8 dBc above.

With the schematic bank (`--schematic`, the present circuits/vco_tune.sp) the bench gives -66.67 dBc at tt, on band 8 at 0.676 V with 76.2 MHz/V and 1169 uV at 96 MHz, in 3.27 CPU minutes. The extracted bank tunes the channel on band 5 with less gain, and its wiring loads vtune more. An earlier version of the bench (20 ps step, 24 cycles of start, 32 measured, the gain read in steps, the first-cut bank) gave -67.31 dBc at tt on the schematic and -67.13 to -66.27 dBc over the five mismatch samples.
