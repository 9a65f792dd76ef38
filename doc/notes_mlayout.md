## Layout of the mirror bank

The mirror bank is drawn by `layout/rufion_mirrors.tcl` on the same helpers as the VDTAs (it sources `layout/vdta_unit.tcl`), and `make layout` writes `build/gds/rufion_mirrors.gds` and `doc/rufion_mirrors.png`. Device sizes are variables at the top of the script. The row heights hold PMOS fingers up to 20 um and NMOS fingers up to 9 um, so a larger finger needs the row centres below them moved as well.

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
| ibk1 at tt, extracted (schematic) | 9.888 uA (9.886 uA) |
| ibk1 over the four corners, extracted | 9.847 uA (ss_cold) to 9.913 uA (ff_hot), bound 9 to 11 uA |
| vcm at tt with an ideal reference, extracted (schematic) | 0.929 V (0.923 V) |

The row is measured by `benches/mirrors.sp`, which drives pref from a PR diode carrying an ideal 5 uA and holds every output at 0.8 V. The 6 mV rise of vcm after extraction comes from drawing the W = 40 um vcm copies as two 20 um fingers, which the models bin as 20 um devices. LVS merges the fingers, so it does not see this.

### Layout failures and fixes

- LVS first found pfilt and vnt as one net. The bottom head of xrpf fell at y = 11 um, which is also the height of the vnt gate bus, and the local-bus helper stretched that bus to every via at its height, including the one on the resistor head. The resistor centre was moved up by 1 um, so that neither head lies at a bus height.
- The first script stopped at its port labels, because a helper named `label` in the script's own namespace hid Magic's command of the same name, and `::label` did not reach it either. The helper is now `mirrors::port_label` and calls `magic::label`.

### In the filter

With the extracted mirror bank in place of its schematic (the three VDTAs extracted in both cases, the reference and buffer still schematic), the filter benches at tt read as follows.

| Figure | Schematic mirror bank | Extracted mirror bank |
|---|---|---|
| fc (MHz) | 5.240 | 5.252 |
| Q | 2.599 | 2.591 |
| Q at -40 C | 2.738 | 2.728 |
| trim code | 5 | 5 |
| vcm_db (dB) | -36.13 at 0.27 MHz | -34.64 at 0.30 MHz |
| rejection_db (dB) | 33.00 | 31.95 |
| output_uvrms | 168.7 | 168.4 |

The vdd-to-vcm gain is 1.5 dB worse after extraction. A schematic with the vcm copies split into 20 um fingers, as drawn, reads -35.96 dB, so the fingers account for about 0.2 dB of it and the rest is not yet explained.
