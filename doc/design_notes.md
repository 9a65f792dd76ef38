# Rufion design notes

These notes keep each design failure met while the blocks were built, with its cause and its fix, and the reasons for the changes against the plan. Figures come from `signoff sim` runs of one bench at one corner, on the schematic unless the note says extracted. The first sections hold the third revision, which cut the standing power, rebuilt the vcm generator and cascoded the input pairs. The second revision below them replaced most of the first cut's sizes, and the older notes are kept where they still explain the circuit.

## Third revision: unit and reference

The unit now runs its input pair at a quarter of ib per D unit, and the reference's M1 runs at the same density, so fc still tracks gm over the trim. Each unit has eight D units per side on a tail of eight NT units at half of ib each, four fold sources per side at 7/8 of ib, and two PMOS cascodes and two mirror legs per side, so every output branch carries about 1.7 ib (22 uA at tt). At tt the part trims to code 4 at 5.16 MHz and draws 1.76 mW, which is 1.65 mW at 5.0 MHz when scaled by fc to the power 2.2 (benches `power` and `ac`, schematic). The second revision drew 2.37 mW at 4.73 MHz on code 4 (extracted VDTAs), 2.68 mW at 5.0 MHz.

Every figure in this section comes from `signoff sim` on the schematic (`--schematic`) with the vcm replica XMVR of the mirror bank at W = 48 um, L = 4 um in a copy, because the unit's lower pair density needs a lower vcm (see The vcm the unit needs). The layout of the VDTAs draws the third revision's unit as two half units around a bias section drawn to the schematic (see Common-centroid units).

### Sizes

| part | second revision | third revision |
|---|---|---|
| input pair, per side | 2 D units at 2 ib each | 8 D units at ib/4 each |
| tail | 8 NT units at ib each | 8 NT units at ib/2 each, XMB1 is two NT units |
| fold sources, per side | 6 at ib | 4 at 7/8 of ib |
| PMOS cascodes and mirror legs, per side | 2 | 2 |
| fold gate replica | NT copy into a fold unit at ib | NT copy at ib/2 into 8/7 of a half fold unit (W = 23 um) with two fold resistors in series |
| PMOS cascode gate replica | half current | quarter current, XMB5 W = 20 um, XQB9 W = 1.75 um, XRB5 two segments of l = 4 um |
| NMOS cascode gate source XMB6 and diode XMB9 | one fold unit each | three fold units each |
| M1, M2 | 1 D and 4 D at 20 uA | 4 D and 16 D at ib |
| reference PMOS (XM3, XM4, XM5) | 4 units each | 2 units each |
| trim unit | one res_high_po_1p41 segment, l = 1.31 um | two res_high_po_1p41 segments of l = 3.5 um in parallel |
| XM7, XQ8, XM10 | W = 0.42, 1 and 1.1 um | W = 2.5, 6 and 1.6 um |
| XMLEAD | W = 6 um, L = 4 um | W = 48 um, L = 4 um (four D units at ib) |
| XQL1, XQL2 | W = 160 um, L = 4 um | W = 186.5 um, L = 2 um |
| buffer sink XMB, XMS | 1 and 3 NT units | 2 and 2 NT units, ib in the sink |

At tt on code 4 the supply current splits as 830 uA for the three VDTAs (about 100 uA a unit with its share of the bias), 114 uA for the mirror bank, 22 uA for the reference and 13 uA for the buffer (operating point, schematic).

### Power

A pair at a lower density gives more gm for its current, so the trimmed ib falls for the same gm/C. The output branches then set the rest, because a unit's current is twice the sum of the pair's side current and the branch current. A pair side of 2 ib and a branch near 1.7 ib keep THD below 1 % at every corner.

The following attempts were rejected:

- A pair of four D units per side on four NT units (2 ib a side), with M1 at the pair's density, trimmed ib at tt to 15 uA, so the branches ran at 30 uA. The part drew 2.19 mW at 4.88 MHz (2.31 mW at 5.0 MHz), and XMB6 had 12.6 mV at ss_hot because every bias replica ran 40 % above the current it was sized for.
- Eight D units per side with three fold sources (branches at ib, 12 uA at tt) drew 1.48 mW at 5.12 MHz, but THD read 1.58 % at tt taken to -40 C and 2.29 % at ss_cold. A pair of four D units with the same branch current gave 1.49 % at tt, -40 C, so the branch current sets the distortion and not the pair's density. Four fold sources per side read 0.31 % at tt, -40 C.
- The same unit with one cascode and mirror leg per side would keep those devices at their density, but with two legs at half density the diode-side NMOS cascodes lost 83 mV at ss_hot. The leg count therefore follows the branch current.
- A fold gate replica at a quarter of ib (W = 10 um) left the fold units 22 % short of ib, which took the branches to 17 uA and THD at ss_cold to 0.95 %. The replica at ib/2 with the NT copy at full width gave the fold units a full ib, and 1.91 mW at 5.16 MHz. The replica's PMOS is now 8/7 of a half fold unit, so each fold unit carries 7/8 of ib.
- The buffer sink on two NT units at NT density had 17.5 mV at ss_hot, because the lower vcm lowers the follower's output. The sink and its diode are now both at half the NT density.

### Headroom

The tails limited the headroom at every corner once the pair moved (46.1 mV at ss_hot_rc_low, 51.9 mV at ff_hot) with the tail at NT density. The NT units now run at half of ib, which lowers the tail's vdsat by about 50 mV against the mirror bank's tail replica. The smallest margins over a signal period are 90.3 mV at tt (XM4 of the reference), 66.1 mV at ss_cold (XM4), 89.3 mV at ss_hot, 97.0 mV at ff_hot and 78.7 mV at ss_hot_rc_low (bench `headroom`).

For 1.2 times the trimmed bias current at ss_hot, every PMOS on pfilt in a copy of the mirror bank was made 1.2 times as wide (W = 24 um for the PR copies and 48 um for the vcm copies), and the code was held with `--at trim_force=5`, the code that the search chooses at ss_hot. fc then read 5.29 MHz and the smallest margin 50.7 mV, at the NMOS cascode gate source XMB6. With one fold unit for XMB6 and XMB9 that margin was 37.6 mV, and with two 46.9 mV, so they are three fold units each.

### Reference

M1 runs at the pair's density, four D units at ib, with M2 of sixteen D units, and the trim unit is two copies of one segment in parallel, so the bits keep their even steps. XM10 was widened to 1.6 um, because XMC1 had 17.8 mV at ss_hot once nref fell with the density.

A reference of half the current (M1 of two D units at ib/2, one PR unit per branch) saved about 0.03 mW, but start-up at ss_cold on the 1 us ramp took 11.2 us. After st fell, nx sat near 0 V for about 8 us while pref slid down at about 25 mV/us, because only XM7 and the 900 kohm beside XM8 discharged the mirror bank's pref filter. XM7 at the lower nref density carried a third of its earlier current. With the whole ib in M1 start-up still took 10.3 us (a one-off run of the start-up deck with one copy at code 7). XM7 is now W = 2.5 um, which gave 8.4 us at code 7 and 8.6 us at code 0 in the same run and raised the running current by about 7 %. The trim unit was lengthened from 3.3 to 3.5 um to take that back.

### Q leads

The lead's conductance follows the overdrive of XMLEAD, which fell with the density, so the leads are shorter (L = 2 um) to keep their channel capacitance near the previous leads'. With the branch at ib, Q at tt read 1.10 with W = 100 um, 1.73 with 160 um and 2.23 with 220 um. With the final branches W = 250 um gave 2.33 at tt on the schematic, and the drawn units later took the leads to 201 um (see Q on the extracted units) and, with the pair cascodes, to 186.5 um (see Drawn pair cascodes). Q on the schematic reads 2.46 at ff_hot taken to -40 C and 2.60 at ss_hot_rc_low taken to -40 C. Extraction lifted Q by up to 0.25 at the fast-cold point, so the slow-cold point may reach about 2.85 once the unit is drawn again.

### The vcm the unit needs

The vcm replica XMVR must follow the pair's density. At the second revision's 3/4 of a D unit (W = 9 um) vcm sits well above what the new pair needs and squeezes the PMOS side. W = 72 um, which keeps the old ratio of 4/3 of the pair's density, set vcm to 0.86 V at ss_hot and left the tails 18 to 29 mV, because the flatter VGS of a low-density pair takes a larger step in density for the same margin. W = 48 um (four D units at 20 uA, twice the pair's density) sets vcm to 0.85 V at tt, 0.87 V at ss_cold, 0.88 V at ss_hot, 0.82 V at ff_hot and 0.84 V at ss_hot_rc_low. The tail replica XQ1 to XQ3 stays as it is.

### Results

| row (bench) | tt | ss_cold | ss_hot | ff_hot | ss_hot_rc_low |
|---|---|---|---|---|---|
| fc, MHz (`ac`) | 5.16 | 4.72 | 4.64 | 4.78 | 4.76 |
| Q (`ac`) | 2.33 | 2.23 | 2.21 | 2.45 | 2.56 |
| trim code (`ac`) | 4 | 5 | 5 | 1 | 1 |
| output noise, uVrms (`noise`) | 135.6 | 111.4 | 144.2 | 166.1 | 168.5 |
| THD, % (`thd`) | 0.42 | 0.51 | 0.24 | 0.42 | 0.44 |
| headroom, mV (`headroom`) | 90.3 | 66.1 | 89.3 | 97.0 | 78.7 |
| phase margin, degrees (`stability`) | 61.2 | 60.9 | 62.1 | 62.0 | 60.3 |
| loop product (`kratio`) | 0.509 | 0.506 | 0.504 | 0.512 | 0.516 |
| step ringing ratio (`step`) | 0.33 | 0.31 | 0.29 | 0.35 | 0.37 |

At -40 C, Q reads 2.46 on ff_hot and 2.60 on ss_hot_rc_low, and THD 0.76 % and 0.81 %.

## Third revision: vcm generator

### Filtered vcm

The replica that sets vcm is unchanged (four PR copies into XMVR and the tail replica XQ1 to XQ3), but it now drives a node vref, and vcm is taken from vref through 1 Mohm of res_high_po (xrv1 to xrv3) into the 31 pF bypass. No DC current flows in that resistor, because vcm only meets gates and the AC-coupled Rb, so vcm equals the replica's level at every corner and every VDTA tail keeps its margin. The filter's corner is near 4.5 kHz, so the supply ripple that the replica passes at 100 kHz is about 22 dB down on vcm.

The filter alone would leave vcm settling with a time constant near 33 us. A CMOS switch pair (XQSP, XQSN) therefore shorts the filter while the IP starts. The switches are held on by tm, a 3.6 pF MIM charged by a 60 nA PR copy (XQTM), through two inverters (XQTN, XQTS) with weak pull-ups. On a 2 us supply ramp they open between about 18 us (ff_hot) and 30 us (ss_cold) after the ramp starts, when vcm has settled to within 4 mV. In steady state tm sits at vdd, sb at vss and st at vdd, so neither switch gate carries supply ripple, and the only standing current added is the pull-up XQTP (73 nA at tt). XQTM, XQTN, XQTS and the switches are named XQ because they end in triode or off by design.

After the switches open, vcm dips by 1 to 9 mV as Cc shares its charge through Rb, and recovers through the filter within about 60 us. You will see this dip in any transient that starts from a supply ramp. A bench that starts from the operating point sees the switches open.

| corner | psrr.vcm_db | psrr.rejection_db | noise.output_uvrms | noise.share_mirrors_uvrms | headroom.margin_mv |
|---|---|---|---|---|---|
| tt | -55.5 | 39.8 | 154.8 | 6.1 | 58.0 |
| ss_cold | -56.3 | 39.9 | 128.7 | 4.8 | 47.5 |
| ss_hot | -54.2 | 33.7 | 168.9 | 6.1 | 44.9 |
| ff_hot | -54.1 | 39.3 | 186.8 | 7.7 | 48.0 |
| ss_hot_rc_low | -53.8 | 38.8 | 190.7 | 8.3 | 44.6 |

The table comes from `signoff sim` of the benches psrr, noise and headroom at each corner on the schematic. The start-up bench (schematic) reads 6.0, 5.1 and 0 us at tt for the 1, 10 and 100 us ramps, 8.7, 7.1 and 0 us at ss_cold, 7.1, 5.2 and 0 us at ss_hot, 3.7, 3.7 and 2.0 us at ff_hot, and 7.0, 5.4 and 0 us at ss_hot_rc_low. Ten mismatch samples of psrr at ss_hot read a supply rejection of 32.7 to 35.7 dB. Before this revision the same psrr runs read vcm_db of -36.6 (tt), -34.5 (ss_cold), -28.7 (ss_hot), -37.4 (ff_hot) and -36.2 dB (ss_hot_rc_low), and the noise runs read 158.7, 132.7, 172.4, 191.0 and 194.8 uVrms in the same order, with mirror shares of 32 to 40 uVrms.

### Gate coupling into vcm

With the third revision's unit (eight D units per side), the X units' vcm gates couple about 130 fF from fold nodes that follow vdd (eight D units a side with about 12 fF of Cgd each). vcm_db then read -44.9 dB at ss_hot_rc_low and -45.5 dB at ff_hot, both worst at 20 MHz, where the filter resistor no longer matters and the bypass capacitance alone divides the coupled current (`psrr`, schematic). Six filter resistors of 350 um instead of three moved vcm_db by 0.27 dB, so the filter is not the limit. Four NMOS gates of W = 30 um, L = 20 um (XCVN1 to XCVN4, about 5 pF each in inversion), meant to sit under the MIMs, bring vcm_db to -48.8 dB at ss_hot_rc_low and -49.5 dB at ff_hot. Because vcm no longer carries a share of the signal, the passband gain at fc fell by about 0.8 dB (ss_hot_rc_low -0.68 to -1.44 dB, ff_hot -1.06 to -1.82 dB), and rejection at ss_hot_rc_low fell from 31.4 to 30.7 dB, since rejection is counted against that gain.

### Buffer's deep n-well

The follower XMF sits in an isolated p-well tied to out. With its deep n-well on vdd, the p-well junction put about 40 fF from vdd straight onto out, which limited rejection to 32.7 dB at 20 MHz at tt. The deep n-well now goes to in, where the follower bootstraps the junction and VGS keeps it reverse-biased. Its own junction to the substrate (about 60 fF, an estimate) then loads bp instead. At tt rejection reads 35.8 dB, worst at 6.9 MHz (supply -37.8 dB, passband -2.05 dB), and vcm_db -50.5 dB. At ss_hot_rc_low rejection reads 34.8 dB, still worst at 20 MHz, and vcm_db -48.8 dB (`psrr`, schematic).

### Why the ripple could not be removed at its source

The reference current itself moves by about 3 to 5 %/V of vdd at ss_hot on code 6, flat from DC to 100 kHz (the VSG of pfilt moves 4.5 to 7 mV/V). The replica turns a change of its current into a change of vcm of about 0.33 V per unit, mostly through XMVR's I/gm, which must follow the input pair. With an ideal cascode that held the VSD of a quarter-current copy, a scratch AC deck of the whole IP at code 6 (schematic, ss_hot) read -42.5 dB at 1 kHz and -47.6 dB at 100 kHz, and a real source only adds to that. So no better current source meets -45 dB with margin, and the filter is what you need. A design that removes this ripple in the reference would let the filter shrink.

### Attempts that failed

Every figure below comes from a scratch AC deck of the whole IP at the trimmed code (code 6 at ss_hot, code 4 at tt), on the schematic, with vcm trimmed back to its former level unless the note says otherwise.

- A quarter of the replica current with the copy uncascoded read -34.9 dB at ss_hot, and -34.6 dB with the copy twice as long (vcm within 18 mV of its former level). At ss_hot the copy sits 0.19 V above its vdsat of 0.24 V, where its output conductance (0.37 uS at 10 uA) hardly depends on length.
- A PR copy with a real cascode from a weak PMOS diode read -40.3 dB at ss_hot. Between vdd and vcm (0.42 V) the copy kept 44 mV above its vdsat and the cascode 52 mV, so neither device was a good current source.
- A weak-inversion source (a cascoded PR copy into a low-density NMOS diode, a cascoded NMOS sink and a self-cascode PMOS mirror) read -40.0 dB at ss_hot. The chain added about 1 %/V of ripple to the reference's 3.4 %/V.
- A self-cascode copy (a PR unit in triode under two 80 um units) at a quarter of the current read -38.2 dB at ss_hot and tracked the PR current within 1.5 %, but vcm was 42 mV short at 20 us in a supply-ramp transient at ss_cold.
- A resistor-degenerated copy read -46.8 dB at ss_hot, but vcm moved by -75 mV at ss_hot and +93 mV at tt, because the degenerated current follows R and not the reference.
- A series resistor between the replica and vcm with a comparator-driven charger read -44.5 dB (100 kohm) to -49.2 dB (400 kohm) at ss_hot. The resistor pulls the replica toward vcm while it charges, so the comparator stopped 37 to 70 mV short of the final vcm and the rest settled over tens of microseconds. The timed switch replaced the comparator.
- Half the replica current behind the filter met the ripple at every corner, but the half-width replica set vcm 6 mV low at ff_hot and the headroom row there fell from 47.9 to 42.2 mV (headroom, schematic). The full replica keeps vcm exactly, so the revision keeps the former 20 uA.

### Replica for a lower input-pair density

XMVR runs at 4/3 of the input pair's density. For a pair of four D units per side at 5 uA per D unit, you replace XMVR by three D units at the same 20 uA and keep the tail replica, because the tail stays at NT density:

```
XMVR1 vref vref vr vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit, three at 20 uA give 4/3 of the pair's density
XMVR2 vref vref vr vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XMVR3 vref vref vr vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
```

## VDTA III supply path

Every unit places an NMOS cascode between each input-pair side and its fold node. The fold nodes follow vdd, as the fold sources need, and without the cascodes the input pairs' gate-drain capacitance (about 3 fF per D unit) carried that ripple into bp, lp and e. That path held VDTA III's own path from vdd to out at -39.3 to -42.6 dB against the goal of -46 dB. The pair drains now sit a fixed distance above a tail replica that follows vcm, so the pair's gate-drain capacitance sees almost no ripple.

### Pair cascodes and their gate

| device | W, um | L, um | count | role |
|---|---|---|---|---|
| XMICP, XMICN | 2 | 0.15 | one per D unit and side | cascode from draina or drainb to folda or foldb, body on the tail |
| XMB10 | 40 | 1 | 1 | fold unit on vbl, feeds ib/12 into vbcn |
| XMB11 | 0.67 | 0.15 | 1 | diode, a third of a cascode at ib/12, so it runs at the cascode's density |
| XQB12 | 0.42 | 8 | 1 | weak triode device on vbcn, sets the pair's vds |
| XMB13 | 4 | 4 | 1 | follower from vcm, a third of a D unit at ib/12, so srccn replicates the tail |
| XMB14 | 2.67 | 2 | 1 | NT copy, sinks ib/6 from srccn |

The cascodes are written as a loop over PAIR_UNITS, so their count follows the pair when the unit is split into half units. They are at the minimum length and narrow, because the pole at the pair drain adds lag. They sit in the pair's isolated p-well with their body on the tail. That needs no further well in the layout, and their source-body voltage is only the pair's vds, which keeps vbcn low.

The gate vbcn is made in each VDTA's bias section and is referred to vss. XMB13 follows vcm down to srccn, which sits within about 16 mV of the tail. XQB12 adds the pair's vds above it and XMB11 adds the cascode's VGS, so vbcn follows both vcm and the trimmed current. The stack draws ib/4 from vdd in each VDTA, about 10 uA for the three VDTAs at tt.

| operating point at the trimmed code (`headroom`, schematic) | tt | ss_hot |
|---|---|---|
| pair vds, V | 0.337 | 0.438 |
| cascode vds, V | 0.979 | 0.600 |
| XMB10 vds above its vdsat, mV | 479 | 108 |

The triode drop grows with the current, so the stack is tightest at ss_hot, where vdd is 1.62 V and the trimmed current is highest.

### Q, fc and the leads

The cascodes raised Q at tt on code 4 with the 250 um leads from 2.33 to these figures (`ac --at trim_force=4`, schematic, XQB12 at L = 5 um):

| cascode, W/L per D unit, um | fc, MHz | Q |
|---|---|---|
| 12 / 0.5 | 5.18 | 2.75 |
| 2 / 0.15 | 5.11 | 2.59 |

The shift in fc is at most 1 %, so the trim keeps its codes. Even the smallest cascode raised Q by 0.26, so the pole at the pair drain is not the main cause. The smallest cascode was kept and the leads XQL1 and XQL2 were narrowed to W = 230 um.

The pair's vds then turned out to set the spread of Q over the corners. With XQB12 at L = 5 um and the leads at 215 um, Q read 2.31 at tt but 2.13 at ss_hot and 2.79 at ss_hot_rc_low taken to -40 C, where the pair had only 0.18 V of vds. Q rises as the pair's vds falls, and the low-current cold points have the least vds. XQB12 at L = 10 um read 2.08 at ss_hot and 2.57 at the slow-cold point (forced codes), but it left XMB10 only 46 mV above its vdsat at ss_hot and the headroom row fell to 43.2 mV. At L = 20 um the operating point of the ac bench did not converge at ss_hot. L = 8 um keeps the headroom and narrows the spread to 0.56.

### Results with the cascodes

Every figure in this table comes from `signoff sim` of the named bench at each corner on the schematic, with the trim search.

| row (bench) | tt | ss_cold | ss_hot | ff_hot | ss_hot_rc_low |
|---|---|---|---|---|---|
| trim code (`ac`) | 4 | 5 | 5 | 1 | 1 |
| fc, MHz (`ac`) | 5.18 | 4.71 | 4.66 | 4.80 | 4.80 |
| Q (`ac`) | 2.36 | 2.28 | 2.20 | 2.49 | 2.61 |
| Q at -40 C (`ac`) | 2.41 | 2.28 | 2.28 | 2.58 | 2.76 |
| supply rejection, dB (`psrr`) | 36.6 | 35.1 | 35.6 | 36.4 | 34.7 |
| vcm_db (`psrr`) | -50.5 | -48.9 | -50.5 | -49.7 | -47.8 |
| output noise, uVrms (`noise`) | 127.8 | 104.8 | 136.4 | 158.0 | 160.1 |
| THD, % (`thd`) | 0.43 | 0.59 | 0.27 | 0.40 | 0.41 |
| THD at -40 C, % (`thd`) | 0.65 | 0.59 | 0.59 | 0.81 | 0.84 |
| headroom, mV (`headroom`) | 63.8 | 60.9 | 65.4 | 60.3 | 51.6 |
| phase margin, degrees (`stability`) | 59.2 | 58.7 | 60.3 | 60.0 | 58.3 |
| power, mW (`power`) | 1.805 | 1.303 | 1.978 | 1.986 | 1.599 |

At tt the part draws 1.805 mW at 5.18 MHz, which is 1.67 mW at 5.0 MHz when scaled by fc to the power 2.2. Before the cascodes the same benches read 1.795 mW at 5.19 MHz (1.65 mW scaled), a rejection of 35.8 dB, 129.6 uVrms, 0.40 % THD, 63.3 mV of headroom and a phase margin of 60.4 degrees at tt.

Supply rejection at ss_hot_rc_low is 0.3 dB short of 35 dB (34.8 dB before the cascodes). Every corner is worst at 20 MHz, where the own path and the path with vcm quiet also peak at tt (see Split of the final design). THD at ss_cold (0.59 %) is above the stretch goal of 0.5 %, within the limit of 1 %.

### How the split is made

The diagnostic bench `psrr_split` (records/rufion_diagnostics.toml, outside CI) runs a deck that benches/records/gen_psrr_split.py generates from spice/rufion.sp and spice/gen_vdta.py. You regenerate it after either file changes. Every copy of the IP in it holds VDTA III on its own supply pins and brings vcm out. The deck reads these paths:

| path | on the rippled supply | on a quiet copy of vdd |
|---|---|---|
| own | VDTA III | the rest of the IP |
| rest | the rest of the IP | VDTA III |
| vcm quiet | the whole IP, with vcm held by an ideal follower | none |
| whole | the whole IP, as in the psrr bench | none |

The parts of the own path come from copies in which one group of VDTA III's devices keeps the rippled vdd and every other device sits on the quiet copy. The groups are the fold resistors (XRF), the fold wells (XMF), the PMOS cascode wells (XMC), the vbp replica (XMB3, XRB3A), the vbpc replica (XMB5, XQB9, XRB5A), the vbnc source (XMB9, XMB6) and the vbcn stack (XMB10, XMB13). The parts add up as phasors to the own path. A further copy replaces vbp and vbpc by ideal copies that follow vdd exactly (ideal bias). The copy that cancelled the pairs' gate-drain current with ideal capacitors from an anti-phase copy of vdd was removed, because with the cascodes that current no longer flows and the capacitors would add a path of their own.

A trim search over all the copies takes long, so you force the corner's code, as in `signoff sim -j 1 --samples 0 --schematic --at trim_force=4 --out DIR records/rufion_diagnostics.toml psrr_split --corner tt`. The codes are 4 at tt, 5 at ss_cold and ss_hot, and 1 at ff_hot and ss_hot_rc_low, which are the codes that the search chooses with the cascodes too.

### Split of the final design

Every figure in the two tables comes from `psrr_split` on the schematic at the forced code of the corner. The deck's operating point now needs gmin stepping, and a run takes about 5 minutes. Corners missing from the tables were not run.

| path, worst dB from 100 kHz to 20 MHz (at MHz) | tt | ss_cold | ss_hot | ff_hot | goal |
|---|---|---|---|---|---|
| own | -43.5 (20.00) | -42.2 (20.00) | -43.2 (20.00) | -43.5 (20.00) | -46 |
| rest | -42.3 (4.79) | -42.1 (4.27) | -42.2 (4.27) | -42.1 (4.37) |  |
| vcm quiet | -39.2 (20.00) | -37.8 (20.00) | -38.6 (20.00) | -38.7 (20.00) | -38 |
| whole | -38.9 (20.00) | -37.6 (20.00) | -38.4 (20.00) | -38.5 (20.00) |  |
| ideal bias | -44.0 (20.00) | -42.8 (20.00) | -43.8 (20.00) | -43.9 (20.00) |  |

| part of the own path, dB at 5.5 MHz | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| fold resistors | -14.6 | -17.1 | -15.6 | -14.2 |
| fold wells | -19.7 | -22.4 | -20.5 | -18.8 |
| vbp replica | -18.7 | -21.4 | -20.0 | -18.7 |
| PMOS cascode wells | -48.5 | -46.7 | -50.5 | -51.0 |
| vbpc replica | -46.6 | -46.0 | -48.2 | -48.7 |
| vbnc source | -26.6 | -25.8 | -29.7 | -26.2 |
| vbcn stack | -26.5 | -25.7 | -29.6 | -26.1 |
| sum, equal to the own path | -44.7 | -43.4 | -46.5 | -44.3 |
| ideal bias | -46.1 | -44.7 | -48.1 | -45.5 |

Against the split before the cascodes, the own path moved from -41.0 to -43.5 dB at tt, from -42.0 to -42.2 dB at ss_cold and from -42.6 to -43.2 dB at ss_hot and from -39.8 to -43.5 dB at ff_hot, and the path with vcm quiet from -36.6 to -39.2 dB, from -37.5 to -37.8 dB, from -37.9 to -38.6 dB and from -35.5 to -38.7 dB. The own path misses -46 dB by 2.5 to 3.8 dB, and the path with vcm quiet misses -38 dB at ss_cold by 0.2 dB. Both now peak at 20 MHz. At 5.5 MHz the own path reads -44.7, -43.4, -46.5 and -44.3 dB. The scratch deck with W = 12 um, L = 0.5 um cascodes on an ideal 1.05 V gate read -56.9 dB, so most of what is left comes from the real gate or the short cascode. The vbnc source and vbcn stack parts are large and cancel, because XMB10 takes its gate from XMB9's vbl and the split puts the two on different supplies. vbcn itself is a high-impedance node (XQB12 in triode at ib/12 is several hundred kohm), so the output conductance of XMB10 turns vdd ripple into vbcn ripple. The next step is a bypass capacitor of about 1 pF from vbcn to vss in each VDTA, or a longer XMB10, followed by the split and the ac bench again. A vbcn group that holds XMB9 with XMB10 would show that part on its own.

### Split with the vbcn bypass

The tables above were read before the vbcn bypass XCB1. With it, `psrr_split` at tt on code 4 (schematic, Rb still at 1 Mohm) reads the own path at -50.3 dB (worst at 20 MHz), vcm quiet at -44.6 dB (2.19 MHz), the rest at -43.1 dB (5.02 MHz) and the whole path at -44.5 dB (1.66 MHz), so both goals (-46 and -38 dB) are met at tt with 4.3 and 6.6 dB to spare. The same run at ss_hot was first killed for memory while a CI run shared the machine (each run of the deck takes about 6 GB). Run again with Rb at 250 kohm (commit ed785d4, schematic, the codes that the extracted core trims to), the split reads:

| path, worst dB from 100 kHz to 20 MHz | tt | ss_cold | ss_hot | ff_hot | ss_hot_rc_low | goal |
|---|---|---|---|---|---|---|
| own | -50.3 | -49.8 | -48.5 | -49.9 | -46.7 | -46 |
| vcm quiet | -44.6 | -43.7 | -44.2 | -44.3 | -44.0 | -38 |
| rest | -43.1 | -43.0 | -43.0 | -43.0 | -42.8 | |
| whole | -44.5 | -44.0 | -44.2 | -44.2 | -43.4 | |

The tt column was read with Rb at 1 Mohm. Both goals are met at every corner on the schematic, with the own path 0.7 dB inside its goal at ss_hot_rc_low, where it peaks at 20 MHz. The split was not run on the extracted core. The psrr bench on the extracted core reads 36.7 to 38.9 dB of rejection at all five corners with the bypass, which is the stretch row's 35 dB with margin.

### Split before the cascodes

Every figure in the two tables comes from `psrr_split` on the schematic at the forced code of each corner, with the unit as it was before the cascodes. The pair-cancelled rows come from the copy that has since been removed.

| path, worst dB from 100 kHz to 20 MHz (at MHz) | tt | ss_cold | ss_hot | ff_hot | ss_hot_rc_low |
|---|---|---|---|---|---|
| own | -41.0 (5.51) | -42.0 (5.14) | -42.6 (5.02) | -39.8 (5.14) | -39.3 (5.02) |
| rest | -42.5 (9.14) | -42.6 (7.09) | -42.6 (3.17) | -42.1 (8.53) | -42.2 (8.14) |
| vcm quiet | -36.6 (6.32) | -37.5 (5.90) | -37.9 (20.0) | -35.5 (5.63) | -35.5 (5.63) |
| whole | -37.8 (6.93) | -38.4 (6.47) | -37.7 (20.0) | -37.0 (6.04) | -36.2 (20.0) |

| part of the own path, dB at 5.5 MHz | tt | ss_cold | ss_hot | ff_hot | ss_hot_rc_low |
|---|---|---|---|---|---|
| fold resistors | -13.8 | -16.3 | -14.9 | -13.4 | -12.2 |
| fold wells | -18.9 | -21.6 | -19.8 | -18.0 | -16.8 |
| vbp replica | -17.9 | -20.6 | -19.3 | -17.9 | -16.7 |
| PMOS cascode wells | -51.5 | -49.4 | -55.4 | -50.9 | -54.0 |
| vbpc replica | -47.7 | -47.1 | -49.8 | -48.7 | -47.9 |
| vbnc source | -66.3 | -67.5 | -68.4 | -65.6 | -64.7 |
| sum, equal to the own path | -41.0 | -42.3 | -43.0 | -40.2 | -39.8 |
| ideal bias | -41.7 | -43.3 | -43.9 | -40.7 | -40.6 |
| pair cancelled | -63.9 | -66.4 | -64.0 | -71.3 | -56.8 |
| pair cancelled, worst (at 20 MHz) | -49.3 | -48.4 | -47.4 | -49.4 | -45.4 |

The fold resistors, the fold wells and the vbp replica are each 13 to 21 dB below vdd, but they cancel because vbp follows vdd within 0.5 % at 5.5 MHz (tt, scratch AC deck of the own copy). With vbp and vbpc replaced by ideal copies, the own path improves by 1 dB at most, so a better replica cannot reach the goal. The fold nodes sit a VSG above vbpc and follow vdd within about 8 %. Each pair side puts about 24 fF between its fold node and its gate, which is vcm, bp, lp or e. The n unit's inn and the p unit's inp lie on bp, the Z unit's inn on lp and its inp on e. With that current cancelled, the own path falls by 17 to 31 dB at 5.5 MHz, and what is left peaks at 20 MHz.

The fold nodes cannot be held quiet instead, because the fold sources then see the whole ripple across their VSD. With an ideal vbp that follows vdd and an ideal quiet vbpc, the own path read -47.4 dB at 5.5 MHz but -44.8 dB at 20 MHz at tt (-48.3 and -43.5 dB at ss_hot). With the real vbp replica it read -38.7 dB at tt and -40.0 dB at ss_hot, because the fold devices' gate-drain capacitance now loads vbp against quiet nodes and vbp no longer follows vdd. A faster mirror (NMIRROR W = 1 um, L = 1 um) took the ideal case to -48.2 dB at tt, worst at 20 MHz. These figures come from scratch AC decks of the own copy at the trimmed code, schematic.

### Attempts without the cascodes

Each attempt was run on a scratch AC deck of the own copy at the trimmed code, on the schematic, at tt and ss_hot. A MIM of 20 by 20 um is about 0.8 pF.

1. Two MIMs from vbpc to vdd (1.6 pF) make the fold nodes follow vdd more closely. The own path read -40.8 dB at tt and -42.3 dB at ss_hot, because the pairs' gate-drain capacitance still sees the fold ripple.
2. Two MIMs from vbpc to vss hold the fold nodes above a few MHz. The own path read -40.3 and -41.5 dB. The pair coupling falls, but the fold sources see the ripple across VSD and vbp loses its tracking.
3. Attempt 2 with two MIMs from vbp to vdd read -41.5 and -43.0 dB, and with six (4.8 pF) -43.0 and -43.6 dB. That is 6.4 pF of MIM in each VDTA for about 2 dB.
4. The mirror at W = 1 um, L = 1 um (same W/L, a quarter of the gate area) read -42.0 dB at tt. Mirror error is not the path while the fold nodes follow vdd.

A unit with NMOS cascodes between each pair side and its fold node (eight devices of W = 12 um, L = 0.5 um per side, gate held at 1.05 V by an ideal source) in all three VDTAs read -56.9 dB own, -42.4 dB with vcm quiet and -43.8 dB whole at tt, and -52.6, -42.5 and -42.9 dB at ss_hot (scratch AC deck, schematic, forced code). That result led to the cascodes described at the top of this section.

## Common-centroid units

Every VDTA unit is now drawn as two half units placed common-centroid around the bias section (Z, X-, bias, X-, Z in VDTA I, and likewise for VDTA II and III), and the netlist generator writes the same halves in the same order. Two halves in parallel equal the old unit exactly. fc, Q and the trim code of the schematic filter at tt read 5.1924 MHz, 2.4444 and code 4 both before and after the split (`ac`, schematic). The placement and its figures are described in Rufion layout, section VDTAs.

### Bias section of the layout

The first drawing of the halves kept the second revision's bias section, so LVS rejected all three cells on the bias devices alone, and the gm row read 18.4 to 18.7 uS at ss_cold. Its fold gate replica (XMB3 at W = 40 um with one fold resistor) gave every fold unit ib/2, and four fold units per side at ib/2 then carried the whole pair current, so the output branches starved. The bias is now drawn to `bias()` (33 um wide against 25 um), and DRC, LVS and the gm row pass on all three cells, with the unit gm at 297.8 to 408.7 uS over the corners (`signoff run` of each cell, extracted). If you change the bias, note that `vdta::cell` starts the halves to the right of it from the extent of what it drew, so a wider section needs no change there.

### Q on the extracted units

The drawn unit lags 8.47 degrees at 5 MHz against 7.21 degrees on the schematic (bench `gm` of rufion_vdta_k1 at tt, extracted and schematic). With the three extracted VDTAs in the filter, Q rises from 2.444 to 2.869 at tt and from 2.703 to 3.286 at ss_hot_rc_low (3.375 at -40 C), above the bound of 2.9 (`ac`, extracted). The fold nets carry 0.87 degrees of the extra lag and the diode nets 0.60, mostly between the strips of the 40 um PMOS fingers. That is about the capacitance per unit of current of the second revision's drawing, and the lag is larger only because the third revision runs the fold nodes at a lower current. The first drawing ran the fold buses and trunks of a half side by side and lagged 8.53 degrees. With the tail bus and trunk between them the lag fell to 8.47 degrees, and Q at ss_hot_rc_low from 3.301 to 3.286.

The Q leads were therefore re-centred on the extraction. A narrower lead lowers Q, because the zero at gds/C moves down and cancels more of the units' lag. An attempt in the opposite direction failed: W = 300 um raised Q at ss_hot_rc_low to 3.826 (3.956 at -40 C). W = 210 um read 2.491 at tt but still 2.896 at ss_hot_rc_low, -40 C. W = 200 um read 2.390 at tt, 2.212 at ss_hot and 2.770 at ss_hot_rc_low, -40 C. The leads are now W = 201 um, which leaves about 0.02 to both bounds of 2.2 and 2.8 (`ac`, extracted, all at the trimmed code).

| Corner | Code | fc (MHz) | Q | Q at -40 C |
|---|---|---|---|---|
| tt | 4 | 5.127 | 2.400 | 2.401 |
| ss_cold | 5 | 4.695 | 2.239 | 2.239 |
| ss_hot | 5 | 4.622 | 2.222 | 2.239 |
| ff_hot | 1 | 4.742 | 2.584 | 2.601 |
| ss_hot_rc_low | 1 | 4.737 | 2.729 | 2.782 |

The spread from ss_hot to ss_hot_rc_low at -40 C is 0.56, so Q at tt cannot reach 2.45 without taking the slow-cold point above 2.8. On the schematic the same leads give Q of about 2.07 at tt (`ac`, schematic, W = 200 um), so the Q rows are met only on the extracted VDTAs. The lower Q also lowers the output noise, to 136.9 uVrms at tt and 173.8 uVrms at ss_hot_rc_low (`noise`, extracted, code 4 and code 1).

### Supply rejection on the extracted units

Supply rejection at tt falls from 35.8 dB on the schematic to 28.8 dB on the extraction, now worst at 20 MHz (`psrr`, extracted). The p-well to deep n-well junctions of the input pairs couple vdd into the tails, and the two halves of a unit hold four times the pair area of the second revision's drawn unit. Removing only the 16 tail-to-vdd capacitors from the extracted VDTAs in a copy of that run brought vdd to out at 20 MHz from -29.1 dB to -33.6 dB, and the worst point moved to 0.1 MHz (-32.2 dB), where vcm sets it.

The deep n-well ring of every half is now tied to its own tail instead of vdd. The p-well junction then sits at zero bias, and the deep n-well's junction to the substrate, reverse-biased by the tail voltage, loads the tail against vss. With the leads still at W = 250 um, vdd to out at 20 MHz went from -29.06 dB to -33.42 dB and the rejection from 28.8 dB to 32.0 dB, now worst at 0.1 MHz (-32.25 dB), and vdd to vcm moved from -34.14 to -34.20 dB (`psrr` at tt, extracted, before and after the change). DRC, LVS and the gm row still pass on all three cells. With the leads at W = 201 um the rejection at tt reads 30.6 dB (vdd to out -32.25 dB at 0.1 MHz and -33.16 dB at 20 MHz), lower only because the narrower leads take the passband gain from -0.24 to -1.68 dB (`psrr` at tt, extracted).

### Planted faults

The mirror gate fault now moves the gate of the second mirror device in the NMOS row of `vdta::half`, and the fault that builds VDTA I from VDTA II's unit list also changes VDTA I's placement order and its halves in the layout script.

## Drawn pair cascodes

The input pair cascodes (XMIC) are drawn in the pair's own p-well, one straight above each D unit, and the vbcn stack of the bias (XMB11, XQB12, XMB13) has its own p-well under the bias rows. The layout is described in Rufion layout, section VDTAs. DRC, LVS and the gm row pass on all three cells, and LVS still catches the planted mirror fault of rufion_vdta_bq (`signoff run` of each cell).

### Drawing the cascodes

The cascodes have 0.15 um channels, so their source and drain strips are too close for two stems side by side, which was already met on the start-up switches of the mirror bank. Each cascode therefore leads its source out sideways on a short bar into the pair's drain stem, and only its drain rises.

The input trunks used to run up through the middle of the pair, where every fold bus crossed them. With the fold nets now on the cascode drains above the well, the input trunks were moved to the left edge of the half, outside the pair, so the extraction shows no capacitance between any fold net and an input gate net. The drain nodes keep their 4 fF to their own pair's gate, which is the pair's wiring and now sits on a quiet node.

The deep n-well ring of the vbcn stack is tied to srccn and not to vdd, because a ring on vdd would couple the supply through the p-well junction into srccn and so into vbcn, as it did into the tails before their rings moved.

### Q leads

The cascodes and the C1 and C2 of 28.6 um moved Q up on the extraction. With the leads at W = 201 um, Q read 2.304 at ss_hot and 3.047 at ss_hot_rc_low taken to -40 C, above the bound of 2.9 (`ac`, extracted). W = 183 um read 2.128 and 2.787, which is 0.04 too low in the middle of the spread. The slow-cold point moves about 0.0145 of Q per um of lead against 0.0098 at ss_hot, so the spread narrows as the leads narrow. The leads are now W = 186.5 um, which centres the spread from 2.163 to 2.838 in the bounds of 2.1 to 2.9 with 0.063 and 0.062 of margin (`ac`, extracted, trimmed code).

| Corner | Code | fc (MHz) | Q | Q at -40 C |
|---|---|---|---|---|
| tt | 4 | 5.256 | 2.363 | 2.400 |
| ss_cold | 5 | 4.799 | 2.236 | 2.236 |
| ss_hot | 5 | 4.742 | 2.163 | 2.236 |
| ff_hot | 1 | 4.859 | 2.546 | 2.620 |
| ss_hot_rc_low | 1 | 4.855 | 2.680 | 2.838 |

With these leads THD taken to -40 C reads 1.053 % at ss_hot_rc_low and 1.010 % at ff_hot, above the bound of 1.0 %, against 0.80 % at tt (`thd`, extracted). The slow-cold point has the highest Q of the spread, so a narrower lead would lower THD there only by moving Q at ss_hot towards 2.1. It is not resolved.

### Planted faults

The two planted faults of the filter no longer applied. The netlists had gained the vbcn port of the half units, and the lead lines beside VDTA I had changed, so the patch context did not match. Both patches were made again from the present files and plant the same faults. The mirror gate fault applied with an offset and now carries the new line numbers.

### vbcn bypass

XCB1 holds vbcn against vss with about 0.8 pF of NMOS gate. It is drawn in the bias section on the substrate above the vbcn stack, as two fingers of W = 5 um and L = 10 um, because one 10 um finger does not fit between the stack's deep n-well and the tap_low line. DRC, LVS and the gm row pass on all three cells, and LVS still catches the planted mirror fault of rufion_vdta_bq (`signoff run` of each cell). The planted fault patches apply unchanged. The extraction adds about 8 fF of wiring to each cell.

On the extracted filter the bypass lifts the supply rejection by 4.2 to 5.9 dB at every corner (`psrr`, extracted).

| Corner | Code | Rejection (dB) | Worst at (MHz) | Without XCB1 (dB) | vdd to vcm (dB) |
|---|---|---|---|---|---|
| tt | 4 | 38.6 | 8.93 | 34.4 | -55.8 |
| ss_cold | 5 | 38.9 | 7.96 | 33.0 | -55.6 |
| ss_hot | 5 | 37.9 | 20 | 33.0 | -55.8 |
| ff_hot | 1 | 38.3 | 7.96 | 33.9 | -55.0 |
| ss_hot_rc_low | 1 | 36.7 | 20 | 32.3 | -53.2 |

Q moves up slightly. It reads 2.167 at ss_hot (fc 4.741 MHz, code 5) and 2.687 at ss_hot_rc_low (fc 4.852 MHz, code 1), and 2.850 there taken to -40 C, so the spread keeps 0.067 and 0.050 of margin to the bounds of 2.1 and 2.9 (`ac`, extracted). THD reads 0.510 % at ss_hot_rc_low and 0.500 % at ff_hot. Taken to -40 C it reads 1.068 % and 1.019 %, against 1.053 % and 1.010 % without XCB1, so both points still miss the bound of 1.0 % (`thd`, extracted).

### Headroom at 1.2 times the current

The headroom row must also hold at 1.2 times the trimmed bias current at ss_hot, which the low-Q setting will run. The run takes a copy in which every PMOS on pfilt in the mirror bank is 1.2 times as wide (W = 24 um for the PR copies, 48 um for the vcm copies) and holds code 5 with `--at trim_force=5` (`headroom` at ss_hot, schematic). Before the pair cascodes it read 52.1 mV at 5.32 MHz, limited by VDTA II. With the cascodes and XQB12 at L = 8 um it reads 34.7 mV at 5.51 MHz, and with L = 9 um 11.8 mV, because vbcn climbs with vcm, with the cascode's VGS and with the triode drop of XQB12, while XMB10 must keep its VSD under a 1.62 V supply. This point is not met. A shorter XQB12 would give the room back, but the pair's vds then falls at the cold corners, where Q and THD are already highest (see THD taken to -40 C).

### THD taken to -40 C

The units' input pairs run in weak inversion, so their linear range follows the thermal voltage, and THD at 50 mVpp roughly doubles from 105 C to -40 C. The cold points of ff_hot and ss_hot_rc_low also trim to code 1, the lowest current, and carry the highest Q of the spread. The following attempts were made, each with `thd` on the schematic with the leads at 186.5 um unless the note says extracted:

1. XQB12 at L = 10 um instead of 8 um raises the pairs' vds and read 0.796 % at ff_hot and 0.829 % at ss_hot_rc_low taken to -40 C, against 0.825 % and 0.861 %, but XMB10 kept only 45.2 mV at ss_hot (`headroom`), below the row's 50 mV.
2. XQB12 at L = 9 um read 0.843 % at ss_hot_rc_low taken to -40 C and 67.3 mV of headroom at ss_hot, but 11.8 mV at 1.2 times the current (see above).
3. The leads set Q, and THD follows the swing on bp, which grows with Q. A narrower lead lowers Q at the slow-cold point by about 0.0145 per um but at ss_hot by 0.0098 per um, where Q is 0.06 above its bound of 2.1 (`ac`, extracted), so the leads cannot take THD below 1 % there without breaking the lower Q bound.

With the vbcn bypass drawn, THD taken to -40 C reads 1.019 % at ff_hot and 1.068 % at ss_hot_rc_low (`thd`, extracted), so both points stay above 1 % and are listed in signoff/pending.

With Rb at 250 kohm the CI run reads 1.004 % at ff_hot taken to -40 C, and `thd` at ss_hot_rc_low reads 1.052 % taken to -40 C (extracted, commit ed785d4).

The fast-cold row first ran only as the ff_hot corner taken to -40 C, which keeps vdd at 1.98 V, and the crossings run ff at -40 C only at 1.98 V too, so no run lowered the supply there. At ff, -40 C, 1.62 V with R and C low THD reads 1.078 % on code 1, against 1.004 % at 1.98 V (CI run at 593d8b4, extracted core), and Q 2.787 against 2.636 (`ac` at 354490e and the same CI run). The cause is the one above: weak-inversion pairs at -40 C, the lowest trimmed current and the high-Q end of the spread, with Q higher still at the low supply. The THD row now runs at 1.62 and 1.98 V. The Q row stays at 1.98 V, because the error budget's cold points follow the Q rows and the budget was not made again. No fix has been tried for the 1.62 V point beyond the attempts above.

### Stability bench load

The stability bench loads bp with its own copy of C1 and the Q lead. That copy still held the second revision's lead (W = 160 um, L = 4 um, gate diode W = 6 um), so the biquad loop was judged with a load that the filter no longer has. It now copies XMLEAD and XQL1 as they are in the top level. At tt the smallest phase margin stays 56.9 degrees on VDTA II, and the biquad loop reads 105.7 degrees (`stability`, extracted, commit ed785d4 with the bench edited).

### Rb and the start-up of the input

The function bench starts the whole IP from a supply ramp and reads the pilot's selection from 20 to 28 us. With Cc at six MIMs (11 pF) and Rb at 1 Mohm, inac followed vcm up with a time constant of about 11 us, so VDTA II saw most of vcm as an input error for about 25 us, and the selection read 11.2 dB at tt and -11.5 dB at ss_cold against 15 dB (`function`, CI run at 7a4f9ff). With Rb at 500 kohm it read 19.0 dB at tt but 12.7 dB at ss_cold. Rb is now one segment of 250 kohm (Rb Cc near 2.8 us), and the selection reads 18.8 to 22.1 dB over the five corners, while the supply rejection at tt, ss_hot and ss_hot_rc_low and the noise at ss_hot_rc_low moved by less than 0.1 dB and 0.2 uVrms (`function`, `psrr`, `noise`, extracted). The input's high-pass corner moves to about 58 kHz, well below the 1 MHz tone.

### CI time

The whole CI took 34 min 41 s and 30 min 54 s on fresh clones at 51e6e43 and 354490e (8 cores), over the 30 minutes that it aims at. From the times of the run folders of a whole `signoff run` at 354490e, the 15 start-up runs took 46 % of the CPU time, because each simulated a second pair of the whole IP on a steady supply only to read its operating point, so every transient carried four copies of the IP. The final value now comes from the operating point of the ramped pair itself: the supply source carries a dc value beside its ramp, the same nodesets hold, and the deck checks that the transient starts from 0 V. The 1 us ramp reads 9.625 us at ss_cold (9.620 us before) and 5.88 us at tt (unchanged). The drawn cells' configurations now run beside the filter's, and CI took 24 min 57 s at 593d8b4. A trim search with a coarse sweep and a fine sweep around the peak was tried and made the ac bench slower at tt (52 s against 30 s), because every sweep solves the operating point again with gmin stepping, so it was not kept.

## Second revision

### One unit for every VDTA

Every VDTA now places the same folded-cascode unit: two D units per side (W = 12 um, L = 4 um), a tail of eight NT units, twelve fold sources of 10 uA, four PMOS cascodes and a wide-swing NMOS output mirror. VDTA I holds one Z and one X- unit (k1 = 1), VDTA II one Z and two X- units (k2 = 1/2), and VDTA III its Z, X- and X+ units. With C1 = C2 = 12 pF the filter keeps the first cut's gm/C, so the reference current at each code did not change. The split halves every internal swing against k1 = 1/2, k2 = 1, at the cost of 6 dB of passband gain. Against the first cut's CI run, this revision's CI run reads output noise of 197 against 299 uVrms at ff_hot and 164 against 232 uVrms at tt, THD at ff, -40 C of 0.26 against 1.11 %, and supply rejection at tt of 31.8 against 42.5 dB, at 2.37 against 2.21 mW. The rejection is held against a passband gain that the split lowered, and the vcm path now sets it (see Mirror bank and vcm). These pairs differ in more than the split (C1 and C2, the unit, the leads, the mirror bank), so they show the trade of the whole revision, not of the split alone.

### Unit lag and the fold sources

The first revised unit took fold sources of W = 80 um, L = 2 um for a low vdsat. It lagged 6.8 degrees at 5 MHz at tt and 10.1 degrees at ff, -40 C, 1.98 V (unit bench with an ideal bias, schematic), and Q at that fast-cold point read 3.80. The drain capacitance of 480 um of fold device per side set a slow fold pole whose lag grows as the trimmed current falls. Fold sources of W = 40 um, L = 1 um have the same W/L and half the drain area, and cut the lag to 4.0 and 5.0 degrees. Q at fast-cold then read 2.73 with the lead re-centred.

### Q leads

A triode nfet (W = 160 um, L = 4 um) at the grounded end of C1 and of C2 replaces the res_high_po leads. Its gate is XMLEAD, a diode of W = 6 um, L = 4 um at 10 uA from the mirror bank, which is the input pair's density, so the lead's conductance is a fixed multiple of gm after trimming. The k-stage X- loops (Ce and Cf) lag about 16 degrees together at fc, so the leads cancel far more than the units' own lag, and Q moves about 0.01 per micrometre of lead width. The width was set on the extracted VDTAs, where Q read 2.60 at tt with W = 180 um and 2.42 with W = 160 um.

### Cascode gate bias

Resistors set both cascode gates in the first cut. Their drops follow R and the trimmed current, which is 1.7 times larger at ss_hot, so the fold sources had 144 mV at ss_hot and the output cascodes nothing. Each VDTA now sets the fold vds with XQB9, a weak PMOS in triode on the cascode gate in series with a resistor equal to the fold degeneration, and the output mirror vds with XQB8, a weak NMOS in triode on the NMOS cascode gate.

The NMOS cascode gate sits within 0.3 V of vdd at ss_hot. Fed by a half fold unit, its source (XMB6) had -38 to -89 mV there. XMB6 now copies XMB9, a PMOS diode of fold size at a quarter of the fold current, so its vdsat fell from 0.17 V to about 0.1 V at ss_hot and it keeps about 50 mV.

### Mirror bank and vcm

The vcm replica XMVR ran at three times a D unit's density and set vcm 0.13 V high at ss_hot. It is now 3/4 of a D unit at 20 uA with its body on vss, so its body effect (about 57 mV) lifts the replica tail above a VDTA tail's vdsat. The tail replica XQ1 to XQ3 runs at 17/16 of a tail unit, just below saturation, which makes vr sensitive to the copy current. Lengthening the vcm copies to L = 8 um at W = 40 um cut their current by 7 % and every VDTA tail lost about 35 mV, so they are L = 7.5 um.

A triode tail replica whose gate noise reaches vcm gave 8 % of the output noise power at ff_hot (XMTD's channel noise). A 200 kohm and 1.8 pF low-pass on the replica gates and 31 pF of vcm bypass took the mirror bank's share from 84 to 30 uVrms and the output noise at ff_hot from 218 to 198 uVrms (schematic). That filter then cost supply rejection at ss_hot, which fell to 24.6 dB (extracted VDTAs and schematic mirror bank), because vnt's own supply ripple reaches vcm with the opposite sign to the copies' and the filter's phase at 100 kHz spoilt the partial cancellation. With 60 kohm (corner near 1.5 MHz) the rejection at ss_hot read 26.2 dB and the noise at ff_hot 197.4 uVrms, and at 30 kohm 26.2 dB and 198.8 uVrms. Cascoding XMTR with the bank's cascode gate did not help the supply rejection and stretched start-up at ss_cold, so it was taken out.

The vdd-to-vcm gain was -36 dB at tt and -28 dB at ss_hot against -45 dB. The copies drive the replica uncascoded, because at ss_hot vdd - vcm leaves about 0.43 V for a copy and a cascode, and the tail replica near saturation makes the replica node a high-impedance node at low frequency. Doubling the copies' length cut the gain by about 6 dB. The third revision filters vcm instead (see Filtered vcm).

The PR units were widened from W = 10 um to 20 um. At ss_hot on code 6 the reference's own sink XM7 and cascode-bias copy XM9 had -61 and -72 mV, because a PR unit needed 1.24 V of VSG there. The wider units lower that VSG and every copy's vdsat. XM10 was widened from 0.85 to 1.1 um to lower the NMOS cascode gate of the reference, which had 0.1 V more than M1 needed at ss_hot.

The pref filter resistor is 40 kohm and its MIM 1.8 pF. With the wider copies on pfilt, 85 kohm and 4 pF left start-up at ss_cold on the 1 us ramp at 13.6 us.

### Headroom over a signal period

The headroom bench judges every XM device over the last whole period of the 50 mVpp input at fc, not at the operating point. The Z unit of VDTA II swings most, because it sees the whole input minus the feedback. Its output mirror lost about 55 mV against its operating point at tt, which XQB8 had to give back. The devices are read by their schematic paths, so this figure is always the schematic's.

### Drawn VDTAs

The extraction carries 120 fF on each fold node and 66 fF on the diode node of a unit, against estimates of 8 and 3 fF, and the unit lags 5.2 degrees at tt against 4.4 on the schematic. Q at tt rose from 2.49 to 2.68 with the three extracted VDTAs in the filter, and the trim search moved from code 4 to code 5. The leads were narrowed for it. The layout is described in doc/layout.md.

### Trim resistor

The first trim segments were 11.33, 6.85, 3.43 and 1.71 um. An earlier note here called their eight codes evenly spaced, which was wrong: every res_high_po instance carries a head of about 280 ohm at its contacts, so the bits weighed 1 : 1.59 : 2.76 and fc at tt stepped from +2.9 % to +14.2 %. The trim resistor is now twelve copies of one res_high_po_1p41 segment (l = 1.31 um): five fixed, and one, two and four for bits 0 to 2. fc at tt steps 3.13, 3.48, 3.88, 4.33, 4.83, 5.45, 6.04 and 6.15 MHz over the codes (first-cut VDTAs, schematic). A trim with ten fixed units spans only 1.7 in R, which cannot put ss on code 6 and ff on code 1 at once, so five fixed units stay.

Code 7 asks for 2.6 times the code 4 current. At 1.62 V and 105 C the stack does not close there on any process (see doc/crossings.md).

### Planted faults

The circuit fault swaps the inputs of VDTA I in the top level, so it feeds back k1 (bp - lp) and the Q enhancement damps instead. The first candidate dropped an X- unit from VDTA II in its netlist, but the filter benches simulate the drawn VDTA, so a schematic patch never reached them. The layout fault ties one output mirror finger's gate to the vbnc bus in the unit's Tcl procedure, which only LVS can see.

### Layout of the VDTAs

- Magic's `load` read the previous run's `rufion_vdta_bq.mag` from the working folder, so the second drawing was painted over the first. DRC then reported thousands of errors and LVS found every port shorted to the substrate. `make layout` now runs each cell in its own emptied folder `build/mag/CELL`.
- The first cell failed LU.3 (p-diffusion more than 15 um from an n-tap) in 129 places, because the 40 um PMOS row had its n-tap line only at the top. Tap columns in local interconnect now run beside each PMOS group and join that line, with 1.6 um more space between the groups to hold them.
- The first extraction gave 128 fF on each fold node and 89 fF on the diode node, and the unit lagged 5.38 degrees at 5 MHz against 4.43 on the schematic. Each local bus now ends at its last via, the mirror and its cascodes sit in the middle of the NMOS row, and the diode buses and trunk are kept away from the output. The cell wiring then fell from 3172 fF to 2984 fF and the lag to 5.22 degrees.

### Layout of the mirror bank

- LVS first found pfilt and vnt as one net. The bottom head of xrpf fell at y = 11 um, which is also the height of the vnt gate bus, and the local-bus helper stretched that bus to every via at its height, including the one on the resistor head. The resistor centre was moved up by 1 um, so that neither head lies at a bus height.
- The first script stopped at its port labels, because a helper named `label` in the script's own namespace hid Magic's command of the same name, and `::label` did not reach it either. The helper is now `mirrors::port_label` and calls `magic::label`.
- When the bank was redrawn for the filtered vcm, the metal4 vcm bus below the array first sat 16.5 um below the centres of the bottom plates. Magic DRC then reported capm.11 (a MIM plate closer than 1.34 um to unrelated metal3) at the metal3 landings of the via stacks that drop the gate capacitors' gates and the filter's vcm end to that bus, and met3.6 (metal3 area below 0.24 um2) at the same landings. The bus now sits 0.5 um lower, 17 um below the plate centres, and each landing is a 0.6 um square of metal3. If you move that bus or the array, keep every landing at least 1.34 um from the plates.

### Verilog-A model

The model bench characterises every VDTA on its own mirror output with the reference and mirror bank at the trimmed code, holds each port at vcm through an E source, and fits one unit model per unit (gm, a pole for the excess phase at the transistors' fc, output conductance at 100 kHz, capacitances at fc, and the tanh overdrive from the cubic term of a slow ramp of the differential input, fitted below the unit's clip).

- The first fit gave every unit one capacitance from each input to ground. The Z unit's output capacitance then came out at -142 fF, because a gate driven alone with the other gate held sees about half of the pair's gate capacitance, since the tail follows. The unit now has a capacitance across the pair and one from each gate, taken from a differential and a common-mode drive, and the output capacitances come out at 120 to 150 fF.
- With vcm as an ideal source in the model filter, the model read Q 2.34 against 2.41 on the transistors and a passband gain 0.6 dB low at tt, with fc within 0.55 %. The X units' gates couple about 1.4 pF of signal into vcm, whose 33 pF bypass and 31 kohm output resistance let it follow the signal by a few per cent, and that ripple reaches every X unit's input. vcm is now a source behind its measured output resistance with its measured capacitance, and the model reads Q 2.43 against 2.41 and fc within 0.26 %.
- A DC sweep of the E-source drives took about a second a point in the kit's HSPICE compatibility mode, which signoff sets, and the characterisation took 100 s against 17 s outside it. The sweeps are now slow ramps in one transient, and the characterisation takes about 22 s.
- The first records over the trim codes stopped at codes 6 and 7, where the overdrive reaches 250 mV and a 0.4 V sweep left the units short of full scale. With a 0.6 V ramp, code 7 at ss_hot and ff_hot still stopped, because the unit's output clips on the fold current near 120 uA on one side while the other side keeps rising. A least-squares fit over the whole ramp then gave an overdrive near 160 mV at tt, and the model read 0.32 % THD at 50 mVpp against 0.087 % on the transistors (H3 0.23 against 0.07 %). The unit is nearly linear up to about 0.12 V and then clips on the fold current near 48 to 62 uA, which no single tanh follows at both ends. The overdrive now matches the cubic term within half the clip knee (full scale over gm), about 360 mV at tt, and the model reads about 0.12 % at 50 mVpp (H2 0.10, H3 0.05 %) in a one-off run at tt. At ss, -40 C on code 1 the units clip at about 20 uA, 0.09 V from balance, and a window of 0.1 V straddled the clip, so the fitted overdrives scattered from 0.09 to 1.4 V. Half the knee keeps the fit below the clip, and a unit that stays straight up to its clip takes the knee itself. Above about 200 mVpp at the input the model does not clip as hard as the units, so its THD there is low.
- A check that characterised the model units themselves returned every parameter within 0.1 % except the Z units' output capacitance (6 to 8 %, about 10 fF) and the overdrive (1 %) with the first, end-point fit of the overdrive. This check was run once from a scratch script and is not part of the tests.

- At code 7, 1.62 V and 105 C (ss_hot) the characterisation holds every output at vcm (1.34 V), where the units have lost their headroom, and reads an output conductance near 49 uS against 0.2 uS at the trimmed codes. With that conductance returned to ground, the model's outputs sat up to 0.8 V below vcm and drove the next unit's tanh into its limit. The conductance now returns to vcm, because the X- loop holds each output there. The model then peaks near 5 MHz at -9.8 dB but passes -7 dB at 100 kHz, while the transistors peak at 5.87 MHz at -1.1 dB (doc/crossings.md). The model is not valid at code 7 on that corner. Since its overdrive is fitted below the units' clip, the fit there now stops because the X units clip on neither side within 0.6 V, and its records give no figures at code 7 on ss_hot and ff_hot.

### Planted model fault

The second circuit fault builds VDTA I from VDTA II's unit list in its generator, its netlist and its layout, so k1 falls to 1/2. A patch to the drawn cell's schematic alone would not reach the filter benches, which simulate the extraction, so the patch changes the layout script too. At tt the model bench then reads a loop product of 0.251 from the characterised units and a model Q of 1.43 (transistors 1.42), so the model_q row fails while model_agreement still holds at 0.32 %.

### Bench traps

In an ngspice control block, `let a = x > 7` writes to a file named 7, because `>` and `<` are redirections there. Use `gt` and `lt` in `let`, and compare with `|` rather than `or`.

signoff refuses a corner parameter that a deck never uses, so a corner with `params = {trim_force = 7}` stops the start-up bench. The crossings script therefore forces the code with `--at trim_force=7` on every bench except start-up, which runs codes 0 and 7 itself. signoff writes its parameters again after the deck, so the `.param trim_force = -1` default in trim_search.inc is overridden as intended.

signoff also refuses a command bench that never reads `$SIGNOFF_NETLIST`. The headroom script reads it and compares its XM devices with the schematic, and it prints a note when they differ (a layout renames them), because its figures are always the schematic's.

A row with its own `at` table adds that point to every run of its bench, whatever corner `--corner` names. The ac bench therefore also runs at -40 C (for q_fast_cold and q_slow_cold_rc_low) at every crossing, and the crossings script merged the figure lines of both points into one set, so a figure printed at both kept whichever line came last. It now keeps the figures of an added point apart and lists them under the bench with that point. The same point puts a q_slow_cold_rc_low row into the values.csv of every ac run, which the error budget would have refused as a row it does not know, so that row is now read as Q.

The model, headroom and blockers scripts run ngspice through scripts/ngspice_runner.py. A run fails there on a missing ngspice, a nonzero exit, a time-out of 1800 s, an ngspice error line or a listing that the deck did not write, and every listing is deleted before its run so that an earlier one is never read. The blockers script had no time-out before.

## First cut

### Bias by current instead of by voltage

The plan routed six bias voltages from rufion_mirrors to every block. A gate voltage carried across the chip picks up the ground and supply drop between the blocks, and the cascode gates of one block do not suit another block's current. The mirror bank sources one 10 uA current into an `ib` pin of each block, and each block makes its own tail, fold-source and cascode gates from it. Only vcm stays a voltage, because it is the common DC level of every VDTA input and output. VDTA III brings out its X- output as `xn`, which the top level ties to `z`, so that the stability bench can break that loop on the VDTA alone.

### Reference

The first injector ran from pref into nref with a strong sensor. At ss_cold a second stable state sat with nref and pref both at 0.56 V. The injector now runs from vdd into nref and the sensor is long, so that state is gone.

The pull-up gate capacitance of the start-up sensor coupled nref up to about 0.5 V during a fast ramp, and start-up at ss_cold stalled for 10 to 40 us. A 0.8 pF MIM capacitor on nref holds it down during the ramp.

A pfet of W = 0.42 um and L = 20 um stops the ss corner decks with a fatal BSIM parameter error (negative Pclm). The sensor pull-up uses W = 0.55 um instead.

The current drifted with vdd because M2's drain followed vdd through the PMOS diode while M1's drain was fixed (10.2 %/V at tt). M1 and M2 now have NMOS cascodes on a common gate, M1's PMOS mirror has a cascode whose gate is the PMOS diode's own gate, and the PMOS diode's drain is shifted up by an NMOS diode (XM8) so that M2's cascode keeps room at 1.62 V. The sink that biases the level shift (XM7) took 10 % of the loop current and moved the mirror ratio with vdd, so it is now W = 0.42 um, L = 4 um, about 3 % of the loop current. XM8's body is tied to pref in an isolated p-well.

### Start-up of the whole IP

With the mirror bank behind the reference, the pref filter held the copies' gates near vdd for several microseconds after the reference started, and at ss_cold the whole IP never started. The bench now starts the whole IP and takes the final value from a second copy solved on a steady supply with nodesets. A second injector (XQ10) pulls pref down while st is high. The sensor compares a 1/12 copy of M1's current with a fixed pull-up of 0.12 to 0.34 uA, so it holds the injectors on until the loop carries about 15 % of its running current.

### Mirror bank

The NT-diode branch was first cascoded from the same gate as the outputs. That closed a loop with a zero-current state, and a supply ramp at ss_cold settled in it. The NT-diode branch has no cascode.

### VDTA input device

The input device was first W = 3 um, L = 1 um. Its flicker noise dominated, and the output noise at tt was 318 uVrms. W = 12 um, L = 4 um at the same W/L brought it to 264 uVrms and THD at tt from 0.64 % to 0.37 %. Degenerating the NMOS output mirror with 30 kohm of res_high_po raised Q at tt from 2.6 to 3.9 through the slower mirror pole and THD to 3.1 %, so it was taken out.
