# Ravik datasheet

Ravik is a 4-bit window flash ADC for a digital buck controller on IHP SG13G2. It converts the error between the sensed rail (vfb) and its setpoint (vset) at 100 MS/s into a two's complement code from -8 to +7 with over-range and under-range flags. The LSB is 10 mV, or 20 mV with range high.

The LSB is the controller's loop gain, so we take it from a resistor-compensated current reference and not from a PTAT bias. A Banba-type core forces I = V_BE/R_b + dV_BE/R_2 through two branches, and a copy of I flows through a floating rppd ladder centred on vset. The LSB is then k (R_seg/R_b)(V_BE + (R_b/R_2) dV_BE). Every resistor is built from one rppd unit, so only resistor ratios and the bandgap sum remain, and R_b/R_2 flattens that sum over temperature.

These are engineering notes on the present cut. Each figure names the run that made it and its source: the extracted reference core with the other blocks as schematics ("extracted core"), the schematic alone, or the real-number model. "CI" is the signoff run of signoff/ravik.toml that .ci/run made on a clean clone of commit 09f45bf (8 cores, empty HOME, 2,023 s of wall time and 242.3 CPU-minutes of user time).

## Block diagram

```
  vdda (sg13_hv)                                             vdd (sg13_lv)
 +----------------------+  vg  +--------------------+ top +---------------+ t1..t15 +------------------------+
 | ravik_refcore        |----->| ravik_mirror       |---->| ravik_ladder  |-------->| 15 x ravik_comparator  |
 |  Q1:Q2 1:8 npn13G2   |  vc  |  source, sink 3.8x |     |  16 segments  |  vfb -->|  preamp, StrongARM,    |
 |  R_a, R_b, R_2 rppd  |----->|  7.6x with range   |<----|  vset between |         |  SR latch              |
 |  ravik_ota, Miller   |      |  level shifter     | bot |  t8 and t9    |         +------------------------+
 |  ravik_startup       |----->|  pass devices      |---- nb ------------------------------^     | therm[15:1]
 +----------------------+ready_a  preamp bias      |---- ready_d ----------------+            v
                               +--------------------+                            +---> ravik_encoder --> code[3:0], over, under, ready
 clk --> ravik_clkbuf -----------------------------------------------------------------------^
```

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | reference core, mirrors, level shifter |
| vdd | supply | 1.08 to 1.32 V | comparators, clock buffer, encoder, preamp bias |
| vss | ground | 0 V | common ground and substrate |
| vfb | in | 0 to 1.32 V | sensed rail, driven through 200 ohm, as in every bench; codes are correct from 0.3 to 1.15 V and saturate without damage elsewhere |
| vset | in | 0.85 to 0.95 V | setpoint, from a 200 ohm source |
| clk | in | vdd logic | sample clock, 100 MHz (200 MHz stretch); the comparators evaluate while it is high |
| range | in | vdd logic | LSB of 10 mV when low, 20 mV when high; static in normal use |
| rst_n | in | vdd logic | synchronous reset of the encoder, active low |
| code[3:0] | out | vdd logic | two's complement error code |
| over, under | out | vdd logic | over-range (code +7), under-range (code -8) |
| ready | out | vdd logic | high once both supplies are up and the reference has settled |

## Transfer function and timing

The thresholds sit at vset + (k - 8.5) LSB for k = 1 to 15. The code is floor((vfb - vset)/LSB + 0.5), saturated to -8 and +7, so code 0 is a bin of one LSB centred on the setpoint. under is asserted with code -8 and over with code +7.

- The comparators sample vfb at the rising edge of clk and resolve while clk is high.
- The encoder takes the thermometer through a 3-input majority, which removes every single bubble, and registers it on the falling edge. A carry-save count gives the code, which is registered on the next rising edge, so a sample appears one clock period after its edge.
- Two bubbles in adjacent bits survive the majority and move the code by two, or three next to the transition (encoder testbench).
- ready_d from the reference passes two synchronising flip-flops and a count of 15, so ready rises on the 18th rising edge after ready_d (the 19th when ready_d changes on the edge). ready_d low clears both flip-flops at once, and the second clears the count, ready and the output bank at once, so ready, code and flags fall within the gate delays of ready_d's fall, also with the clock stopped. A code presented with ready high was sampled while ready_d was high (encoder testbench). While ready is low the code is 0 with no flag.
- rst_n low over one rising edge clears ready, code and both flags at that edge.
- The comparator's preamp settles with a time constant of about 6 ns, so a comparator decides on vfb as it was some 5 ns before the edge. A step of vfb in the cycle before shifts the threshold by 20 to 33% of the step (hysteresis bench, schematic, at 100 MHz; 50 to 54% at 200 MHz). The decision itself leaves at most 0.12 mV on the next threshold (hysteresis, CI).

## Operating conditions

| Quantity | Range |
|---|---|
| vdda | 3.0 to 3.6 V |
| vdd | 1.08 to 1.32 V |
| Temperature | -40 to 125 C |
| vset | 0.85 to 0.95 V |
| vfb, correct codes | 0.3 to 1.15 V |
| vfb source | 200 ohm, as in every bench |
| Clock | 100 MHz (200 MHz stretch) |

A higher source impedance on vfb moves every transition down through the comparators' kickback.

The benches run at three corners: tt (1.2 V, 3.3 V, 27 C), ss_cold (ss, 1.08 V, 3.0 V, -40 C, wcs passives and bipolars) and ff_hot (ff, 1.32 V, 3.6 V, 125 C, bcs). The crossings of the ranges beyond these corners are in doc/crossings.md.

## Results

Rows of the specification, from CI unless another run is named:

| Row | Limit | Worst figure | Corner and point | Source |
|---|---|---|---|---|
| transitions_tt | 0.5 LSB | 0.125 LSB | tt, both ranges and setpoints | extracted core (ramp) |
| transitions | 0.5 LSB | 0.25 LSB | ss_cold, range low, vset 0.85 V | extracted core (ramp) |
| transitions_200msps (stretch) | 0.5 LSB | 0.25 LSB | every corner, 200 MS/s | extracted core (ramp) |
| power | 3.0 mW | 1.145 mW | tt, range high, vset 0.95 V | extracted core (ramp; the encoder runs in Icarus and is not counted) |
| offset_sigma | 2.5 mV | 1.69 mV | tt, vcm 1.10 V, 30 samples | schematic (offset) |
| lsb_accuracy | 5% | 0.83% | ss_cold, range low, vset 0.95 V | extracted core (lsb) |
| lsb_drift | 200 ppm/C | 20.5 ppm/C | tt, range low, vset 0.95 V | extracted core (lsb) |
| lsb_drift_stretch (stretch) | 100 ppm/C | 20.5 ppm/C | tt | extracted core (lsb) |
| startup | 1 us | 0.012 us | ss_cold, range low | extracted core (startup) |
| phase_margin | 55 deg | 57.4 deg | ff_hot, 125 C, range low | extracted core (stability) |
| model_agreement | 0.25 LSB | 0.125 LSB | ss_cold range low and ff_hot range high; 0 at tt, ss_cold range high and ff_hot range low | model against the extracted core (agreement) |
| encoder_failures | 0 | 0 | 12,098 checks | RTL in Icarus (encoder) |
| encoder_checks | 1000 | 12,098 | | RTL in Icarus (encoder) |
| encoder_reset_unknown | 0 | 0 | four power-up schedules | RTL in Icarus (encoder) |
| flow_violations | 0 | 0 | routing, DRC and antenna | routed encoder (flow) |
| flow_setup_slack | 0 ns | +0.11 ns | slow, 1.08 V, 125 C, 5% derate | routed encoder (flow) |
| flow_hold_slack | 0 ns | +0.17 ns | fast, 1.32 V, -40 C, 5% derate | routed encoder (flow) |


The project's own rows:

| Row | Limit | Worst figure | Corner and point | Source |
|---|---|---|---|---|
| vdda_off_vset_current | 1 uA | 0.029 uA | tt | extracted core (vdda_off) |
| vdda_off_outputs | 0.5 | 0 | tt | extracted core (vdda_off) |
| ramp_peak_tap, dip_peak_tap, step_peak_tap | 1.32 V | 1.058 V | ss_cold, range high | extracted core (startup) |
| ramp_ready_early, step_ready_early | 0 us | 0 us | every corner | extracted core (startup) |
| dip_ready_early | 0 us | 0.144 us, missed | ff_hot, range high | extracted core (startup) |
| startup_vdda_high | 1 us | 0 us | tt, vdda ending at 3.6 V, both ranges | extracted core (startup) |
| ready_fall_early | 0 ns | 0 ns | every corner, ready_a cut in 100 ps | extracted core (ready_fall) |
| ready_fall_lead | 0 ns | 0.55 ns | ss_cold, ready_a cut in 100 ps (0.68 ns at tt, 0.83 ns at ff_hot) | extracted core (ready_fall) |
| offset_up_start, offset_down_start | -5 to 5% | not measured | the bench cannot plant the OTA offset in the extracted core; -4.58% and +4.58% on the schematic | extracted core (startup_offset) |
| startup_mismatch | -5 to 5%, every sample | 5.47%, missed | tt sample 28, 2 of 60 outside (-4.97% the lowest) | extracted core (startup_mc) |
| offset_mean | -1 to 1 mV | 0.33 mV | tt, vcm 1.10 V | schematic (offset) |
| offset_sigma_corners | 2.5 mV | 2.36 mV | ff_hot, vcm 1.10 V | schematic (offset) |
| decision_time | 1.5 ns | 0.86 ns | ff_hot, every sample. The row times the lower latch node at half supply, which both nodes reach before the latch regenerates, and not the change of therm | schematic (offset) |
| lsb_mismatch_high | 5% | 8.75%, missed | tt, range low, mean plus 3 sigma of 30 samples | extracted core (lsb) |
| lsb_mismatch_low | -5% | -8.75%, missed | tt, range high, mean minus 3 sigma | extracted core (lsb) |
| hysteresis | -1 to 1 mV | 0.12 mV | all corners, vcm 0.68 and 1.10 V | schematic (hysteresis) |
| kick_residual_t1 | 0.1 LSB | 0.112 LSB, missed | ff_hot, vcm 1.10 V | schematic (kick) |
| kick_residual_t15 | 0.1 LSB | 0.085 LSB | ff_hot, vcm 1.10 V | schematic (kick) |
| flow_recovery_slack | 0 ns | +3.90 ns | slow and fast, 5% derate | routed encoder (flow) |
| flow_removal_slack | 0 ns | +0.24 ns | slow and fast, 5% derate | routed encoder (flow) |

The planted faults are each caught in CI: mirror_half_to_dummy by lsb_accuracy (50.3%), null_resistor_short by phase_margin (37.2 deg), bubble_padding_swapped by encoder_failures (1,097 failures), and rb_unit_missing by LVS of signoff/refcore.toml. Under mirror_half_to_dummy the agreement bench still agrees (0 LSB at tt, range high), because the model is characterised from the faulty circuit (agreement, run by hand).

## Power

The power row is the ramp's average from vdd and vdda over its 128 clocked samples: 1.145 mW at tt, range high, vset 0.95 V (ramp, CI, extracted core). The split below comes from the CI ramp deck with a 0 V source in each block's supply, run by hand on commit d1ddeca at the same point (extracted core, 1.145 mW in all), and the encoder's figure is the flow's (typical library, default activity).

| Supply | Block | Current | Power |
|---|---|---|---|
| vdda, 3.3 V | reference core | 64.0 uA | 0.211 mW |
| vdda, 3.3 V | mirrors, ladder and level shifter | 91.5 uA | 0.302 mW |
| vdd, 1.2 V | fifteen comparators | 471 uA | 0.565 mW |
| vdd, 1.2 V | clock buffer | 54 uA | 0.065 mW |
| vdd, 1.2 V | mirror's ready down-shifter and range input | 0.6 uA | 0.001 mW |
| vdd, 1.2 V | encoder | | 0.251 mW |
| | total | | 1.40 mW (1.14 mW without the encoder) |

The plan budgets 1.2 mW with the encoder, and the whole stays within the 3.0 mW row. The comparators take 0.57 mW against the plan's 0.35 mW and the core 0.21 mW against 0.15 mW, so the budget is listed open in signoff/pending (power_budget). Three currents that flowed in operation for nothing were cut (design notes): the ready down-shifter's lv pull-up (30.5 uA from vdd, now 0.6 uA), the range leaker (10.3 uA from vdda in range high, now none) and the start-up's X pull-up (5.8 uA from vdda, now none).

## Encoder through the stock flow

The encoder goes through the stock OpenROAD flow for ihp-sg13g2 at a 5 ns clock (flow/run.sh). It takes 232 cells with 3,221 um2 of cell area in a 124 by 124 um block (flow, CI), and draws 0.254 mW at 100 MHz in the typical library with the flow's default activity (OpenSTA report_power). With a 5% derate the worst setup slack is +0.11 ns at the slow corner (1.08 V, 125 C) and the worst hold slack +0.17 ns at the fast corner (1.32 V, -40 C), with no routing, DRC or antenna violation. The 5 ns run times therm as arriving 1.5 ns after the rising edge. No run shows that the comparator meets this, so the run does not show timing at 200 MS/s. The asynchronous clear from ready_sync is released just after a rising edge, and its recovery and removal checks hold with +3.90 ns and +0.24 ns at worst (rows flow_recovery_slack and flow_removal_slack). The flow's own LVS is left out, because it fails as installed.

## Linearity from the model

The model, characterised at tt, gives a worst DNL of +0.32 LSB and a worst INL of -0.28 LSB in the 10 mV range, and -0.24 and -0.25 LSB in the 20 mV range, on a 65,536-sample sine histogram at 100 MS/s with one draw of comparator offsets at 1.69 mV sigma (make linearity, doc/linearity.md). These are not yield figures.

## Curves

All curves come from the run folders of CI, drawn by doc/plots.py (make plots).

![LSB error over temperature](lsb_temperature.png)

The LSB error over temperature at each corner, vset 0.85 V (lsb bench, extracted core).

![Transfer curve](ramp_transfer.png)

The codes of the ramp against the ideal staircase, 10 mV range, vset 0.85 V (ramp bench, extracted core).

![Start-up](startup.png)

The LSB and ready_d while vdda rises from 0 in 10 us, 10 mV range (startup bench, extracted core).

![Loop gain](loop_gain.png)

The loop gain and phase of the reference loop in the 20 mV range (stability bench, extracted core).

![Comparator offset](offset_histogram.png)

The input offset of 30 mismatch samples at tt at both ends of the common-mode range (offset bench, schematic).

![Layout of the reference core](ravik_refcore_layout.png)

The reference core as drawn by layout/ravik_refcore.py, 232 by 225 um.

## Known limits

- **LSB spread over mismatch.** The LSB is used untrimmed. Over 30 samples at tt it spreads to 8.75% and -8.75% at three sigma on the extracted core (rows lsb_mismatch_high and lsb_mismatch_low), and 2 of 60 start-up samples end outside 5%, at 5.47% at worst (startup_mismatch). The bipolars, resistors, OTA and branch sources share the spread, and three cuts tried so far either missed or broke another row (design notes).
- **Supply rejection.** The LSB rejects vdda by 35.2 dB at 100 kHz and 14.5 dB at 1 MHz at worst (psrr bench, extracted core, make psrr, not CI): 10 mV of ripple moves the LSB by about 0.2% at 1 MHz and about 1% at 10 MHz (0.4 to 2.3 dB). The lower half of the ladder carries most of it, through vc, and a separate sink bias that brings both figures to 50.4 and 24.1 dB is measured but not yet in (design notes).
- **ready during a fast supply dip.** ready_d stays high for up to 0.144 us while the LSB is outside 5% as vdda falls 2.1 V in 0.1 us (dip_ready_early), and a 0.6 V step of vdda within its range moves the LSB by 22% for 0.26 us with ready high. The LSB follows the slew of vdda within nanoseconds, before a level detector could act.
- **OTA offset starts.** offset_up_start and offset_down_start are not measured on the extracted core, because the bench plants the offset on the schematic's input device. Both hold on the schematic (-4.58% and +4.58%).
- **Comparator at vcm 1.10 V with vdd at 1.08 V and 125 C.** The preamp pair is in triode and the offset sigma is 6.54 mV at ff and 3.10 mV at ss (crossings).
- **Kick on t1 at ff_hot.** 0.112 LSB is left at the next edge against the plan's 0.1 LSB, the same after either decision.
- **hv gate voltage.** hv gates reach 3.61 V with vdda at 3.6 V, above the 3.3 V maximum of the SG13G2 Process Specification (doc/stress.md).
- **CI time.** CI took 2,023 s (33.7 minutes) and 242.3 CPU-minutes of user time on 8 cores, where the same benches took 2,232 s and 269.1 CPU-minutes in the CI of 5cab1ce and, without the two start-up runs at 3.6 V, 1,793 s and 214.4 CPU-minutes in the CI of 68443d9, since this machine's speed varies from run to run; the same decks took 1,353 s and 161.8 CPU-minutes on the earlier, faster machine of the CI of commit c934529. On this machine the plan's 200 CPU-minutes and 6 CPU-minutes a ramp at ss_cold are missed, its 30 minutes on 8 cores met only in the CI of 68443d9, and two cores would need 107 to 135 minutes against CI's 120 (ramp_cpu_budget).

The remaining open items (ready high on a slow ramp with 5 mV of OTA offset, one start-up crossing without a figure, and the plan's budgets for power, core area and CI's CPU time) are in signoff/pending with their figures and reasons, which CI prints.
