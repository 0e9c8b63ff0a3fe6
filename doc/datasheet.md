# piafrac datasheet

piafrac is a fractional-N synthesizer IP for the local oscillator of a 2.4 GHz Bluetooth Low Energy
transceiver on IHP SG13G2 at 1.2 V. A 96 MHz reference drives a type-II charge-pump loop around a
complementary cross-coupled LC VCO, which covers 2.39 to 2.49 GHz at the three CI corners. A 4-bit
binary-weighted cap_cmim bank picks one of 16 bands, and inversion-mode PMOS varactors tune inside
the band, so the VCO gain stays small while the bank absorbs process and temperature. A
multi-modulus divider (16 to 31) is driven by a 20-bit MASH 1-1-1, which gives a 91.55 Hz step.
Control logic on the reference clock searches the band, keeps a band code for each of the 40 BLE
channels so that a hop skips the search, and reports lock and loss of lock. The chip team receives
the circuits (ngspice subcircuits on the kit's devices), the control logic (SystemVerilog, top
piafrac_ctrl) and a real-number model of every analog block. The coil is not part of the IP.

The last two full CI runs (CI 8f4a402 and CI cf7aeb3) end SIGNOFF PASS for both configurations:
every row of the specification is met at every corner. The items that stay open are outside the specification's
rows, and each is listed under "Not yet verified" at the end of this sheet with its best figure.

## Runs cited

Every figure in this sheet names one of these runs, or the document section that records it. The
[history of runs](runs.md) gives every run with its commit, date, wall time and verdict, and the
[design notes](design.md) say how each bench measures its figures.

| Run | What was run | Source of the figures |
|---|---|---|
| CI 8f4a402 | `signoff run` of both configurations by `.ci/run` in a fresh clone of commit 8f4a402 with an empty HOME, 2026-12-24, from 22:53 UTC on 8 cores (the history of runs) | vco, spur and noise benches on the extracted bank with its parallel fingers merged, tunewin bench (schematic bias cell and window comparator, five mismatch samples at tt), model bench (model, with the 163 hops over all 40 channels and the lock cases), loop bench (transistors with the extracted bank), logic bench, flow bench (routed logic), and the bank's own configuration |
| CI cf7aeb3 | `signoff run` of both configurations by `.ci/run` in a fresh clone of commit cf7aeb3 with an empty HOME, 2026-12-25, from 04:03 UTC on 8 cores, the machine at about half its usual speed (the history of runs) | as CI 8f4a402; the vco bench judges the bands over the lock window (DR41), and every figure but the vco bench's equals CI 8f4a402's |
| mmd range runs 2026-12-25 | `python3 benches/crossings.py --decks mmd --corners all --jobs 8` with the mmd deck of commit 7c259d5 (2.05 and 2.9 GHz), tt, ss, ff and the six crossings (Crossing corners, Frequency extremes) | schematic |
| tt blocks 2026-12-22 | the block decks benches/bias.sp, buffer.sp, loopfilter.sp, pfdcp.sp and mmd.sp, each one ngspice-45 run with one thread, corner tt (mos_tt, res_typ, cap_typ, 1.20 V, 27 C), circuits of commit eaac620, 2026-12-22, 15:04 to 15:07 UTC, 3 minutes of CPU in all | schematic |
| tt blocks 2026-12-23 | the block decks benches/bias.sp (as in commit 6840c83, its VCO load a copy of the tail mirror's diode) and pfdcp.sp, each one ngspice-45 run, corner tt (mos_tt, res_typ, cap_typ, 1.20 V, 27 C), circuits of commit 7b1c7e0, 2026-12-23 at about 06:24 UTC, under a minute of CPU | schematic |
| bank before re-centring | the vco bench on the extracted bank before the fixed capacitor was raised, which moved every band down by about 14 MHz (design note "Band bank and varactor layout failures", Varactor swing lost to the extracted diffusions) | extracted bank |
| crossings | the one-off runs outside CI at ss -40 C, ff 105 C 1.14 V, ss with bcs and ff with wcs passives (Crossing corners, Results) | schematic blocks, extracted bank in the VCO rows |
| logic run | `signoff sim signoff/piafrac.toml logic` on commit 5a5cdeb, 2026-12-24, held to two cores, 0.04 CPU minutes | logic bench: the RTL around the model at the plan's values (Verilator), and the reset test (Icarus) |
| temperature drift | a scratch run of the vco bench's frequency measure at tt, band 8, vtune fixed at 0.692 V, at -40 and 105 C (the design review, DR12) | schematic |
| model runs 2026-12-24 | `signoff sim signoff/piafrac.toml model --corner C` at tt, ss and ff, one corner at a time held to three cores, commit 5281a0c, 2026-12-24 (the history of runs) | model bench: the model fitted to the schematic blocks with the extracted bank, its fall-off past the pump window and the window comparator's switching points from transistor runs at the corner, around the control logic with its window inputs and the 1,344-cycle hold-off |
| tunewin 32f78fb | `signoff sim signoff/piafrac.toml tunewin --corner tt,ss,ff`, five fixed-seed mismatch samples at each corner, commit 32f78fb, 2026-12-24 at about 07:45 UTC, cores 0 to 2 | schematic bias cell and window comparator |
| tunewin crossings 32f78fb | the same bench at ss -40 C, ff 105 C 1.14 V, ss with bcs and ff with wcs passives (`make crossings-tunewin`), same commit and day | schematic |

## Block diagram

```
               +------------------------------- pll (analog top) -------------------------------+
ref 96 MHz --->| pfd --up/dn--> chargepump --> loopfilter --vtune--> vco_tune + vco_core ---+   |<--> tankp, tankn (coil)
               |  ^  (reset by    ^ ib          ^ preset            ^ b0..b3   ^ en         |   |
               |  |   preset)                                                               |   |
               |  | div                                                                     |   |
               | retimer <-- tspc23 x3 <-- cml2cmos <-- cml23 <-----------------------------+   |
               |                ^ p1..p3                 ^ p0                               |   |
               | bias: 10 uA to chargepump, cml23; 110 uA to vco_core   buffer <------------+   |---> lop, lon
               | tunewin: window comparator on the filter's C1 node, 1 uA from bias             |---> winlo, winhi
               +--------------------------------------------------------------------------------+
                   | div     | lockerr           ^ en, preset, b0..b3, p0..p3
                   v         v                   |   (through kit buffers)
               +--------------------------- piafrac_ctrl (logic top) ---------------------------+
APB <--------->| clk_ref: regs, sequencer, band_search, channel_table, lock_detect              |
               | clk_div: word_crossing, divider edge count, mash111 --> p[3:0]                 |
               +--------------------------------------------------------------------------------+
```

The same 96 MHz clock drives the analog ref pin, the logic's clk_ref and the APB. The divider output
div clocks the modulator (clk_div) and is counted by the band search and the lock detector.

## Pins and supplies

### Analog top (pll)

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd | supply | 1.2 V +-5% | every analog block |
| vss | supply | ground | every analog block and the bank |
| ref | in | 96 MHz, CMOS levels | reference into the detector (rising edges) |
| en | in | from the logic | bias, VCO core, output buffer and window comparator on. Low turns them off. The divider's level shifter (cml2cmos) and the bank's varactor bias ladder (vco_tune) have no enable and stay on |
| preset | in | from the logic | while high, the detector is held in reset, the loop filter is tied to its vdd/2 divider and the resistor of the VCO tail's gate filter is bypassed |
| b0..b3 | in | from the logic, static while locked | band code, b0 the least significant bit. A higher code gives a lower frequency |
| p0..p3 | in | divider domain | modulus word, ratio = 16 + p, set by the modulator after each div edge |
| tankp, tankn | in/out | RF, 2.4 GHz | tank nodes, for the coil. No other load may be added |
| lop, lon | out | RF, 2.4 GHz, rail to rail | LO outputs, designed for the mixer's 150 fF per side |
| div | out | divider domain, 82 to 119 MHz in lock, up to 133 MHz during a search | retimed divider output, to clk_div of the logic |
| lockerr | out | reference domain | high when a detector pulse is still on 3 ns after the reference edge, or when the divider leads by more than about 2.5 ns |
| winlo | out | asynchronous, rail to rail | high while the loop filter's C1 node is below 0.3 V, the low end of the pump window (Window comparator). Low while en is low. Sample it through two flops |
| winhi | out | asynchronous, rail to rail | high while C1 is above vdd - 0.3 V, the high end of the pump window. Low while en is low. Sample it through two flops |
| vtune | out | analog | loop filter output (the VCO control voltage), for observation only. Leave it open or probe it at high impedance, because any load or leakage here moves the loop |

The coil belongs to the integrator. The benches use a pi model of a 2.5 nH differential coil with
Q of 10 to 12 at 2.44 GHz (40 fF and 500 ohm to the substrate on each side), and every figure in
this sheet holds for that coil only. The VCO (ports tankp tankn vtune b0..b3 ib en preset vdd vss) and the
divider (ports inp inn p0..p3 div ib vdd vss) are the two upper levels under pll, each with its
own bench.

### Logic top (piafrac_ctrl)

| Port | Direction | Domain | Function |
|---|---|---|---|
| clk_ref | in | reference, 96 MHz (constrained at 10.4 ns) | clock of every module except the modulator, and of the APB |
| clk_div | in | divider, up to 2.8 GHz / 21 = 133 MHz (constrained at 7.5 ns) | div from the pll, clocks the modulator and the divider edge count |
| rst_n | in | asynchronous, active low | asserts at once, releases on the second edge of each clock. The divider domain stays in reset until div runs |
| psel, penable, pwrite | in | reference | APB control |
| paddr[7:0] | in | reference | APB byte address |
| pwdata[31:0] | in | reference | APB write data |
| prdata[31:0] | out | reference | APB read data, zero outside a read access |
| pready | out | constant | tied high, no wait states |
| pslverr | out | reference, combinational | error answer in the access phase (see Register map) |
| lockerr | in | reference | from the pll. Settles about 3 ns after the reference edge and is sampled on the next one, about 7.4 ns later |
| winlo | in | asynchronous | from the window comparator, high while C1 is below 0.3 V. Two flops synchronise it before any use |
| winhi | in | asynchronous | from the window comparator, high while C1 is above vdd - 0.3 V. Two flops synchronise it before any use |
| en | out | reference, from a flop | to pll en |
| preset | out | reference, from a flop | to pll preset |
| band[3:0] | out | reference, from flops | to pll b3..b0 |
| p[3:0] | out | divider, from flops | to pll p3..p0. p must settle 1 ns before the earliest point at which the cells read it in a 21-cycle period (the architecture, Control logic) |
| locked | out | reference | the sequencer is in its locked state (STATUS.locked) |
| fault | out | reference | the sequencer is in its fault state (STATUS.fault) |
| irq | out | reference, level | any pending and enabled interrupt |

en, preset and band come straight from flops and do not glitch. In every bench the logic drives
p0..p3, b0..b3 and preset through sg13g2 buffer cells, and the integrator should keep such buffers
at the analog boundary.

## Frequency plan

BLE channel k (0 to 39) sits at 2402 + 2k MHz. The logic turns the channel number into the divider
ratio N = (2402 + 2k) / 96 with a 20-bit fraction, rounded to the nearest step, so N runs from
25.021 to 25.833 (word 0x1905555 to 0x19D5555). The step is 96 MHz / 2^20 = 91.55 Hz. The MASH
1-1-1 with LSB dither adds -3 to +4 to the integer part, so the divider runs at 21 to 29 inside its
16 to 31 range. In direct mode the word comes from the WORD register instead, anywhere from 24.896
to 25.938 (2390.0 to 2490.0 MHz).

## Start-up sequence

Software writes CHANNEL, then CONTROL = 0x03 (enable and start), and waits for the lock interrupt
or polls STATUS. The sequencer then steps through the states below on its own. Cycles are
reference cycles of 10.417 ns, and the times follow from the RTL's counts to within two cycles.

| State (STATUS.state) | en | preset | Length | Time from the start write |
|---|---|---|---|---|
| OFF (0) | 0 | 0 | until enable and start, or enable and hop | |
| BIAS (1) | 1 | 1 | 96 cycles, 1.00 us | 0 to 1.00 us |
| VCO_START (2) | 1 | 1 | 192 cycles, 2.00 us | 1.00 to 3.00 us |
| PRESET (3) | 1 | 1 | 20 cycles (0.21 us) and until the divider domain has taken the word. Fault (cause 3) after 192 cycles, 2.0 us, without it | 3.00 to 3.21 us |
| SEARCH (4) | 1 | 1 | 3,275 cycles (34.11 us) at most. Skipped when the table holds a valid entry for the channel | 3.21 to 37.32 us |
| CLOSE (5) | 1 | 0 | 1 cycle | 37.32 us |
| WAIT_LOCK (6) | 1 | 0 | until the lock flag, at the earliest the hold-off taken at the close plus 129 cycles (1,473 cycles, 15.34 us, at the reset hold-off). The window or the no-lock timeout can end it sooner (see Lock detection) | lock flag from about 52.7 us |
| LOCKED (7) | 1 | 0 | until loss of lock or a command | |
| FAULT (8) | 1 | 1 | until enable is cleared or a new command | |

The budget behind these counts is in the architecture, Budgets: bias 1 us and VCO start 2 us,
search 34 us, loop settling 10 us. When en rises with the supply already up, the bias output reaches 90%
of its final current in 172 ns at tt, and with en following a 1 us supply ramp in 0.84 us (tt
blocks 2026-12-23, bias.sp). Both fit the 1 us BIAS state. The crossings were run before the VCO's
output of the bias cell was raised from 10 to 110 uA, which added gate capacitance to its mirror,
and gave 15 to 78 ns and 0.75 to 0.87 us then; rerun on the new bias (2026-12-23, commit 409b02a,
bias.sp), they give 139 to 204 ns and 0.79 to 0.93 us. In VCO_START the tail
gate's filter is bypassed: in the model bench's start-up run, which begins with en low and preset
high and raises en through a kit buffer, the tank reaches 90% of its swing 0.68 / 0.82 / 0.56 us
after en and the tail gate settles within 1% at 0.76 / 0.93 / 0.62 us at tt / ss / ff (CI 8f4a402,
schematic VCO core with the extracted bank), and the model's VCO runs from that point on. The VCO
step lasts 2 us, 1.5 times the slowest settling of the tail gate, 1.32 us at ss and -40 C
(crossings; the design review, DR27). It lasted 1 us before, which that crossing overran. When
preset falls the bypass opens and the filter keeps the gate where it was: the frequency with
preset low differs from that with preset high by +31.4 / +9.4 / +63.2 kHz (vco bench, CI 8f4a402).

The search is a SAR over b3..b0 with the filter preset and the detector held in reset. Each of the
four SAR steps waits 29 cycles (0.3 us) for the bank and then counts divider edges over 256
reference cycles, one count being about 9.5 MHz. The SAR result K and its neighbour across the
target (K+1 when K's count is above the target, else K-1) are then counted over 1,024 cycles each,
one count being 2440 MHz / 1024 = 2.38 MHz, and the nearer is kept. The chosen band settles for
another 29 cycles before the loop closes. The chosen band's preset frequency lies within half a
step plus one count of the channel (the architecture, Control logic, band_search). A search that
ends on band 0 or 15 more than 7 counts (about 17 MHz) from the channel raises the fault with cause
1 or 2.

## Lock detection

The lock detector is cleared while preset is high. It then holds off for the number of reference
cycles in HOLDOFF (1,344 cycles, 14.0 us, from reset), and asks for 128 cycles in a row with lockerr
low and both window outputs low, each taken through two flops. The flag therefore rises at the
earliest the hold-off plus 129 cycles after the close. The reset value exceeds by more than 20% the
slowest settling that the model bench had found, 11.28 us at ss and 11.30 us at ff with wcs
passives for a table hop, measured from the hop command (the design review, DR26). A 960-cycle
hold-off let the flag rise 0 to 1 us before such a hop settled. Software may write any hold-off from
128 to 4,095 cycles (1.33 to 42.7 us). The sequencer takes the register's value when the loop closes
(preset falls) and uses that copy for both the hold-off and the no-lock timeout of the attempt, so a
write acts from the next close and never ends or stretches the attempt under way. The cold-start
figure of the model (below) is taken from the frequency error, never from the flag, and the model
bench fails any run whose flag rises before the frequency has settled.

Loss of lock is reported after 4 flagged cycles of lockerr in any 16, or when the divider edge count
drifts by 2 against the reference count (a cycle slip). The window never drops lock. While locked,
lo or hi high for 256 cycles in a row sets STATUS.drift and the drift interrupt, and the loop keeps
its LO. The bit stays set until the next preset (a command or a loss of lock), while STATUS.window_low
and window_high show the synchronised comparator outputs as they are. A drift bit tells software that
C1 has passed a pump-window end, where the loop's gain falls, so the table no longer fits the
temperature and a recalibrate is due (see the temperature change below).

Between the close and the first lock the sequencer watches the same two outputs. When lo or hi stays
high for 192 cycles in a row (2 us, the persistence time), it acts on how the band was found.

| Band in use | Window out for the persistence time | No lock by the hold-off plus 512 cycles (1,856 cycles, 19.33 us at reset) |
|---|---|---|
| from the table | back to PRESET, search the channel, refill the entry | the same |
| from a search | one step toward the window (hi: code - 1, lo: code + 1), back through PRESET and closed on the stepped band without a search | fault, cause 4 |
| stepped, or a searched band at code 0 with hi or at code 15 with lo | fault, cause 5 | fault, cause 4 |

A stepped band that locks is written to the channel's entry, which the search had filled with the
band before the step. A fault with cause 5 clears that entry's valid bit (its band code stays
readable), so that the next hop to the channel searches again rather than repeating the step and the
fault. A fault with cause 4 leaves the searched band in the entry. The persistence time is twice
the longest excursion past a window end that a healthy hop or cold start may show, and at least
2 us, since a ringing loop whose lock point sits near a window end can cross it briefly. The 2 us
figure is the architecture's floor, and the model bench's excursions at every corner and crossing
have yet to confirm it. It is one parameter of the RTL (PERSIST_CYCLES of piafrac_ctrl).

## Register map

APB without wait states, byte addresses, one 32-bit register every 4 bytes. Only the eight
addresses below decode.

| Offset | Register | Access | Reset |
|---|---|---|---|
| 0x00 | CONTROL | read and write, three bits are pulses | 0x00000000 |
| 0x04 | CHANNEL | read and write | 0x00000013 (channel 19) |
| 0x08 | WORD | read and write | 0x0196AAAB (N = 25.4167, 2440 MHz) |
| 0x0C | TABLE_INDEX | read and write | 0x00000000 |
| 0x10 | TABLE_ENTRY | read and write, entry at TABLE_INDEX | 0x00000000 for every entry (invalid, band 0) |
| 0x14 | STATUS | read only | 0x00138000 (OFF, band 8, channel 19) |
| 0x18 | IRQ | read and write, pending bits clear on a 1 | 0x00000000 |
| 0x1C | HOLDOFF | read and write | 0x00000540 (1,344 cycles, 14.0 us) |

### Fields

| Register | Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|
| CONTROL | 0 | enable | RW | 0 | 0 sends the sequencer to OFF at once |
| CONTROL | 1 | start | W, reads 0 | 0 | cold start on CHANNEL (or WORD in direct mode) |
| CONTROL | 2 | hop | W, reads 0 | 0 | move to CHANNEL (or WORD) through preset. From OFF it acts as start |
| CONTROL | 3 | recalibrate | W, reads 0 | 0 | clear every table entry, then search CHANNEL again if running |
| CONTROL | 4 | direct | RW | 0 | 1 takes the ratio from WORD instead of the channel, with a search every time and no table use |
| CHANNEL | 5:0 | channel | RW | 19 | BLE channel 0 to 39, taken at the next start, hop or recalibrate |
| WORD | 24:20 | integer | RW | 25 | integer part of N |
| WORD | 19:0 | fraction | RW | 0xAAAAB | fraction of N, in units of 2^-20. The whole register must lie within 0x018E5605 to 0x019F020C (24.896 to 25.938) |
| TABLE_INDEX | 5:0 | entry | RW | 0 | table entry 0 to 39 that TABLE_ENTRY reads and writes |
| TABLE_ENTRY | 3:0 | band | RW | 0 | band code of the entry |
| TABLE_ENTRY | 8 | valid | RW | 0 | the entry is used by a hop. Cleared by recalibrate, and for its own channel by a fault with cause 5 |
| STATUS | 3:0 | state | R | 0 | sequencer state, coded as in the start-up table |
| STATUS | 4 | locked | R | 0 | in LOCKED |
| STATUS | 5 | lost | R | 0 | a loss of lock has been seen since the last command |
| STATUS | 6 | fault | R | 0 | in FAULT |
| STATUS | 7 | drift | R | 0 | while locked, the window was out for 256 cycles in a row. Held until the next preset |
| STATUS | 10:8 | cause | R | 0 | 1: search ended at band 0 with the VCO still too slow (channel above the range). 2: ended at band 15 with the VCO still too fast (channel below the range). 3: the divider domain never took the word (no div clock). 4: a searched band did not lock. 5: a searched band stayed out of the window after its one step, or could not step from code 0 or 15. 0 after each command |
| STATUS | 15:12 | band | R | 8 | code on b3..b0 now, trial codes included during a search |
| STATUS | 21:16 | channel | R | 19 | channel of the last command |
| STATUS | 22 | window_low | R | 0 | winlo after its two flops, as it is now |
| STATUS | 23 | window_high | R | 0 | winhi after its two flops, as it is now |
| IRQ | 0 | lock pending | R, W1C | 0 | set when locked rises |
| IRQ | 1 | lost pending | R, W1C | 0 | set when lost rises |
| IRQ | 2 | fault pending | R, W1C | 0 | set when fault rises |
| IRQ | 3 | drift pending | R, W1C | 0 | set when STATUS.drift rises |
| IRQ | 11:8 | enables | RW | 0 | enable of the pending bits 3:0, in the same order |
| HOLDOFF | 11:0 | hold-off | RW | 1344 | reference cycles from the close to the start of the 128 clean cycles, 128 to 4,095. The no-lock timeout is this value plus 512. Taken at each close: a write acts from the next close, and the attempt under way keeps the value it closed with |

Every other bit reads 0.

### Writes that are refused

A refused access answers with PSLVERR high in its access phase (PSEL and PENABLE high), in the same
cycle, since PREADY is always high. A refused write changes nothing: no field, no table entry and
no command pulse. The rules are these:

- CHANNEL and TABLE_INDEX compare the whole 32-bit write data with 40. A value of 40 or more is
  refused, so a write with any bit above bit 5 set is refused too.
- WORD compares the whole 32-bit write data with 0x018E5605 and 0x019F020C. A value outside, or any
  bit above bit 24, is refused.
- HOLDOFF compares the whole 32-bit write data with 128 and 4,095. A value outside, or any bit
  above bit 11, is refused.
- A write to STATUS is refused. A read of STATUS is answered normally.
- Any read or write of an address other than the eight above is refused, and a refused read
  returns 0.
- CONTROL, TABLE_ENTRY and IRQ refuse nothing. Bits outside their fields are ignored, and every
  band code 0 to 15 is accepted.

Two registers are rewritten whole on every write. Every CONTROL write sets enable and direct from
the data, so a hop is written as 0x05 (0x15 in direct mode), and a write of 0x04 alone turns the
synthesizer off. Every IRQ write sets the enables from bits 11:8, so a write that clears pending
bits must carry the enables it wants to keep. A pending bit whose event arrives in the same cycle
as its clearing write stays set.

A TABLE_ENTRY write wins over a fill by the search, over the clear of a cause-5 fault and over a
recalibrate clear in the same cycle. The table survives enable low and is cleared as a whole only by
rst_n or recalibrate; a fault with cause 5 clears the valid bit of its own channel's entry.
Software can therefore save the 40 entries and write them back, subject to the temperature limit
below.

## Mode timing

The logic times follow from the RTL's counts at the reset hold-off, and the logic bench
(logic run) shows each of them on the model at the plan's values. The settling figures come
from the model bench (model runs 2026-12-24), which reads them from the model's frequency error:
settled is the end of the last 1 us window whose mean error exceeds 25 kHz (the architecture,
Budgets).

| Mode | What the sequencer does | Lock flag after the command (RTL) | Settled within 25 kHz, tt / ss / ff (model runs 2026-12-24) |
|---|---|---|---|
| Cold start | BIAS, VCO_START, PRESET, SEARCH, CLOSE, WAIT_LOCK | 52.7 us at the earliest | 47.21 / 48.33 / 45.87 us, worst of the 40 channels (limit 60 us) |
| Start on a stored channel | as above, without SEARCH | 18.6 us at the earliest | not run |
| Hop, table hit | PRESET (0.21 us), CLOSE, WAIT_LOCK | 15.6 us at the earliest | 10.03 / 11.33 / 8.75 us, worst of 163 table hops over all 40 channels (limit 20 us) |
| Hop, no valid entry (the first hop to each channel after a recalibrate), or direct mode | PRESET, SEARCH, CLOSE, WAIT_LOCK, and fills the entry | 49.7 us at the earliest | not run separately |
| Hold | LOCKED, watched by lockerr and the edge counts. The window sets STATUS.drift only | | held (see below) |
| Loss of lock | LOCKED to PRESET, SEARCH, refill, WAIT_LOCK. STATUS.lost and the lost interrupt rise | 49.5 us after the loss | not run |
| Recalibrate | clears all 40 entries, then PRESET, SEARCH, refill on CHANNEL (in OFF it only clears) | 49.7 us at the earliest | not run |
| Table hop with the window out (fallback) | 192 cycles of lo or hi in WAIT_LOCK, then PRESET, SEARCH, refill, WAIT_LOCK | 54.2 us for a band two codes off, whose window went out 2.3 us after the close (logic run) | 49.21 / 46.74 / 44.64 us for channel 19 with its entry two codes off; 34.7 to 53.2 us for the hops of the temperature sweep that fell back (below) |
| Table hop with no lock (fallback) | WAIT_LOCK times out after the hold-off plus 512 cycles (1,856), then PRESET, SEARCH, refill, WAIT_LOCK | 69.2 us at the earliest | not reached: every table hop of the model runs that could not lock fell back on the window first |
| Searched band with the window out | 192 cycles of lo or hi in WAIT_LOCK, then PRESET and CLOSE on the band one code toward the window, refill when it locks. Fault with cause 5 if its window stays out too, which clears the channel's entry | the search's lock plus the time the window takes to go out and 2.2 us | not run |

Hops over all 40 channels (model runs 2026-12-24, model around the RTL fitted to the schematic
blocks and the extracted bank at each corner). 159 table hops in three runs, each after a search of
every channel fills the table: every channel from the farthest one, every channel from its
neighbour, and the 40 channels in the order a Bluetooth LE link first reaches them (37, 38, 39, then
Channel Selection algorithm #2 from event counter 0). None of them started a search, and every one
raised the lock flag after it had settled. The slowest, with the four hops across the band:

| Group | tt | ss | ff |
|---|---|---|---|
| across the band (4) | 10.03 us (30 to 39) | 9.39 us (38 to 28) | 8.75 us (6 to 23) |
| from the farthest channel (40) | 9.57 us (39 to 19) | 11.06 us (39 to 17) | 8.35 us (39 to 15) |
| back to the farthest (39) | 9.46 us (20 to 0) | 9.88 us (19 to 0) | 8.39 us (19 to 0) |
| from the neighbour (40) | 9.95 us (29 to 30) | 11.30 us (26 to 27) | 8.63 us (5 to 6) |
| BLE order (40) | 10.01 us (14 to 20) | 11.33 us (28 to 37) | 8.65 us (2 to 0) |

The lock flag rose 15.56 us after every table hop command that locked without a search. Over every
run of the bench (40 cold starts, the 163 hops, the hold, the 40 hops of the temperature sweep and
the stale-table hop) the least time from settling to the lock flag was 5.19 us at tt (temperature
hop 33 to 34), 4.23 us at ss (hop 28 to 37 in BLE order) and 6.61 us at ff (temperature hop 30 to
31). The longest settling from the loop's last close was 10.16 / 11.11 / 8.73 us, which the
1,344-cycle (14.0 us) hold-off exceeds by 37.8 / 26.0 / 60.4%. No run that locked without a
fallback showed winlo or winhi between its close and its lock at any corner.

Hold. Loss of lock is reported after 4 flagged cycles of lockerr in any 16, or when the divider
edge count drifts by 2 against the reference count (a cycle slip). The sequencer is back in
PRESET two reference cycles after the fourth flagged sample. A window that stays out in lock sets
STATUS.drift after 256 cycles and drops nothing. In the model runs 2026-12-24 the model bench's hold
case on the near-integer channel ran to 150 us after its start at each corner and kept the lock flag
high, the loss flag low and every 1 us mean error within 3.42 / 3.19 / 3.92 kHz from the lock on. The
bench stops on a failed hold before it prints the fractional spur of the same run, and it printed
that spur at every corner.

Commands during a sequence. A hop or recalibrate during SEARCH cancels the search and starts
again from PRESET with the new channel, so no entry ever holds a band found for another channel.
A hop during BIAS or VCO_START takes the new channel and restarts that state's 1 us wait. A start
always restarts from BIAS. In FAULT the VCO runs with the filter preset until software writes
CONTROL. Clearing enable stops the VCO, the bias and the preset divider, but the divider's level
shifter and the bank's varactor bias ladder keep drawing current.

Preset current. The loop filter's vdd/2 divider draws 2.44 mA (2.92 mW) whenever preset is high
(tt blocks 2026-12-22, loopfilter.sp), that is in BIAS, VCO_START, PRESET, SEARCH and FAULT. A cold
start therefore draws about 2.9 mW more than the locked figure below for about 37 us.

### Temperature change after which software should recalibrate

We derive the figure from two quantities. The VCO moves by 21.9 MHz from -40 to 105 C at a fixed
band and vtune (tt, band 8, from 2448.4 to 2426.5 MHz, run temperature drift, schematic), so it
drifts by

  21.9 MHz / 145 C = 0.151 MHz/C,

falling as the temperature rises. The search keeps a band whose preset frequency lies within half a
step plus one count of the channel (the architecture, Control logic, band_search):

  step / 2 + count = 22 MHz / 2 + 2.4 MHz = 13.4 MHz,

with the step of about 22 MHz from the architecture, Frequency plan, and the count of a 1,024-cycle
window of 2.4 MHz. The band the search stores is the nearer of the final pair, within half a step
of the channel, so a stored entry keeps one count of room before it leaves the bound that the logic
itself accepts. Near the midpoint of two bands the count error can store the farther one, up to
the whole bound away (the design review, DR16), and such an entry has no room to the bound. The
room of a nearest-band entry is used up after

  2.4 MHz / 0.151 MHz/C = 15.9 C.

Software should therefore recalibrate (CONTROL.recalibrate, or clear the entries by TABLE_ENTRY
writes) once the die temperature has moved by 15 C since the table was filled. The figure does not
depend on the step, only on the count and the drift.

Whether a stored band still locks depends on the band-search margin, the half-range of the band
over the lock window (the pump window inside the window comparator's release points, DR41; over the
pump window before CI cf7aeb3) less half a step and one count, which the vco bench prints at every
corner.
An entry at the edge of the bound locks without a search as long as the drift stays within that
margin. The margin measured 4.2 / 2.8 / 6.5 MHz at tt / ss / ff (bank before re-centring), or 28 /
18 / 43 C of drift at the tt rate, and 1.50 MHz, or 10 C, at ss and -40 C (crossings, bank before
re-centring). A nearest-band entry has one count more, 3.9 MHz or 26 C at that crossing. The drift
was measured at tt only, on the schematic bank, and the margin on the final bank is not recorded.

Past the limit nothing fails. A table hop whose window stays out for 2 us between the close and
its first lock falls back to a search for that channel and refills its entry, so the hop locks
after about 54 us instead of about 16 us. A table hop that shows the window in but does not lock
falls back at the hold-off plus 512 cycles and locks after about 69 us. A channel that drifts while
locked keeps its LO and sets STATUS.drift. A table hop at a fixed temperature never starts a
search.

The model bench shows this at each corner (model runs 2026-12-24). It searches all 40 channels at
the corner's temperature, then hops to each of them with the VCO at the other end of the range,
and sorts each hop by where its stored band's fitted curve puts the lock point at that
temperature. A lock point inside the pump window and the window comparator's switching points must
lock without a search within 20 us. One more than 2 mV past the switching points of a window end
must fall back, refill its entry and settle within 60 us. Between the two (edge) either may happen.

| Temperature sweep | tt (to 105 C) | ss (to -40 C) | ff (to 105 C) |
|---|---|---|---|
| Hops inside the window, slowest | 24, 10.37 us | 16, 10.23 us | 4, 8.95 us |
| Hops at a window edge, how many fell back, slowest | 2, 1, 44.19 us | 4, 0, 10.40 us | 2, 1, 50.40 us |
| Hops outside the window, all fell back, slowest | 14, 50.27 us | 20, 53.23 us | 34, 49.54 us |

A table entry written two bands off through TABLE_ENTRY (channel 19, the band whose lock point lies
farther outside the window) falls back the same way and settles 49.21 / 46.74 / 44.64 us after
the hop command (fallback_settle_us, limit 60 us).

## Loop parameters

| Quantity | Value | Source |
|---|---|---|
| Reference | 96 MHz. The noise estimate takes a crystal oscillator with a -150 dBc/Hz floor | the architecture, Budgets |
| Pump current, design | 88 uA (44 units), with a constant 8 uA bleed | chargepump circuit |
| Pump current, measured | up 89.4 uA, down 89.0 uA and bleed 8.15 uA at vdd/2. Up 89.4 / 88.9 uA and down 87.6 / 89.2 uA at 0.3 V / 0.9 V | tt blocks 2026-12-23, pfdcp.sp, schematic |
| Pump transfer slope near lock | 87.1 uA | same run |
| Static lead (pump balance) | 0.961 ns at tt | same run |
| lockerr | sampled 3.04 ns after the reference edge, divider lead flagged beyond 2.49 ns, clear at 1 ns leads and set at 4 ns either way | same run |
| Pump current toward the rails | up 64.6 / 38.1 / 0 uA at 100 / 50 / 0 mV below vdd, down 70.1 / 44.5 / 0 uA and bleed 6.9 / 4.8 / 0 uA at 100 / 50 / 0 mV above vss; up, down and bleed within 2% of their vdd/2 values 0.3 V from either rail | model runs 2026-12-24 at tt, the fit's rail-to-rail sweep |
| VCO past the pump window | the gain falls from its value at the window's end by e every 0.13 to 0.17 V below the window and 0.15 to 0.21 V above it at tt and 27 C; 0.11 to 0.26 V over the three corners at both ends of the temperature range | model runs 2026-12-24, the fit's count runs at 0 V and vdd |
| Window comparator | lo at 0.2957 V falling and 0.3046 V rising, hi at 0.9044 V rising and 0.8955 V falling, delays 0.055 and 0.096 us at tt | model runs 2026-12-24, the fit's transistor runs of tunewin |
| Loop filter | R1 20 kohm, C1 100 pF, C2 5 pF, R3 8 kohm, C3 0.5 pF (rppd, cap_cmim) | loopfilter circuit |
| Zero, second and third pole | 79.6 kHz, 1.67 MHz, 39.8 MHz | computed from the filter values |
| Preset | 597.5 mV through 126 ohm, C1 within 1 mV in 108 ns, 2.44 mA while preset is high | tt blocks 2026-12-22, loopfilter.sp, schematic |
| Kvco at vdd/2, band nearest 2440 MHz | 63.7 / 67.4 / 63.9 MHz/V at tt / ss / ff (plan 52 to 73 MHz/V), varying by a ratio of 1.31 / 1.30 / 1.25 across the lock window (CI cf7aeb3; 1.29 at ff across the pump window in CI 8f4a402). The bank before re-centring read 63.8 / 65.9 / 62.9 MHz/V, and the schematic bank 75.5 / 78.5 / 76.5 MHz/V | CI 8f4a402, vco bench, extracted bank; bank before re-centring; the architecture, Loop parameters |
| VCO core | NMOS tail mirrored 1:20 from the bias cell's 110 uA, about 2 mA while oscillating; its gate filtered by 470 kohm and 56 pF (a 6 kHz corner), whose resistor is bypassed while preset is high or en is low. 16 bands of about 22 MHz, code 0 highest | vco_core circuit; the architecture, Blocks and ports |
| Tuning range, over the lock window | 2.287 to 2.590 / 2.235 to 2.549 / 2.330 to 2.621 GHz | CI cf7aeb3, vco bench, extracted bank |
| VCO tail pushing | -43.5 / -36.5 / -44.5 kHz per uA taken from the tail node | CI 8f4a402, vco bench, extracted bank |
| VCO frequency with preset low less with preset high | +31.4 / +9.4 / +63.2 kHz (plan: within 0.2 MHz) | CI 8f4a402, vco bench, from the tail filter's settled state |
| Divider | ratios 16 to 31 (four 2/3 cells), 21 to 29 in use. Counts every word of its modulus sequence at 2.05 and 2.9 GHz and the ratios 16 and 31 at 2.9 GHz at tt, ss, ff and the six crossings (the bank's 2.165 to 2.730 GHz with 5% to spare), 351 ps delay at 2.05 GHz at tt, 19.4 fF on each tank node | mmd range runs 2026-12-25 (doc/crossings.md, Frequency extremes), mmd.sp, schematic |
| Modulator | MASH 1-1-1, 20-bit fraction, 91.55 Hz step, LSB dither from x^23 + x^18 + 1, output -3 to +4 | mash111 RTL |
| Closed-loop bandwidth | 0.893 to 1.016 / 0.959 to 1.067 / 0.856 to 0.952 MHz over every band the search can pick for each channel | CI 8f4a402, model bench, model |
| Peaking | 1.121 / 1.226 / 1.298 dB | same run |

## Window comparator

tunewin watches the loop filter's C1 node, which carries vtune's DC level without the pump's
ripple, and tells the logic when the loop has run out of its pump window: winlo is high while C1 is
below 0.3 V and winhi while it is above vdd - 0.3 V. The lock detector needs both low, the sequencer
falls back to a search when either stays high after a table hop, and in lock either one sets the
drift status (the architecture, Control logic and Temperature). The two comparators run
continuously, with no clock near the filter, and C1 reaches only two gates.

An rppd ladder of 1.2 Mohm, on only while en is high, sets the references at vdd/4 and 3 vdd/4,
which lie within 15 mV of the window ends over the supply range. Each comparator shorts a 32 kohm
unit of the ladder beside its own tap while its output is high, which moves the tap by vdd/150
towards the other switching point, so the hysteresis is a resistor ratio of vdd. lo uses a PMOS
pair and hi an NMOS pair, each on 1 uA from the bias cell's ib_win output, then a second stage of
1 uA, a Schmitt inverter and a NOR with en that holds the output low while en is low.

```
 vdd --296k--+--32k--+--------544k--------+--32k--+--296k-- foot --[en]-- vss
             th      |                    |       tl
              \_[hi]_/                    \_[lo]_/        (a switch across each hysteresis unit,
                                                          closed while its own output is high)
 c1 ----> NMOS pair (c1 : th) -> mirror -> 1 uA stage -> Schmitt -> NOR(not en) ----> winhi
 c1 ----> PMOS pair (c1 : tl) -> mirror -> 1 uA stage -> Schmitt -> NOR(not en) ----> winlo
 ib_win (1 uA) -> NMOS diode -> pair tails and second-stage loads
```

| Port | Direction | Function |
|---|---|---|
| c1 | in | the loop filter's C1 node, gates only |
| en | in | ladder and outputs on; low turns the block off and holds lo and hi low |
| ib | in | 1 uA from the bias cell's ib_win (1:10 of its 10 uA lines) |
| lo, hi | out | winlo and winhi of the pll, rail to rail, into the logic's synchroniser flops |
| vdd, vss | supply | |

The tunewin bench drives C1 from a slow source through 20 kohm of rppd with 100 pF of cap_cmim on
the node, and ramps it up and down through both window ends at 1 mV/us (five times faster more than
35 mV from an end). A point moved by 0.35 mV or less when the rate was halved at tt, ss and ff. Each
switching point is C1 where the output crosses mid-rail, loaded by a sg13g2_dfrbp_1 D input. The
delay runs from the pin crossing a switching point to the output's mid-rail, for a step of 50 mV on
each side of it through 1 kohm with 10 ns edges. The kick is the charge into the pin around a
switching, as a step on 100 pF. Figures from run tunewin 32f78fb, schematic:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| lo falls, C1 rising | 304.6 mV | 289.6 mV | 319.6 mV | |
| lo rises, C1 falling | 295.7 mV | 281.2 mV | 310.2 mV | |
| hi rises, C1 rising | 904.4 mV | 859.0 mV | 949.6 mV | |
| hi falls, C1 falling | 895.5 mV | 850.6 mV | 940.8 mV | |
| Largest distance from its window end | 4.58 mV | 19.01 mV | 19.58 mV | 30 mV |
| Same, five mismatch samples | 4.54 to 8.88 mV | 18.12 to 23.77 mV | 19.51 to 20.95 mV | 30 mV (judged at tt) |
| Hysteresis, lo / hi | 8.88 / 8.85 mV | 8.41 / 8.44 mV | 9.34 / 8.82 mV | 5 to 20 mV (plan) |
| Delay at 50 mV overdrive, lo falling / rising | 53.5 / 55.2 ns | 68.6 / 56.9 ns | 41.5 / 53.0 ns | |
| Delay at 50 mV overdrive, hi rising / falling | 71.7 / 96.3 ns | 73.6 / 109.6 ns | 77.6 / 82.1 ns | |
| Kick on C1 (100 pF) | 3.9 uV | 3.7 uV | 5.5 uV | 0.1 mV (plan) |
| Power, the block and its 1 uA reference | 10.5 uW | 8.9 uW | 12.6 uW | 20 uW (plan) |
| Current into c1, C1 from 0.15 V to vdd - 0.15 V | 119 pA | 196 pA | 73 pA | |
| Current 5 us after en falls | 13.6 nA | 24.9 nA | 11.2 nA | |

The current into c1 is the input gates' tunnelling current, largest with C1 near vdd; it shifts the
loop's balance by under 0.03 ps. At the four crossings (run tunewin crossings 32f78fb) the largest
distance is 19.15 mV at ss -40 C, 19.21 mV at ff 105 C 1.14 V, 18.94 mV at ss with bcs passives and
19.74 mV at ff with wcs passives, with hysteresis of 8.3 to 9.5 mV. About 15 mV of every figure at
ss and ff is the ladder's own vdd/4 against the fixed 0.3 V, and half the hysteresis is most of the
rest. The same measurement gives the model its six window parameters (the four points and the slower
delay of each output) at each corner.

While the ladder and the second stages start, about 0.2 to 0.3 us after en rises, lo pulses high for
about 30 ns at every corner, and hi too at ss -40 C (runs of the independent review of the design,
schematic). The logic looks at the window only between the loop's close and its first lock, at least
3 us after en, so the pulse has no effect, but a design that samples winlo or winhi sooner must wait
for it to pass. The model's comparator starts with the bias and does not show it.

## Results

Corners: tt is tt, 1.20 V, 27 C, typical passives, coil Q 11. ss is ss, 1.14 V, 105 C, wcs
passives, Q 10. ff is ff, 1.26 V, -40 C, bcs passives, Q 12. The bank vco_tune is the only drawn
block, and every bench of CI 8f4a402 simulates its extraction (capacitance only, parallel fingers merged). The other blocks
are schematics with estimated wire loads.

| Figure | tt | ss | ff | Limit | Source | Run |
|---|---|---|---|---|---|---|
| Lowest frequency (band 15), over the lock window | 2.2869 GHz | 2.2353 GHz | 2.3298 GHz | 2.39 GHz max | vco bench, extracted bank | CI cf7aeb3 |
| Highest frequency (band 0), over the lock window | 2.5898 GHz | 2.5491 GHz | 2.6208 GHz | 2.49 GHz min | vco bench, extracted bank | CI cf7aeb3 |
| Least band overlap, over the lock window | 44.4% | 36.1% | 51.6% | 20% min | vco bench, extracted bank | CI cf7aeb3 |
| Lock window (pump window inside the window comparator's release points) | 0.3046 to 0.8955 V | 0.3 to 0.84 V | 0.3196 to 0.9408 V | printed (DR41) | vco bench, schematic window comparator | CI cf7aeb3 |
| Worst table hop, 163 hops over all 40 channels | 10.03 us (30 to 39) | 11.33 us (28 to 37) | 8.75 us (6 to 23) | 20 us max | model bench, model | CI 8f4a402 |
| Worst cold start | 47.21 us (channel 3) | 48.33 us (channel 37) | 45.87 us (channel 23) | 60 us max | model bench, model | CI 8f4a402 |
| Least time from settling to the lock flag, 245 runs | 5.19 us (temperature hop 33 to 34) | 4.23 us (hop 28 to 37) | 6.61 us (temperature hop 30 to 31) | 0 us min | model bench, model | CI 8f4a402 |
| Table entry two bands off, settled after the fallback | 49.21 us | 46.74 us | 44.64 us | 60 us max | model bench, model | CI 8f4a402 |
| Least closed-loop bandwidth | 0.893 MHz | 0.959 MHz | 0.856 MHz | 0.6 MHz min | model bench, model | CI 8f4a402 |
| Greatest closed-loop bandwidth | 1.016 MHz | 1.067 MHz | 0.952 MHz | 1.5 MHz max | model bench, model | CI 8f4a402 |
| Greatest peaking | 1.121 dB | 1.226 dB | 1.298 dB | 1.5 dB max | model bench, model | CI 8f4a402 |
| Integrated jitter, 10 kHz to 10 MHz, channel 19 | 0.86 ps | 0.80 ps | 0.87 ps | 3 ps max (2.5 ps stretch) | noise bench, estimate from .noise and the VCO's impulse sensitivity, extracted bank | CI 8f4a402 |
| Reference spur, channel 39 | -67.68 dBc | -69.79 dBc | -64.87 dBc | -40 dBc max | spur bench, schematic detector and pump, extracted bank gain. Five mismatch samples at tt: -67.89 to -66.33 dBc | CI 8f4a402 |
| Fractional spur, near-integer channel, 2 MHz offset (stretch) | -90.6 dBc | -90.7 dBc | -90.0 dBc | -45 dBc max | model bench, model | CI 8f4a402 |
| Power of all analog blocks in lock, the window comparator included | 6.05 mW | 4.98 mW | 7.14 mW | 20 mW max at tt | loop bench, transistor run | CI 8f4a402 |
| Lock, two-run form | locked | locked | locked | locked | loop bench: settling run with the VCO and divider fitted at the corner, three 40-cycle runs on transistors, extracted bank | CI 8f4a402 |
| Model against transistors, phase step | 2.63% | 2.11% | 5.16% | 20% max | loop bench, twin responses of the model and the transistors | CI 8f4a402 |
| Model against transistors, frequency step | 3.35% | 4.79% | 6.70% | 20% max | loop bench, as above | CI 8f4a402 |
| Bank DRC and LVS | 0 errors, match | | | 0, match | signoff run of the bank's own configuration | CI 8f4a402 |
| Bank least-bit capacitance step | 23.5 to 29.3 fF over the corners (23.5 at ff) | | | 20 to 40 fF | extracted bank | CI 8f4a402 |
| Logic bench failures, 28 cases | 0 | | | 0 | logic bench, RTL around the model at the plan's values (Verilator) | CI 8f4a402 |
| Fault on an off-range reference | raised | | | raised | logic bench | CI 8f4a402 |
| Outputs unknown after reset | 0 | | | 0 | reset test (Icarus) | CI 8f4a402 |

The jitter is an estimate from simulated sensitivities and device noise, because ngspice has no
periodic noise analysis and its devices are silent in a transient. Its three largest sources are
the VCO 0.60 ps, the pump 0.54 ps and the modulator 0.17 ps at tt; the pump 0.60, the VCO 0.42 and
the bias cell 0.18 ps at ss; the VCO 0.64, the pump 0.52 and the modulator 0.20 ps at ff (CI 8f4a402).
The VCO's free-running noise at 1 MHz is -113.5 / -115.4 / -113.1 dBc/Hz at tt / ss / ff, short of
the plan's -117 dBc/Hz: its white part alone is -117.8 / -118.5 / -117.7 dBc/Hz, and the slow part
comes mostly from the tail device's own flicker noise (-117.5 / -120.2 / -117.5 dBc/Hz alone), then
the cross-coupled pairs (-120.6 / -123.2 / -119.4 dBc/Hz alone), with the tail filter's resistor far
below (-128.3 / -133.1 / -126.3 dBc/Hz alone). The estimate takes
the reference as a 96 MHz crystal oscillator with a -150 dBc/Hz floor, which reaches the output in
band at about -122 dBc/Hz (N squared, 28 dB), so a noisier reference adds to it.

The control logic, routed by the stock OpenROAD flow (flow bench in CI 8f4a402, routed
layout with the flow's own extraction, 5% derate):

| Figure | Value | Limit |
|---|---|---|
| Worst setup slack, slow corner (1.08 V, 125 C) | 0.694 ns (`modulator.p[0]` to port `p[0]`) | 0 ns min |
| Worst hold slack, fast corner (1.32 V, -40 C) | 0.103 ns (port `pwdata[13]` to `registers.word[13]`) | 0 ns min |
| Violations after detailed routing | 0 | 0 max |

## Power

Power by block in lock, from the loop bench's twin run with every block on transistors and a zero-volt
supply meter on each leaf of the pll cell (CI 8f4a402, schematic blocks with the extracted bank). The
meters' sum equals the supply's figure within 0.1%, which the bench checks. The bias cell's figure
includes the currents that its outputs source into the other blocks (10 uA each to the pump, the
divider and the buffer, 110 uA to the VCO's tail mirror).

| Block | tt | ss | ff |
|---|---|---|---|
| vco_core | 2.379 mW | 2.041 mW | 2.757 mW |
| buffer | 1.712 mW | 1.355 mW | 1.957 mW |
| cml23 | 0.806 mW | 0.680 mW | 0.951 mW |
| cml2cmos | 0.416 mW | 0.268 mW | 0.628 mW |
| chargepump | 0.210 mW | 0.184 mW | 0.239 mW |
| bias | 0.187 mW | 0.167 mW | 0.209 mW |
| vco_tune | 0.137 mW | 0.111 mW | 0.170 mW |
| tspc23 x3 | 0.123 mW | 0.108 mW | 0.140 mW |
| pfd | 0.052 mW | 0.046 mW | 0.060 mW |
| retimer | 0.015 mW | 0.014 mW | 0.017 mW |
| tunewin | 0.009 mW | 0.008 mW | 0.011 mW |
| loopfilter and the detector's enable inverter | under 0.1 uW | under 0.1 uW | under 0.1 uW |
| All analog blocks in lock | 6.047 mW | 4.981 mW | 7.138 mW |

The block decks at tt give the same blocks on their own. They drive the buffer and the divider from
sine sources behind 200 ohm rather than from the tank, so their figures differ from the loop's.

| Block | Power at tt | Conditions | Source | Run |
|---|---|---|---|---|
| vco_core | 2.39 mW | in the vco bench (2.05 mW at ss, 2.76 mW at ff) | extracted bank | CI 8f4a402 |
| buffer | 1.69 mW | 2.44 GHz, 0.4 V peak on each tank node, 150 fF on each output | schematic | tt blocks 2026-12-22, buffer.sp |
| cml23, cml2cmos, tspc23 x3, retimer (mmd) | 1.35 mW at 2.05 GHz, 1.43 mW at 2.9 GHz | modulus sequence 25, 22, 29, 21, 27, 24, with its 10 uA bias | schematic | mmd range runs 2026-12-25, mmd.sp, tt |
| pfd and chargepump | 0.276 mW | 1 ns reference lead. Detector 43.4 uA, pump 176.4 uA (its PMOS reference branch at 40 uA, for less flicker noise), with its 10 uA bias | schematic | tt blocks 2026-12-23, pfdcp.sp |
| bias | 0.029 mW | own current, without its outputs of 10, 10, 10 and 110 uA (0.198 mW with them) | schematic | tt blocks 2026-12-23, bias.sp |
| loopfilter | 1.3 nA leakage in lock. 2.44 mA (2.92 mW) while preset is high | | schematic | tt blocks 2026-12-22, loopfilter.sp |
| tunewin | 10.5 uW with C1 inside the window, its 1 uA reference counted (8.9 uW at ss, 12.6 uW at ff) | c1 at 0.45 V, both outputs low | schematic | CI 8f4a402, tunewin bench |

The control logic is not simulated for power. The flow's own estimate for piafrac_ctrl, with its
default switching activity at the slow corner, is 7.12 mW (CI 8f4a402, the flow's final power report; 10.9 mW at the fast corner); it is not a
simulated figure and the specification's power row does not count the logic.

Not measured: the control logic with the modulator, the kit buffers between the logic and the pll,
and the split of the divider's power between its CML and TSPC cells. With en low the buffer draws
28.5 nA (buffer.sp, tt blocks 2026-12-22) and the bias outputs fall to 0.04 nA (bias.sp, tt blocks
2026-12-23), and the VCO tail's gate falls through its bypass to about the PMOS threshold and then
through the filter resistor. Two blocks have no enable and draw supply current with en low: the
divider's level shifter (cml2cmos), whose tail's gate is on vdd, and the bank's varactor bias ladder
in vco_tune, an rppd divider from vdd to vss. Their current is not measured.

## Area

| Part | Area | Basis |
|---|---|---|
| vco_tune, the drawn bank with its varactors | 11,629 um2 | drawn, DRC and LVS clean (CI of commit 37aa02f) |
| Loop filter capacitors C1, C2, C3 | about 70,200 um2 of cap_cmim plate, about 71,300 um2 with the kit's 0.6 um MIM spacing | estimate, not drawn |
| Other large capacitors: VCO tail filter 56 pF, pump dump node 2.4 pF | about 38,900 um2 of plate | estimate, not drawn |
| Control logic (piafrac_ctrl) | 91,016 um2 of cells (5,310 cells without fill, 766 of them flops) in a 203,391 um2 core, 45% utilisation | placed and routed by the stock OpenROAD flow (flow bench in CI 8f4a402) |
| Other analog blocks | not estimated | not drawn |
| Coil | not part of the IP | |

The capacitor estimate uses the kit's cap_cmim model at typical, 1.5 fF/um2 of area and 40 aF/um of
perimeter (ngspice model library of the kit, cap_typ). C1 is 20 units of 50 by 66.5 um, each
3,325 um2 and 5.00 pF, C2 one such unit and C3 one of 18 by 18.5 um (333 um2, 0.50 pF), so the
plates add up to 70,160 um2, close to the 105.5 pF / 1.5 fF/um2 = 70,300 um2 that the values alone
give. Each unit stays under the kit's largest MIM device of 5,625 um2 (rule MIM.g of the kit's
KLayout DRC deck), and the spacing is rule MIM.b of the same deck. The spacing figure assumes
C1 as a 4 by 5 array and leaves out the resistors, the preset switches and the divider, the Metal5
enclosure and the wiring. The tail filter (eight units of 68.3 by 68.3 um, 4,665 um2 and 7.0 pF each) and the dump capacitor (40 by 40 um) are
sized the same way.

## Not yet verified

Every item that CI still lists as open, in plain words, with its best figure so far.

- VCO free-running noise. -113.5 / -115.4 / -113.1 dBc/Hz at 1 MHz at tt / ss / ff (CI 8f4a402,
  estimate), against the plan's -117 dBc/Hz, although the jitter row is met with margin. One
  attempt is recorded: the quiet tail took the slow part from about -98 to -115.9 / -117.7 / -114.6
  dBc/Hz. The white part alone is -117.8 / -118.5 / -117.7 dBc/Hz, so -117 needs a lower white part
  as well as a quieter tail device and cross-coupled pairs.
- Crossings. Every bench of the specification ran once at the four crossings on 2026-12-23
  (Crossing corners, Results on the design as it stands; schematic blocks, extracted bank). Every
  row measured there is met, among them range_low 2.3835 GHz at ss with bcs passives and
  range_high 2.4982 GHz at ff with wcs passives on the bank with 17.35 um fixed halves. Not measured
  there: the model rows at ss, -40 C and at ff with wcs passives, whose temperature case stopped on
  a lock flag before settling (every figure printed before it met its limit), the fault that the
  window comparator and its logic now address and that has not been rerun there, and the loop
  rows at ss, -40 C and ff, 105 C, where the loop bench stops on its own start checks. At ss,
  -40 C the VCO's tail gate settles 1.32 us after en, beyond the 1 us VCO step of the sequencer
  then, which now lasts 2 us (not yet rerun at that crossing).
- Window excursions of healthy runs. No run of the model bench that locked without a fallback
  showed winlo or winhi between its close and its lock at tt, ss or ff (model runs 2026-12-24), so
  the window's 2 us persistence has not yet met an excursion of a healthy run. The crossings, where
  lock points lie nearer the window's ends, have not been run with the window comparator.
- Lock of the whole transistor loop. The one 192-cycle run with every block on transistors, at tt,
  crept by 4.2 ps between its last two 32-cycle windows, against 2 ps. It started about 6 mV above
  the loop's own lock point, which the loop bench now finds first. The run has not been repeated.
