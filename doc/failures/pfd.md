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

## Detector start at ff with wcs passives

At the ff_wcs crossing the noise bench stopped in its edge-slew deck: the second rise of up was never found within the 20 ns run. A scratch copy of the deck shows up and dn both at about 0.68 V at 1 ns, out of the operating point, and both clearing at 5.4 ns, after the first reference edge (4.95 ns), so that edge is lost and up rises only once, at 15.58 ns.

Cause. The detector's flip-flops have no defined start: the operating point leaves their TSPC nodes at mid-rail, as in the detector-pump deck at ss_cold.

What remains. A defined start of the detector (a reset that holds while en is low and releases cleanly), which belongs to the detector; the edge-slew deck's measures stay. Until then the jitter row at ff_wcs is not measured.

Run: `signoff sim benches/crossings.toml noise --corner ss_cold,ff_hot,ss_bcs,ff_wcs -j 2 --out build/crossings/cross-noise` (commit 409b02a), then the edge-slew deck with extra measures in scratch.
