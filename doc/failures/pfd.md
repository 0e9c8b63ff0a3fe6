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
