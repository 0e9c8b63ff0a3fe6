# noise

The noise bench (benches/noise.py) builds the jitter budget at one corner for channel 19 (2440 MHz), the channel of the loop bench. It tunes the VCO's band and lock point at the corner, runs the pump bench and the loop filter fit, takes device noise from .noise at the cycle's bias points and the VCO's free-running phase noise from the impulse sensitivity library, and shapes each source with the linear loop. The figures are estimates, not a measured jitter.

## .noise did not converge with kit cells tied to a rail

The first pump deck's operating point converged with gmin stepping, but the noise analysis then stopped with "Too many iterations without convergence". The kit buffers whose inputs sit on a rail leave internal nodes with no DC path, as the loaded VCO deck already notes. We set rshunt=1e10 and itl1=1000 in every .noise deck, and both runs converge.

Run: scratch pump deck at tt, schematic.

## Spectrum plots renamed after destroy

The decks that hold several .noise runs first destroyed each finished plot, and the next `setplot noise1` failed: ngspice numbers the new plots on. The decks now keep every plot and address the spectra as noise1, noise3 and noise5. The control variables that carry the first cell's common mode and the trip points across plots were vectors of the operating-point plot and were lost with it; they are now `set` variables.

Run: scratch pump and edge decks at tt, schematic.

## meas deriv fails in a control block

`meas tran ... deriv v(x) when v(x)=...` failed on every edge, although the crossing itself was found. The edge deck reads each slew as the time to cross a window about the switching level (0.2 vdd for CMOS edges, 0.1 V for the first cell's differential output) instead.

Run: scratch edge deck at tt, schematic.

## Negative slew of the first cell at ff

At ff the first cell's differential output starts above the top of the slew window, so the nth rise through the top came one edge before the nth rise through the bottom, and the bench read -0.13 V/ns and stopped. The top of the window is now read as the first rise after the bottom's crossing.

Run: noise bench at ff, extracted bank (build/signoff/piafrac.sim.noise).

## Dynamic flops have no switching point at DC

The detector and the retimer are TSPC flops. A DC sweep of the detector's reference input left up at 0.655 V with ref at 0, on a node held only by leakage, and the retimer's output answered its clock with a gain of 0.23 above 100 kHz. Their low-frequency noise at such a point is not that of an edge. We keep only the retimer's output noise above fref/2 (the node's own bandwidth), over the retimer's slew, and give each of the detector's two flops the retimer's noise over the slew of up and dn. The detector's share is about 0.01 ps, so the approximation does not move the total.

Run: scratch DC sweeps at tt, schematic.

## The level shifter's output noise overstated its jitter

At its trip point the level shifter (cml2cmos) has a gain of 48 up to about 100 MHz, and its output noise integrates to 13.7 mV rms, which over its output slew gave a jitter far above the first cell's. In an edge the output crosses the linear region far faster than that gain can follow. The bench now refers the shifter's noise to its input, integrates it up to the shifter's unity-gain frequency and divides by the slew of the first cell's output, which drives it.

Run: scratch edge deck at tt, schematic.

## Bias noise summed with one sign

The first budget added the bias cell's noise in the three pump states (bleed only, up on, both on) as fully correlated with one sign, and the bias came out as the largest source, 0.88 ps of 1.30 ps at tt. The bias and the pump's NMOS reference branch scale the up, down and bleed currents together, so each state's share of that noise follows its own output current: -7.0 uA bleed only, +70.4 uA with up on, -6.7 uA with both on. At the static offset those currents weight to -0.05 uA, so the slow part cancels. The bench now adds that group with the states' signs and keeps the rest of the pump as correlated, which is exact for devices that feed only the up, the down or the bleed current. The bias fell to 0.14 ps and the total to 0.84 ps at tt.

Run: noise bench at tt with a scratch VCO stand-in (build/signoff/piafrac.sim.noise), schematic bank, then extracted bank.

## Trapezoid error on coarse grids

The first integral was a trapezoid in log frequency, which read a flat -100 dBc/Hz 0.44% high on a grid of ten points a decade. The integral now takes each interval as a power law, exact for flat and for 1/f^n spectra; the budget grid has 100 points a decade.

Run: tests/test_noise.py.

## Figures

All figures come from the noise bench (`signoff sim signoff/piafrac.toml noise --corner C`) with the extracted vco_tune bank, every other block on its schematic, and the VCO's free-running noise from the impulse sensitivity library (benches/pllbench/isf.py). Channel 19, 2440 MHz.

| Corner | Jitter, 10 kHz to 10 MHz | Largest source | L at 100 kHz / 1 MHz / 10 MHz | VCO free running at 1 MHz | CPU |
|---|---|---|---|---|---|
| tt | 3.32 ps | VCO, 3.23 ps (pump 0.71 ps) | -86.6 / -95.0 / -122.2 dBc/Hz | -97.5 dBc/Hz | 17.6 min |
| ss | 2.89 ps | VCO, 2.77 ps (pump 0.75 ps) | -87.9 / -96.0 / -124.3 dBc/Hz | -98.8 dBc/Hz | 12.4 min |
| ff | 3.65 ps | VCO, 3.58 ps (pump 0.66 ps) | -85.8 / -94.8 / -120.7 dBc/Hz | -96.8 dBc/Hz | 15.0 min |

The 3 ps row fails at tt and ff and holds at ss, and the 2.5 ps stretch row fails at every corner. The ss run used the level shifter before its PMOS loads went from 2u to 3u; the divider's share is 0.1 ps, so the change does not move the total. The VCO sets the jitter: its free-running noise at 1 MHz is about 20 dB above the plan's -117 dBc/Hz, and nearly all of it is the common-mode baseband term of the impulse sensitivity library (low-frequency noise at the tank's common mode through a pushing of 33 to 40 kHz/uA), while its white part alone is -118.5 to -118.8 dBc/Hz. The loop's own sources add about 0.8 ps, most of it the pump's flicker in its PMOS reference branch (XMpref and XMnpb), which the up source copies with a gain of 7.6 for about 12% of each period.

The CPU column is the whole bench. At ff the VCO's phase noise took 7.7 of the 15.0 minutes, and the band search, the band's curve and the pump bench most of the rest; the extracted bank makes each VCO run about three times slower than the schematic's. That is above the 10 minutes a corner we aimed at.

The bench does not model the pump's mismatch folding the modulator's noise, the reference's close-in noise above its floor, or supply noise.


## Pump reference branch copied 8.8 times

Cause. With the quiet VCO tail the pump became the largest source of jitter, 0.72 / 0.78 / 0.67 ps at tt / ss / ff, and the total reached 1.02 / 0.99 / 1.09 ps against the design's 1 ps aim. In the up state 94% of the pump's own noise at 10 kHz came from the flicker noise of its PMOS reference branch (XMnpb and XMpref at 10 uA), which the up source copies 8.8 times.

Fix. The branch runs at 40 uA on 20 units instead of 10 uA on 5, at the same current densities (XMnpb, XMncpb, XMpref and XMpcref four times as wide, XRp a quarter of its resistance), so that the up source copies it 2.2 times. The branch's share of the up current's noise falls by 6 dB; the pump's jitter fell to 0.55 / 0.59 / 0.51 ps. What is left of the pump's noise is shared by the rest of the branch, the up source XMpsrc and the bleed XMnbl, which runs for the whole period.

Cost. 30 uA more supply current (pump bench at tt: 146.0 to 176.4 uA, 239 to 276 uW with the detector), about 90 um^2 more gate area, and no loss of headroom, since every device keeps its current density. The copies are unchanged: up current 89.40 to 89.38 uA at mid-rail, up/down mismatch 0.46 to 0.44%, transfer slope near lock 86.7 to 87.1 uA (the stiffer PMOS bias node sags less during a pulse), static offset 0.962 to 0.961 ns, pulse widths and skew unchanged. The reference spur at tt reads -67.03 dBc (-67.24 to -66.69 over five mismatch samples).

Run: pump bench (benches/pfdcp.sp) at tt before and after, the noise bench at tt, ss and ff, and the spur bench at tt.

## Attempts on the jitter row

1. First cut (table above, 76 uA pump, tail gate RC at 57 MHz): 3.32 / 2.89 / 3.65 ps at tt / ss / ff.
2. Tail gate filter raised to a 0.8 MHz corner (doc/failures/noise_vco.md): 3.53 ps at ff, still over 3 ps.
3. Pump back to 88 uA with the 8 uA bleed, with the same filter: 3.11 / 2.16 / 3.12 ps in the CI runs of commits 0fc8889 and 93145b4 (identical figures). The VCO gives 3.02 / 1.98 / 3.03 ps of it and the pump 0.71 / 0.77 / 0.67 ps; the free-running VCO sits at -98.0 / -100.5 / -97.5 dBc/Hz at 1 MHz.
4. Quiet VCO tail (110 uA reference copied 1:20, gate filter of 220 kohm and 56 pF), with the tail path counted through its gate (the VCO phase noise failures, on the held runs): 1.02 / 0.99 / 1.09 ps. The VCO gives 0.65 / 0.51 / 0.81 ps of it and the pump 0.72 / 0.78 / 0.67 ps; the free-running VCO sits at -113.6 / -114.9 / -112.6 dBc/Hz at 1 MHz.
5. Pump reference branch at 40 uA (section above): 0.90 / 0.85 / 0.99 ps, the VCO 0.65 / 0.51 / 0.80 ps and the pump 0.55 / 0.59 / 0.51 ps. The 3 ps row and the 2.5 ps stretch row are met at every corner, and the 1 ps aim just holds at ff.

Before these two, the best figure at the worst corner was 3.12 ps at ff, against 3 ps. A lower tail filter corner alone would have outlasted the sequencer's 1 us of VCO start, so the fix was the redesigned tail of attempt 4, whose filter is bypassed while preset is high. The VCO is again the largest source at tt and ff; its free-running noise still misses the plan's -117 dBc/Hz at 1 MHz by 2.1 to 4.4 dB, mostly through the tail device's own flicker noise.
