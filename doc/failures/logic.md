# logic

## Time read as whole nanoseconds

The first testbench gave reference edges at whole nanoseconds in its trace and band frequencies 100 MHz off. Verilator 5.046 rounds `$realtime` to the time unit when it appears inside a product (`$realtime * 1.0e-9`), although the simulation itself kept femtosecond edges. The time is now copied to a real variable before it is scaled.

Run: `Vtb_piafrac +scenario=coldstart +channel=20` with a trace, first build of the testbench.

## VCO phase stale at some reference edges

With the model in the loop, the per-period frequency swung by up to 150 MHz and the 1 us mean at lock rise read up to 4.5 MHz off, so lock_frequency failed. The model advances `vco_phase` at a reference edge only when its solver wakes for it, and at about two edges in five it still held the phase of the last divider count edge. Reading 1 fs after the edge did not help. The testbench now records the phase at every change, where the model makes it exact, and takes both the trace frequency and the 1 us mean between recorded changes. The worst mean offset at lock rise is now 15 kHz.

Run: logic scenario, model of 23:45, built by `make -f mk/model.mk build/model/Vtb_piafrac`.

## Lock offset changed when a display was added

The worst 1 us offset at lock rise read 4555 kHz in one build and 14 kHz in the same build with one `$display` added. The monitor declared its variables inside the `always` block that waits 1 fs after the edge, and Verilator did not keep them reliably across that wait. They are now module variables, and both builds agree.

Run: logic scenario, before and after the change.

## Icarus rejects parts of the RTL

Icarus 13 has no `inside` operator and wants a cast where a ternary of two enum values is assigned to an enum. The preset decode and the PRESET and WAIT_LOCK exits are now written with plain compares and `if` chains. Verilator also rejected the port name `abort` (a C++ word) under `-Wall`, so the band search input is `cancel`.

Run: `iverilog -g2012` on rtl/*.sv and `verilator --lint-only -Wall` on each file.

## Temperature fallback not reached through the model alone

A table hop with the VCO 21.9 MHz lower (other_temp) leaves channel 15 31.9 MHz below its stored band, outside the pump window. The model's pump keeps its current up to the rails, so vtune settles near 1.13 V and the loop locks in 11.6 us with no search. The silicon pump stops about 0.3 V from the rails, which is the case the fallback exists for. The temperature case therefore makes a second hop to that channel with lockerr held high from the close, as a loop that cannot acquire would show. The sequencer then falls back 15.55 us after the close, searches band 8 at the new temperature and refills the entry. The first hop is still run and printed, and it must not search before the fallback timeout.

Run: logic scenario, temperature case.

## One hidden divider edge can read as a slip

A first hold case hid one divider edge from the logic and expected the lock to stay. In lock the divider edge sits within about 2 ns of the reference edge, so the synchronised edge count alternates between two values. A baseline taken on the higher value then sees a drift of 2 after a single lost edge, which the architecture's rule reads as a cycle slip. The rule is kept, because a real slip moves the count by a whole cycle either way, and the hold case now checks lockerr in 3 of 16 cycles instead. The slip case hides two edges.

Run: logic scenario, hold case.

## Edge count conversion too slow at the slow corner

OpenSTA on the first synthesised netlist at the slow library (1.08 V, 125 C, 10.4 ns, ideal clocks) gave -1.23 ns on a reference-domain path. The Gray to binary conversion of the divider edge count is a chain of 11 XOR gates, and it fed the window subtraction, the distance and the band choice in the same cycle. The converted count now has its own register. Both ends of every count window see the same extra cycle, so no count changes. On the final netlist the worst setup path in the reference domain has 4.30 ns of slack and the divider domain 3.06 ns, and the worst hold path at the fast library (1.32 V, -40 C) 0.12 ns, all with ideal clocks. The recovery checks of the reset nets still fail in this netlist, because it has no buffering of the reset fan-out, which the place and route flow adds.

Run: `make synth`, then `sta` with the typical netlist read against sg13g2_stdcell_slow_1p08V_125C.lib.

## Temperature case passed a hop locked outside the pump window

The temperature case accepted a table hop to channel 15 with band 9 at the other temperature end, 31.9 MHz below the channel, as a hop without a search. The plan model's VCO runs straight on past the pump window, so the loop locked in 11.6 us with vtune near 1.13 V, far past the window's 0.9 V end, where the circuit's pump and VCO have lost their gain. lockerr and the edge count cannot tell such a loop from lock (the design review, DR25 and DR30). With the window comparator in the logic, the same hop now falls back 192 cycles after the synchronised hi rises (2.52 us after the close), searches band 8 and locks 54.4 us after the hop. The case now requires that fallback. It still holds lockerr high on a third hop, whose refilled band lies inside the window, to show the no-lock timeout at the hold-off plus 512 cycles.

Run: logic scenario, before the window logic (commit ad734e4) and after it.

## Drift case started its ramp before the hop had locked

The first drift case waited 40 us for its hop to channel 20 to lock. The recalibrate case had emptied that entry, so the hop searched and needed about 50 us. The case passed only because that search ended with its count exactly on target, which skips the neighbour's 1,024-cycle window and gave lock at 38.7 us. On a scratch copy with a 191-cycle persistence, whose earlier cases ran on slightly different timing, the ramp began in WAIT_LOCK and the case failed for that reason alone. It now waits up to 80 us and requires the lock before the ramp.

Run: logic scenario on commit e044a0c and on a scratch copy of it with PERSIST_CYCLES at 191.

## A hold-off written during acquisition ended the attempt

On commit 710447d, 600 written to HOLDOFF 1,400 cycles after the close made a cold start on channel 20 fault with cause 4, and made a table hop fall back and lock 56.78 us after the hop instead of 15.56 us; 4,095 written at the same point changed nothing, and the flag rose 1,473 cycles after the close while the register read 4,095. The sequencer compared its timer, which counts from the close, with the live register plus 511, so a value below the time already spent in WAIT_LOCK less 511 tripped the no-lock timeout on the next cycle, while lock_detect had already left its own hold-off. The sequencer now copies the register when the loop closes (preset falls) and gives the copy to lock_detect and to its own timeout, so a write acts from the next close. The logic bench's holdoff_at_close case writes 800 or 4,095 about 1,400 cycles after the close, each on a searched band and on a table hop; each attempt must lock at the value it closed with plus 128 cycles with no fault and no fallback, and the next hop must take the new value. 800 rather than 600, because a hop that took 600 raised the flag 43.9 kHz off in the model (the lock_frequency case fails at 25 kHz); 800 is still below 1,400 less 512, so a live compare ends the attempt at once. On the old RTL the case fails: the table hop that had taken 4,095 fell back after the write of 800 and locked 5,630 cycles after the close, and the searched band that had taken 4,095 faulted with cause 4.

Run: logic scenario with holdoff_at_close on the RTL of commit 2564896 (the logic of 710447d) and on commit 5a5cdeb.

## Detailed route spent most of the flow's CPU on Metal2 conflicts

The flow bench took 14 to 15 CPU minutes in CI, most of it in the detailed router, whose iterations 1 and 2 each cost about as much as iteration 0 while about 620 Metal2 violations stood (1,854, 628, 618, 3 and 0 after iterations 0 to 4). After iteration 1 the report held 308 shorts and 125 spacings between two signal nets, nearly all in the middle of the rows and away from the power stripes, where one net's vertical through-route on Metal2 crossed another net's Via1 pin access or its short hop between pins. Every one of the 18,003 Metal1 pins lands on Metal2, yet the global router's uniform 30% adjustment left Metal2 as free as the other layers, so it routed 27% of Metal2's capacity and 1% of Metal4's. The other 183 markers were same-net spacings at 5 nm jogs that follow pins centred 5 nm off the 0.48 um track (nand2 A at 1.435 um), which come from the cells and were left alone. Metal2 is now reduced by 80% in the global route (fastroute.tcl), which moves most through-routes to Metal4, and the placement density is 0.50 instead of 0.60, which spreads the packed middle of the core. The violations after iterations 0 to 3 fell to 920, 110, 81 and 0, the route's CPU by more than half, and the slack rose from 0.6671 to 0.6942 ns (setup) and from 0.0971 to 0.1030 ns (hold); the routed wire grew from 161 to 175 mm. The Metal2 adjustment alone cut the route less and once needed an antenna diode and a second incremental route, so a later change to the logic can bring that second route back.

Run: `python3 benches/flow.py` under `taskset -c 6,7` on a loaded machine, once each for the old setting (32.58 CPU min), the Metal2 adjustment alone (26.55) and both changes (17.96); `detailed_route -droute_end_iter 1` on the old setting's 5_1_grt.odb for the violation report.
