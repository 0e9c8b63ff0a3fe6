# loopfilter

## Divider turn-off disturbed C1

The first cut tied the gated divider straight to the C1 node. At release the header and footer switch off one inverter apart, and in that gap the divider pulled C1 by 3 mV (about 0.3 pC). We now connect C1, cp and vtune to the divider through NMOS gates that open while preset is still near 1 V, before either supply switch. The release step is now below 0.35 mV at every corner.

Run: schematic transient of the loop filter bench at tt.

## Transmission gates closed at mid-rail when cold

With minimum-length CMOS gates, neither device conducts at vdd/2 at ss, 1.14 V and -40 C, because both thresholds exceed about 0.57 V there. Settling to 1 mV took 299 ns and the error at 0.2 us was 4.7 mV. A longer NMOS (l=0.25u) has a much lower threshold, so the gates are now NMOS only at that length, and settling takes 145 ns at that corner.

Run: schematic transient of the loop filter bench at ss and -40 C.

## Floating divider node stopped the operating point

While preset is low, the divider node is held only by off devices. At ss and -40 C the leakage is so small that gmin and source stepping both failed and the transient fallback reported 0.2 to 0.6 uA of false leakage. A 20 k rppd from the divider node to C1 now keeps it defined, and the leakage reads a few pA there.

Run: schematic operating point of the loop filter bench at ss and -40 C.
