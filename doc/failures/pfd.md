# pfd

## Divider-lead node never restored

The first device restoring rcl was 0.3u by 0.5u and conducts only while sample is high. It could not lift the 150 fF node in that window, rcl stayed near 0.2 V and lockerr read 1 at a 1 ns reference lead. A 1u by 0.13u device now restores rcl well inside the window.

Run: schematic transient of the detector and pump at tt, 1 ns reference lead.

## up and upb out of line

With a 0.5u pass gate in the up path, up fell 16 ps after upb rose, because the pass gate passes a rising edge through its PMOS alone. A 1u PMOS fixed the falling edge, but at ss the skew was still 10.6 ps with the first inverter of the upb path at half the output size. That inverter is now at 0.6 of the output size, and every edge of up/upb and dn/dnb lines up within 5 ps at tt, ss and ff.

Run: schematic transients of the detector with the pump as load at tt, ss and ff.

## Sample delay spread with the RC corner

With the delay on rppd and cap_cmim alone, sample came 2.37 ns after ref at ff and 3.69 ns at ss, against 2.98 ns at tt. rppd and cap_cmim move the same way, so their product spans 0.81 to 1.21 of typical. About two thirds of the capacitance is now the gate of a 4u by 3u NMOS beside 54 fF of cap_cmim. The delay then spans 2.64 to 3.39 ns.

Run: schematic transient of benches/pfdcp.sp at ss and ff (sample_delay_ns).

## No operating point at ss, -40 C and 1.14 V

While ref is low and en high, yu (and yd) is held only by an off PMOS and an off NMOS. At tt the PMOS leakage wins and yu rests near 0.9 V, but at ss and -40 C the NMOS side wins: yu drifts low, up and dn both rise, and the reset loop through rst pulls yu back up. The only DC solution was then a mid-rail state of the whole loop (up and dn near 0.33 V), which gmin and source stepping could not reach, so the detector and pump deck stopped before its first figure and the model bench's pump transfer run stopped there as well. A 0.15u by 1u PMOS keeper from vdd to yu, gated by up (and one to yd, gated by dn), now holds the idle state; the evaluate stack outdrives it about a hundredfold. The detector now starts idle, and the transfer curve runs through both 4 ns leads.

The static sweep of the deck still stopped at its 0.3 V point ("trouble with node ib"), although the operating point at mid-rail converges: the detector's stacks leave nodes with no DC path and the OSDI junctions add no gmin. The deck now has the same 10 Gohm shunt on every node as the divider deck. Its figures at ss, -40 C agree within 0.02% with a scratch run that reached its operating point without the shunt.

Run: scratch operating points of the detector and pump deck at ss, -40 C (the detector alone, the pump alone, both, with and without the keeper), then the pfdcp deck of the crossing runs at the CI corners and the crossings.

## Detector start at ff with wcs passives

At the ff_wcs crossing the noise bench stopped in its edge-slew deck: the second rise of up was never found within the 20 ns run. A scratch copy of the deck shows up and dn both at about 0.68 V at 1 ns, out of the operating point, and both clearing at 5.4 ns, after the first reference edge (4.95 ns), so that edge is lost and up rises only once, at 15.58 ns.

Cause. The detector's flip-flops had no defined start: the operating point left their TSPC nodes at mid-rail, as in the detector-pump deck at ss_cold (No operating point at ss, -40 C and 1.14 V, above), whose keepers now hold the idle state.

Fix. The keepers of the section above hold the idle state; the noise bench at ff_wcs then met the jitter row (0.904 ps, merge commit ae787dd, build/crossings/cross-noise-b).

Run: `signoff sim benches/crossings.toml noise --corner ss_cold,ff_hot,ss_bcs,ff_wcs -j 2 --out build/crossings/cross-noise` (commit 409b02a), then the edge-slew deck with extra measures in scratch.
