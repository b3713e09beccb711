Design review
=============

Each fault found in the plan or in the design is kept here with the run that
covers it. Rows 1 to 11 come from the design review of the plan and rows 12
and 13 from the second review of the plan. Their figures are the reviews' own
calculations, not simulations, and the severities are the ones the reviews
gave. Rows 14 to 20 are failures that were found in simulation. Their figures
come from the schematic, and each names the bench and corner that produced it.
Rows 21 to 27 are the findings of the review of the first cut, rows 28 to 33
those of the review of the drawn core, and rows 34 to 38 those of the review
of the plan for the model. Rows 39 to 41 are failures that the datasheet's
sweeps found, with the extracted integrator core, the other blocks on the
schematic and, for row 41, the model. Rows 42 and 43 are the findings R4 and R5
of the review of the plan for revision 2 (PDM modulator architecture, section
Revision 2, subsection Noise: the sampled terms), and row 44 a failure that
the datasheet's sweeps found on this revision. "The fifth whole run" is
`signoff run signoff/pdm.toml` on the revision that this table describes,
with the extracted integrator core, the other blocks on the schematic and the
real-number model, the run that the datasheet and the README name. "The fourth whole run" is the signoff run of
signoff/pdm.toml that .ci/run made on a clean clone of the revision before the
threshold dumps and the filter on vb, with the extracted integrator core, the
other blocks on the schematic and the real-number model. "The third whole run" is the same kind
of run on the revision before the model. "The second whole run" is the same kind of run on the revision
before the changes of this revision to the window comparator, the amplifier,
the output comparator, the integrator and the compander.
"The first whole run" is a signoff run of signoff/pdm.toml on the schematic
before the fixes of rows 17 to 19.

The corners are tt (1.2 V, 27 C), ss_cold (slow process, 1.0 V, 0 C) and
ff_hot (fast process, 1.32 V, 70 C). A row listed in signoff/pending is still
run and printed at every corner, but it gates nothing until it is met.

.. list-table::
   :header-rows: 1
   :widths: 4 9 29 8 28 22

   * - No.
     - Found by
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - plan review
     - Start from vtri at vdd with the planned 150 mV clamp. The log-domain
       current 150 mV above the window is only 0.2 to 0.6 nA, so the return
       takes 370 us at tt and 580 us at ss_cold against the 100 us limit, and
       at ff_hot a leakage above 0.6 nA keeps vtri up and stops the carrier.
     - fatal
     - The integrator has an over-range sink. A copy of the pair's vconst-side
       current (xmpd) is compared with about Itun/9 (xmt5) on node cor, which
       trips it with Itri near 2 Ithmax, and two devices then pull vtri down:
       xmskn into the follower node s near the window, and xmskp to vss from
       vtri at vdd. The plan asks for at least 2 uA of sink and at most 0.3 nA
       of leakage when off.
     - startup bench, the second run starting from vtri at vdd, at every
       corner (row startup). In the first whole run the later start took
       25.5 us at tt, 31.4 us at ss_cold and 19.4 us at ff_hot. The sink's
       off-state leakage has no figure of its own. At ff_hot it would show in
       the carrier and duty_zero rows.
   * - 2
     - plan review
     - Carrier at the corners. The planned spreads of 10, 5, 3, 6, 3 and 4%
       add at a corner and give 75.0 kHz at ss_cold (72.7 kHz with the tt
       tolerance) and 129.5 kHz at ff_hot.
     - fatal
     - The carrier budget is a sum for each extreme, with cap_cmim at ±10% as
       the PDK gives it, the nominal td absorbed in C at tt and td held within
       0.2 us, and the allocations reach -21% and +21%. After the fix of row
       14 the carrier was centred between the extreme corners with the
       integrator's Itun ratio (xmt4).
     - carrier row at every corner, met in the first whole run with 76.5 kHz
       at ss_cold, 98.0 kHz at tt and 118.9 kHz at ff_hot. The compander bench
       prints n at every corner (1.30 at ss_cold, 1.27 at tt, 1.26 at
       ff_hot).
   * - 3
     - plan review
     - Expander in moderate inversion. At an inversion coefficient of 0.3 at
       the top of the triangle the slope in the current domain falls by 34%
       from bottom to top, the zero-input duty moves to 44.8% and THD reaches
       4.1% at 3.2 uApp. A model with one fitted n cannot see this.
     - fatal
     - The expander (xm2) and the compressor (xm1) are 225/1 with 25 fingers,
       below an inversion coefficient of 0.02 at 4.5 uA. Their gate
       capacitance is counted in C, the duty budget has a line for the bow,
       and the model is to use the measured transfer in place of one n.
     - compander bench (bow and n at every corner), the project's row bow,
       duty_zero and tone_thd rows. The first cut bowed by 5.3 to 7.4%,
       because the expander's drain fell by 110 mV across the window on its
       PMOS diode. The drains are now regulated and the copies are driven
       from a follower (row 23), and the third whole run gives 0.43 to
       1.24% (row bow met). The model bench, which is to print the model's
       and the transistors' zero-input duty, is not built yet.
   * - 4
     - plan review
     - A mirror on vtri switched at its gates. Short devices leak up to 0.7 nA
       each at 70 C and mismatch by a sigma of 1.27 in ln ratio, for a duty
       sigma of 1.5 to 2.1 pp. The switched gates recover only on the
       capacitor current (450 ns at the top), and DIBL makes the up and down
       slopes differ by 26 to 78% and moves the carrier by 11% at ss_cold.
     - serious
     - The slope mirror is long (L of 4 um) and its gates stay biased. A copy
       of the pair current (I5) always sinks from vtri, and twice that current is
       steered either into vtri or into a diode (xmdump) that sits near vtri,
       so the slope is +I5 or -I5 with the mirror drain nearly still. The
       common-centroid placement belongs to the drawn core, which is not
       built yet.
     - integrator bench (up and down slopes, bow of each ramp, reversal
       times, peak and minimum of Itri), duty_mismatch row (30 samples at tt).
   * - 5
     - plan review
     - Window delay. Comparator inputs sized for matching, together with the
       reversal at the top, give a td near 0.3 us, longer at the top. The
       +1.6 uA step then gives 83 to 85% against the 85% limit, the
       zero-input duty reaches 48.0% and the tt carrier is 89 kHz.
     - serious
     - td within 0.2 us and the overshoot asymmetry within 24 nA at every
       corner, reversal included. C is about 20 pF, so the least capacitor
       current at the top is 127 nA. Itri is copied by PMOS mirrors for low
       input capacitance, and the thresholds are 3.8 uA apart so that the
       span with overshoot is 3.9 to 4.3 uA. A cascode between the Ithmax
       device and the comparison node brought td_high from about 160 ns to
       about 40 ns in the window bench (schematic).
     - window bench (td_high and td_low at every corner), integrator bench
       (reversal at the top), step_negative and step_positive rows.
   * - 6
     - plan review
     - The start-up text had the latch's set sense inverted. Built as written
       (set while Itri is above Ithmin), the latch never leaves reset at
       power-up and would chatter near Ithmax in operation.
     - serious
     - The truth table is fixed: set while itri_low is below Ithmin, reset
       while itri_high is above Ithmax, slope follows Q, slope high charges,
       reset dominates and is asserted at power-up. A power-on node (pon)
       holds reset until the ratio group delivers current.
     - startup bench (cold start), zero bench, window bench
       (reset_at_powerup and first_set_us).
   * - 7
     - plan review
     - THD of the transistor tone from a 1 ms record. A record cut by the
       start-up puts about 7% into each low harmonic bin, and the
       free-running carrier, which is off the 1 kHz grid, adds 1 to 1.5% THD
       even for a perfect modulator.
     - serious
     - The THD routine in scripts/pwm.py takes the duty of each carrier period
       at its pulse centre and fits DC and harmonics 1 to 8 over a whole
       number of tone periods after start-up. It refuses a record that falls
       short of either end of the window by more than one carrier period. The
       tone bench analyses one tone period from 60 us.
     - tests/test_pwm.py (ideal natural PWM gives THD near zero, a planted 2%
       second harmonic is found within 10%, a window one carrier period short
       fails, a missing file and garbled lines fail), tone_thd row at tt.
   * - 8
     - plan review
     - Loop benches at one operating point. The compander follower's margin
       falls from 50 degrees at 2.5 uA to 27 at Ithmin and about 20 at cold
       start, and the amplifier's falls to 36 to 43 degrees at +1.6 uA.
     - serious
     - Each loop bench sweeps its range and prints the least margin.
       amplifier_loop runs at -2, -1.6, 0, 1.6 and 2 uA with the bench source
       impedance. follower_loop runs the vref follower at Itri of 1 nA, 0.5,
       2.5, 4.5 and 5.56 uA (1.3 Ithmax), the compressor loop at 0.5 and
       4.5 uA, and the integrator's follower at both ends of the window with
       the slope up and down.
     - amplifier_margin and follower_margin rows at every corner.
   * - 9
     - plan review
     - The drawn core's own configuration judges only the carrier, which
       cannot see a layout that couples slope onto vtri (3 fF moves the
       zero-input duty by 0.7 pp).
     - serious
     - No change to the locked rows. Once the core is drawn, its layout key
       puts the extracted core into every row, duty and steps included.
       slope and slope_b are to run as a balanced pair, vtri is to be
       shielded with vss, and the duty budget has a line for charge kicked
       onto vtri at reversals.
     - duty_zero, step_negative, step_positive and missing_pulses rows on the
       extracted core (layout key of pdm_integrator in signoff/pdm.toml),
       whose estimated wire loads are gone. In the third whole run
       duty_zero is 48.55 to 51.13%, step_negative at most 11.25%,
       step_positive at least 87.01% and no pulse is missing. The extracted
       netlist of that run gives 0.06 fF from slope and 0.04 fF from slope_b
       onto vtri, against the 3 fF of the finding, and 160 fF from vtri to
       vss.
   * - 10
     - plan review
     - Noise. The shot noise that the capacitor integrates between a reversal
       and the output crossing is about 9 pA/rtHz at 3.5 pF, which limits the
       dynamic range to 62 to 65 dB.
     - serious (stretch row)
     - C is about 20 pF, which brings the estimate to 67 to 70 dB. The term
       is in the noise budget and is to enter the model's noise from the
       .noise current density on vtri.
     - model bench (dr_db, stretch row dynamic_range). In the fourth whole
       run the estimate is 46.7 dB at every corner, with the capacitor term
       at 10.6 pA/rtHz at tt (2.1% of the in-band power). The wideband noise
       that the top reversal and the output crossing sample is larger
       (55.7 and 44.8 pA/rtHz at tt), so the stretch row is not met and
       signoff/pending keeps it with its figure (design note on the noise
       estimate).
   * - 11
     - plan review
     - Supply current. The expander's own branch (2.5 uA) and the crowbar
       current of slow comparator edges (about 0.6 uA) were left out, so the
       total is about 26 uA rather than 22.9 uA.
     - minor
     - Both are in the budget, the first gain stages are current-starved,
       and the design target is 30 uA.
     - supply_current row (zero bench at tt).
   * - 12
     - second plan review
     - The diode-connected compressor leaves saturation when hot. Its VGS,
       which is also its VDS, is about 0.08 V at ss_cold and less at ff_hot,
       so vconst comes out too high and the carrier runs fast.
     - serious
     - The compressor is no longer a diode. Its drain sits on the PMOS diode
       xmp1, matched to the expander's xmpd, and a current-comparison loop
       drives vconst through the follower xm1ls (row 14). Both devices then
       keep a VDS of one PMOS VGS below vdd less vref at every corner.
     - compander bench at every corner, the project's rows
       compressor_headroom and expander_headroom (VDS less 4 UT and 50 mV
       at the top of the window). The margins are 283 and 201 mV at ss_cold,
       510 and 433 mV at tt, and 664 and 587 mV at ff_hot (compander bench,
       schematic). The carrier row is met at every corner.
   * - 13
     - second plan review
     - The model leaves out delays that vary with the input, so the model's
       THD row could pass at corners where the circuit fails.
     - serious
     - The model takes td_rise and td_fall as tables over the five levels of
       iin_copy that the output_comparator bench measures (0.775 to 3.975 uA,
       inputs of -1.6 to +1.6 uA) and the amplifier's transfer as a table
       over its five static inputs, each fitted at the corner inside the
       model bench, and interpolates between them. Each ramp is played back
       from the closed-loop integrator trace, in 10 ns steps over the first
       microsecond after each slope edge.
     - model bench at every corner, rows thd and model_gain. In the fourth
       whole run the model's THD is 1.13, 0.58 and 0.69% (ss_cold, tt,
       ff_hot) and its gain is 2.10, 2.37 and 3.36% from the transistors'.
       At tt the tone bench gives 0.80% on transistors, 0.21 pp above the
       model, with h2, h3 and h5 of 0.164, 0.193 and 0.160% of duty against
       the model's 0.127, 0.131 and 0.111%.
   * - 14
     - simulation
     - Drain-voltage sensitivity of the weak-inversion pairs. In DC runs of a
       single sg13_lv_nmos at W/L 225 in weak inversion (tt, ff at 70 C, ss at
       0 C) the current changes by 30 to 40% for 0.35 V of drain voltage, at L
       of 1, 2 and 3 um alike. The compressor and expander, and the two
       devices of the integrator's pair, sit at different drain voltages that
       move apart with supply and corner, so the zero bench (schematic) gives
       about 96 to 101 kHz at tt, about 40 kHz at ss_cold and 157 to 178 kHz
       at ff_hot.
     - fatal
     - Every matched weak-inversion pair has both drains on matched PMOS
       diodes, and a current-comparison loop sets what the pair needs: vconst
       for the compressor (node cmp1) and the source node s for the
       integrator pair (node cmp, against 1.13 Itun).
     - carrier row at every corner (met in the first whole run, see row 2),
       follower_loop bench (the compressor loop at two currents).
   * - 15
     - simulation
     - The vref follower was compensated too slowly (crossover near 0.5 MHz).
       vref lagged the triangle and dropped about 3.5 mV for half a
       microsecond after each reversal at the top, so Itri overshot the top
       by 0.2 uA and the zero-input duty fell to 47.7% (zero bench, tt,
       schematic).
     - serious
     - A smaller compensation capacitor (xcfx, 24 by 24 um in place of 48 by
       48 um) and a standing current of five units through the follower's
       sink (xmfs into xmfb). The crossover is now 2 to 4 MHz with 64 degrees
       or more at tt (follower_loop bench, schematic), and the zero bench
       gives 49.2% at tt (schematic).
     - follower_margin and duty_zero rows.
   * - 16
     - simulation
     - ngspice's step control does not see the charges inside the PDK's
       compiled MOS models. A gate switching inside one step stalled the
       Newton iteration ('timestep too small', trouble with node vdd) in
       about one run in four.
     - serious
     - A 0.1 fF shunt capacitor on every node with a charge tolerance of
       1e-18 C (cshunt and chgtol in the signoff configuration's spice
       options), and a 10 ns step limit on the whole-modulator decks (zero,
       steps, tone and startup). No run failed in 18 trial runs after the
       change.
     - every transient bench, because a run that fails fails its row.
   * - 17
     - simulation
     - The compressor's current-comparison loop of row 14 had 44.2 degrees
       of phase margin at ff_hot with Itri at 0.5 uA (first whole run,
       follower_loop bench). The same run could not solve the loop bench's
       operating point at ss_cold with Itri at 4.5 uA.
     - serious
     - The dominant-pole capacitor xcc1 went from 45 to 60 um square, which
       gives 58 degrees at ff_hot. The bench's vtri servo is bounded at 5 uA
       so that Newton's method converges.
     - follower_margin row at every corner.
   * - 18
     - simulation
     - In the whole modulator at ff_hot the amplifier's copy was 42 nA below
       ibias (about 1 pp of duty) while the amplifier bench showed 3.7 nA.
       The feedback pair ran near triode, and the copy drain sat 8 mV below
       the summing node. The bench's own bias reference had no cascode and
       hid the error.
     - serious
     - Sense device and regulator 0.3/20, which lifts the summing node to
       about 0.3 V, and the regulator fed from a copy of the fold diode, so
       it carries the sense device's current. The amplifier bench's
       reference is now cascoded as in the window comparator.
     - duty_zero row, the project's row amplifier_offset (1.3 nA at tt,
       -0.9 nA at ss_cold, 3.3 nA at ff_hot, amplifier bench, schematic).
   * - 19
     - simulation
     - The zero-input duty was 48.9% at tt, 50.0% at ss_cold and 46.5% at
       ff_hot, and step_positive was 84.7% at ff_hot (first whole run). Apart
       from row 18, the larger overshoot at the top and the bow put the
       triangle's middle above (Ithmin + Ithmax)/2 at every corner, and the
       window's trip points drift by about 3% of a unit count from tt to
       either extreme.
     - serious
     - A tenth of a unit on ibias (xbiascentre) centred it on the triangle
       in the first cut. Once the bow was mended (row 23) it put the duty
       high, and it was removed. The third whole run gives 49.92% at tt,
       51.13% at ss_cold and 48.55% at ff_hot, a spread of 2.6 pp between
       the extremes with 0.55 pp of room at ff_hot. Its cause has not been
       split.
     - duty_zero, step_negative, step_positive rows at every corner, the
       planted fault ibias_six_units.
   * - 20
     - simulation
     - Duty under mismatch at tt has a sigma of 1.64 pp over 30 samples in
       the first whole run and 1.16 pp after the fixes of rows 18 and 19,
       against the limit of 1 pp and the budget's 0.75 pp.
     - serious
     - See row 21.
     - duty_mismatch row.
   * - 21
     - review of the first cut
     - Duty under mismatch. Sigma 1.156 pp over 30 samples at tt (schematic)
       and 1.52 pp with the first drawn core, against 1 pp. The plan's budget
       is 0.75 pp.
     - binding row unmet
     - The Itri copies are 4/8 PMOS units in strong inversion (row 23). The
       window's xthmin and xbias are parallel pairs of series 2/4 units, its
       itri_high receivers 8/8 and its itri_low receivers 4/8. The
       amplifier's feedback device and copy are two 5.6/14 in series, and
       the output comparator's mirrors are long segments with a 2/2 pair.
       The second whole run gave 0.935 pp and the third gives 0.733 pp, so
       the project's row duty_mismatch_margin (0.85 pp) is met. The split
       by block is kept in the document Mismatch and supply current.
     - duty_mismatch and duty_mismatch_margin rows (30 samples at tt).
   * - 22
     - review of the first cut
     - Carrier and current under mismatch. The same 30 samples gave 87.5 to
       111.6 kHz (sigma 7.4% of the mean) and 35.7 to 40.4 uA.
     - serious
     - The integrator's itun mirrors are stacks of 2/10 devices in strong
       inversion, and the compander's iconst receivers are 10/10. That gave
       4.3% of the mean in the second whole run. The integrator's i4 copy
       mirror was then removed: both pair drains are cascoded from one gate,
       and xm4's own current is compared with the itun copy (design note on
       the carrier spread). The third whole run gives a carrier sigma of
       2.73% of the mean and 30.3 to 34.7 uA.
     - carrier_mismatch and supply_current_mismatch rows (30 samples at tt).
   * - 23
     - review of the first cut
     - Triangle linearity. bow_up 5.3 to 6.1% against bow_down 0.8 to 1.6%
       on the integrator bench, compander bow 5.3 to 7.4%, tone THD 2.00% at
       tt, mostly even-order.
     - serious
     - The compander's expander drain fell across the window, and the Itri
       copies sat in its stack. The rising ramp is the difference of two
       mirrored currents (2i - i), so a drift of either ratio with the level
       shows in it two to three times as strongly as in the falling ramp,
       which takes one current. The expander now runs at half current with
       regulated drains on both matched devices, and the copies are
       strong-inversion units on a follower-driven gate. The closed-loop
       ramps then still bowed by up to 5.13% (rising, ff_hot) and -3.73%
       (falling, ss_cold) in the second whole run. An ideal compander in the
       loop leaves an odd part of 3.0 to 3.8% that comes from the
       integrator. The compander's level shift on vconst now has twice the
       gm, which stopped the compressor loop ringing at each reversal, and a
       capacitor on vb lags the step that the window's xthmax puts on pbias
       into the start of each ramp (design note on the bow of the
       triangle). The third whole run gives bow_up of -1.64 to 0.95%,
       bow_down of 0.23 to 1.21%, compander bow of 0.43 to 1.24% and tone
       THD of 0.80% at tt. The ramps now rely on that pbias step, and the
       capacitor must be sized again if the window's high comparison
       changes.
     - bow, ramp_bow_up, ramp_bow_down, tone_thd and tone_thd_target rows.
   * - 24
     - review of the first cut
     - Supply current 36.1, 37.9 and 39.86 uA (ss_cold, tt, ff_hot), against
       40 uA and a 30 uA target.
     - serious
     - The compander dropped one Itri branch and its own compressor diode
       and copy, and the output comparator's copies are half size. The third
       whole run gives 31.2, 32.7 and 34.3 uA. The split by block is kept in
       the document Mismatch and supply current.
     - supply_current, supply_current_corners, supply_current_target and
       supply_current_mismatch rows.
   * - 25
     - review of the first cut
     - Carrier centring. 76.5 kHz at ss_cold was 2% inside the limit before
       the drawn core added its wiring.
     - minor
     - The pair current is set by xmt4 against xmt3 (3.28/10 against
       4/10). The third whole run gives 79.4, 96.5 and 110.8 kHz on the
       extracted core.
     - carrier and carrier_margin rows.
   * - 26
     - review of the first cut
     - pdm pulses reached 1.0 V between 5 and 8 us at ff_hot (steps bench),
       before the first carrier period.
     - minor
     - The output comparator holds pdm low from power-up until itri_out
       first wins (design note on the power-on hold). The startup bench
       prints the highest pdm level before the first rising slope edge,
       0.038 to 0.053 V in the third whole run.
     - power_up_hold row at every corner.
   * - 27
     - review of the first cut
     - xlink in pdm_input_amplifier, an always-on device between ibias and
       iin, had no reason beside it.
     - minor
     - ibias and iin are one node, the summing node. The device is now a
       one-square rppd strip that joins the two pins, with that reason
       beside it.
     - amplifier and amplifier_loop benches.
   * - 28
     - review of the drawn core (D1)
     - signoff starts the runs in the order of the rows. The 33 zero runs
       went first and the millisecond tone started 392 s into the check,
       which took 966 s and left no room for the model bench.
     - serious
     - The locked limits list the rows of the longest benches first (tone,
       the model's rows, steps, startup, then zero and the loops), and the
       project keeps an equal copy. The model bench's rows stand second.
     - the lock check. The fourth whole run took 22 min 37 s for all of
       .ci/run on 8 cores, with 878 s for the rows of signoff/pdm.toml and
       194 s for its faults. On this revision, with the full_scale bench at
       the top of the project's rows, .ci/run on a clean clone took 29 min
       34 s, with 1164 s for the rows and 270 s for the faults.
   * - 29
     - review of the drawn core (D2)
     - The ramp bow is corrected at the wrong depth: the lag capacitor xcvb
       in the compander moves a 2 mV step of pbias into the start of each
       ramp, where it offsets the integrator's own odd bow.
     - minor now
     - Mended at its cause. Dumps (xhdump, xldump) take the excess of
       xthmax and of the xthmin stack while itri is below them, so both stay
       saturated and their gate charge no longer follows the ramp onto
       pbias; xcvb is removed. The integrator's own bow was then taken up in
       the integrator: a cascoded vtri sink with a driven cascode gate, the
       slope mirror at 4/2 units, a 200/2 pair with its own cascode gate and
       a tail feedforward (design note on the threshold dumps).
     - ramp_bow_up 1.97, 1.41 and 0.57% and ramp_bow_down 0.09, 0.84 and 1.36% (ss_cold, tt, ff_hot), the bow
       and duty_zero rows, and the model bench's THD at every corner, in the
       fifth whole run. The integrator bench prints pbias over the ramps:
       0.24 mV at tt on the design of the note.
   * - 30
     - review of the drawn core (D3)
     - xmcb in the integrator was 0.35 um wide partly so that the
       follower_loop bench found its operating point.
     - minor
     - The follower_loop bench sets nodesets on vcas, s, cmp and g4 of the
       integrator, and xmcb's comment gives only its circuit reason (the
       drop that sets the pair's drain voltage). Its width is unchanged.
     - follower_margin row: 60.7, 57.3 and 57.0 degrees (ss_cold, tt,
       ff_hot) in the fourth whole run.
   * - 31
     - review of the drawn core (D4)
     - The capacitor drawn short was planted in both configurations.
     - minor
     - It is planted once, in signoff/integrator.toml, where LVS catches it
       without a simulation.
     - faults check of signoff/integrator.toml.
   * - 32
     - review of the drawn core (D5)
     - The datasheet has no bias-current tolerance, no supply or
       temperature curves, no input compliance and no slow supply ramp.
     - serious for the datasheet
     - The datasheet gives the bias tolerances (iref within 10%, itun
       within 6.5%), the carrier and duty against supply and temperature,
       the summing node's voltage and the least source impedance (20 MOhm),
       and a start on a 1 ms ramp. The slow ramp and a source below
       20 MOhm fail, and the datasheet states them as limits (rows 39 and
       40).
     - the datasheet's sweeps (make bias, source, supply, temperature,
       startup_slow), recorded in the datasheet with their runs.
   * - 33
     - review of the drawn core (D6)
     - ``make sim`` failed on a fresh clone, because the drawn core's GDS
       was not built by it, and CI never ran it.
     - serious
     - The sim target depends on the GDS, and .ci/run runs ``make sim``
       before ``make test``.
     - .ci/run, whose log of the fourth whole run shows the layout built
       and the zero bench run by ``make sim``.
   * - 34
     - review of the model plan (M1)
     - The model bench as first planned took 6 to 6.5 minutes a corner,
       and its fault reruns it at every corner.
     - serious
     - The model bench runs only the block benches that the model reads,
       the integrator trace stopped at 100 us, one transistor run of 95 us
       from a preset start that steps 0, -1.6 and +1.6 uA, and the noise
       estimate in about 30 s.
     - In the fourth whole run the model bench took 180, 196 and 193 s at
       ss_cold, tt and ff_hot, and 170, 196 and 189 s under its fault.
   * - 35
     - review of the model plan (M2)
     - A fault in a cell is fitted again by the model's own block benches,
       so model_gain could never fail.
     - serious
     - The fault itri_out_wire_25p types the top level's wire load on
       itri_out as 25p. The block benches never see the top level, so the
       model keeps its gain while the lagged triangle drops the pulses at
       -1.6 uA on transistors (design note on the lost pulses under the
       fault).
     - faults check: model_gain fails at every corner under the fault, 18.5
       to 20.6%.
   * - 36
     - review of the model plan (M3)
     - An Icarus self-check in ``make test`` would have no fitted parameters
       in a clean clone.
     - serious
     - tests/cases/model_tt.params is a parameter file recorded at tt and
       says so. The self-checking bench ramps the biases from zero, leaves
       the latch unknown, fails on an unknown output after 60 us, and checks
       the carrier, the zero-input duty and the sense of the gain. A garbled
       and a missing file each fail.
     - tests/test_model.py in ``make test``.
   * - 37
     - review of the model plan (M4)
     - The tone's THD comes from the ramps near the reversals, so a model
       fitted from mid-window bows and one delay would land near 0.1 to
       0.3%.
     - serious
     - Each ramp is played back from the closed-loop integrator trace over
       the whole half period, in 10 ns steps for the first microsecond
       after each slope edge and about 50 ns after.
     - model bench at tt in the fourth whole run: THD 0.58% against the
       tone bench's 0.80%, 0.21 pp apart, with h2, h3 and h5 each 0.04 to
       0.06 pp of duty below the transistors'.
   * - 38
     - review of the model plan (M5)
     - The noise estimate read .noise in band only, missed the wideband
       noise that each comparison samples, took the capacitor term over one
       leg and counted iconst twice.
     - serious (stretch row)
     - scripts/noise.py takes each event's noise at its decision node over
       the node's own transfer, divided by the node's slew at the event from
       the same frozen point and a transient at that event, takes the
       capacitor term over both legs, counts iconst once, and lists the terms
       largest first. The model carries the noise as seeded timing errors at
       the four events and a seeded in-band input current, and dr_db comes
       from the spectrum of the model's pulse train.
     - model bench dr_db 51.5, 50.2 and 50.4 dB with dr_analytic_db 51.7, 50.3 and 50.2 dB beside it
       (ss_cold, tt, ff_hot) in the fifth whole run; the transistor
       cross-check at xmvb (``make noise_check``, noise budget by events)
       measured 0.097 pp of per-period duty spread against 0.142 pp
       estimated, on the revision before the filter on vb.
   * - 39
     - datasheet sweeps
     - Supply, iref and itun rising together over 1 ms. The latch sets at
       0.23 to 0.34 V, the first ramp stalls until 0.60 to 0.82 V, and the
       output hold has already released, so pdm is high for 16.1, 204.9
       and 272.6 us (ss_cold, tt, ff_hot) before the first carrier period.
     - serious for a slow supply
     - Not fixed in this revision. The hold should last until the first
       reversal at the top (design note on the slow supply ramp).
     - startup_slow bench, ``make startup_slow``, in the datasheet: 15.2,
       145.7 and 278.6 us on this revision.
   * - 40
     - datasheet sweeps
     - A signal source with 15 MOhm to vss. The summing node sits at 0.30
       to 0.38 V, so the source draws that over its impedance from the
       signal, and the zero-input duty moves by 0.62 pp at ss_cold.
     - minor
     - Not fixed. The datasheet asks for at least 20 MOhm (design note on
       the source impedance).
     - zero bench over the source impedance, and the steps bench at
       20 MOhm, ``make source``, in the datasheet.
   * - 41
     - datasheet sweeps
     - The model's 1 kHz, 3.2 uApp tone at ss_cold has a 17 ps runt pulse
       that the per-period fit counts, so the model's THD there is 1.13%
       where 0.88% is left without it.
     - minor (stretch row)
     - The model's output has an inertial delay, so a pulse shorter than
       the output comparator's delay is dropped, as the transistors drop it
       (design note on the runt pulse in the model).
     - thd_low row: 0.30, 0.31 and 0.50% (ss_cold, tt, ff_hot) in the fifth whole run, and
       ``make model_sweeps`` on its parameter files.
   * - 42
     - review of the plan for revision 2 (R4)
     - Filtering the steady bias lines cannot reach 70 dB. The expander's
       shot noise alone over the top comparison's noise bandwidth is 2 to
       4 nA against about 1.1 nA allowed per event; integrating over the
       real transfer removes at most 8 dB of the old estimate's pessimism,
       so about 55 to 60 dB is reachable.
     - serious (stretch row)
     - The noise budget by events gives each event's current noise, its
       noise bandwidth, the shot floor that no filter removes (62.3 dB at tt
       at the present bandwidths) and the allowance for 70 dB. Three
       attempts are recorded: filters on nbias, pbias and vb (reverted, the
       biases no longer settled), the filter on the vref follower's
       reference (kept), and a slower top decision within its delay row
       (not kept). No comparison is slowed past its delay rows. The stretch
       row stays in signoff/pending with its best figure.
     - model bench dr_db 51.5, 50.2 and 50.4 dB and dr_analytic_db 51.7, 50.3 and 50.2 dB (ss_cold, tt,
       ff_hot) in the fifth whole run; design notes on the bias-line
       filters, the filter on the vref follower's reference and the top
       decision's noise bandwidth.
   * - 43
     - review of the plan for revision 2 (R5)
     - An RC behind xthmax's gate: xthmax left saturation in each period
       and its gate couples the ramp (row 29); behind a filter the same
       charge would move Ithmax by about 10% at the top decision, about
       5 pp of zero-input duty.
     - serious
     - Row 29 was mended first: the dumps keep xthmax and the xthmin stack
       saturated. The one filter kept is at the vref follower's reference
       (xrvb and xcvbf on vbf, with its capacitor to vdd), outside the
       follower loop and behind no mirror gate that a ramp reaches. Filters
       at nbias and pbias were built and reverted (design note on the
       bias-line filters).
     - bow 1.24, 0.84 and 0.43%, ramp_bow_up 1.97, 1.41 and 0.57%, ramp_bow_down 0.09, 0.84 and 1.36% and duty_zero
       51.32, 50.28 and 49.29% (ss_cold, tt, ff_hot) in the fifth whole run, with the filter
       in.
   * - 44
     - datasheet sweeps
     - The zero bench at the slow process, 1.0 V and 70 C gives a carrier of
       74.5 kHz. The carrier falls by 8.5 to 8.9% from 0 to 70 C at every
       process since the integrator and window changes of this revision,
       and the wider span lowered it by about 7%.
     - serious
     - Not fixed in this revision. The coefficient was not traced to its
       device; raising xmt4 against xmt3 by about 5% would restore the
       margin (design note on the carrier at the slow process, 1.0 V and
       70 C).
     - ``make temperature`` in the datasheet, and signoff/pending.
