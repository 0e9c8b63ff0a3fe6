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

## Tail copying its reference's flicker 220 times

Cause. The tail mirrored the bias cell's 10 uA line 1:220 through a gate filter at 0.8 MHz (design review, DR19). The flicker noise of the mirror's diode and of the bias cell reached the tail current below the filter's corner, and the tank's common-mode pushing turned it into -98.0 / -100.5 / -97.5 dBc/Hz at 1 MHz (tt / ss / ff), 2.2 to 3.1 ps of jitter.

Fix. vco_core takes a 110 uA reference copied 1:20 (diode XMD of 11 fingers, tail XMT of 220, both at l=0.3u), and the tail's gate is filtered by XRF (220 kohm rppd) and XCF1 to XCF8 (56 pF), a corner near 13 kHz, bypassed by XMBYP while preset is high. The free-running noise at 1 MHz came down by about 15 dB; the mirror's diode and the bias cell now give -141 to -148 and -129 to -135 dBc/Hz alone. The plan's -117 dBc/Hz is still missed at every corner (table in the next section): the white part alone sits at -117.6 to -118.4 dBc/Hz, and the tail device's own noise, mostly flicker, at -117.2 to -119.6.

Run: noise bench at tt, ss and ff on the new core (extracted bank).

## Device contributions missing from the held runs

The first run of the held deck with its common-mode runs written whole stopped on "the noise run lists no device contributions": ngspice keeps each device's contribution in the noise plot only when the noise command has its points-per-summary argument. The common-mode runs and the gate's run now end in 1.

Run: noise bench at tt.

## Held runs read the tail's slow noise 6 dB low

Cause. The held runs count slow noise through the current it drives into the tank nodes held at fixed voltages, times the common-mode ISF's DC term from a static current pushed into both nodes. A static step of the tail's gate moves the frequency by 983 MHz/V (tt, band 7, plus and minus 2 mV on XMT's gate in a probe copy of the core), about 39 kHz for each uA of tail current, against the 21 kHz/uA that the held runs imply: a tail current also changes the amplitude and the current of both pairs, which a current pushed into the held nodes does not. The tail path read 6.3 to 6.6 dB low at every corner.

Fix. The noise bench takes the tail path from its gate: the frequency moved by a 2 uA step of the mirror's reference (about 1.5 mV at the gate, -986 MHz/V at tt, which matches the probe), times the gate's noise from a .noise run of the held deck, L = K^2 S_v / (2 f^2). The tail device's own noise is referred to the gate through the filter resistor's, since both reach the held nodes through the same transconductance. The gate-referred flicker of a lone XMT at 0.8 to 2.9 mA, 2.6e-18 to 2.9e-18 V^2/Hz at 1 MHz, agrees with the 3.4e-18 V^2/Hz (flicker and thermal) that the bench refers to the gate at tt. The held figure of each group is still printed beside it.

Run: scratch probe of the core at tt (gate steps on XMT and XMP1, a lone-device .noise deck), then the noise bench at tt, ss and ff.

## Unlike devices summed as one source

Cause. The held baseband term weighted the square root of the summed density of all devices by the common-mode ISF, as if one source. The two PMOS devices of the cross-coupled pair conduct in opposite halves of the cycle, so their amplitudes added where their powers should, and the tail's stationary noise added to each: the baseband term at tt read -116.7 dBc/Hz lumped against -119.0 device by device. A gate step on XMP1 in the probe copy moved the frequency by 89 MHz/V, which with its gate-referred flicker of 2.3e-17 to 4.7e-17 V^2/Hz gives -127 to -130 dBc/Hz for each pair device, against -124 (flicker and thermal) from the held run device by device.

Fix. Each device off the tail path counts alone, weighted by its own noise-modulating function, and the devices add as powers. The cross-coupled pairs now read -119.1 to -122.6 dBc/Hz together, probably still a few dB high.

Run: noise bench at tt before and after the change; the probe runs above.

## Free-running noise by source on the new core

Noise bench, channel 19, extracted bank, dBc/Hz at 1 MHz. The tail path's groups count through the gate, the pairs through the held runs.

| Corner | Free running | White | Baseband | Filter resistor XRF | Tail device XMT | Mirror diode | Bias cell | Cross-coupled pairs |
|---|---|---|---|---|---|---|---|---|
| tt | -113.6 | -118.0 | -115.6 | -126.0 (9%) | -117.9 (59%) | -144.3 | -131.6 | -121.0 (29%) |
| ss | -114.9 | -118.4 | -117.5 | -129.7 (6%) | -119.6 (61%) | -147.9 | -134.8 | -122.6 (31%) |
| ff | -112.6 | -117.6 | -114.2 | -123.2 (13%) | -117.2 (51%) | -141.7 | -128.9 | -119.1 (33%) |

The shares in brackets are of the baseband part. The held runs alone read the filter resistor at -132.3 / -136.2 / -129.6 and the tail device at -124.2 / -126.2 / -123.5 dBc/Hz. The gate sensitivity is -986 / -664 / -1304 MHz/V. The plan's -117 dBc/Hz is missed by 2.1 to 4.4 dB. The white part alone leaves -122.5 to -126.2 dBc/Hz for every slow source together, against -114.2 to -117.5 now, so meeting the plan needs a lower white part as well as a quieter tail device (2.3e-18 to 4.9e-18 V^2/Hz at its gate at 1 MHz, on 220u by 0.3u) and quieter pairs. The filter resistor is not the limit.

Run: noise bench at tt, ss and ff on the new core with the pump's reference branch at 40 uA (`signoff sim signoff/piafrac.toml noise --corner C`), 5.0 / 5.3 / 6.5 CPU minutes.

## Filter resistor raised to 470 kohm

Cause. The 220 kohm resistor above met the design review's R C^2 of 4e-16 s F at 20 mS (DR23) at tt, but not at ff once scaled by the tail's gm squared: the tail's gm at its operating point is 21 / 13 / 27 mS at tt / ss / ff, which needs 4.2 / 1.7 / 7.5e-16, and 220 kohm and 56 pF with bcs passives (198 kohm, 50.5 pF) gave about 5.1e-16.

Fix. XRF is 470 kohm at tt (419 kohm with bcs passives), so R C^2 is 14.8 / 20 / 10.7e-16 with each corner's passives, and the corner falls to 6 kHz. The leakage times R doubles: the gate sits 32 / 16 / 52 uV below the diode with preset low, and the frequency differs from that with preset high by +31.8 / +9.3 / +68.4 kHz, within 0.2 MHz. In the noise bench the resistor alone reads -128.7 / -132.4 / -126.0 dBc/Hz at 1 MHz against -126.0 / -129.7 / -123.2 above, the free-running noise -113.8 / -115.0 / -112.8 dBc/Hz and the jitter 0.83 / 0.81 / 0.89 ps.

Run: the CI run of commit 7b1c7e0 (noise and vco benches at every corner, extracted bank).
