# piafrac design notes

The loop is built from hand-written ngspice subcircuits on the kit's devices, one drawn block (the
bank vco_tune), control logic in SystemVerilog and a real-number model that each bench fits at its
own corner. These notes say how each bench measures its figures and why the blocks are as they are.
A figure names the run that made it and whether it comes from the model, the schematic or the
extracted bank. Unless another run is named, it comes from CI 7d5f075 in the
[history of runs](runs.md). The integrator's material (pins, registers, modes, power and area) is in
the [datasheet](datasheet.md), and each design failure has a note of its own under
[failures](failures/).

## Misses and the pump

Every row of the specification is met at every corner since CI 07919eb: the jitter row with the VCO's
new tail ([Noise and jitter](#noise-and-jitter), below), and the agreement rows since the loop bench
compares twin responses, each side from its own lock state ([Lock on transistors](#lock-on-transistors)).
The VCO's free-running noise still misses the plan's figure and stands in `signoff/pending`.

The bandwidth and peaking rows are judged over every band that the search can choose for each of the
40 channels. The pump is 88 uA (44 units) with an 8 uA bleed; its PMOS reference branch runs at
40 uA on 20 units, so the up source copies the branch's flicker noise 2.2 times rather than 8.8
([noise failures](failures/noise.md)). With the drawn bank the VCO gain came
down into the plan's window, which brought the pump back to the plan's value from the 76 uA it had
with the schematic bank ([chargepump failures](failures/chargepump.md)).

## Drawn bank

vco_tune, the switched bank with its varactors, is the one drawn block. `layout/vco_tune.py` draws
it with the kit's PCells in one klayout.db script (`make layout` writes build/gds/vco_tune.gds,
which is never committed). The tank pair is mirrored about the block's axis, tankp above and tankn
below. Each bank bit is one slice with its switch on the axis, its inverter and its two bias
resistors, the three varactor groups share one well each, and the bias divider sits at the right
end. The tank spines are 8 um TopMetal1 strips along the top and bottom edges.

`signoff/vco_tune.toml` (kind analog) holds the block to the kit's DRC deck, an LVS match against
`circuits/vco_tune.sp` and one row of its own, lsb_step, the capacitance step of bit 0 at 2.44 GHz
on the extracted netlist (`benches/vco_tune.sp`). In `signoff/piafrac.toml` the block has its
layout key, so every bench there simulates the extracted bank (capacitance only). The other blocks
are still schematics with estimated wire loads.

The drawn wiring would have lowered every band by about 45 MHz, so the fixed capacitor was made
smaller to re-centre the bands, and raised again by about 14 MHz after the crossing at ss with bcs
passives ([Band bank and varactor layout failures](failures/vco_tune.md)). Magic gives the varactors' shared diffusions about twice the
schematic's area, so the drawn bank tunes about 17% less than the schematic, which brought the VCO
gain inside the plan's window and the pump back to the plan's 88 uA ([chargepump failures](failures/chargepump.md)).
Magic extracts every finger of a multi-finger device as a device of its own (92 MOS devices
against 18 in the schematic), with each shared diffusion's whole area on one finger and as=0 on the
others, which the kit reads as not given and replaces by its own estimate. The piafrac configuration
therefore simulates Magic's extraction with parallel fingers merged (`layout/merge_fingers.py`,
built by `make build` through the signoff `extracted` key): one device per group of fingers, with
the drawn areas, and every wiring capacitor kept (470.4 fF, all of Magic's). It matches the
schematic in netgen, costs about a third less CPU in a VCO run, and moves the bands up by 7 MHz at
the bottom and 18 MHz at the top at tt ([Band bank and varactor layout failures](failures/vco_tune.md)).
The bank's own configuration keeps Magic's netlist for its rows.

![vco_tune layout](plots/vco_tune_layout.png)

The plot is drawn from the GDS that `make layout` writes (`make layout-plot`); it shows the
drawn layout and no simulated figure.

## Reference spur

The spur bench (`benches/spur.py`) holds the bias, detector, pump and loop filter on transistors,
with the vco_tune cell itself loading vtune, on channel 39, where the VCO gain is highest. The
divider edges follow the modulator's bit-exact sequence at the pump's own balance, which a
14-cycle probe run finds from the charge a cycle against the divider lag. The VCO gain is measured
on the VCO with the extracted bank at the lock point. The ripple on vtune at 96 MHz and its next
two harmonics is fitted over 24 whole reference cycles, with the slow drift, and each component
of peak amplitude A at f becomes a sideband of 20 log10(Kvco A / 2f). The row ref_spur_mismatch
runs the same bench on five fixed-seed mismatch samples at tt.

## Noise and jitter

The noise bench (`benches/noise.py`) estimates the phase noise and the jitter on channel 19 at each
corner. These are estimates from simulated sensitivities and device noise, not a measured jitter,
because ngspice has no periodic noise analysis and its devices are silent in a transient. The
pump's, detector's, divider's, bias cell's, R1's and R3's noise come from .noise (sparse solver) at
the bias points of the cycle, each weighted by the share of the cycle that it lasts. The VCO's
free-running noise comes from an impulse sensitivity function built from 28 charge kicks in one
transient of the VCO with the extracted bank, and from .noise of the core and bank held at 12
points of the cycle (`benches/pllbench/isf.py`). The reference is taken at a -150 dBc/Hz floor.
Each source is shaped by the loop's transfer functions from the same fit as the model bench, and
the phase noise is integrated from 10 kHz to 10 MHz.

The VCO's tail was the largest source (design review DR19, DR21, DR23). vco_core now mirrors a
110 uA reference from the bias cell 1:20 into its tail, both devices at 0.3 um, and filters the
tail gate with 470 kohm and 56 pF, a 6 kHz corner, far below the loop bandwidth. A wide PMOS
bypasses the resistor while preset is high or en is low, so the gate settles within the
sequencer's 1 us VCO step (0.76 / 0.93 / 0.62 us after en at tt / ss / ff, model bench's start-up
run) and again at every preset. Nothing that leaks sits on the filtered gate: the off pull-down is
on the diode side, and the bypass's n-well is tied to the diode side, so its gate-side junction
has no voltage across it. The vco bench reads the frequency with preset low, from the filter's
settled state, +31.8 / +9.3 / +68.4 kHz from that with preset high, and `make tail-check` holds
that difference to 0.2 MHz at ss, 105 C, with a planted fault (the n-well on vdd: -0.497 MHz).

The noise bench reads the tail's noise through the frequency moved by a step at its gate, and the
other devices' noise one device at a time ([VCO phase noise failures](failures/noise_vco.md)). The
jitter is 0.86 / 0.80 / 0.87 ps at tt / ss / ff (CI 8f4a402): the VCO 0.60 / 0.42 / 0.64 ps, the pump
0.54 / 0.60 / 0.52 ps, the modulator and the bias cell 0.20 ps or less. The VCO's free-running noise
at 1 MHz is -113.5 / -115.4 / -113.1 dBc/Hz against the plan's -117: the white part alone is
-117.8 / -118.5 / -117.7, the tail device's own flicker noise -117.5 / -120.2 / -117.5 and the
cross-coupled pairs -120.6 / -123.2 / -119.4 dBc/Hz alone, and the filter resistor -128.3 / -133.1
/ -126.3 dBc/Hz. That figure stays in the pending list with its first attempt.

![Phase noise by source at ff](plots/phase_noise_ff.png)

The noise bench wrote this plot at ff, the worst corner, in CI 8f4a402 (estimate from .noise and the
impulse sensitivity, extracted bank).

## Crossings

Each block's shortest bench also ran once outside CI at the crossings that the supply and
temperature ranges allow: ss at -40 C and 1.14 V, ff at 105 C and 1.14 V, and ss with bcs and ff
with wcs passives (`make crossings`, `make crossings-vco`). Two divider failures were found and
mended there (a charge-sharing node in tspc23 at ff and 105 C, and a lost clock from cml2cmos at ss
with bcs resistors). Band 15 missed 2.39 GHz by 5.4 MHz at ss with bcs passives; the bank's fixed
capacitor was raised, and a rerun of that crossing on the recentred bank gives 2.3842 GHz. On the
quiet tail every bench of the specification ran at the four crossings (`benches/crossings.toml`,
which is the CI configuration with the crossings added). They found and mended: the loop filter's
off divider leaking 230 nA into C1 at ff, 105 C and 1.14 V (the divider now rests at vdd through an
always-on header, 0.45 nA); the detector's flip-flops with no defined idle state at ss, -40 C
(keepers); band 15 again above 2.39 GHz at ss with bcs passives on the merged bank (the fixed
capacitor's halves from 17.2 to 17.35 um); and two bench starts that had not settled (the vco bench's
tail runs, the fit's first plateau). Still open: the model bench's temperature case at ss, -40 C and
at ff with wcs passives, which stops on the known lock-detection fault; the loop bench's own start at
ss, -40 C and ff, 105 C; and the VCO's tail gate settling 1.32 us after en at ss, -40 C. The note
[Crossing corners](crossings.md) gives every row at every crossing with its run.

## Control logic

The control logic is `rtl/piafrac_ctrl.sv` and the modules below it, one a file. It runs on the
96 MHz reference, except `mash111`, which runs on the retimed divider output. The channel word
crosses into the divider domain by a request and acknowledge pair, and the divider edge count comes
back as a 12-bit Gray count through two flops. Yosys alone (`make synth`, typical sg13g2 cells, as
built by `.ci/run`) maps it to 4,046 cells and 67,962 um2, of which 754 are flops (3,656 cells,
63,844 um2 and 713 flops before the window comparator's logic); the routed figures of the stock flow
are under Control logic through the flow.

| Address | Register | Fields | Reset | Access |
|---|---|---|---|---|
| 0x00 | CONTROL | enable (0), start (1), hop (2), recalibrate (3), direct word (4) | 0 | start, hop and recalibrate are pulses that read 0 |
| 0x04 | CHANNEL | channel (5:0), 0 to 39 | 19 | read and write |
| 0x08 | WORD | integer (24:20), fraction (19:0), 0x18E5605 to 0x19F020C (24.896 to 25.938) | 0x196AAAB | read and write |
| 0x0C | TABLE_INDEX | entry (5:0), 0 to 39 | 0 | read and write |
| 0x10 | TABLE_ENTRY | band (3:0), valid (8) of the entry at TABLE_INDEX | invalid | read and write |
| 0x14 | STATUS | state (3:0), locked (4), lost (5), fault (6), drift (7), cause (10:8), band (15:12), channel (21:16), window lo (22) and hi (23) | 0x00138000 | read only |
| 0x18 | IRQ | pending lock, lost, fault, drift (3:0), write 1 to clear; enables (11:8) | 0 | read and write |
| 0x1C | HOLDOFF | hold-off (11:0) in reference cycles, 128 to 4,095, taken at each close | 1,344 (14.0 us) | read and write |

A write outside a field's range, a write to STATUS and any access to another address answer with
PSLVERR and change nothing. PREADY is always high. The fault causes are 1 and 2 for a search that
ended at band 0 or 15 with the count still below or above its window, 3 for a channel word that the
divider domain never acknowledged, 4 for a searched band that did not lock, and 5 for a searched
band whose window stayed out after its one step (or that could not step from code 0 or 15).

The sequencer steps through off, bias (1 us), VCO start (2 us), preset (0.2 us), search or table
load, close, wait for lock and locked. A hop written in the bias or VCO-start state restarts that
wait with the new channel; from any later state it goes back through preset. A hop or
recalibrate written during a search ends that search and starts over with the new channel (by a
table load where its entry is valid), so no entry mixes two channels. Every write to CONTROL sets
enable and direct word too, so software writes them with each pulse (a write of 0x04 alone turns
the synthesizer off); every write to IRQ sets the enables too. The integrator's [datasheet](datasheet.md)
has the full register map. The search is a SAR over b3..b0 with 256-cycle counts of divider edges, then the SAR result
and its neighbour across the target are compared by 1024-cycle counts and the nearer is kept. Each
band change is followed by 0.3 us of settling.

The window comparator's lo and hi reach the logic through two flops each. lock_detect is cleared
while preset is high, holds off for the cycles in HOLDOFF (1,344 from reset, 14.0 us, 1.2 times the
slowest settling that the model bench had found, 11.30 us at ff with wcs passives) and then asks for
128 cycles in a row with lockerr low and the window in. The sequencer copies HOLDOFF when the loop
closes and gives the copy to lock_detect and to its own no-lock timeout, so a write acts from the
next close. lock_detect reports loss of lock after 4 flagged cycles in 16 or a drift of 2 in the
divider-minus-reference edge count, and the sequencer then searches that channel again and
refills its entry. In lock the window only sets the drift bit, after 256 cycles out in a row.
Between the close and the first lock the sequencer counts the cycles in a row with the window out. After 192 (2 us, the persistence time, PERSIST_CYCLES) a table hop falls
back to a search and refills the entry, so a table filled at another temperature mends itself. A
searched band steps once toward the window instead (hi: code - 1, lo: code + 1) and closes again
through preset, and the stepped band refills the entry when it locks. A stepped band whose window
stays out, or a band at code 0 or 15 that cannot step, faults with cause 5 and clears the channel's
entry, so the next hop to it searches again. A table hop that has not
locked by the hold-off plus 512 cycles falls back in the same way, and a searched band faults with
cause 4. A table hop at a fixed temperature never starts a search. The logic bench has a case for
each of these.

## Control logic through the flow

`make flow` (`flow/run.sh`) takes piafrac_ctrl through the stock OpenROAD flow scripts for IHP
SG13G2 into `build/flow/`, with its settings in `flow/config.mk` and its constraints in
`flow/piafrac_ctrl.sdc`. The reference clock is constrained at 10.4 ns and the divider clock at
7.5 ns. Only the four crossings (the word request, the word bus, the acknowledge and the Gray count)
and the asynchronous inputs (the reset and the window comparator's lo and hi) are bounded rather
than timed between the two clocks. p0..p3 must
settle within 1.14 ns of the divider edge, 1 ns before the first cell reads p0 six input cycles
after it at 2.8 GHz. The flow repairs and reports the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners with a 5% derate. The flow bench (`benches/flow.py`) runs the script from an empty
build folder and reads the worst slack of each corner and the router's violations from the flow's
own reports.

| Cells (no fill) | Cell area | Utilisation | Worst setup | Worst hold | Route violations | Flow time |
|---|---|---|---|---|---|---|
| 5,310 (766 flops, 526 repair buffers, 285 clock buffers and inverters, 3 antenna diodes) | 91,016 um2 in a 203,391 um2 core | 45% | 0.694 ns, slow (`modulator.p[0]` to port `p[0]`) | 0.103 ns, fast (port `pwdata[13]` to `registers.word[13]`) | 0 | 7.8 min wall, 21.4 min CPU on 8 cores beside the other benches |

These figures come from the flow bench in CI of commit c4e9b68, 2026-12-24 (routed layout, the
flow's own extraction), with Metal2 reduced by 80% in the global route and a placement density of
0.50 ([Logic design failures](failures/logic.md#detailed-route-spent-most-of-the-flows-cpu-on-metal2-conflicts)).
Corner by corner, the worst setup and hold slack are 0.694 and 0.260 ns at slow and 0.955 and
0.103 ns at fast. That CI run's machine ran at about half its usual speed, so its CPU minutes read
high. Before that change, `signoff sim signoff/piafrac.toml flow` on commit 5a5cdeb held to two
cores gave 5,266 cells (531 repair buffers, 239 clock buffers and inverters), 89,145 um2 (44%),
and 0.667 and 0.253 ns at slow and 0.939 and 0.097 ns at fast, in 9.2 minutes of wall time and
16.3 of CPU. The run before that,
on commit e044a0c, gave 4,806 cells, 88,477 um2 in a 200,825 um2 core, and 0.664 / 0.256 ns at slow
and 0.925 / 0.106 ns at fast in 13.9 CPU minutes. The synthesis script of `make synth`, run on both
RTLs at the typical library, maps the new one to 4,118 cells against 4,046, 12 of them the flops of
the hold-off's copy. The flow's power estimate for the logic, with its
default switching activity at the slow corner, is 7.12 mW in CI 8f4a402, after commit 9313888
spread the cells (placement density 0.50 against 0.60) and the routed wire grew from 161 to
175 mm; it was 6.56 mW in the flow run of commit 5a5cdeb (6.66 mW before that). It is not a
simulated figure.

## Model

`model/` holds a real-number model of every analog block, one a file: bias (start-up time), vco
(phase integrated from the fitted band curves f(band, vtune), with a second set fitted at the other
end of the temperature range, and past the pump window a gain that falls from its value at the
window's end by e every fitted width), mmd (ratio 16 + p, read 1 ns after the divider edge, and the
fitted delay), pfd (reset delay, lockerr sample and lead window), chargepump (up, down and bleed
currents, each falling toward its rail as the rail-to-rail sweep gives it, and the charge a cycle
that places the balance where the pump bench finds it), loopfilter (the exact state of R1, C1, C2,
R3 and C3, with the preset source) and tunewin (the window comparator on C1, with the switching
points and delays of its transistor runs). `model/pll_model.sv` closes them into the analog loop.
Each model bench run fits the parameters from its own block runs at the corner (all 16 bands over
the pump window at both temperatures, bands 5 and 10 at 0 V and vdd at both temperatures, the pump
and detector bench with its currents swept from rail to rail, the window comparator's slow ramps
and delay steps, the divider delay, an AC fit of the loop filter, the bias start-up and the VCO's
start: a run that begins with en low and preset high, raises en through a kit buffer and ends
40 ns after the tail gate has settled, which a cheaper run with the tank held finds first), writes
them to its run folder and runs `piafrac_ctrl` around the model in Verilator: cold start on all 40
channels, hops across the band both ways, hold, a sweep that searches every channel at the
corner's temperature and then hops to all 40 at the other end of the range, and a hop to a channel
whose table entry was written two bands off through the registers. Without a parameter file the
model takes the plan's values, which the logic bench uses.

The VCO's fall-off comes from count runs at the rails, each restarted from the state at the nearer
window end with vtune moved to the rail (eight runs a corner, 4,550 steps at tt). The other bands
take the varactor's share of 1/f^2 at a rail from bands 5 and 10 as the shared varactor curve does
inside the window, and each band's width is the one whose tail passes through its rail point. At
tt the widths came out 0.13 to 0.17 V below the window and 0.15 to 0.25 V above it. The loop
bench's step runs stay near lock, so its parameter file leaves out the fall-off and the window
comparator, and the model stops if vtune leaves the window there; its pump compliance comes from
the same rail-to-rail sweep at its corner.

It then makes 159 table hops in three long runs, each of which first fills the band table by a
search of every channel: every channel from the farthest one (with the hop back between them),
every channel from its neighbour, and the 40 channels in the order a Bluetooth LE link first
reaches them. That order is advertising on 37, 38 and 39, then Channel Selection algorithm #2
(Bluetooth Core Specification, Vol 6, Part B, Section 4.5.8.3) from event counter 0 for the access
address 0x8E89BED6, each channel at its first appearance (`benches/pllbench/ble.py`, tested against
the standard's sample data in Vol 6, Part C). The bench fails on a hop that searches, holds a band
outside the DR8 bound or never raises the lock flag; hop_settle_us is the slowest of these and the
four hops across the band, and the bench prints the slowest of each group. The runs add about one
CPU-minute a corner. The plot is the slowest hop of all three corners, at ss, from the run folder of
CI 8f4a402 (model fitted with the extracted bank); `make model` copies the slowest hop of a
`signoff sim` run at tt to doc/plots/hop_worst_tt.png.

![Slowest table hop, at ss](plots/hop_worst_ss.png)

Hop and cold-start times are read from the model's frequency error, never from the lock flag.
Settled is the end of the last 1 us window whose mean error exceeds 25 kHz, in a run that goes on
at least 40 us past it. An early lock flag does not stop the bench: lock_margin_us is the least
time from settling to the flag's rise over every cold start, hop, sweep, the hold, the
temperature sweep and the stale-table hop, and the bench prints the run that gave it. Over the
same runs it prints the longest settling from the loop's last close against the hold-off, which
must exceed it by 20%, and the longest run of winlo or winhi between a healthy run's close and its
lock against the window's persistence, which must be at least twice it. The testbench reads both
times from the logic, and the bench fails if either falls short, after it has printed every
figure.

The temperature sweep sorts each hop by its stored band's fitted curve at the other temperature:
a lock point inside the window and both switching points must settle within 20 us with no search,
one more than 2 mV past a window end's switching points must fall back, refill the entry with a
band inside the DR8 bound and settle within 60 us, and one between (edge) may do either within
60 us. The bench fails on a hop whose outcome contradicts its group, and prints the count and the
slowest settling of each group. The stale-table hop overwrites the entry of channel 19 (or of the
nearest channel whose searched band is certain) with the band two codes away whose lock point lies
farther outside the window, and fallback_settle_us is its settling from the hop command. The
bandwidth and peaking come from the linear loop
(`model/linear_loop.py`) with the same fitted parameters, over every band the search can pick for
each channel.

## Lock on transistors

A 192-cycle loop run with every block on transistors needs about 250,000 time steps, over 30 minutes
of CPU a corner, so the loop bench takes the specification's two-run form at every corner.

- Eight cycles on transistors first find the loop's own lock point. At the same vtune the VCO in
  the loop runs 0.2 to 0.3 MHz faster than in the VCO bench (the whole divider and the loop's edges
  on the tank). Every transistor deck holds the divider's clock until 3.5 ns, so the first divider
  edge falls well after the trace starts and the twin and its steps count alike. The deck sets
  xtrtol to 7: the modulator's d_cosim would otherwise cut trtol to 1 for the whole circuit, which
  cut the steps at every tank peak and ran the loop's VCO up to 1.4 MHz faster than the block runs
  at the same 8 ps limit ([Loop design failures](failures/loop.md)).
- Three 40-cycle runs have every analog block on transistors and the modulator in d_cosim. They
  start side by side from the probe's lock point and error estimate: an unstepped twin, the phase
  step (the reference 40 ps early) and the frequency step (20 mV more on every filter capacitor).
  Each stepped run must show that every divider period counts 16 plus the word on p0..p3. The
  pump's charge is read from its own output current (a zero-volt source that the loop deck places
  between the pump and the filter, which are one net in the pll cell), over whole reference cycles,
  and its slope against the raw error
  must lie within 10% of the pump bench's transfer slope, which also fixes the correction's sign.
  The power figure is taken from the twin.
- Beside them, the settling run keeps the bias, detector, pump and loop filter on transistors (the
  shared upper level `circuits/pllfront.sp` and the loop filter), with the reference and the divider
  edge through kit buffers. The VCO is a phase integrator whose frequency is a quadratic fitted to
  the VCO bench's runs at that corner, unshifted, and the run starts where that fit gives the
  channel. The divider follows the modulator's bit-exact sequence (benches/pllbench/mash.py,
  checked against the RTL in tests/test_mash.py) with the divider delay of the divider's own block
  run at that corner. The settling run therefore reads nothing from the transistor runs. A 128-cycle run of the same deck finds its settled error,
  and the 192-cycle run then starts 40 ps short of it. Locked means that over the last 32 cycles the
  corrected error stays within 10 ps of its own mean and that mean moves less than 2 ps from the 32
  cycles before. The run steps at most 25 ps, with breakpoints every 20 ps around each expected
  edge, since only the edges need short steps.

The loop bench prints `locked = 1` only when all of these hold. The corrected error is the divider
edge minus the reference edge less the modulator's accumulated quantization error, computed from
the ratios that the divider used. Its settled value (static_offset_ns) holds the pump's balance
(raw_static_offset_ns, close to the bleed's lead) plus the modulator's start latency: for four
cycles after reset the modulator gives its reset word, so the accumulated error starts about four
VCO periods times the fraction away, and this part moves with the channel.

The same bench runs the model (`build/model/Vtb_step`) with parameters from its own block runs. The
model starts at the filter voltage where its own band curve gives the channel, settles over 1920
cycles, and runs its own twin and both steps from the settled error it found. Each response, on
either side, is the stepped run less its twin, cycle by cycle, so the start transient that a
stepped run shares with its twin cancels. The bench prints the largest per-cycle difference of
the two responses over the first 40 cycles as a share of the largest transistor deviation
(phase_step_error_pct, freq_step_error_pct), the model's VCO offset from the loop's at the
transistors' lock point, and both static offsets with their difference, which are printed and not
judged.

A one-off 192-cycle run at tt with every block on transistors took 31.1 minutes of CPU and crept by
4.2 ps between its last two windows. It had been started about 6 mV above the loop's lock point,
which the probe above now corrects. Repeated from the loop bench's own start (the probe's lock
point, `benches/dev/full_lock.py`, tt, commit 409b02a, schematic blocks and the extracted bank), the
192-cycle run locks: spread 1.04 ps, drift +0.07 ps, settled error 1.6158 ns against the settling
run's 1.6173 ns, 6.02 mW, 33.3 CPU minutes for 287,993 steps ([Loop design failures](failures/loop.md)).

## Development loop

Before the transistor loop, `benches/dev/swap.py` closed the loop at tt with a phase-domain VCO and
an ideal fractional divider, and swapped the other blocks for transistors one stage at a time. Each
stage ran 192 reference cycles from a 40 ps start (schematic, channel 19, no modulator).

| Stage | Settled error | Spread, last 32 cycles | Drift between windows |
|---|---|---|---|
| behavioural detector, pump and filter | 945.5 ps | 0.16 ps | -0.04 ps |
| transistor loop filter | 945.6 ps | 0.18 ps | -0.19 ps |
| transistor detector and pump | 938.2 ps | 0.26 ps | 0.71 ps |
| transistor bias | 938.8 ps | 0.25 ps | 0.69 ps |
