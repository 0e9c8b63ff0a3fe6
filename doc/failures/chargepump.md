# chargepump

## Mirror drains in triode

The first bias resistors were 1u by 30u (about 8 k), which left the NMOS mirror drains at 58 mV. The sources sat in triode, so the copies followed their drain voltage: up read 90.3 uA against 88.0 uA for down at mid-rail (2.6%), and the bleed moved with out. We made XRn and XRp 0.5u by 40u (about 21 k) and the sources 1u long. The drains now sit near 0.12 V and the mismatch at mid-rail is 0.5%.

Run: schematic DC sweep of out from 0.3 V to vdd-0.3 V with up, then dn, held on, at tt, ss and ff.

## Dump node sag flattened the transfer curve

With 10 uA in each follower and 1.35 pF on dump, dump sagged about 95 mV during a 2 ns up pulse and stayed about 60 mV below out for the rest of the cycle. When dn then steered pd from dump to out, pd took charge from out in proportion to the pulse width, and the slope of the transfer curve fell to 82 to 84 uA. We doubled the follower tails to 20 uA each, narrowed the cascodes to 0.4 of the mirror units at l=0.3u so that pu and pd carry less capacitance, and settled on 2.4 pF for dump. The slope near lock is now about 86.5 uA at every corner. The rest of the shortfall comes from out moving on C2 during the pulse while dump lags. With cp held by a 6 nF capacitor the same circuit reads 88 uA.

Run: schematic transient of benches/pfdcp.sp at tt (transfer curve).

## Loop gain at the top of the peaking window

The measured VCO gain is 75 to 79 MHz/V at vdd/2, about 25% above the plan, and the bands' curves are S-shaped, with the slope near 0.55 V about 1.15 times the mean over the pump window. A linear estimate with the tt tuning curves, the pump's transfer slope of 86.5 uA and the filter at its passive corners read 1.01 to 1.28 MHz of bandwidth over the corners, with 1.42 dB of peaking at ss and 1.59 dB once the bias spread of Icp R1 (about 7.5%) is added. The R1 C2 pole falls to 1.31 MHz at wcs passives and meets the crossover. We cut the pump to 38 units (76 uA) and the bleed to 7 uA, so the static lead stays near 0.95 ns. The same estimate then gives 0.82 to 1.21 MHz and at most 1.30 dB. No pump setting buys more than about 0.2 dB of margin, because the peaking rises at both ends of the gain range. Cutting the varactors instead would shrink the band margin at ss from 4.7 MHz to about 2 MHz.

Run: linear-loop estimate (model/linear_loop.py) on the vco bench's tt curves, with ss and ff scaled from their Kvco at vdd/2. The model bench's bandwidth_min, bandwidth_max and peaking rows judge the resized pump at every corner.

## Loop gain at the bottom of the peaking window with the drawn bank

The drawn bank tunes about 17% less than the schematic (63.8 MHz/V at vdd/2 at tt, 62.9 at ff), because Magic gives the varactors' shared diffusions about twice the schematic's area. With the 76 uA pump the loop gain then sat near the low end of its window. The noise bench at ff read 1.44 dB of peaking on channel 19 (band 10, 54 MHz/V), and a linear estimate with that run's filter put the peaking above 1.5 dB for any band tuning below about 51 MHz/V, which the S-shaped curves reach at the ends of the pump window. We set the pump back to the plan's 88 uA (44 units) with an 8 uA bleed, so the static lead stays at the plan's 0.95 ns. The same estimate then keeps 1.5 dB down to about 45 MHz/V, and a doubled gain at the top band still sits above 1.5 MHz of bandwidth, which the planted reference-width fault relies on.

Run: noise bench at ff with the extracted bank (before the change), then the linear-loop estimate (model/linear_loop.py) with that run's fitted filter. The model bench's rows judge the change at every corner.

## No operating point for the pump's transfer run at ss, -40 C and 1.14 V

At the ss_cold crossing the noise bench stopped in the pump's transfer run ("Transient op failed, timestep too small"), the operating point that the detector-pump deck also fails to find there (Crossing corners, Listed, not mended). The node shunt now in the pump's transfer run and the detector's keepers (pfd failures, No operating point at ss, -40 C and 1.14 V) cleared it: the noise bench met the jitter row there (0.801 ps, merge commit ae787dd, build/crossings/cross-noise-b).

Run: `signoff sim benches/crossings.toml noise --corner ss_cold,ff_hot,ss_bcs,ff_wcs -j 2 --out build/crossings/cross-noise` (commit 409b02a).
