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
| Input pair | eight D devices (W = 12 um, L = 4 um) in the order ABBA ABBA and one cascode (W = 2 um, L = 0.15 um) straight above each, in their own p-well in a deep n-well, with both the p-well tap ring and the deep n-well ring tied to the tail |
| NMOS | four NT tail devices in two pairs either side of the output mirror leg (cascode, mirror, mirror, cascode) |
| PMOS | four fold sources as single 40 um fingers, each under its own res_high_po resistor, in two pairs either side of the two PMOS cascodes, each cascode as two 40 um fingers in the order ABBA |

The deep n-well ring is tied to the tail and not to vdd, because a ring on vdd couples the supply into the tail through the p-well junction. With the ring on the tail that junction sits at zero bias, and only the deep n-well's junction to the substrate loads the tail, against vss.

Each pair device's drain stem runs straight up into the source of its own cascode, and the draina and drainb buses join the four stems of a side just above the pair. The vbcn bus lies above them, still inside the p-well, and the cascode drains rise out of the well to the fold buses. The cascodes have 0.15 um channels, too short for two stems side by side, so each one leads its source out sideways on a metal1 bar and only its drain rises. The input trunks run up at the left edge of the half, outside the pair, so no fold bus crosses an input gate net. The pair row sits 6 um lower than in the drawing without cascodes, which made room for the cascode row without moving the NMOS and PMOS rows.

| Bus inside the pair's p-well | Height (um) |
|---|---|
| drainb | 1 |
| draina | 2 |
| vbcn, shared along the whole row | 3 |
| cascode row centre | 4.8 |

Every net runs on a metal2 bus, source and drain stems rise to it in metal1, gate stems fall to it, and metal3 trunks join the buses of one net. Each local bus ends at its last via. Device sizes are variables at the top of `vdta::half` and `vdta::bias`. The row heights are fixed, so they hold devices up to W = 12 um in the pair, 8 um in the NMOS row and 40 um in the PMOS row. A larger size needs the row centres at the top of `layout/vdta_unit.tcl` moved as well.

### Bias section

The bias section in `vdta::bias` is drawn to `bias()` in `spice/gen_vdta.py`. The NT diode XMB1 is split into two NT devices at the two ends of the NMOS row, XMB6 and XMB9 are three fold units each, and each pair of series fold resistors (XRB3, XRB5) is joined across the top, with the far end taken to vdd on metal2. XMB10 is the fold unit next to XMB6 in the PMOS row, and XMB14 closes the NMOS row on the right.

XMB13, XQB12 and XMB11 stand in one row under the bias rows, in their own p-well inside a deep n-well, where the halves have their pairs. Both rings are tied to srccn, in the same way as the halves' rings on their tails. XMB11 is drawn like the pair cascodes, with its source led out on a bar. Metal3 trunks join the stack to vcm and vdd at the top of the cell, to vbcn and to srccn at XMB14. The section is about 31 um wide.

The vbcn bypass XCB1 is drawn on the substrate between the stack's deep n-well and the tap_low line, as two fingers of W = 5 um and L = 10 um, because one 10 um finger does not fit in that height. Its source and drain strips rise straight into the tap line, and its two gate pads are joined below the fingers and fall to the vbcn bus.

`signoff run` passes DRC, LVS and the gm row on all three cells, and the planted mirror fault of rufion_vdta_bq is caught by LVS. The figures below come from those runs (extracted).

| Cell | Halves | Area (um2) | Wiring (fF) | Unit gm at tt (uS) | Worst corner (uS) | Lag at 5 MHz, tt (degrees) |
|---|---|---|---|---|---|---|
| rufion_vdta_bq | 6 | 42350 | 4987 | 353.4 | 297.9 at ss_hot_rc_low | 8.99 |
| rufion_vdta_k1 | 4 | 29630 | 3460 | 353.3 | 297.8 at ss_hot_rc_low | 8.97 |
| rufion_vdta_k2 | 6 | 42350 | 4951 | 353.4 | 297.9 at ss_hot_rc_low | 8.99 |

The gm row is measured by `benches/gm_CELL.sp` with an ideal 10 uA into ib, vcm at 1.0 V and every output held at vcm. Its bound is 200 uS. The same bench prints the phase lag of the output current at 5 MHz. Before the cascodes the drawn rufion_vdta_k1 lagged 8.47 degrees at tt and its schematic 7.21 degrees.

### Node capacitance and lag

With the cascodes the extraction gives each half 58 fF on each fold node, 13.5 and 18.7 fF on the two pair drain nodes, 36.5 fF on the diode node and 210 fF on the tail with its p-well (rufion_vdta_k1). No fold node couples to an input gate net. Before the cascodes the fold nodes carried 62 and 67 fF and the tail 137 fF, and the figures in the rest of this section were read then. Removing the extracted capacitors of one kind from the netlist of rufion_vdta_k1 shows where the extra lag of 1.26 degrees comes from. The fold nets give 0.87 degrees and the diode nets 0.60 degrees, while the fold source, tail and mirror nets give 0.10 degrees or less each. The largest single terms lie inside the 40 um PMOS fingers, which couple folda to the diode node (11 fF) and foldb to the output (13 fF), and each fold node to vdd and its fold sources (10 to 12 fF).

The tail bus and trunk run between those of the two fold nodes, because the fold nodes swing in opposite directions. That took the lag from 8.53 to 8.47 degrees. Wider spacing in the PMOS row (3.0 um against 2.4 um) gained only 0.007 degrees and was not kept.

Per unit of current this is about what the second revision's drawing carried (120 fF on each fold node of a whole unit, now 124 to 134 fF for two halves). The lag grew because the third revision runs the fold nodes at a lower current.

### Filter on the extracted VDTAs

The filter benches below use the three extracted VDTAs and the extracted mirror bank, with the reference, the buffer and the top level as schematic (`signoff sim -j 1 --samples 0 signoff/rufion.toml BENCH --corner CORNER`). The Q leads XQL1 and XQL2 are W = 186.5 um, which centres Q on the extraction from 2.163 at ss_hot to 2.838 at ss_hot_rc_low taken to -40 C. A narrower lead lowers Q. The Q of every corner is listed in the Rufion design notes under Drawn pair cascodes.

| Corner | Code | Supply rejection (dB) | vdd to vcm (dB) | Output noise (uVrms) | Standing power (mW) |
|---|---|---|---|---|---|
| tt | 4 | 38.6 | -55.8 | 130.2 | 1.807 |
| ss_cold | 5 | 38.9 | -55.6 | 106.1 | 1.304 |
| ss_hot | 5 | 37.9 | -55.8 | 138.0 | 1.979 |
| ff_hot | 1 | 38.3 | -55.0 | 162.3 | 1.987 |
| ss_hot_rc_low | 1 | 36.7 | -53.2 | 165.0 | 1.599 |

The columns come from the `psrr`, `noise` and `power` benches at each corner. The two rejection columns were read with the vbcn bypass XCB1 drawn, and the noise and power columns before it was added. Supply rejection is 36.7 to 38.9 dB against the bound of 25 dB and the goal of 35 dB. It is worst at 20 MHz at ss_hot and ss_hot_rc_low and near 8 to 9 MHz at the other corners. The rejection is the passband gain less the worst supply gain, and the narrower leads take the passband gain at tt to -2.36 dB. At tt fc is 5.256 MHz, so the standing power of 1.807 mW scales to 1.619 mW at 5.0 MHz by (5.0/fc)^2.2, against the bound of 1.7 mW.

| Row (bench) | tt | ss_hot_rc_low | Bound |
|---|---|---|---|
| Smallest phase margin of the X- loops, degrees (`stability`) | 56.8 (VDTA II) | 56.0 (VDTA II) | at least 45 |
| THD, % (`thd`) | 0.54 | 0.51 | at most 1.0 |
| THD at -40 C, % (`thd`) | 0.80 | 1.07 | at most 1.0 |

THD taken to -40 C misses the bound of 1.0 % at ss_hot_rc_low (1.068 %), where Q is highest, and at ff_hot (1.019 %, `thd` at ff_hot, extracted). The THD figures at ss_hot_rc_low and ff_hot were read with XCB1 drawn, and the rest of the table before it was added.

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

The vcm_rejection row (at most -45 dB) holds at every corner with the bank drawn, at -53.2 to -55.8 dB, as listed under Filter on the extracted VDTAs above. An earlier comparison of the psrr bench at tt, ss_hot_rc_low and ss_hot, run while the VDTAs in its branch were still drawn with the second revision's units, read the vcm gain 0.5 to 0.7 dB higher with the bank drawn than with the bank's schematic in place of its extraction. That comparison's supply rejection figures are not kept, because those VDTA drawings no longer matched their netlists.

With the drawn VDTAs and mirror bank, the start-up bench settles 9.62, 7.88 and 0 us after the 1.62 V crossing for the 1, 10 and 100 us ramps at ss_cold (at most 10 us), and 5.88, 5.00 and 0 us at tt (CI run at fe8bdc3). Note that the 1 us ramp at ss_cold leaves only 0.38 us of margin.
