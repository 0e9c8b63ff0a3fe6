# Band bank and varactor layout failures

## pSD of the inverter's substrate tie too close to its gate

The first GDS failed pSD.j in the kit's KLayout deck at four places. The ptap1 under each bit's inverter had its pSD 0.27 um from the NMOS gate, against 0.30 um. We moved the tie 0.1 um down. The run was the kit's run_drc.py on the first build, without density.

## Notch between a cap's top plate and the tank spine

The same run failed TM1.b at twelve places. We had drawn the TopMetal1 strap from each cap_cmim up to the spine with the 0.48 um inset that the PCell uses on a 6 um cap, but on the 18 um caps the PCell's top plate is wider, so its corners stood 0.3 um outside the strap and left a 1.28 um notch under the spine. The strap now takes the width of the PCell's own plate.

## Bands moved down by the drawn wiring

On the first extracted netlist the bank's differential capacitance at 2.44 GHz, vtune at vdd/2, was 72 fF above the schematic's at code 0, 61 fF at code 8 and 51 fF at code 15 (1114, 1327 and 1512 fF against 1042, 1266 and 1461 fF, tt). About 16 fF comes from each tank spine and its straps to the substrate, 9 fF from the spines to each other, and the rest from the unit and varactor nodes, where Magic's source and drain areas are larger than the schematic's estimates. That would have lowered every band by about 45 MHz. We cut the fixed capacitor from 0.93 to 0.87 pF, which puts code 8 of the extracted bank at 1263 fF against 1266 fF before. The run was a scratch AC deck of codes 0, 8 and 15 through `signoff sim` on the extracted and the schematic netlists. With that change the vco bench on the extracted bank gives a lowest frequency of 2.299, 2.247 and 2.343 GHz and a highest of 2.603, 2.561 and 2.636 GHz at tt, ss and ff, against 2.291, 2.238 and 2.338 GHz and 2.620, 2.574 and 2.659 GHz on the schematic in the last CI run. The range is a little narrower at both ends because the off units gained more capacitance than the on units.

## Fixed capacitor loaded only one tank side

With one 24.9 um cap_cmim, the bottom plate and its Metal5 run to the spine sat on tankn, which then had 31.2 fF to the substrate against 23.6 fF on tankp. We split it into two 17 um caps, the second turned over, so that each side carries one bottom plate. The extracted loads are now 31.7 and 31.2 fF.

## One row of TopVia1 under a spine

The via array helper took its corners in the order given, and for the mirrored half of the fixed capacitor it drew one row of TopVia1 instead of seventeen. LVS still matched, since one row connects, so only a count of the vias in the GDS showed it. The helpers now order the corners before they place cuts.

## Varactor swing lost to the extracted diffusions

Across the pump window (0.3 V to vdd - 0.3 V) at code 8 the extracted bank swings 65 fF at tt against 78 fF in the schematic (60 against 72 at ss, 68 against 82 at ff). Magic gives the varactors' shared diffusions about twice the schematic's area, and that junction capacitance sits on the coupling node. The VCO gain falls by about the same 17%, which brings it inside the plan's 52 to 73 MHz/V, but the band-search margin at ss shrinks. The runs were a scratch AC deck of code 8 at both ends of the window, extracted and schematic.

On the extracted bank the vco bench gives a least band overlap of 44.4, 34.8 and 53.6% at tt, ss and ff (51.0, 42.7 and 59.0% on the schematic), a band-search margin of 4.2, 2.8 and 6.5 MHz, and a gain at vdd/2 of 63.8, 65.9 and 62.9 MHz/V. The overlap holds its 20% row but falls short of the 40% that the plan designs for at ss. Widening the varactors by about 10% would win most of it back and push the gain to about 70 MHz/V. We did not make that change, because each corner of the vco bench takes about 35 minutes and the three could not be run again in the time left.


## Band 15 above 2.39 GHz at ss with bcs passives

The crossing run at ss, 105 C and 1.14 V with bcs passives started band 15 at 2395.4 MHz, 5.4 MHz above the range's low limit, while ff with wcs passives left 21 MHz above the high limit. We raised the fixed capacitor from two 17 um halves to two 17.2 um halves (about 20 fF more across the tank), which moves every band down by about 14 MHz near 2.4 GHz and leaves both crossings near 8 MHz of margin. DRC and LVS pass on the new drawing (11,610 um2).

Run: vco bench at the ss_bcs crossing (benches/crossings.toml, extracted bank) before the change; `signoff run signoff/vco_tune.toml` after it.

## Second planted circuit fault

Band bit 0 drawn and netlisted with the capacitors of bit 1 still passes LVS, so only a figure of the bank can catch it. The lsb_step row reads 50.0 to 61.2 fF over the corners under that slip, against 40 fF at most, with DRC and LVS clean (tests/faults/vco_tune_bit0_as_bit1.patch).

Run: `signoff run signoff/vco_tune.toml --only drc,lvs,spec` on a patched copy.

## A fault build that raced another KLayout run

In the `signoff run --release` of commit fca2527 (2026-12-22, 17:31 UTC) the planted fault bit0_as_bit1 was not caught: lsb_step read 23.49 fF, the unpatched bank's value, although the patch had applied. The two faults of vco_tune build their layouts side by side, and the second build's log shows the kit's PCell library failing to load (`FileNotFoundError` for the preprocessed copy of `via_stack_code.py`). The library writes each preprocessed module to the temporary folder under a fixed name and deletes it once loaded, so the first build deleted the second's file. `make layout` still passed, and lsb_step read exactly the unpatched value, so the fault run extracted a GDS without the patch, most likely the one copied from the unpatched build (not checked further). The CI run of commit 93145b4 an hour earlier had caught the same fault (49.98 to 61.18 fF), so the failure depends on timing.

Fix: the layout rule (mk/layout.mk) gives each KLayout run a temporary folder of its own through TMPDIR, removes the old GDS first, and fails when the run writes none. Nine side-by-side runs before the fix did not reproduce the race, so the fix was checked by rerunning the vco_tune configuration, not by a forced collision.

## Magic's fingers simulated with the kit's estimated diffusions

Magic gives each finger of a multi-finger device as a device of its own (92 MOS in the bank against 18 in the schematic), and it puts each shared diffusion's whole area and perimeter on one finger and writes as=0 ps=0 on the others. The kit's sg13_lv_pmos and sg13_lv_nmos take as=0 as "not given" and put their own estimate on both the source and the drain of that finger, dropping the drawn ad as well. Every varactor therefore ran with 1.5 to 1.7 times its drawn diffusion area (26.4 against 16.0 um2 for the widest pair, 13.5 against 8.9 um2 for the narrowest), and this junction capacitance sits on the AC-coupled node. It explains part of the varactor swing that the extracted bank lost against the schematic (Varactor swing lost to the extracted diffusions, above), and every VCO run carried 74 device evaluations that added nothing.

Fix: the piafrac configuration now simulates Magic's extraction with parallel fingers merged (layout/merge_fingers.py, built by mk/layout.mk from the GDS): one device per group of fingers with the same model, length, gate, bulk and source-drain pair, with the summed width, ng the finger count and the summed drawn areas and perimeters, so the kit uses the drawn diffusions. Every wiring capacitor is kept (470.4 fF, all of Magic's). The bank's own configuration keeps Magic's netlist for its rows. Netgen matches the merged netlist to the schematic uniquely.

Effect at tt (vco bench, 8 ps steps): the lowest frequency moves from 2.2878 to 2.2948 GHz, the highest from 2.5849 to 2.6032 GHz, the least overlap from 44.0 to 45.3%, the gain at vdd/2 from 62.1 to 64.7 MHz/V and the band-search margin from 4.12 to 4.54 MHz. Band 8 in the fit's plateau runs moves up by about 13 MHz (2414.3 to 2427.5 MHz at vdd/2). The ss with bcs crossing read band 15's lowest frequency at 2.3842 GHz on Magic's netlist, 5.8 MHz under the 2.39 GHz limit; a move like the 7 MHz at tt would take it past the limit. That crossing was not rerun on the merged bank and stays open; about 20 fF more fixed capacitance moves every band down by about 14 MHz (Band 15 above 2.39 GHz at ss with bcs passives), while the high end, which the merge moved up by 18 MHz at tt, has room for it. Runs: `signoff sim signoff/piafrac.toml vco --corner tt` before (build/signoff/ci-vco-tt-magic) and after (build/signoff/ci-vco-tt) the change, and single plateau runs of band 8 on both netlists.

## Merged netlist first built by the layout target

The first rule built the merged netlist as part of `make layout`, which is also the build of the bank's planted fault missing_via4. On a copy of the tree with that patch applied, `make layout` stopped in the extraction step (`signoff extract` refuses a layout that does not match: 38 nets against 30), so the fault run would have ended in a failed build, which counts as no catch, instead of in lvs. The merged netlist now has a target of its own (layout-merged), which `make build` and `make vco` take and the fault builds do not. Run: `make layout` on a patched copy of the tree, before and after the change.

## Band 15 above 2.39 GHz again at ss with bcs passives, on the merged bank and the quiet tail

The ss_bcs crossing on the merged extraction and the new tail starts band 15 at 2.3926 GHz, 2.6 MHz above the range's low limit (range_low missed). The same crossing read 2.3842 GHz on Magic's netlist with the old tail, so the bands moved up by 8.4 MHz there, as the merge had foretold (7 MHz at tt). The high end keeps room: f_high_ghz reads 2.5106 GHz at ff_wcs, 20.6 MHz above 2.49, and 2.5843 to 2.7022 at the other crossings.

Cause. The merged netlist gives the varactors their drawn diffusions (less junction capacitance than Magic's netlist simulated), which raised every band; the 8 MHz of margin left by the last recentring did not cover it.

Fix. The two halves of the fixed capacitor grew from 17.2 to 17.35 um (0.89 to 0.90 pF), about 10 MHz down. The bank's own configuration passes its DRC, LVS, extraction and rows (`signoff run signoff/vco_tune.toml`, 11,629 um2). The vco bench on the new bank reads 2.3835 GHz at ss_bcs (6.5 MHz under 2.39) and 2.4982 GHz at the top of ff_wcs (8.2 MHz over 2.49); the CI corners are in the CI run of the same commit.

Runs: `signoff sim benches/crossings.toml vco --corner ss_cold,ff_hot,ss_bcs,ff_wcs -j 2 --out build/crossings/cross-vco` (commit 409b02a, merged extraction of the bank) before; `signoff sim benches/crossings.toml vco --corner ss_bcs,ff_wcs -j 2 --out build/crossings/lead-vco` (commit 16fea6e) after.
