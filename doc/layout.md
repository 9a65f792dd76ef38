# Rufion layout

## VDTAs

Each VDTA is drawn by a Magic Tcl script in `layout/` on the kit's generators, and `make layout` writes `build/gds/CELL.gds`. `make pictures` then draws `doc/CELL.png` with KLayout. The bias section sits at the left and the units follow in one row, so every unit sees the same gradient. Inside a unit the input pair (ABBA, W = 12 um, L = 4 um per device) sits in its own p-well in a deep n-well, whose tap ring is tied to the tail. The NMOS row holds the tail in two groups of four around the interdigitated output mirror (ABBA) and its cascodes. The PMOS row holds the twelve fold sources as single 40 um fingers, each under its own res_high_po resistor, with the eight half cascodes (W = 40 um) between the two fold groups. Every net runs on a metal2 bus, source and drain stems rise to it in metal1, gate stems fall to it, and metal3 trunks join the buses of one net.

Device sizes are variables at the top of `vdta::unit` and `vdta::bias`. The row heights are fixed, so they hold devices up to W = 12 um in the pair, 8 um in the NMOS row and 40 um in the PMOS row. A larger size needs the row centres at the top of `layout/vdta_unit.tcl` moved as well.

| Cell | Units | Area (um2) | Wiring (fF) | Unit gm at tt, extracted (uS) | Worst corner (uS) |
|---|---|---|---|---|---|
| rufion_vdta_bq | 3 | 22240 | 3002 | 324.5 | 276.0 at ss_hot |
| rufion_vdta_k1 | 2 | 15856 | 2080 | 324.5 | 276.0 at ss_hot |
| rufion_vdta_k2 | 3 | 22240 | 2983 | 324.5 | 276.0 at ss_hot |

The gm row is measured by `benches/gm_CELL.sp` with an ideal 10 uA into ib, vcm at 1.0 V and every output held at vcm. Its bound is 200 uS, against 276 to 378 uS over the four corners. The same bench prints the phase lag of the output current at 5 MHz, which is 4.37 degrees on the schematic and 5.23 degrees on the extracted netlist at tt.

The extracted node capacitance of one unit is larger than the estimates in `spice/gen_vdta.py`, as listed below. The fold nodes carry their twelve stems and two buses across the unit, next to the resistor stems.

| Net | Extracted (fF) | Estimate (fF) |
|---|---|---|
| folda | 120 | 8 |
| foldb | 117 | 8 |
| diode | 66 | 3 |
| tail | 89, of which 53 to vdd (p-well junction) | 100 |

Most of the fold and diode capacitance lies between the source and drain strips of the 40 um fingers, so it stays with the devices. Removing the extracted capacitors of one kind from the netlist shows where the extra lag comes from. The fold nets give 0.57 degrees and the diode net 0.38 degrees, while the tail and mirror nets give less than 0.03 degrees each.

With the three extracted VDTAs in the filter (the other blocks still schematic), Q at tt rises from 2.49 to 2.68 and the trim search picks code 5 rather than 4, for fc 5.22 MHz against 4.72 MHz. Over 30 mismatch samples Q spans 2.62 to 2.74, inside the 2.1 to 2.9 window. The X- loop phase margins fall by less than 1.1 degrees, to 64.5 (k1) and 63.6 (k2).

The bias section holds the NMOS references (XMB1, XMB2, XMB4, XMB8) and the vbnc replica (XMB7 over XQB8) in the NMOS row, and the PMOS references in the PMOS row. The vbl diode (XMB9) and the vbnc source (XMB6) take their sources straight from the vdd bus, so their stems pass the resistor row. The vbl net has its own three buses, one in each row and one for the gates (y = 27, 37 and 84 um), which no unit uses.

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
