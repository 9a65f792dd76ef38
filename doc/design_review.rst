Rufion design review
====================

The plan was checked against the specification before any circuit was drawn. Each finding below was worked through step by step, with its failing case. A second reading of the plan added four cases (R1 to R4). A review of the first cut and of the revised plan added R5 to R19, and a review of the built second revision and of the third revision of the plan added R20 to R26 and R36 to R38 (the cases R27 to R35 and R39 belong to the six-bit trim, the second Q setting and the loop that locks fc, which are not built yet). The table keeps the failing case, its severity, the fix taken in this design and the run that covers it. A run named as ``bench.figure`` is a bench of ``signoff/rufion.toml`` and runs at every corner unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - 1
     - A folded-cascode unit has a noise factor of 5 to 8, not 2.25, so 4 pF capacitors give about 240 uVrms at tt against 200 uVrms.
     - serious
     - C1 = C2 = 6 pF with 154 uS units, k-stage units of twice that gm, fold sources and output mirror run below half the input gm.
     - ``noise.output_uvrms`` with each block's share printed (``noise.share_*``)
   * - 2
     - C1 and C2 return to vss while every transconductor and Rb return to vcm, so vcm reaches bp 3.2 times at fc. A vcm only 30 dB below vdd costs 10 dB of rejection.
     - serious
     - vdd to vcm of -45 dB or better from 100 kHz to 20 MHz, 15 pF or more of MIM bypass on vcm.
     - ``psrr.vcm_db`` (project row), vcm share in ``noise``
   * - 3
     - A vcm replica that stacks a PMOS source on an NMOS tail source has no DC point, so a 1 % current difference moves vcm by 0.1 V.
     - serious
     - One current source in the vcm stack. The tail replica is a MOS device, not a resistor (see R2).
     - ``headroom.margin_mv`` (project row)
   * - 4
     - The constant-gm bias holds gm while mobility falls, so every overdrive grows about 2.2 times from -40 C to 105 C. At ss, 105 C and 1.62 V the stack does not close by about 0.2 V.
     - serious
     - ss_hot is a locked corner, and the headroom bench prints the smallest margin there. The stack now closes with at least 53.8 mV over a signal period at every corner (CI run at fe8bdc3, schematic), but with 34.7 mV at 1.2 times the trimmed current at ss_hot (R37), which stays in signoff/pending.
     - every row at ss_hot, ``headroom.margin_mv``
   * - 5
     - The k-stage X- loops close on parasitics with 27 to 44 degrees of margin. Loading them adds lag that the Q enhancement turns into Q.
     - serious
     - Ce and Cf of MIM on e and fb, a res_high_po lead resistor in series with C1.
     - ``stability.phase_margin_deg``, ``ac.q``, ``kratio.product_phase_deg``
   * - 6
     - The supply budget summed to -18.97 dB against -19 dB and ignored the follower's gain of 0.8, so rejection came to 20.5 to 23 dB against 25 dB.
     - serious
     - Linear sum against the gain at out, with vcm at -45 dB and tighter transconductor and buffer lines.
     - ``psrr.rejection_db``
   * - 7
     - A reference with 30 %/V supply sensitivity, on a 100 us ramp at ff_hot, reaches its 2 % band 15 us after vdd crosses 1.62 V.
     - serious
     - Reference sensitivity of 6 %/V or less with long devices and a cascode on the M1 branch, start-up read at 5 %.
     - ``startup.time_us`` at 1, 10 and 100 us ramps, ``reference.sensitivity_pct_per_v`` (project row)
   * - 8
     - Q is twice as sensitive to the VDTA III X- unit as to the loop product, so sigma(Q)/Q is 3.4 times the unit sigma and reads above 5 % in about a fifth of 30-sample runs.
     - serious
     - Unit sigma of 1 % or less from device area, VDTA III Z and X- units to be drawn common-centroid.
     - ``q_mismatch`` (30 samples at tt)
   * - 9
     - A phase margin read on the VDTA III X- loop inside the filter means nothing, because the Q-enhanced loop has right-half-plane poles.
     - minor
     - Each X- loop is measured on its VDTA alone, the Q loop through Q, the loop product and the step.
     - ``stability.phase_margin_deg``, ``kratio.product``, ``step.ring_ratio``
   * - 10
     - M2's body effect makes gm(M1) R about 0.8, so a 10 kohm R lands tt 20 % low and uses up the trim range.
     - minor
     - R is set from the simulated product so that tt lands near the middle of the codes.
     - ``ac.trim_code`` from 1 to 6 (project row)
   * - 11
     - The largest internal swing is 79 mV peak at the VDTA III Z input, not 70 mV.
     - minor
     - Swings corrected in the THD budget.
     - ``thd.thd_pct``
   * - 12
     - At ss_cold the PMOS cascode bias leaves its NMOS sink 0.09 to 0.14 V, under its saturation voltage.
     - minor
     - Each block makes its own cascode gates from its 10 uA bias current, sized for 50 mV margin.
     - ``headroom.margin_mv``
   * - R1
     - A reference stuck at zero current ends at leakage level, and a start-up time judged against the trace's own end value passes.
     - serious
     - The final value comes from a separate operating point of the running reference with nodesets. A trace that does not end within 5 % of it reads as the whole simulated time. The bench starts the whole IP, so the mirror bank's filter loads the reference as it does in use. An earlier reference that stayed off at ss_cold read 40 us on this bench.
     - ``startup.time_us``
   * - R2
     - An untrimmed resistor replica of the tail moves 2.1 times over corners while the tail's saturation voltage moves 1.26 times, so vcm is 0.27 V high at ss_hot.
     - serious
     - The tail replica in rufion_mirrors is a MOS device whose drop follows the tail's overdrive. The tail then keeps 125 mV (ss_cold) to 190 mV (ss_hot) above its saturation voltage, so the replica still gives more than the tail needs at ss_hot.
     - ``headroom.margin_mv``, vcm printed by ``headroom``
   * - R3
     - After trimming, the input overdrive is lowest at ff and -40 C, where THD can reach 1.3 % while the four CI corners pass.
     - serious
     - THD is run at ff, -40 C, 1.98 V and low R and C as a gated row. It reads 1.004 % there (CI run at fe8bdc3, extracted core), so the row stays in signoff/pending, with the attempts in the design notes. A larger input overdrive must be weighed against the headroom at ss_hot and the power.
     - ``thd_fast_cold`` (project row, ff_hot taken to -40 C)
   * - R3a
     - THD and Q are higher at ff, -40 C, 1.62 V than at 1.98 V, the only supply run; THD fails 1 % there.
     - serious
     - Gated at both supplies, still listed.
     - ``thd_fast_cold`` at 1.62 and 1.98 V
   * - R4
     - No run holds the filter rows on the extracted core, so 50 fF of extra layout load at each mirror gate can move Q from 2.75 to 2.96 unseen.
     - serious
     - The three VDTAs and the mirror bank are drawn in Magic Tcl and every filter bench of signoff/rufion.toml simulates their extracted netlists. The Q leads were re-centred on the extracted core.
     - every filter row, ``rufion_vdta_*`` and ``rufion_mirrors`` configurations (DRC, LVS)
   * - R5
     - ss_hot does not close. At ss, 1.62 V, 105 C on code 6 vcm reaches 1.30 V because its replica runs at three times the input's density, the fold resistor drops 0.17 V and the output cascode has -243 mV. Five bias legs miss by up to 224 mV.
     - serious
     - vcm replica at the input's density with its margin from the replica's body effect, fold resistor cut to 1.2 kohm, wider and shorter fold and cascode devices, cascode gates set by triode replicas that follow the devices' saturation voltage, the NMOS cascode leg at a quarter of the fold density, PR units widened to W = 20 um.
     - ``headroom.margin_mv`` over a signal period, every row at ss_hot
   * - R6
     - High trim codes starve the stack on any process. At tt, 27 C, 1.80 V code 7 leaves the output cascode -228 mV, and tt with high R and C at 105 C and 1.62 V trims to code 6 and reads Q 1.10.
     - serious
     - The bias legs now follow the current, but the stack does not close at code 7 at 1.62 V and 105 C, because code 7 asks for 2.6 times the typical current. Recorded in doc/crossings.md and listed.
     - ``make crossings`` (code 7 crossings), ``headroom.margin_mv``
   * - R7
     - Q follows R C, not the units. Fixed res_high_po leads cancel the units' lag as w0 R C, which is 24 % low after trimming with low R and C, so Q reads 3.30 at ff, -40 C.
     - serious
     - Triode nfet leads at the grounded end of C1 and C2, gated by a diode at the input pair's density, so their conductance stays a fixed multiple of gm. Fold devices shortened to L = 1 um, which cut the unit's lag at fast-cold from 10.1 to 5.0 degrees.
     - ``q_fast_cold`` (project row), ``ac.q``
   * - R8
     - Every res_high_po instance carries a head of about 280 ohm, so the trim bits weigh 1 : 1.59 : 2.76 and the codes step unevenly.
     - moderate
     - Every part of the trim resistor is whole copies of one segment (five fixed, one, two and four for the bits).
     - ``ac.trim_code``, ``ac.fc_mhz``
   * - R9
     - Eleven devices have their body off vss and need isolated p-wells whose junction the schematic omits.
     - moderate
     - The input pairs are drawn in isolated p-wells and their junction is in the extraction. XM8's junction is an estimate in the reference schematic. The vcm replica now has its body on vss.
     - LVS of the drawn cells
   * - R10
     - MIM plates of 32 to 55 um are clamped by the kit's Magic generator and flagged by the KLayout deck over 40 um.
     - moderate
     - Every MIM is a repeated instance of at most 30 um a side.
     - DRC and LVS of the drawn mirror bank, ``psrr.vcm_db``
   * - R11
     - THD at ff, -40 C, 1.98 V, low R and C reads 1.11 %, with 1.79 % at fb from VDTA I's Z unit.
     - serious
     - The loop product split as k1 = 1 and k2 = 1/2 halves every internal swing, and Cc is 5.5 pF.
     - ``thd_fast_cold`` (project row)
   * - R12
     - Noise at ff_hot is 299 uVrms, with the biquad input pairs and NMOS output mirrors taking 57 % of the power.
     - serious
     - One unit for every VDTA with C1 = C2 = 12 pF, a W = 2 um L = 2 um mirror, a 30 uA buffer sink, the split of the loop product, a filtered tail-replica gate and 31 pF on vcm.
     - ``noise.output_uvrms`` at every corner
   * - R13
     - At ss_hot, where the filter did not work, the loop product, stability and step rows read met, so a dead k-stage passes them.
     - minor
     - A project row puts a floor of 0.45 on the loop product.
     - ``loop_product_min`` (project row)
   * - R14
     - .ci/run parsed the verdict line and decided on it, although signoff's exit status already does.
     - minor
     - .ci/run returns the exit status of ``make test``.
     - CI
   * - R15
     - Noise and power. The best variant reads 221 uVrms at ff_hot at 2.37 mW.
     - serious
     - k1 = 1, k2 = 1/2 (k-stage noise at e falls from 2.75 to 1.25 i^2/gm^2), vcm noise filtered. Noise is judged on the extracted core.
     - ``noise.output_uvrms``, ``power``
   * - R16
     - The output window's top at 1.62 V leaves a 50 mV bp swing 10 mV, and each tail follows its pair's common mode.
     - serious
     - Headroom is judged over a whole period of the 50 mVpp signal at fc, device by device, and the halved swings of the split are used.
     - ``headroom.margin_mv``, ``make crossings``
   * - R17
     - A 430 ohm lead over-compensates at 12 pF and would pull Q to 1.4 to 1.7, and no switched resistor can track the trim.
     - serious
     - Triode nfet leads of W = 160 um, L = 4 um, sized on the extracted core.
     - ``ac.q`` at every corner and crossing
   * - R18
     - Linearising VDTA I's Z unit alone breaks the unit-count ratio and moves p from 0.44 to 0.57.
     - serious
     - No unit is linearised. The split halves the swing instead.
     - ``kratio.product``, ``ac.q``
   * - R19
     - Equal segments step evenly in R, not in gm, so up to 4.7 % is left after trimming.
     - minor
     - Budgeted. The steps measured at tt grow from 8.5 % to 17.2 % over the codes (``ac`` with the code forced at 27 C and 1.80 V, schematic, in the error budget's runs at fe8bdc3), so up to half a step, 4 to 9 %, is left after trimming. R32 asks for steps of 1.6 % or less with the six-bit trim, which is not built yet.
     - ``ac.fc_mhz`` at every corner and crossing
   * - R20
     - Power held for the nominal part only. At tt the nominal part trimmed to code 4 (4.73 MHz, 2.37 mW), but 12 of 30 mismatch samples trimmed to code 5, where the filter drew 3.03 mW against 2.4.
     - serious
     - Standing power cut to at most 1.7 mW at tt with fc at 5.0 MHz: eight D units per side at a quarter of ib each, the tail at half of ib per NT unit, four fold sources per side at 7/8 of ib, and M1 of the reference at the pair's density. Power over the 30 trimmed samples at tt is a project row, read from a short transient after start-up, and every sample now meets 2.4 mW with the three-bit trim.
     - ``power.power_mw`` at every corner, ``power_samples`` (30 samples at tt)
   * - R21
     - Supply rejection at ss_hot failed in 3 of 10 mismatch samples (24.1 to 24.6 dB), each worst at 100 kHz, where vdd reached out through vcm.
     - serious
     - vcm is taken from its replica through a 1 Mohm filter into MIM and gate bypass, with start-up switches across the filter, so vdd to vcm stays under -45 dB from 100 kHz to 20 MHz.
     - ``psrr.vcm_db`` (project row), ``supply_rejection_samples`` (10 samples at ss_hot)
   * - R21a
     - The filtered vcm read -44.9 dB at 20 MHz at ss_hot_rc_low, because the X units' vcm gates couple about 130 fF from fold nodes that follow vdd.
     - moderate
     - Four NMOS gate capacitors of about 5 pF each under the vcm MIMs.
     - ``psrr.vcm_db`` at ss_hot_rc_low and ff_hot
   * - R22
     - Q read 2.918 at ss, 1.62 V, -40 C with low R and C (code 2), above 2.9.
     - serious
     - The fifth corner ss_hot_rc_low is in the lock, and Q there taken to -40 C is a project row. The leads were re-centred on the extracted cascoded units (W = 186.5 um), which centres Q over the five corners and both cold points.
     - ``ac.q`` at ss_hot_rc_low with its -40 C point (``q_slow_cold_rc_low``)
   * - R23
     - Output noise read 201.8 uVrms at ss_hot_rc_low against 200, and the crossings never ran the noise bench.
     - serious
     - The fifth corner carries every locked row, and noise is held at least 5 % under its limit at every corner. The crossings run the noise bench and start-up at all three ramps.
     - ``noise.output_uvrms`` at every corner, ``make crossings``
   * - R24
     - With vcm held quiet, rejection on the extracted core read 30.6 to 34.0 dB, limited near 5.5 MHz by a path into the resonator, 4.5 dB worse than on the schematic.
     - serious
     - The split of the supply paths is recorded in the design notes. The input pairs' gate-drain capacitance carried the fold nodes' ripple into bp, lp and e, so every pair side now drains through NMOS cascodes on a vss-referred gate (vbcn), bypassed by 0.8 pF of gate. The buffer's deep n-well is tied to its input, and each input pair's deep n-well ring to its own tail, which removed two paths to out at 20 MHz.
     - ``psrr.rejection_db`` at every corner, ``records/rufion_diagnostics.toml`` (outside CI)
   * - R25
     - The Z, X- and X+ units of each VDTA sat side by side from one bias diode at the row end, so a gradient was not cancelled in gm5/gm6 (about 0.6 % from the vss drop, estimated).
     - moderate
     - Each unit is split in two halves, placed common-centroid across its VDTA.
     - LVS of the redrawn VDTAs, ``ac.q`` mismatch samples at tt
   * - R26
     - The buffer's follower sits in an isolated p-well whose junction to deep n-well was missing from its schematic. Figures in the layout guide and this table were stale, and the noise script's lead share matched no device.
     - minor
     - Junction estimates in the buffer's schematic, with the deep n-well on the follower's input. The lead share now sums XQL1, XQL2 and XMLEAD. The documents are written from runs.
     - ``psrr.rejection_db``, ``noise.share_leads_uvrms``
   * - R36
     - The power cut was sized for the nominal part. A part one 1.6 % step above 5 MHz with 1.9 % of fc mismatch would draw 2.44 to 2.48 mW at the second revision's current.
     - serious
     - Standing power at most 1.7 mW at tt with fc at 5.0 MHz (scaled from the trimmed code by fc to the power 2.2), see R20.
     - ``power.power_mw`` with ``ac.fc_mhz`` at tt
   * - R37
     - The low-Q setting needs 9.5 % more fc from the base biquad, and at ss_hot each 1 % of fc cost about 8.7 mV of headroom.
     - serious
     - Headroom of 50 mV at every corner, checked also at 1.2 times the trimmed bias current at ss_hot in a copy, recorded in the design notes. With the pair cascodes that point reads 34.7 mV and is listed in signoff/pending. The headroom row in the low-Q setting comes with that setting.
     - ``headroom.margin_mv`` at every corner, ``headroom`` at ss_hot with code 5 forced on a copy with 1.2 times the current
   * - R38
     - vdd to out of -40 dB with vcm held quiet cannot come from VDTA III alone, because the rest of the IP already read about -40 dB.
     - serious
     - The pair cascodes and the vbcn bypass are the fix. VDTA III's own path reads -46.7 to -50.3 dB and vdd to out with vcm held quiet -43.7 to -44.6 dB over the five corners, ff_hot included (``psrr_split`` on the schematic, recorded in the design notes).
     - ``psrr`` at every corner, ``records/rufion_diagnostics.toml`` (outside CI)
   * - R38a
     - The datasheet put the lowest supply rejection near 100 kHz at ss_hot (second revision). This revision's lies at 8 to 20 MHz, lowest at ss_hot_rc_low.
     - minor
     - Datasheet corrected, plot tied to the second revision.
     - ``psrr.rejection_db`` and ``supply_worst_mhz``, every corner
