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

## Off divider leaked into C1 when hot

With preset low, the gated header and footer of the divider were both off and the 20 k keeper tied mid to C1. At ff, 105 C and 1.14 V the 60 um header leaked about 273 nA and the footer about 44 nA, and the difference flowed through the keeper into C1: the filter sourced 230 nA into cp at 0.3 V and 98 nA at vdd - 0.3 V, against 70 nA (1% of the bleed). Only the footer switches now, and the header is always on, so the off divider rests at vdd and the keeper is gone. The preset gates then sit with their gate 0.3 V or more below both terminals and leak below 0.5 nA at every condition. The header keeps its 35 ohm, so the preset voltage, the Thevenin resistance and the settling are unchanged.

Without the keeper's current after release, the closing gates' channel and overlap charge alone pulled C1 by -0.52 mV at ss, -40 C and -0.83 mV at ff, 105 C, over the 0.5 mV criterion. The preset inverter now drives a 60 fF cap_cmim onto C1; it rises only after the gates are off and returns about 68 fC. The release step now spans -0.28 to +0.14 mV over the CI corners and the crossings.

Run: the loopfilter deck of the crossing runs at the CI corners and the crossings, before and after (schematic), and scratch transients of the release at ss, -40 C and ff, 105 C.
