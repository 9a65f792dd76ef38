# Rufion layout

## VDTAs

Each VDTA is drawn by a Magic Tcl script in `layout/` on the kit's generators, and `make layout` writes `build/gds/CELL.gds`. `make pictures` then draws `doc/CELL.png` with KLayout. A VDTA is one bias section and its transconductor units, and every unit is drawn as two identical half units (`vdta::half`), each with half of the unit's devices. The halves stand in one row in common-centroid order, with the bias section in the middle of the row.

| Cell | Order of the halves |
|---|---|
| rufion_vdta_k1 | Z, X-, bias, X-, Z |
| rufion_vdta_k2 | Z, X-1, X-2, bias, X-2, X-1, Z |
| rufion_vdta_bq | Z, X-, X+, bias, X+, X-, Z |

The two halves of every unit sit at equal distances either side of the bias, so all units of a VDTA share one centroid and a linear gradient along the row cancels in the ratios k1, k2 and gm5/gm6. The netlists in `spice/` hold the same halves in the same order (`CELLS[cell]["order"]` in `spice/gen_vdta.py`), while `CELLS[cell]["units"]` stays the list of logical units that the model scripts read. Two halves in parallel are exactly one unit, so fc, Q and the trim code of the schematic filter did not change.

The bias sits in the middle because its gate buses (ib, vbp, vbpc, vbnc) then reach both ends of the row in half the length. The script starts the halves to the right of the bias 2 um past whatever the bias section drew, so the bias can change width without a change in `vdta::cell`. The halves are placed 53 um apart, which keeps the deep n-wells of neighbouring input pairs 6.62 um apart (6.3 um is the minimum).

A half unit holds three rows.

| Row | Contents |
|---|---|
| Input pair | eight D devices (W = 12 um, L = 4 um) in the order ABBA ABBA, in their own p-well in a deep n-well, with both the p-well tap ring and the deep n-well ring tied to the tail |
| NMOS | four NT tail devices in two pairs either side of the output mirror leg (cascode, mirror, mirror, cascode) |
| PMOS | four fold sources as single 40 um fingers, each under its own res_high_po resistor, in two pairs either side of the two PMOS cascodes, each cascode as two 40 um fingers in the order ABBA |

The deep n-well ring is tied to the tail and not to vdd, because a ring on vdd couples the supply into the tail through the p-well junction. With the ring on the tail that junction sits at zero bias, and only the deep n-well's junction to the substrate loads the tail, against vss.

Every net runs on a metal2 bus, source and drain stems rise to it in metal1, gate stems fall to it, and metal3 trunks join the buses of one net. Each local bus ends at its last via. Device sizes are variables at the top of `vdta::half` and `vdta::bias`. The row heights are fixed, so they hold devices up to W = 12 um in the pair, 8 um in the NMOS row and 40 um in the PMOS row. A larger size needs the row centres at the top of `layout/vdta_unit.tcl` moved as well.

### Bias section

The bias section in `vdta::bias` is drawn to `bias()` in `spice/gen_vdta.py`. The NT diode XMB1 is split into two NT devices at the two ends of the NMOS row, XMB6 and XMB9 are three fold units each, and each pair of series fold resistors (XRB3, XRB5) is joined across the top, with the far end taken to vdd on metal2. The section is 33 um wide. `signoff run` passes DRC, LVS and the gm row on all three cells, and the planted mirror fault of rufion_vdta_bq is caught by LVS. The figures below come from those runs (extracted).

| Cell | Halves | Area (um2) | Wiring (fF) | Unit gm at tt (uS) | Worst corner (uS) | Lag at 5 MHz, tt (degrees) |
|---|---|---|---|---|---|---|
| rufion_vdta_bq | 6 | 39959 | 5115 | 353.0 | 297.9 at ss_hot_rc_low | 8.49 |
| rufion_vdta_k1 | 4 | 27875 | 3503 | 352.9 | 297.8 at ss_hot_rc_low | 8.47 |
| rufion_vdta_k2 | 6 | 39959 | 5080 | 353.0 | 297.9 at ss_hot_rc_low | 8.49 |

The gm row is measured by `benches/gm_CELL.sp` with an ideal 10 uA into ib, vcm at 1.0 V and every output held at vcm. Its bound is 200 uS. The same bench prints the phase lag of the output current at 5 MHz, which is 7.21 degrees on the schematic of rufion_vdta_k1 at tt.

### Node capacitance and lag

The extraction gives each half 62 and 67 fF on its two fold nodes, 37 fF on the diode node and 137 fF on the tail with its p-well. Removing the extracted capacitors of one kind from the netlist of rufion_vdta_k1 shows where the extra lag of 1.26 degrees comes from. The fold nets give 0.87 degrees and the diode nets 0.60 degrees, while the fold source, tail and mirror nets give 0.10 degrees or less each. The largest single terms lie inside the 40 um PMOS fingers, which couple folda to the diode node (11 fF) and foldb to the output (13 fF), and each fold node to vdd and its fold sources (10 to 12 fF).

The tail bus and trunk run between those of the two fold nodes, because the fold nodes swing in opposite directions. That took the lag from 8.53 to 8.47 degrees. Wider spacing in the PMOS row (3.0 um against 2.4 um) gained only 0.007 degrees and was not kept.

Per unit of current this is about what the second revision's drawing carried (120 fF on each fold node of a whole unit, now 124 to 134 fF for two halves). The lag grew because the third revision runs the fold nodes at a lower current.

### Filter on the extracted VDTAs

The filter benches below use the three extracted VDTAs and the extracted mirror bank, with the reference, the buffer and the top level as schematic. The extra lag of the drawn units raised Q by 0.43 at tt and by 0.58 at ss_hot_rc_low with the leads sized on the schematic (W = 250 um), so the Q leads XQL1 and XQL2 are now W = 201 um. A narrower lead lowers Q. The middle column was read with the deep n-well rings on vdd and the right-hand column with the rings on the tails.

| Row (bench, corner) | Schematic, leads 250 um | Extracted, leads 250 um | Extracted, leads 201 um |
|---|---|---|---|
| trim code (`ac`, tt) | 4 | 4 | 4 |
| fc, MHz (`ac`, tt) | 5.192 | 5.109 | 5.127 |
| Q (`ac`, tt) | 2.444 | 2.869 | 2.400 |
| Q at -40 C (`ac`, tt) | 2.454 | 2.874 | 2.401 |
| supply rejection, dB (`psrr`, tt) | 35.8 (worst at 6.9 MHz) | 28.8 (worst at 20 MHz) | 30.6 (worst at 0.1 MHz) |
| vdd to vcm, dB (`psrr`, tt) | -50.5 | -34.1 | -34.2 |
| output noise, uVrms (`noise`, tt) | 129.6 | 147.1 | 136.9 |
| trim code (`ac`, ss_hot_rc_low) | 1 | 1 | 1 |
| fc, MHz (`ac`, ss_hot_rc_low) | 4.813 | 4.716 | 4.737 |
| Q (`ac`, ss_hot_rc_low) | 2.703 | 3.286 | 2.729 |
| Q at -40 C (`ac`, ss_hot_rc_low) | 2.759 | 3.375 | 2.782 |

With the leads at 201 um, Q on the extraction stays inside 2.2 to 2.8 at every corner, from 2.222 at ss_hot to 2.782 at ss_hot_rc_low taken to -40 C. The table of all five corners is in the Rufion design notes under Q on the extracted units. The vdd to vcm figure follows the extracted mirror bank.

## Mirror bank

The mirror bank is drawn by `layout/rufion_mirrors.tcl` on the same helpers as the VDTAs (it sources `layout/vdta_unit.tcl`), and `make layout` writes `build/gds/rufion_mirrors.gds` (`make pictures` draws `doc/rufion_mirrors.png`). Device sizes are variables at the top of the script. The row heights hold PMOS fingers up to 20 um and NMOS fingers up to 12 um, so a larger finger needs the row centres below them moved as well.

The transistors sit in three rows on the left, with the start-up bypass above the PMOS copies beside the cascodes. The 21 MIM plates fill an array of 3 by 7 slots on the right, and the vcm filter runs under the rows and the array along the bottom edge.

| Group | Contents |
|---|---|
| PMOS copies, one n-well on vdd | XMTR, the five A units, the vref copies (XMV1 to XMV4) as eight 20 um fingers, the five B units in mirror order, XMWR, XMBP |
| Cascodes | five wells of four 20 um fingers (L = 1 um), each well tapped to its own source |
| NMOS | XMTD on the left, XQ1, XMVR1 to XMVR4 (one 12 um finger each), XQ2 and XQ3 under the vref copies, XMWD (two 8 um fingers) and XMBN under XMWR |
| Start-up bypass | XQTN, XQTS and XQSN on the substrate, XQTM, XQTP and XQTQ stacked in an n-well on vdd, XQSP as two 10 um fingers in its own n-well on vref |
| MIM array | XCNT and XCPF1 in the column next to the rows, xctm1 and xctm2 in the two slots beside them, XCV1 to XCV17 in the rest |
| Under the array | XCVN1 to XCVN4 under the first four vcm plates of the bottom row, xrv1 to xrv3 as three straight 350 um strips folded twice |

Each output's two PR units sit at equal distances either side of the vref copies, so every output pair and the vref group share one centroid. XMTR and XMWR close the row at its two ends, so no dummies were needed for DRC. The vnt filter (xrnt) lies along the bottom edge of the rows and the pref filter (xrpf) stands at the left edge. The MIM plates are placed beside the transistors, because every net between the rows is joined by metal3 trunks that a bottom plate would cover. The bottom plates of the vss capacitors are joined in metal3 and the vcm top plates in metal4, with one metal4 bus along the top of the array and one along its bottom. XCNT and XCPF1 reach their nets through the gap column, and tm runs to its two plates in metal4 through the gap between the first two rows of the array.

The start-up devices take pfilt, vdd, vss and vref through metal3 trunks from the row buses below them. vcm reaches them through a metal4 tab into the nearest vcm plate. The switches have 0.15 um channels, so their source and drain strips are too close for two stems side by side, and each strip leaves its device on its own side before it rises to its bus. The gate capacitors under the plates have their source, drain and ring tied to the metal3 of the bottom plates, and their gates drop to the metal4 vcm bus below the array. That bus also takes the vcm end of the filter, whose vref end rises to the vref bus of the PMOS row at the left.

The schematic holds no wire-load estimates, because LVS must compare it with the layout. The extracted netlist carries the real capacitance.

| Figure | Value |
|---|---|
| Area | 43310 um2 |
| Extracted capacitance | 3080 fF, of which 1516 fF is vcm to vss, 490 fF vdd to vss, 172 fF tm to vss, 172 fF pfilt to vdd and 40 to 43 fF from each cascode well to vss |
| ibk1, extracted | 9.888 uA at tt, 9.847 uA (ss_cold) to 9.913 uA (ff_hot) over the five corners, bound 9 to 11 uA |
| vcm at tt with an ideal reference, extracted (schematic) | 0.812 V (0.803 V) |

These figures come from `signoff run signoff/rufion_mirrors.toml`, which passes DRC, LVS and the ibk1 row, and the schematic vcm from `signoff sim` of the same bench with `--schematic`. The row is measured by `benches/mirrors.sp`, which drives pref from a PR diode carrying an ideal 5 uA and holds every output at 0.8 V. The vref copies (W = 40 um) are drawn as two 20 um fingers each, and XQSP (W = 20 um) as two 10 um fingers. The models bin each finger by its own width, while LVS merges the fingers and does not see this. The binning of the copies gave a 6 mV rise of vcm in the earlier drawing, and the rest of the present 9 mV was not traced.

The table below compares the psrr bench in three forms. "Drawn" simulates the extracted VDTAs and mirror bank with the reference and the buffer as schematic (`signoff sim -j 1 --samples 0 signoff/rufion.toml psrr --corner CORNER`). "Bank as schematic" keeps the extracted VDTAs but puts the schematic of the mirror bank in place of its extraction, from a copy of that configuration without the bank's `[[cell]]` entry. "Schematic" adds `--schematic` to the first command.

| Corner | vcm_db, drawn | vcm_db, bank as schematic | vcm_db, schematic | rejection_db, drawn | rejection_db, bank as schematic | rejection_db, schematic |
|---|---|---|---|---|---|---|
| tt | -55.7 | -56.3 | -50.5 | 36.5 | 36.6 | 35.8 |
| ss_cold | -56.2 | | -51.3 | 36.0 | | 36.1 |
| ss_hot | -57.3 | -58.0 | -51.3 | 20.5 | 19.0 | 35.3 |
| ff_hot | -55.0 | | -49.5 | 36.5 | | 35.1 |
| ss_hot_rc_low | -55.1 | -55.6 | -48.8 | 35.6 | 35.7 | 34.8 |

The vcm_rejection row (at most -45 dB) holds in every run above. Every drawn run reads its worst vcm gain at 100 kHz, where the filter is weakest. With the bank drawn, the vcm gain is 0.5 to 0.7 dB higher than with its schematic, while the extracted VDTAs lower it by 6 to 7 dB against theirs. At ss_hot the extracted VDTAs trim to code 7 and the supply gain peaks near 4.1 MHz, whether the bank is drawn or not, so the 20.5 dB there does not come from the bank.

The start-up bench at ss_cold, drawn, settles 8.78, 7.58 and 0 us after the 1.62 V crossing for the 1, 10 and 100 us ramps, against 8.92, 7.45 and 0 us on the schematic (at most 10 us). At tt, drawn, it reads 5.89, 5.03 and 0 us.
