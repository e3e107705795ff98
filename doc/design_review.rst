Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it and reported faults that they could show. A second review of the plan added three cases (R1 to R3 below). The start-up and ready circuits were then changed (a ready delay from a copy of the core current and a start current into A), and a fresh review of that change, given only the specification and the changed design, added R4 to R8. R9 is the LSB spread over mismatch. This table keeps every finding, the fix, the test or run that covers it and its result now. The reference core is now drawn, and every bench that instantiates it (ramp, lsb, startup, startup_mc, stability, vdda_off) simulates its extracted netlist in CI; the comparators, mirror, ladder and clock buffer are still schematics. Figures from an earlier schematic run say so, and the model's figures name the model. R10 to R14 were found while the model, the encoder testbench and the flow were built, R15 and R16 while the run cost of CI was cut, R17 in a review of the encoder's RTL, and R19 in a check of the drawn core's wide-line spacing. "CI" means the signoff run of signoff/ravik.toml that .ci/run makes at tt, ss_cold and ff_hot, and "crossings" the run of make crossings (doc/crossings.md).

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - DR1
     - R_b2 across Q2 alone balances the branches only at zero current.
     - serious
     - R_b2 runs from node B, across R_2 and Q2 together.
     - lsb bench, branch current and LSB
     - Branch current 10.59 uA, LSB 10.02 and 20.02 mV at 27 C (lsb, tt).
   * - DR2
     - B' on the wrong OTA input makes the loop positive and latches vg at a rail.
     - serious
     - B' drives the input that raises vg.
     - stability bench, sign of the DC loop gain; startup bench
     - Sign +1 and a phase margin at every corner, both ranges and three temperatures (stability, CI); DC loop gain 88.6 dB at tt, 27 C.
   * - DR3
     - All fifteen kicks add through the ladder, about 8 kohm at t1, 0.36 LSB against 0.1.
     - serious
     - Hold capacitors on the preamp outputs cut the kick 2.5 times at vcm 0.68 V and 4.7 times at 1.10 V. A cascoded pair has no headroom and neutralisation capacitors doubled the common-mode kick (design notes).
     - ramp bench, error of each transition; kick deck
     - t1 and t15 within 0.125 LSB, the resolution of the ramp, at every corner in both ranges and at both setpoints (ramp, CI). The kick deck reads what is left on the tap at the next rising edge, after a decision of each sign: 0.070 LSB at t1 and 0.053 LSB at t15 at tt, 0.040 and 0.031 LSB at ss_cold, and 0.112 and 0.085 LSB at ff_hot (vcm 1.10 V; kick, schematic, CI). t1 misses the 0.1 LSB budget at ff_hot by 0.012 LSB (row kick_residual_t1, listed in signoff/pending). The residual is the same after either decision, so it shifts the lowest taps and leaves no memory.
   * - DR4
     - An L and C break at vg drops the 2 pF load and over-reads the phase margin.
     - serious
     - Tian's double injection at vg with the operating point and loads in place.
     - stability bench, phase_margin row, both ranges and three temperatures
     - 57.4 deg worst on the extracted core (ff_hot, 125 C); 62.5 to 65.3 deg at tt and 66.6 to 70.4 deg at ss_cold (stability, CI). The schematic gave 61.1 deg, so extraction costs about 3.7 deg at ff_hot. The planted nulling-resistor fault, drawn and netlisted alike, gives 37.2 to 50.1 deg over the 18 points, 37.2 deg at ff_hot, -40 C (stability under the fault, CI).
   * - DR5
     - At ss_cold with vset 0.95 V and range high, t15 and the ramp end lie above vdd.
     - serious
     - vfb is correct from 0.3 to 1.15 V. The preamp keeps its pair saturated with both inputs at 1.10 V and vdd at 1.08 V.
     - ramp at ss_cold (transitions row); offset bench at 1.10 V in the crossings run
     - The ramp at ss_cold with vset 0.95 V in the 20 mV range (t15 at 1.08 V) errs by 0.125 LSB at most (ramp, CI). At vcm 1.10 V the offset sigma is 1.44 mV at ss_cold and 2.36 mV at ff_hot (offset, CI). With vdd at 1.08 V and 125 C the pair is in triode and the sigma is 3.10 mV at ss and 6.54 mV at ff, against 2.5 mV (crossings). Listed open in signoff/pending (crossing_offset_hot_low).
   * - DR6
     - CI of about 47 minutes against the 30-minute aim.
     - serious
     - 128 samples, a search inside one run, faults aimed at short benches (lsb and stability). The ramp holds the clock low for 3 us while the reference starts and reads its first sample 20 cycles later. The ramp decks set xtrtol back to 7, which ngspice lowers to 1 for the whole circuit when the d_cosim encoder is present, and run on KLU at reltol 5e-4 with the configuration's gear integration. The ladder segments are single kit devices with m, and the strings that set no ratio (start-up sense and delay, the mirror's parks and dummies) are one bent rppd each. The offset search interpolates instead of halving. .ci/run prints its wall time, user CPU and core count.
     - CPU time of one ramp at tt and ss_cold; CI's wall time and user CPU
     - On the machine of the CI of commit c934529 the whole CI took 1,353 s and 161.8 CPU-minutes on 8 cores, where the CI of 64e2fe3 had taken 3,708 s and 412 CPU-minutes, and one ramp at 100 MS/s 223 to 257 s of CPU. The machine of the CIs of 49f8fc9, 68443d9, 5cab1ce and 09f45bf runs the same decks 1.2 to 1.7 times slower, and its speed varies from run to run (the agreement bench's own CPU figure, 261 to 284 s a point there, 401 to 436, 316 to 347, 425 to 470 and 375 to 411 s here); CI took 1,895 s and 228.9 CPU-minutes, 1,793 s and 214.4 CPU-minutes, 2,232 s and 269.1 CPU-minutes, and 2,023 s and 242.3 CPU-minutes on 8 cores there, and a ramp at ss_cold 363 s alone. That is inside CI's 120 minutes on 8 cores and once inside the plan's 30 minutes, but over its 200 CPU-minutes and the ramp's 6 minutes on that machine, and two cores would need 107 to 135 minutes; listed open in signoff/pending (ramp_cpu_budget). Trapezoidal integration, a cap on the time step and reltol 1e-3 were measured and left out, since each stopped some ramp with a time step too small or, with a 5 ns cap, let ready fall in mid-ramp (design notes).
   * - DR7
     - V_BE and the zero-TC ratio taken from the wrong device.
     - serious
     - Ratio set from a DC sweep with the kit's npn13G2: R_b 49 units, R_2 8 units (6.1), mirrors 3.8 and 7.6 times.
     - lsb bench (lsb_accuracy at every corner, lsb_drift at tt)
     - On the extracted core the LSB error is 0.20 to 0.83% at all 12 points, and the drift 19.5 to 20.5 ppm/C at tt (lsb, CI). The false operating point of the previous CI at ss_cold, range high, vset 0.95 V is gone (0.73% there, R14).
   * - DR8
     - After a dip to 1.2 V at ss_cold the capacitively held sense node never re-arms.
     - serious
     - Current-sensing start-up with a defined operating point: M_p copies the branch current into a copy of R_b, M_n pulls T down above the V_BE onset, M_s pulls vg down while T is high. The ready delay is a quarter copy of the branch current charging C_d, so it follows the loop over process, temperature and vdda.
     - startup bench: ramp from zero at every corner, dip, start at full vdda; startup row
     - The core re-arms after the dip at every corner. The startup row is met at every corner on the extracted core, 0.012 us at worst (ss_cold; 0.107 us at ff_hot on the schematic), where the weak pull-up of the first cut gave 1.58 us at ss_cold (startup, CI).
   * - DR9
     - With vdda at 0 V the encoder reports codes near 0 and vset feeds the source mirror's well.
     - serious
     - ready_a, ready_d and the encoder hold code 0 until ready; hv NMOS pass devices at both ladder ends.
     - vdda_off bench: ready low, code 0, under 1 uA from vset
     - ready, code and flags stay low and vset supplies 0.029 uA (vdda_off, CI, extracted core). Rows vdda_off_vset_current and vdda_off_outputs run in CI. The encoder testbench checks code 0 with no flag at every edge while ready is low, with ready_d changed at 20 phases of clk and rst_n in mid-run, and the reset test finds no unknown output after reset in four power-up schedules (encoder bench, Icarus; rows encoder_failures, encoder_checks and encoder_reset_unknown). The planted fault bubble_padding_swapped is caught.
   * - DR10
     - Taps follow vg during start-up and reach 2.7 V after a restart at full vdda.
     - serious
     - Pass devices off until ready_a; mirror outputs parked below ladder level; rp ramps over about 100 ns.
     - startup bench, peak tap voltage in three start cases
     - The highest tap is 1.058 V over every corner, both ranges and the three start cases (startup, CI, extracted core). An earlier cut, whose parks let go before the pass devices closed, reached 1.37 V (design notes).
   * - DR11
     - Switching a mirror half off kicks vg and disturbs some 40 conversions.
     - moderate
     - Both halves always on, the second steered between the ladder and a dummy.
     - range toggle while converting, make target
     - vg moves by 1.2 mV and none of 56 codes after the toggle is wrong (range_toggle, tt, make range_toggle).
   * - DR12
     - hv devices above 3.0 V (not upheld).
     - none
     - No change; the kit's flags sit below its own 3.3 V supply.
     - make stress (doc/stress.md): start-up cases in both ranges and the ramp at ff_hot
     - Drain, junction, bipolar and MIM voltages are inside the SG13G2 Process Specification with at least 0.56 V of margin, and the lv gates reach 1.50 V against 1.65 V. The hv gates reach 3.61 V in operation with vdda at 3.6 V and 3.77 V in the 10 ns vdda step, above the 3.3 V VGS maximum of that specification (sections 2.4 and 2.5, given at 27 C), in 28 devices of the start-up, ready logic, level shifters and pass devices (make stress, extracted core). The finding is not upheld against the model cards' flags, but it is against the process specification, so it stays open in signoff/pending (hv_gate_over_spec) until the review accepts 3.6 V on the thick oxide or the design changes.
   * - R1
     - Start-up lets go at a tenth of nominal current, where the core can stay with its bipolars off under OTA offset.
     - serious
     - M_n senses S = I R_b against its threshold, which lies above the V_BE onset at every temperature, so M_s injects until the bipolars conduct.
     - startup bench, starts with 5 mV of OTA offset either way (rows offset_up_start and offset_down_start)
     - Near half current both branches are equal resistors, so the OTA offset sets a second operating point there, and a stronger M_s only moves the margin. About 0.15 uA into A until ready_a now holds A' some 10 mV above B' there. Both offset starts are met at every corner on the schematic, -4.58% to +4.58% (startup_offset, schematic run of an earlier CI); the bench cannot plant the offset in the extracted core. Over 30 mismatch samples at tt and at ss_cold every start reaches regulation; 2 of the 60 end outside 5% (5.47% at worst, tt), which is the LSB spread of R9 (row startup_mismatch, CI). Both offset starts are measured on the schematic only (R3, offset_up_start and offset_down_start).
   * - R2
     - ready goes high, and stays high, while vdda is too low for a correct LSB.
     - serious
     - ready_a needs the loop in regulation (vg above about 0.7 V) as well as the current, is cleared at once when either is lost, and ready_d waits for the pass gates.
     - startup bench, time that ready_d is high while the LSB is outside 5% (rows *_ready_early)
     - 0 us on the ramp from zero and after a step to full vdda at every corner (startup, CI). On the extracted core 0.069 to 0.144 us on the falling edge of the dip (0.144 us at ff_hot, range high; startup, CI), listed open. The LSB leaves 5% within a few nanoseconds of the fall, before any level detector could act (see R4).
   * - R3
     - Rows held on the extracted core are judged in the schematic configuration.
     - serious
     - The core is drawn by layout/ravik_refcore.py. signoff/refcore.toml checks DRC, LVS and extraction and holds the core's phase margin alone, and signoff/ravik.toml simulates the extracted core in every bench that includes it.
     - signoff/refcore.toml (drc, lvs, pex, refcore_phase_margin, fault rb_unit_missing); ravik.toml rows lsb_accuracy, lsb_drift, startup, phase_margin and the ramp rows
     - DRC clean in the kit's deck and in layout/wide_space.py (R19), LVS match of 334 devices and 6 ports, 52,182 um2, and 1,783 fF of wiring from Magic of which the simulated netlist keeps 1,123 fF without the floating rppd bodies; the core alone keeps 57.1 deg at ff_hot (refcore, CI). With the extracted core in ravik.toml, lsb_accuracy, lsb_drift, startup, phase_margin and the ramp rows hold at every point (CI). The fault rb_unit_missing is caught by LVS.
   * - R4
     - A vdda step of 0.6 V in 100 ns inside the 3.0 to 3.6 V range moves the LSB by up to 22% for about 0.25 us while ready_d stays high. The LSB follows the slew of vdda, about 3.6% per V/us at tt, and the ready circuit sees only the current onset and a railed vg.
     - serious
     - None yet. A fall-rate and rise-rate detector on vdda that clears ready_h is a new block. The psrr bench locates the supply rejection: the lower half of the ladder follows vdda through vc, which is both the sinks' gate and every PMOS cascode's, and a separate sink bias that takes it out is measured but not in (design notes); what is left is vg's tracking of vdda through the OTA.
     - psrr bench, ac on vdda with the loop closed (make psrr, no row yet); review deck with a stepped vdda (not in the project); row dip_ready_early for the dip; row startup_vdda_high
     - Open: 0.26 us and 22% at tt, ss_cold and ff_hot (review deck). The LSB rejects vdda by 35.2 to 37.5 dB at 100 kHz, 14.5 to 15.9 dB at 1 MHz and 0.4 to 2.3 dB at 10 MHz (psrr, tt, ss_cold and ff_hot, both ranges, extracted core, make psrr, not CI), and the lower half alone by 28.7 to 30.9 dB at 100 kHz against 52.9 to 54.5 dB for the upper; with the separate sink bias 50.4 to 52.4, 24.1 to 27.1 and 11.2 to 14.6 dB (psrr, not CI). Edges of 700 ns at tt and 1 us at ss_cold stay within 3.3%. On an older schematic the same slew kept the LSB more than 1% off while the 10 us ramp went on to 3.6 V (1.52 us at tt); on the extracted core with the current start-up and mirror the startup row reads 0 us there and 0.68 us at worst (ff_hot_wcs) of the three crossings with vdda at 3.6 V (crossings, rerun on commit d1ddeca), and row startup_vdda_high holds it at tt in CI (0 us). Listed in signoff/pending (supply_slew_ready).
   * - R5
     - With 5 mV of OTA offset lowering vg, ready_d rises at 2.85 V of vdda and stays high for 1.37 us at tt while the LSB is 5.15 to 5.35% off on the 10 us ramp. The final error is 4.23%.
     - moderate
     - None yet. The ramp's 0.33 V/us adds about 0.9% to the offset's 4.2% (R4); the OTA offset sigma is about 1.2 mV, so 5 mV is an extreme case.
     - startup bench, offset_down case (no row judges its early time)
     - Open: 1.37 us at tt, 0.10 us at ss_cold (startup, review run). Listed in signoff/pending (offset_down_ready_early).
   * - R6
     - When ready_a falls, the pass devices open about 2 ns before ready_d falls, because ready_d goes through rpl, ready_h and the down-shifter, so one sample at 100 MS/s can be taken with the LSB wrong.
     - moderate
     - ready_d falls from ready_a itself: ready_a low opens the down-shifter's pull-down (xnda in series with xnd) and rpb, ready_a's first inverter, pulls yd up (xnub) while rp is still falling towards the level where the pass devices let the ladder go. The encoder also clears ready and its output bank at once when ready_d falls (R17).
     - ready_fall bench: ready_a cut in 100 ps with the reference running (rows ready_fall_early and ready_fall_lead)
     - ready_d now falls 0.55 to 0.83 ns before the LSB leaves 5%, and is never high with the LSB outside it (ready_fall, tt, ss_cold and ff_hot, CI, extracted core). The same bench on the previous mirror gives 1.62 to 1.93 ns of ready_d high with the LSB outside 5% (ready_fall on the previous mirror, not CI), where the review deck gave 2.2 to 2.7 ns on an earlier cut.
   * - R7
     - At ss, -40 C, bcs passives, vdda 3.6 V and vdd 1.32 V in the 10 mV range, the offset_down case of the startup bench stops with a time step too small at node vset, so the bench gives no figure there.
     - minor
     - Same convergence fault as the start-up over mismatch (R8), with the same bench fix.
     - startup bench at crossing ss_cold_bcs_high
     - Open: the wire loads do not help there, and the run stops with a time step too small in Q1 at 6.28 us (crossings). Listed in signoff/pending (crossing_startup_no_figure).
   * - R8
     - Start-up over mismatch: one of 60 runs (ss_cold, sample 13) stopped with a time step too small at node vset, so row startup_mismatch could not be judged.
     - moderate
     - The whole Newton solution turned NaN at one exact sequence of steps, and vset was only the first node not held by a source. The start-up benches now carry the top level's wire loads (vset, top, bot, taps, vc, nb, vfb), which moves every converged figure by under 0.002 points. The device that returned the NaN is not known.
     - startup_mc bench, 30 samples at tt and at ss_cold (row startup_mismatch)
     - On the schematic every run converged and every sample ended within 5%, worst 4.57% (ss_cold sample 6; startup_mc, convergence runs); a second draw at ss_cold (seed 2) gave one sample at +7.01%, which is the LSB spread of R9 rather than a failed start. On the extracted core the operating point with vdda at 0 V later lost 14 of the 30 samples at ss_cold (CI of commit c934529), so the deck now starts its transient from every node at 0 V (uic): all 60 samples give a figure, 2 end outside 5% (5.47% at tt sample 28, -4.97% the lowest; startup_mc, CI).
   * - R9
     - The LSB is used untrimmed, and over 30 mismatch samples at tt it spreads by 1.85% sigma (range low), so three sigma is about 6.3% against 5%. The bipolars (the kit gives each npn13G2 about 10% area mismatch whatever its size), the resistors, the OTA and the branch sources all take part.
     - serious
     - None in the design yet. Three cuts were tried (design notes): four and six copies of each branch, and Q1:Q2 as 4:32 with resistor units of four times the area. The best gave 4.03% and -4.45% in range low, but moved a start with OTA offset out of 5% and gave the core a unit of another shape than the ladder's.
     - lsb bench, rows lsb_mismatch_high and lsb_mismatch_low, 30 samples at tt, both ranges
     - Open: 8.75% (range low) and -8.75% (range high) at three sigma on the extracted core, whose mismatch is drawn finger by finger (lsb, 30 samples, tt, CI); 6.63% and -6.69% on the schematic. The earlier CI of commit aa112b9 gave 7.84% and -7.58%; the bent devices renumbered the netlist and so changed the draws, and with the completed node set all 60 samples reach their first point by Newton. The same spread puts 2 of 60 start-up samples outside 5% (startup_mismatch, 5.47%). Each change of the netlist redraws the samples (8.79% and -8.73% in the CI of 49f8fc9, before the ready down-shifter gained two devices). Listed in signoff/pending.
   * - R10
     - The comparator's preamp settles with a time constant of about 6 ns (33 kohm loads, 150 fF hold capacitors), so a step of vfb in the cycle before moves the threshold.
     - moderate
     - None in this cut. Smaller hold capacitors bring back the kick, and lower loads with more tail current cost about 0.2 mW over the fifteen preamps. The model decides on vfb as it was input_delay_ns before the edge, characterised from the offset bench with vfb moving at the ramp's slope.
     - hysteresis bench (row hysteresis judges the decision's own part); agreement bench
     - The decision leaves at most 0.12 mV on the next threshold at every corner. The previous input's own part is 20 to 33% of its step at 100 MHz (-13.4 mV for a 20 mV step at ss_cold) and 50 to 54% at 200 MHz at tt (hysteresis, schematic, CI at 100 MHz; 200 MHz by hand). On the ramp's 0.125 LSB steps it reads each rising transition about 0.07 LSB late, which the model reproduces.
   * - R11
     - At 200 MS/s the falling-edge bank leaves the bubble correction, the ones count and the flag compares half a period, and the routed encoder missed setup by 0.46 ns at the slow corner.
     - moderate
     - Flags from the thermometer itself, the majority ahead of the falling-edge bank, and a carry-save count, with the same codes, flags and ready in the encoder testbench.
     - flow bench (rows flow_violations, flow_setup_slack, flow_hold_slack)
     - Setup +0.11 ns at the slow corner and hold +0.17 ns at the fast corner with a 5% derate, no violation (flow/run.sh, CI; +0.22 and +0.12 ns before the asynchronous clear of R17).
   * - R12
     - The first stage of the ready synchroniser fed the ready and output-bank logic, so a metastable value had less than a period to settle when ready_d fell.
     - moderate
     - Only the second stage feeds logic. Since R17, ready_d low clears both stages at once and the first stage takes a constant one, so the release still settles for a whole period in the first stage.
     - encoder testbench, ready_d changed at 20 phases of clk
     - 0 failures (encoder, CI).
   * - R13
     - The model's comparator decided on vfb at the edge, while the preamp lags about 5 ns, so every transistor transition on the ramp sat one 0.125 LSB step above the model's at tt.
     - minor
     - input_delay_ns, characterised from the offset bench with vfb moving at the ramp's slope (R10).
     - agreement bench (row model_agreement)
     - 0 LSB at tt in both ranges, at ss_cold in range high and at ff_hot in range low, 0.125 LSB at ff_hot in range high and at ss_cold in range low, one step of the ramp (agreement, CI). In an earlier CI the characterisation's DC sweep at ss_cold, range low, vset 0.9 V landed in a false state and gave no figure; such a sweep now runs again on KLU. Under the planted fault mirror_half_to_dummy the bench gives 0 LSB at tt, range high, since the model is characterised from the faulty circuit, while lsb_accuracy catches the fault at 50.3% (agreement by hand; faults, CI).
   * - R14
     - The lsb bench on the extracted core fell into ngspice's gmin, source and transient fallbacks in 16 of 72 runs, one of which read 100% at ss_cold, range high, vset 0.95 V, and together they took 9,268 s of CPU.
     - serious
     - The comparators, which draw only gate leakage in DC and whose latches have no DC state of their own, are left out of the DC sweep, and so is the 1 Tohm shunt on every node.
     - lsb bench (rows lsb_accuracy, lsb_drift, lsb_mismatch_high and lsb_mismatch_low)
     - Every one of the 12 corner points converges by Newton, and the bench took 525 s of CPU for its 72 runs in CI where it took 9,268 s before (lsb, CI). The comparators moved no figure by more than 1e-4 of itself at tt and ff_hot. 3 of the 60 mismatch samples at tt still fell back (R9). The node set now covers every named node, and all 12 corner points and all 60 samples converge by Newton, in 71 s of CPU for the runs at tt, ss_cold and ff_hot and the run with samples at tt (lsb, not CI).
   * - R15
     - With range high and vdd then falling to 0 V, the range level shifter kept rh at 3.08 V (tt), so the 20 mV range stayed selected while vdd was down, against the plan. Its leaker, weaker than the cross-coupled PMOS, only biased the latch at power-up, and drew 10.3 uA from vdda in range high in operation.
     - moderate
     - The leaker's gate comes from a detector that is high only while vdd is down (an hv NMOS on vdd against a 0.5 uA hv PMOS), and the leaker now outpulls the PMOS.
     - the mirror alone with vdd cycled at tt, ss_cold and ff_hot (schematic, by hand); operating points for the current
     - rh falls to 0 V while vdd is down and returns to vdda with it at every corner, and the leaker draws no current in operation (mirror, schematic, not CI). No bench of CI cycles vdd with vdda up.
   * - R16
     - The stability bench reached its operating point through ngspice's gmin and source stepping and transient fallback at up to 10 of 18 points, and each change of netlist moved which points landed in a false state (a margin of 422 deg at ss_cold, range high, 125 C) or gave no figure, also under the planted nulling-resistor fault, which then catches nothing.
     - serious
     - The node set covers the comparators' latch, tail and preamp nodes and follows the corner's temperature, and the bench runs on KLU.
     - stability bench (row phase_margin) and the fault null_resistor_short
     - Every point gives a figure with and without the fault. In CI 14 of the 18 points converge by Newton, and the four at 125 C at tt and ss_cold by source stepping (two) and the transient fallback (two); their margins lie within 0.05 deg of the other range at the same point (stability, CI). The planted fault gives 37.2 to 50.1 deg at all 18 points (faults, CI).
   * - R17
     - ready_d passed two flip-flops before it gated the output bank. If ready_d fell between two edges E0 and E1, the comparators sampled dead taps at E1 (the pass devices open about 2 ns before ready_d falls, R6), and that sample was registered at E2 while ready still followed the synchroniser's high from E1, so one code taken on a collapsed ladder was presented with ready high for a whole period. With the clock stopped, ready could not fall at all.
     - serious
     - ready_d low clears both synchroniser stages at once, and the second stage clears the settling count, ready and the output bank at once; the release goes through both stages and is timed by the flow's recovery and removal checks.
     - encoder testbench: at every check with ready high, the code was sampled on the edge before with ready_d high since before it; a monitor that every fall of ready_d clears ready, code and flags within 0.1 ns; ready_d changed at 20 phases of clk, a low pulse between two edges, and a fall with the clock stopped; the d_cosim deck reads the outputs 2 ns after ready_d falls between edges; flow rows flow_recovery_slack and flow_removal_slack
     - 0 failures in 12,098 checks; the same testbench finds 159 failures on the encoder before the change (encoder testbench on the previous RTL, not CI), 48 of them codes presented with ready high on a sample taken after ready_d fell, and 1 a ready that stays high with the clock stopped. Recovery +3.90 ns and removal +0.24 ns at worst (flow, CI). With R6 fixed as well, ready_d falls before the ladder goes wrong.
   * - R18
     - Row decision_time times the lower latch node at half supply, before regeneration, yet was called the decision. vfb's source was unnamed, and some kohm moves transitions down.
     - minor
     - Documents corrected, vfb's 200 ohm source named.
     - datasheet
     - No row missed.
   * - R19
     - Three pairs of 0.4 um Metal3 drops in the drawn core lay 0.23 um apart, against 0.24 um in M3.e; the kit's deck, which signoff runs, passes a pair of two wide lines.
     - serious
     - The router keeps 0.24 um between drops; layout/wide_space.py stands in for the wide-line spacing rules.
     - make test (layout/wide_space.py, tests/test_layout.py with a planted patch)
     - No violation on the core; the planted patch is reported.
