# Rufion design notes

These notes keep each design failure met while the first cut was built, with its cause and its fix, and the reasons for the changes against the plan. Figures are from schematic simulations at the named corner.

## Bias by current instead of by voltage

The plan routed six bias voltages (vbn, vbnc, vbp, vbpc, vbsf and vcm) from rufion_mirrors to every block. A gate voltage carried across the chip picks up the ground and supply drop between the blocks, and the cascode gates of one block do not suit another block's current. The mirror bank now sources one 10 uA current into an `ib` pin of each block, and each block makes its own tail, fold-source and cascode gates from an NT diode. Only vcm stays a voltage, because it is the common DC level of every VDTA input and output. The ports changed as shown in the README.

VDTA III also brings out its X- output as `xn`, which the top level ties to `z`. The stability bench breaks the X- loop there, on the VDTA alone.

## Reference

The first injector ran from pref into nref with a strong sensor. At ss_cold a second stable state sat with nref and pref both at 0.56 V. The injector now runs from vdd into nref and the sensor is long, so that state is gone.

The pull-up gate capacitance of the start-up sensor coupled nref up to about 0.5 V during a fast ramp. The sensor read that as a running reference, and start-up at ss_cold stalled for 10 to 40 us. A 0.8 pF MIM capacitor on nref holds it down during the ramp.

A pfet of W = 0.42 um and L = 20 um stops the ss corner decks with a fatal BSIM parameter error (negative Pclm). The sensor pull-up uses W = 0.55 um instead.

The current drifts with vdd because M2's drain follows vdd through the PMOS diode while M1's drain is fixed. The first cut measured 10.2 %/V at tt and code 4, and 23 to 87 %/V at code 7, where M2 comes within 17 mV of triode. A 690 kohm feed-forward resistor from vdd into nres cuts the drift at the low codes only.

The second cut replaced the feed-forward resistor. M1 and M2 now have NMOS cascodes on a common gate, M1's PMOS mirror has a cascode whose gate is the PMOS diode's own gate, and the PMOS diode's drain is shifted up by an NMOS diode (XM8) so that M2's cascode keeps room at 1.62 V. The reference bench then read 2.1 %/V at tt and 2.9 %/V at ss_cold, but 7.1 %/V at ss_hot (code 6, limit 6). The sink that biases the level shift (XM7) took 10 % of the loop current there, and its drain, which is pref and follows vdd, sat at 0.31 V, at the edge of triode at 1.62 V. Its current rose 10 % from 1.62 to 1.98 V and moved the loop's mirror ratio by 1 %. XM7 is now W = 0.42 um, L = 4 um, about 3 % of the loop current, with 900 kohm beside XM8 instead of 300 kohm. A dc sweep of the reference alone (copy of the reference bench's circuit, run by hand at the four corners) then gave 0.7 %/V at tt, 1.1 %/V at ss_cold, 1.3 %/V at ss_hot and 0.6 %/V at ff_hot. Because XM7 no longer adds to the diode side, the loop current fell by a fifth, and every trim segment was shortened by the same factor, 0.892, to bring it back.

The trim segments were first 14.36, 6.34, 2.47 and 0.57 um, so the steps in R were uneven and the slow corners needed code 7. They are now binary (fixed part and 4, 2, 1 units of 1.71 um), so the 8 codes are evenly spaced in R.

XM8's body is tied to its source, pref, so that the shift does not move with vdd. In layout it needs its own p-well, isolated in a deep n-well. This is a rule for the drawn core.

## Start-up of the whole IP

The start-up bench first held the reference alone. With the mirror bank behind it, the 500 kohm resistor of the pref filter and its 4 pF to vdd held the copies' gates near vdd for several microseconds after the reference started, and at ss_cold the whole IP never started at all: the filter capacitor pulled pref back up each time the injectors let go, and the reference fell back to zero. The bench now starts the whole IP, judged on a copy in the mirror bank after the filter, and takes the final value from a second copy solved on a steady supply with nodesets. A second injector (XQ10) now pulls pref down while st is high, and the filter resistor is 170 kohm.

With those, the 1 us and 10 us ramps at ss_cold still took 11.8 and 11.2 us (limit 10). The sensor judged nref's level: its pull-up gates were on nref, and it tripped near nref = 0.55 V, while the loop, fighting the filter capacitor, sat in a low-current state with nref near 0.5 V for about 4 us before the sensor fired again. The sensor now compares a 1/12 copy of M1's current with a fixed pull-up of 0.12 to 0.34 uA, so it holds the injectors on until the loop carries about 15 % of its running current. The same ramps then took 8.1 and 6.8 us in a hand run of the bench's deck.

Shrinking XM7 for the drift (above) brought the 1 us ramp at ss_cold back to 11.1 us. While pfilt is still high, the filter resistor feeds current into pref; once that current exceeds XM7's, XM8 turns off and the diode no longer sets pref, so the loop waits on the filter. Hand runs of the bench's deck at ss_cold with a 1 us ramp gave 9.9 us with XM7 at W = 0.84 um, 7.9 us with the filter resistor halved to 85 kohm, and 6.7 us with both, whose drift at ss_hot was 4.1 %/V. The filter resistor is now 85 kohm and XM7 stays at W = 0.42 um.

On code 7 at ff_hot the loop runs at about 120 uA, leaves its own headroom below 1.9 V, and its current rises 24 % from 1.62 to 1.98 V. On the 100 us ramp the current therefore settles only near the ramp's end, 9.6 us after the 1.62 V crossing (signoff run, schematic). The trimmed code at ff_hot is 1, where the drift is 0.7 %/V.

## Mirror bank and vcm

The NT-diode branch was first cascoded from the same gate as the outputs. That closed a loop with a zero-current state, and a supply ramp at ss_cold settled in it. The NT-diode branch now has no cascode, so it and the cascode gate are set by pref alone.

The vcm replica device first had its body on vss while the VDTA pairs have theirs on the tail. The tail margin then read about 30 mV higher than the real one. The replica body is now on its source, as in the pairs.

At 1.62 V the vcm cascode ran out of headroom at ss_hot while the copies ran out at ss_cold. The cascodes are L = 1 um with their bodies on their sources, and the cascode bias diode is W = 2 um, L = 4.5 um.

Reference noise reached the output through vcm and the block bias, 73 uVrms of the 318 uVrms measured at tt (noise bench). Every PR copy then took its gate through a 500 kohm and 4 pF low-pass to vdd. The reference share fell to 2.5 uVrms and the vdd-to-vcm gain at 800 kHz improved from -33 dB to -38 dB. The resistor is now 85 kohm, for start-up (see Start-up of the whole IP).

## VDTAs

The PMOS cascode bias sink went into triode at ss_cold, because its W = 20 um, L = 0.5 um replica needed about 1.2 V of VSG. The cascodes are now W = 40 um, L = 0.35 um with a smaller fold-resistor drop.

An output mirror of W = 4 um, L = 4 um sat below vdsat and put its pole near 55 MHz. W = 8 um, L = 2 um of the same area removed about 1.7 degrees of excess phase.

The input device was first W = 3 um, L = 1 um. Its flicker noise dominated, and the output noise at tt was 318 uVrms. W = 12 um, L = 4 um at the same W/L brought it to 264 uVrms and THD at tt from 0.64 % to 0.37 %.

Degenerating the NMOS output mirror with 30 kohm of res_high_po was tried for noise. It left the noise at 240 uVrms, raised Q at tt from 2.6 to 3.9 through the slower mirror pole and THD to 3.1 %, so it was taken out.

## Top level

The X- loops of VDTA I and II had 33 and 45 degrees of phase margin with 0.3 pF on fb and e. Cf = 1.6 pF and Ce = 0.8 pF give 58 and 60 degrees at tt. The extra lag, with the units' own excess phase of about 3.5 degrees, raised Q at tt to 3.3. Equal res_high_po leads of about 430 ohm in series with C1 and C2 bring Q back to 2.49. A single lead on C1 needed about 1 kohm and flattened the response above fc more.

The stability bench first biased its VDTAs on code 4 at every corner, so ss_cold ran at less current than the filter does there and read 55.0 degrees. It now sets the trim code at 27 C and 1.80 V as the filter benches do, and reads 60.8 degrees at ss_cold and 59.7 degrees at ff_hot (signoff sim, schematic).

## Open at ss_hot

At ss, 105 C and 1.62 V the first cut does not work. The constant-gm bias raises the reference current from 23 uA at ss_cold to 39 uA at ss_hot on the same code, so every overdrive grows. The headroom bench reads vcm at 1.30 V there (1.04 V at ss_cold), while the top of the output window, vdd less the fold resistor's drop and the saturation voltages of the fold source (0.19 V) and the output cascode (0.25 V), sits near 1.0 V. The output cascodes are left with about 10 mV, the X- loops cannot hold their outputs at vcm, and the filter reads fc 3.9 MHz and Q 0.98 (signoff run, schematic). Three changes would each take part of the 0.3 to 0.45 V needed: a tail replica that gives the tail 60 mV of margin rather than 190 mV, wider output cascodes and fold sources, and a smaller fold resistor. A smaller input overdrive would take more, but THD at ff and -40 C, already 1.11 %, grows as the overdrive falls, so the two rows must be sized together.
