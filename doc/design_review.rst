Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it and reported faults that they could show. A second review of the plan added three cases (R1 to R3 below). This table keeps every finding, the fix, the test or run that covers it and its result now. Figures come from the schematic; none comes from an extracted layout or from the model, because neither exists yet. "CI" means the signoff run of signoff/ravik.toml that .ci/run makes at tt, ss_cold and ff_hot.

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
     - Sign +1 and a phase margin at every corner, both ranges and three temperatures (stability, CI); DC loop gain 88.5 dB at tt, 27 C.
   * - DR3
     - All fifteen kicks add through the ladder, about 8 kohm at t1, 0.36 LSB against 0.1.
     - serious
     - Hold capacitors on the preamp outputs cut the kick 2.5 times at vcm 0.68 V and 4.7 times at 1.10 V. A cascoded pair has no headroom and neutralisation capacitors doubled the common-mode kick (design notes).
     - ramp bench, error of each transition; kick deck
     - t1 and t15 within 0.125 LSB, the resolution of the ramp, at tt and ss_cold in both ranges and at both setpoints (ramp, CI). The kick of one comparator into 8 kohm is still -10.8 mV at the decision instant (kick deck, tt, one comparator alone), far above the 0.1 LSB budget, but the fifteen kicks settle before the next decision.
   * - DR4
     - An L and C break at vg drops the 2 pF load and over-reads the phase margin.
     - serious
     - Tian's double injection at vg with the operating point and loads in place.
     - stability bench, phase_margin row, both ranges and three temperatures
     - 61.4 deg worst (ff_hot, 125 C); 66.0 to 70.4 deg at tt and 69.7 to 74.9 deg at ss_cold (stability, CI).
   * - DR5
     - At ss_cold with vset 0.95 V and range high, t15 and the ramp end lie above vdd.
     - serious
     - vfb is correct from 0.3 to 1.15 V. The preamp keeps its pair saturated with both inputs at 1.10 V and vdd at 1.08 V.
     - ramp at ss_cold (transitions row); offset bench at 1.10 V in the crossings run
     - The ramp at ss_cold with vset 0.95 V in the 20 mV range (t15 at 1.08 V) errs by 0.125 LSB at most (ramp, CI). Pair Vds 0.106 V against Vdsat 0.098 V, output common mode 0.787 V (comparator scratch run, ss_cold). The crossings run has not been made.
   * - DR6
     - CI of about 47 minutes against the 30-minute aim.
     - serious
     - 128 samples, bisection inside one run, faults aimed at short benches. The ramp holds the clock low while the reference starts, because every clocked cycle costs seconds.
     - CPU time of one ramp at tt and ss_cold; CI wall time
     - One ramp took about 7 CPU minutes at tt and at ss_cold, over the 6-minute budget (ramp, CI, one thread a run). CI took 1757 s on 8 cores (.ci/run on a clean clone).
   * - DR7
     - V_BE and the zero-TC ratio taken from the wrong device.
     - serious
     - Ratio set from a DC sweep with the kit's npn13G2: R_b 49 units, R_2 8 units (6.1), mirrors 3.8 and 7.6 times.
     - lsb bench (lsb_accuracy at every corner, lsb_drift at tt)
     - LSB error 0.20 to 0.83% over every corner and temperature, drift 19.5 to 20.5 ppm/C at tt (lsb, CI).
   * - DR8
     - After a dip to 1.2 V at ss_cold the capacitively held sense node never re-arms.
     - serious
     - Current-sensing start-up with a defined operating point: M_p copies the branch current into a copy of R_b, M_n pulls T down above the V_BE onset, M_s pulls vg down while T is high.
     - startup bench: ramp from zero at every corner, dip, start at full vdda
     - The core re-arms after the dip at every corner; the LSB settles 0.36 to 0.40 us after vdda returns at tt and 1.75 to 1.79 us at ss_cold (startup, CI). The startup row itself is missed at ss_cold (1.53 and 1.58 us) and is listed open.
   * - DR9
     - With vdda at 0 V the encoder reports codes near 0 and vset feeds the source mirror's well.
     - serious
     - ready_a, ready_d and the encoder hold code 0 until ready; hv NMOS pass devices at both ladder ends.
     - vdda_off bench: ready low, code 0, under 1 uA from vset
     - ready, code and flags stay low and vset supplies 0.009 uA (vdda_off, tt). Rows vdda_off_vset_current and vdda_off_outputs run in CI.
   * - DR10
     - Taps follow vg during start-up and reach 2.7 V after a restart at full vdda.
     - serious
     - Pass devices off until ready_a; mirror outputs parked below ladder level; rp ramps over about 100 ns.
     - startup bench, peak tap voltage in three start cases
     - The highest tap is 1.054 V over every corner, both ranges and the three start cases (startup, CI). An earlier cut, whose parks let go before the pass devices closed, reached 1.37 V (design notes).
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
     - make target reporting the largest voltages at ff_hot
     - Not run yet: the make target is not built.
   * - R1
     - Start-up lets go at a tenth of nominal current, where the core can stay with its bipolars off under OTA offset.
     - serious
     - M_n senses S = I R_b against its threshold, which lies above the V_BE onset at every temperature, so M_s injects until the bipolars conduct.
     - startup bench, starts with 5 mV of OTA offset either way (rows offset_up_start and offset_down_start)
     - Both start at tt and ff_hot (-4.6 to +4.2%). At ss_cold the start with the offset raising vg stays near half current, because the railed OTA outpulls M_s; listed open (startup, CI).
   * - R2
     - ready goes high, and stays high, while vdda is too low for a correct LSB.
     - serious
     - ready_a needs the loop in regulation (vg above about 0.7 V) as well as the current, is cleared at once when either is lost, and ready_d waits for the pass gates.
     - startup bench, time that ready_d is high while the LSB is outside 5% (rows *_ready_early)
     - 0 us on the ramp from zero at every corner. 0.08 to 0.25 us on the falling edge of the dip, and 0.25 us after a step at ff_hot (startup, CI). Listed open; a vdda level detector is the next step.
   * - R3
     - Rows held on the extracted core are judged in the schematic configuration.
     - serious
     - The rows stay open until signoff/refcore.toml judges the extracted netlist.
     - signoff/pending (extracted_rows)
     - Not built yet: the core has no layout.
