# Divider design failures

## CML latch did not hold its state

The first cml23 used 1.5 um hold pairs at about 230 uA a latch with 1.5 k loads. The pair ran at a large overdrive, its loop gain in hold was about 0.9, and the flops sat balanced with outp and outn within 40 mV instead of toggling. We widened the data, hold and clock devices to 5 um and moved to 150 uA with 2.2 k loads, which gives a hold gain of about 2 and a 0.33 V swing per side.

Run: cml23 with cml2cmos clocked at 300 MHz and 2.8 GHz, tt, schematic.

## Tail mirror copied the reference 29 times instead of 15

A single 30 um stripe mirrored from the 2 um diode gave 287 uA for 10 uA in (l = 0.3 um, 0.2 V on the drain), because the narrow diode and the wide tail do not share the same threshold in the PSP model. Built from 2 um fingers like the diode, the same total width gives 124 uA. Every tail in cml23 is now made of 2 um fingers at l = 0.5 um (ng = 16 for about 145 uA).

Run: a DC sweep of the mirror alone, tt, schematic.

## Word change split across two periods

We first retimed mod1, the second cell's modulus output. In a cycle-level model of the chain, the first cell read p0 one input cycle before that div edge and the other cells read their bits on it, so a word written after the edge was used partly in one period and partly in the next (a run of 25, 22, 29 came out as 25, 24, 31). Retiming mod3 instead puts the div edge before every read. The model then gives the right count for every word change made up to 6 input cycles after the retimer's clock edge.

Run: the cycle model of the chain with random words from 16 to 31.

## Level shift too slow on the rising edge

With the mirror on the inn side and two inverters, the rising edge of clk1 came through the PMOS mirror and lagged the first cell's output by 203 ps at 2.8 GHz. Across a swallow this left less than 150 ps of margin for mod1 to reach the swallow switch in cml23 at tt. Swapping the inputs and driving clk1 with one inverter brings the rising edge through the direct path in 85 ps.

Run: the mmd with a fixed ratio of 25 at 2.8 GHz, tt, schematic.

## Operating point fails with the TSPC cells

With all three tspc23 cells and the retimer, ngspice could not find an operating point (gmin and source stepping both failed). TSPC stacks leave nodes that have no DC path, and the PSP junctions loaded through OSDI carry no gmin. The testbench sets `.options rshunt=1e10`, which puts 10 Gohm from every node to ground. A shunt of 1 Tohm was enough for the divider alone but not with the kit buffers and the XSPICE word ring in the testbench. Any deck that contains the mmd needs the same option.

Run: an operating point of the mmd at tt with ratios 16, 25 and 31.

## Late words in the testbench

The XSPICE flops of the word ring were first left with their default 1 ns output delay, which put the new word 1.9 ns after the div edge. At 2.8 GHz p0 then arrived after the first cell had read it and three of eight periods came out one count off. With 20 ps output delays the word arrives 1.0 ns after div and every count is right. The run shows that at 2.8 GHz and tt the word must settle within about 1.8 ns of the div edge.

Run: the mmd testbench sequence at 2.8 GHz, tt, schematic.
