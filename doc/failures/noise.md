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


## Attempts on the jitter row

1. First cut (table above, 76 uA pump, tail gate RC at 57 MHz): 3.32 / 2.89 / 3.65 ps at tt / ss / ff.
2. Tail gate filter raised to a 0.8 MHz corner (doc/failures/noise_vco.md): 3.53 ps at ff, still over 3 ps.
3. Pump back to 88 uA with the 8 uA bleed, with the same filter: 3.11 / 2.16 / 3.12 ps in the CI runs of commits 0fc8889 and 93145b4 (identical figures). The VCO gives 3.02 / 1.98 / 3.03 ps of it and the pump 0.71 / 0.77 / 0.67 ps; the free-running VCO sits at -98.0 / -100.5 / -97.5 dBc/Hz at 1 MHz.

Best figure at the worst corner: 3.12 ps at ff, against 3 ps. A lower tail filter corner would outlast the sequencer's 1 us of VCO start, so the next step is in vco_core itself (a tail diode of larger area with a smaller mirror ratio, or less common-mode pushing in the tank), which is a redesign of that block and is not started.
