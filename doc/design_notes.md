# Rufion design notes

These notes keep each design failure met while the blocks were built, with its cause and its fix, and the reasons for the changes against the plan. Figures come from `signoff sim` runs of one bench at one corner, on the schematic unless the note says extracted. The first section holds the third revision, which rebuilt the vcm generator, and the second holds the second revision, which replaced most of the first cut's sizes. The older notes below them are kept where they still explain the circuit.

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
