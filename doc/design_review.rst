Design review findings
======================

The plan of the macro was reviewed before any circuit existed, and again later by reading the plan
and the specification. Each finding below names the case that fails, how serious it is, what was
built against it, and the bench or run that covers it. Findings D1 to D10 come from the first
review; R2-1 comes from the second; V1 to V4 come from the review of the landed design, before the
core was drawn; G1 to G5 come from the review of the one-point gain calibration, and G6 was found
while it was built; R1 to R5 come from the review of range changes and of the drawn macro. The failing cases quote the reviews' own figures. Figures in
the fixes come from the runs named beside them; block runs outside CI are scratch decks of one
block with ideal drives, which are not committed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 34 20

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - D1
     - The open-loop op-amp starts a decision from a rail. Its wide second stage moves OUT by a few
       mV/us for 0.1 mV of input, so a 4 us compare clock resolves less than 0.5 mV, and a switched
       Miller capacitor would leave a plate floating.
     - Blocks the residual row
     - The Miller capacitor is never switched. Each SAR trial is a follower clock (calsw's follower
       switch ties OUT to in-, OUT settles to VREF + Vos) and then a compare clock (in- tied to VREF,
       open loop), sampled at its end (rtl/tia_ctrl.sv).
     - cal at every corner and residual_mismatch; fault follower_phase, which the logic bench's
       sequence check catches (CI run of commit 890e278)
   * - D2
     - With GBW falling at 85 C and a slow force gate in series with Cf, the phase margin falls to
       44 to 51 degrees at the fast corner.
     - Blocks phase_margin
     - Cf from 44 pF on 10 kOhm down to 4.6 pF on 1 MOhm (fbarray), a 90 uA second stage, and force
       gates whose Ron stays under 0.8 of 1% of Rf at every corner and at the crossings (rangesel,
       block runs outside CI).
     - loop at every corner, every range, zero and full-scale current
   * - D3
     - After the last decision OUT sits at a rail, so closing the 1 MOhm force gate charges Cf by over
       a volt and the loop has not settled 100 us after reset release.
     - Blocks the residual row at fast
     - The last calibration clock is a follower clock with the final code, so OUT sits at VREF when the
       force gate closes. The loop always closes on 1 MOhm, because the range register resets to 111
       and RANGE is ignored until CAL_DONE.
     - cal at every corner, which reads the residual 100 us after release on 1 MOhm
   * - D4
     - A comparator that trips at a logic threshold instead of VREF leaves (VREF - Vtrip)/A of trim
       error.
     - Risks the residual and model rows
     - lsdown is an hv NMOS pair comparing OUT with VREF, powered only while CMP_EN is high, with an
       inverter on VDDD behind it. Its own offset (1.7 mV sigma in a 30-sample block run outside CI) divides by the op-amp's gain over the
       compare clock.
     - cal at fast; the model bench at every corner
   * - D5
     - A whole-step calibration element leaves the search between 0 and +1 step.
     - Risks the residual row
     - The steering DAC moves two units a code, and its calibration element is one unit on D1, on only
       during the decisions, which centres the result within half a step.
     - logic bench (behavioural DAC residual within half a step) and cal
   * - D6
     - At fast, 0.1 uA on 1 MOhm reads only 65.5 mV, so the residual and 100 pA of leakage break the 1%
       reading.
     - Risks main_corners
     - Every switch on IIN and in- is NMOS only (calsw), and so are the range gates (rangesel), which
       removes the PMOS junction and GIDL leakage. The read bench prints the off-gate leakage.
     - read at fast (main_corners); the model bench at fast
   * - D7
     - The trim step grows with temperature, so a reach of 12 mV at -20 C forces a step near 0.55 mV
       at 85 C and leaves no room for DAC mismatch.
     - Risks residual_mismatch and trim reach
     - trim_range is a row at every corner. DAC units are 1.2/48 um PMOS, sized for 0.6% sigma (0.57% a unit in a 30-sample block run
       outside CI).
     - trim at every corner, residual_mismatch
   * - D8
     - A 40/2 um input pair gives 16 to 25 pA of 1/f noise on 1 MOhm against the 10 pA stretch row.
     - Minor (stretch row)
     - Input pair of 100/4 um each, five times the gate area.
     - noise at every corner (printed, stretch)
   * - D9
     - A range change kicks the sensor node by up to 130 mV with make-before-break.
     - Minor
     - First the read bench printed the IIN excursion of every step. The kick turned out to be
       charge sharing and larger than this estimate (R1), and the slew-limited gates of R1 replace
       that.
     - rangestep (R1)
   * - D10
     - Above full scale the loop clips and IIN leaves VREF.
     - Minor
     - Not yet characterised: the clip current per corner is on the pending list.
     - read at slow (not yet)
   * - R2-1
     - A part calibrated at -20 C and warmed to 85 C without a reset sees its trim correction grow with
       the step (x1.28 with the first-cut circuits of commit acefcdf in the drift bench at tt), so 3 mV of
       correction leaves 0.85 mV of new offset, which
       breaks the 1% reading at 0.1 uA on 1 MOhm.
     - Risks main_corners after a temperature change
     - The input pair is degenerated with 11 kOhm rhigh source resistors, so the correction is the
       DAC current times 1/gm + Rs. The first term rises with temperature and the second falls, and
       at this value they cancel. The DAC unit fell to 6.85 nA and the Miller capacitor to 2.0 pF to
       keep the step and the GBW. In the CI run of commit d3d3b43 the drift bench leaves 0.002, 0.072 and
       0.096 mV at tt, slow and fast. The project's row trim_drift holds the offset left on a 3 mV
       correction to 0.15 mV, which is what the 1% reading at fast leaves once the residual budget
       of 0.45 mV and the leakage are taken.
     - drift at every corner (row trim_drift)
   * - V1
     - The loop deck took the margin at ff, 3.0 V, -20 C (bcs) at full scale on 10, 50 and 100 kOhm
       from a false operating point with 5.1 dB of DC loop gain and printed 298 to 336 degrees; on
       200 kOhm its op never converged and the run reached its time limit.
     - Serious: phase_margin could pass on a point that is not the loop's
     - benches/loop.py takes each case's point from the loop: an op at zero current, a DC sweep of
       the sensor current to full scale with each step starting from the last, and the node voltages
       of both ends set back on every node before the AC runs. benches/loop_margin.py prints a failing
       margin when IIN is more than 5 mV from VREF, the DC loop gain is under 60 dB or its phase shows
       positive feedback, and brings the phase into (-180, 180] before following it. Its test checks
       a two-pole loop with a hand-worked margin of 51.83 degrees to 0.3 degree, a gain doubled, a sign
       slip and a phase past -180 degrees (tests/loop). The failed node-set repair is in
       doc/failures/loop-false-operating-point.md.
     - loop at tt, slow and fast and, as row phase_margin_crossing, at ff, 3.0 V, -20 C (bcs); make
       crossings: 57.8 to 90.3 degrees at the crossings, 69.9 to 73.5 degrees with 90.6 dB of DC
       loop gain at ff, 3.0 V, -20 C (run of commit 83fac99, core extracted); CI run of commit
       151bc3d: 58.7 degrees worst at fast, 69.9 in phase_margin_crossing
   * - V2
     - Trim reach 12.20 mV at ff, 3.0 V, -20 C (bcs) and 12.69 mV at fast, against 12 mV, with
       nothing kept for DAC unit mismatch or the drawn core.
     - Risks trim_range
     - The bank diode went from 146 to 132 units, raising the DAC unit by 10.6 %
       (doc/failures/trimdac-reach-crossing.md). Rows of our own hold the reach at 13.2 mV at every
       corner (trim_reach) and at 3.0 V at -20 and 85 C (trim_reach_crossing), and the residual at
       0.35 mV at every corner and in a 20-sample mismatch run (residual_margin,
       residual_margin_mismatch).
     - trim and cal at every corner; make crossings: reach 13.55 mV at the weakest crossing (ff,
       3.0 V, -20 C), residual 0.019 to 0.121 mV (run of commit 83fac99, core extracted); CI run of
       commit 151bc3d: reach 14.1 mV at fast, 13.55 mV in trim_reach_crossing, residual 0.156 mV
       at slow and 0.258 mV worst of 20 samples
   * - V3
     - The ratio bench drove OUT from an ideal source and held IIN with another, so an ideal element
       stood in for the op-amp.
     - Minor: the row did not see the op-amp's finite gain or its output stage
     - benches/ratio.sp drives the sensor current into the whole macro with its loop closed by the
       op-amp, static controls of a read and the trim at mid-code, sweeps it over 20 to 100 uA on
       10 kOhm and 0.2 to 1 uA on 1 MOhm and compares the slopes of VOUT. Each sweep starts at zero
       current and follows the loop from there, as in the loop bench. 19 s a sample in the CI run of
       commit 151bc3d.
     - ratio, 30 samples at 3.0 V: mean - 3 sigma -0.26 %, mean + 3 sigma 0.42 % in the CI run of
       commit 151bc3d; fault nine_units, caught there at -10.3 %, and since aimed at the row of our own
       ratio_corners, the same bench at every corner without mismatch (caught at -9.99 to -10.0 % in the CI run
       of commit 890e278)
   * - V4
     - One planted fault sat in a circuit (nine_units, entered twice); follower_phase patches the logic.
     - Minor: the benches' power to see a circuit slip was shown once
     - tests/faults/lsdown_inputs.patch exchanges the gates of the comparator's input pair in
       circuits/lsdown.spice, so every decision of the search is inverted. A scratch run at tt ended on
       code 63 with a residual of 16.3 mV.
     - fault lsdown_inputs, caught by the residual row of cal at tt, slow and fast: 14.6 to 18.7 mV
       in the CI run of commit 151bc3d; since aimed at the comparator bench (lsdown alone, OUT 2 mV
       either side of VREF), which counts two wrong decisions at every corner in the CI run of
       commit 890e278
   * - G1
     - Calibrating on the one-unit 100 kOhm range leaves every other range with that unit's 0.30 %
       sigma, so with the copy's 0.1 % the |mean| + 3 sigma of a range after correction is about 1.1
       to 1.25 %.
     - Blocks the own gain-calibration row as first written
     - The host calibrates on 1 MOhm (ten units). No range has fewer than four units now: 100 kOhm
       is two strings of two, 50 kOhm two groups of four in parallel and 200 kOhm two strings of
       four (circuits/fbarray.spice), so no range is worse than 0.15 % sigma against 1 MOhm. Own
       rows hold every range within 1 % at every corner (gain_cal) and as |mean| + 3 sigma in a
       20-sample mismatch run at 3.0 V, range by range (gain_cal_mismatch_10k to _1m).
     - gain at every corner and in mismatch; the model's yield_cal_pct (stretch row model_yield_cal)
       in the CI run of commit 5785fd6: 0.021 to 0.041 % at every corner, mean + 3 sigma 0.40 to 0.77 % over the ranges (worst 600 kOhm)
   * - G2
     - rhigh moves by -2300 ppm/K, so a correction taken at 27 C is 13 % off at 85 C.
     - Risks the absolute accuracy
     - The host reads VREF - VOUT with GAIN_CAL low and then high, so a steady sensor current, the
       offset and VREF drop out and the correction can be repeated while the sensor runs. The
       datasheet gives the coefficient and the procedure.
     - gaindrift at tt (own rows gain_drift_cold and gain_drift_hot): a correction taken at 27 C on
       1 MOhm read at -20 and 85 C
       in the CI run of commit 5785fd6: +11.3 % at -20 C and -12.6 % at 85 C
   * - G3
     - A GAIN_CAL level held from before CAL_DONE would add the current as the host releases the
       sensor.
     - Risks the CAL_DONE contract
     - tia_ctrl acts only on a rising edge of GAIN_CAL seen after CAL_DONE, never forces the range,
       and clears the source on reset (rtl/tia_ctrl.sv).
     - logic bench, whose gain-calibration checks cover GAIN_CAL held through reset, raised during
       calibration, released mid-read and a reset during gain calibration, with slips in
       tests/logic/test_logic_bench.sh; cal at every corner holds GAIN_CAL high from power-up and its
       own row gain_cal_held finds VOUT still on VREF at the end
       in the CI run of commit 5785fd6: logic bench 0 failures, its slips all caught; VREF - VOUT -0.06 to 0.11 mV with GAIN_CAL held
   * - G4
     - The budget put the offset and output-resistance terms in the wrong place.
     - Minor
     - The difference read removes the offset. The copy is cascoded and its output sees VDDA - VREF,
       which the gain bench covers at every corner.
     - gain at every corner
       in the CI run of commit 5785fd6: 0.021 to 0.041 %
   * - G5
     - Cut at its gate only, the node between the source and the IIN switch floats and can put 1.8 V
       across the switch; steered instead, the source draws 5 uA at all times.
     - Minor
     - The copy is cut at both gates, which are pulled to VDDA, and the middle node is parked on VREF
       by a second NMOS, so the NMOS switch on IIN holds no voltage (circuits/gaincal.spice).
     - gainleak at fast (own row gain_leakage, 1 pA at most)
       in the CI run of commit 5785fd6: 0.007 pA
   * - G6
     - The planned copy of the bias block's PMOS reference carried 2.3 % sigma and a 3.8 %
       systematic error in a 40-draw scratch run, because that reference is itself two 16 um2
       mirrors away from IBIAS (doc/failures/gaincal-bias-reference.md).
     - Blocks the own gain-calibration rows
     - IBIAS lands first on a long-unit NMOS diode in gaincal, whose copy feeds a PMOS reference of
       five 10/50 um units; one unit of it, cascoded, is the 1 uA source, and a further copy feeds
       the bias block. A scratch run of 40 draws gave 0.13 % sigma; the model's kit equations give
       0.11 %.
     - gain in mismatch; the model's copy_sigma_pct
       in the CI run of commit 5785fd6: model 0.114 % at tt; mean + 3 sigma of the gain rows 0.77 % at worst
   * - R1
     - A range change at a steady current kicks IIN by charge sharing: a fast gate pulls the new
       branch's far end from IIN to OUT, the whole old drop below VREF, so IIN moves by 273, 391 and
       168 mV at tt, slow and fast for 50 kOhm to 10 kOhm at 20 uA, and by 46 to 70 mV even for
       1 MOhm to 800 kOhm at 1 uA.
     - Blocks the own excursion row
     - Every force gate has the same current-starved drive on both edges (circuits/gatedrive.spice):
       30 nA from the VBN reference into about 0.3 pF (a MIM plate tops up each gate), about
       0.1 V/us. OUT then follows the new gate as a source follower. The logic turns the new gate on,
       moves the sense gate and turns the old gate off 9 clocks later, and waits 8 more before the
       next change (rtl/tia_ctrl.sv). The drive is fast while PARK is high, since IIN is parked there.
     - rangestep at every corner (own rows range_kick, 50 mV, and range_settle, 150 us) and the
       planted fault drive_unlimited (the drive's current limit bypassed), which it catches at
       274, 393 and 169 mV at tt, slow and fast, and the logic bench's skew count (logic_skew), which
       catches the planted fault range_filter (89856 clocks with a third range); the loop bench prints the margin of the state with both gates on
       (pm_both_deg, not held, doc/failures/loop-both-gates-margin.md)
       in the CI run of commit f367973: excursion 12.0, 14.6 and 9.7 mV, settling 80.8, 92.4 and 79.5 us at tt, slow and fast; skew count 0
   * - R2
     - CAL_DONE rose with the loop still on 1 MOhm, and the logic then moved to RANGE. With RANGE at
       000 and 20 uA applied at CAL_DONE, 1 MOhm clips at about 1 uA and IIN leaves VREF by more than
       1 V until the 10 kOhm gate conducts; with slow ramps, moving the range before CAL_DONE would
       cost 120 to 130 us.
     - Risks cal_time, and a power-up fault that no row saw
     - The force and sense gates of the range that RANGE selects close in the final follower clock,
       while IIN is still parked on VREF and the drive is therefore fast, and the next clock swaps
       the park switch for the isolation switch. CAL_DONE still rises on the sixteenth edge after the
       release, and now means the loop is closed on the selected range. A ramp over 36 us at 3.6 V
       would have put CAL_DONE near 98 us, too close to the 100 us of the specification.
     - calrange at every corner (own rows calrange_residual, calrange_time and calrange_kick), with
       RANGE at 000 and 20 uA switched on as CAL_DONE rises; cal at every corner for 1 MOhm
       in the CI run of commit f367973: CAL_DONE 62.0 us at every corner, IIN excursion 14.8, 18.3 and 12.0 mV at tt, slow and fast
   * - R3
     - A range change outlasts the read bench's segments: the bench read 38 to 40 us after each
       change, when the old gate would still be on and the current split between two branches.
     - Blocks main_tt and main_corners as the bench stands
     - Every read segment that follows a range change is 100 us long, the change time that the
       datasheet gives, so each reading is taken with the old gate off. The gain bench changes range
       as the logic does and waits 60 us longer (doc/failures/gain-bench-slow-gates.md).
     - read at every corner, and range_settle of rangestep
       in the CI run of commit f367973: worst read error 0.061, 0.115 and 0.162 % at tt, slow and fast, as before the change
   * - R4
     - The whole-macro LVS netlist held parts that no layout draws: 43 estimated wire loads and 30
       kit buffers in tia.spice.
     - Blocks the macro's LVS
     - Not built yet: tia.spice is split into a netlist of devices and a simulation wrapper when the
       macro is assembled, a later step on signoff/pending (drawn-blocks).
     - the macro's LVS (not built yet)
   * - R5
     - The MIM plates, the strips with their link channels and the logic's 150 x 150 um flow die
       put the macro near 0.27 to 0.28 mm2, over the first budget.
     - Minor
     - The feedback array is drawn with its 17 MIM plates (Metal5 to TopMetal1) standing over the
       row of 58 rhigh units and their link channels (layout/fbarray.py), 435.3 x 212.6 um, or
       92,523 um2 against the plan's 0.09 mm2; with the core, 0.195 mm2. The budget's remaining
       0.05 mm2 (the logic at its flow die, the switches, shifters, bias and gain source) is
       counted when the macro is assembled, a later step on signoff/pending (drawn-blocks).
     - the array's area figure in signoff/feedback.toml, with its DRC, LVS and locked array_ratio
       (mean - 3 sigma -0.28 %, mean + 3 sigma 0.30 % in 30 samples at 3.0 V), in the CI run of
       commit 26acb00; the macro's area figure (not built yet)
