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

The mirror bank is drawn by `layout/rufion_mirrors.tcl` on the same helpers as the VDTAs (it sources `layout/vdta_unit.tcl`), and `make layout` writes `build/gds/rufion_mirrors.gds` (`make pictures` draws `doc/rufion_mirrors.png`). Device sizes are variables at the top of the script. The row heights hold PMOS fingers up to 20 um and NMOS fingers up to 9 um, so a larger finger needs the row centres below them moved as well.

The transistors sit in three rows on the left and the nineteen MIM plates in an array of 3 by 7 slots on the right.

| Row | Contents |
|---|---|
| PMOS copies, one n-well on vdd | XMTR, the five A units, the vcm copies as eight 20 um fingers, the five B units in mirror order, XMWR, XMBP |
| Cascodes | five wells of four 20 um fingers (L = 1 um), each well tapped to its own source |
| NMOS | XMTD on the left, XQ1, XMVR, XQ2 and XQ3 under the vcm copies, XMWD (two 8 um fingers) and XMBN under XMWR |

Each output's two PR units sit at equal distances either side of the vcm copies, so every output pair and the vcm group share one centroid. XMTR and XMWR close the row at its two ends, so no dummies were needed for DRC. The vnt filter (xrnt, 215 um) lies along the bottom edge and the pref filter (xrpf) stands at the left edge. The MIM plates are placed beside the transistors, because every net between the rows is joined by metal3 trunks that a bottom plate would cover. The bottom plates of the vss capacitors are joined in metal3 and the vcm top plates in metal4, with a metal4 bus along the top of the array. XCNT and XCPF1 take the two slots next to the rows and reach their nets through the gap column.

The schematic holds no wire-load estimates, because LVS must compare it with the layout. The extracted netlist carries the real capacitance.

| Figure | Value |
|---|---|
| Area | 39797 um2 |
| Extracted capacitance | 2704 fF, of which 1430 fF is vcm to vss (mostly MIM fringe beside the bypass plates), 480 fF vdd to vss and 41 to 43 fF from each cascode well to vss |
| ibk1 at tt, extracted (schematic), vcm copies at L = 8 um | 9.888 uA (9.886 uA) |
| ibk1 over the four corners, extracted | 9.847 uA (ss_cold) to 9.913 uA (ff_hot), bound 9 to 11 uA |
| vcm at tt with an ideal reference, extracted (schematic) | 0.929 V (0.923 V) |

The row is measured by `benches/mirrors.sp`, which drives pref from a PR diode carrying an ideal 5 uA and holds every output at 0.8 V. The 6 mV rise of vcm after extraction comes from drawing the W = 40 um vcm copies as two 20 um fingers, which the models bin as 20 um devices. LVS merges the fingers, so it does not see this.

The figures above come from `signoff run signoff/rufion_mirrors.toml` with the vcm copies at L = 8 um. The copies are now L = 7.5 um, and that configuration passes again with them (DRC, LVS and the ibk1 row). The filter's figures with the extracted bank are in the README.
