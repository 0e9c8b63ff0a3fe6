# VCO phase noise failures

All runs here are scratch runs of the schematic at tt, band 8, vtune 0.6 V, with the loads of the vco bench, made while writing the impulse sensitivity function (ISF) estimate in benches/pllbench/isf.py. The figures of the last section come from the final version of that estimate (28 kicks).

## Phase steps read through the frequency drift

The first kick run fitted a common period and a step through five crossings before and five after each kick. The residuals came out at 0.04 to 0.08 ps against steps of about 0.8 ps, because 20 to 60 ns after the start the period still falls by about 0.01 ps a cycle. A quadratic term in the fit takes the drift, and the residuals dropped to 0.002 to 0.006 ps. Run: a six-kick scratch transient at 200 steps a cycle.

## Common-mode DC term read short by the kicks

The kicks go into tankp alone, so that their even harmonics give the common-mode ISF, whose DC term turns slow noise into phase noise. That DC term kept growing with the number of recovery cycles skipped after each kick, 0.12, 0.16, 0.19 and 0.21 for 2, 3, 4 and 5 cycles, while the differential part had settled to within about 3%. After a common-mode charge the bias takes longer to settle than the spacing of the kicks allows. A static current of 20 uA into each tank node moved the frequency by 710 kHz up and 709 kHz down for the two signs, which gives a DC term of 0.36. The estimate now takes the DC term from that static pushing, and keeps the kicks for the harmonics. Runs: the 32-kick transient, and pushed runs of 60 ns at 50 steps a cycle with 20 uA, 0 and -20 uA.

## A kick on a crossing

The second full run stopped on its own linearity check, with the kicks of twice the charge reading an ISF 36% of its peak away from the fit. One of them sat 0.01 ps before a rising crossing, so its leading half had already moved the crossing that the fit took as the last one before the kick. Crossings less than half a kick width before the kick now count as recovery crossings, and the next run read the larger kicks within 6.5% of the fit.

## Free-running noise far above the plan

The estimate gives -97.7 dBc/Hz at 1 MHz against the plan's -117 dBc/Hz. The white part alone (cross-coupled pairs, bank, loads and coil near the carrier) gives -118.6 dBc/Hz, close to the plan, and the coil alone -129.2 dBc/Hz. The rest is slow common-mode current pushing the frequency, about 18 kHz for each uA of tail current. At the balanced bias point the common-mode current noise at 1 MHz is 1.4e-19 A^2/Hz, and nearly all of it is mirrored 220 times from the tail's diode (4.5e-20, mostly its flicker noise) and from the bias block (about 9e-20 from six devices). The tail gate filter of 2.8 kohm and 1 pF has its corner near 57 MHz and does nothing at these offsets. This is not fixed here. The vco_core owner has the choice of a diode of larger area with a smaller mirror ratio, a much lower filter corner on the tail gate, or less common-mode pushing in the tank.

## Tail gate filter at 0.8 MHz

The common-mode term comes from flicker noise of the tail mirror's diode and of the bias cell, copied 220 times into the tail. The tail gate's RC (2.8 kohm, 1 pF) had its corner near 57 MHz and filtered none of it. We raised it to about 40 kohm and 5 pF, a 0.8 MHz corner whose 0.2 us time constant still settles within the sequencer's 1 us of VCO start. At ff the free-running noise at 1 MHz fell from -96.8 to -99.7 dBc/Hz and the loop's jitter estimate from 3.65 to 3.53 ps, still over 3 ps. Most of the integral lies below the loop bandwidth, under the filter's corner, and a corner low enough to reach it would outlast the VCO start step. The jitter row stays open.

Run: noise bench at ff with the extracted bank, before and after the change (the 76 uA pump in both).
