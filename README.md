# Ravik

Ravik is a 4-bit window flash ADC for the digital buck controller on IHP SG13G2. It converts the error between the sensed rail (vfb) and its setpoint (vset) at 100 MS/s into a two's complement code with over-range and under-range flags. The LSB is 10 mV, or 20 mV with range high.

The LSB sets the controller's loop gain, so it comes from a resistor-compensated current reference and not from a PTAT bias. A Banba-type core forces I = V_BE/R_b + dV_BE/R_2 through two branches, a copy of I flows through a floating rppd ladder centred on vset, and LSB = k (R_seg/R_b)(V_BE + (R_b/R_2) dV_BE). Every resistor is built from one rppd unit, so only resistor ratios and the bandgap sum remain, and R_b/R_2 flattens that sum over temperature.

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
 clk (50 ohm, 100 ps) --> ravik_clkbuf ----------------------------------------------------^
```

## Results

Every figure comes from the schematic (no block is drawn yet and the model is not built) and from the signoff run of signoff/ravik.toml that .ci/run makes, unless a row names another run. CI ran tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V, -40 C) and ff_hot (1.32 V, 3.6 V, 125 C).

| Row | Limit | Figure (worst) | Where | Status |
|---|---|---|---|---|
| transitions_tt | 0.5 LSB | 0.125 LSB | tt, both ranges, vset 0.85 and 0.95 V | met |
| transitions | 0.5 LSB | 0.125 LSB | all three corners, both ranges, both setpoints | met |
| transitions_200msps (stretch) | 0.5 LSB | 0.25 LSB | ss_cold and ff_hot, range low | met |
| power | 3.0 mW | 0.999 mW | tt, range high, vset 0.95 V | met |
| offset_sigma | 2.5 mV | 2.26 mV | tt, vcm 1.10 V, 30 samples (2.24 mV at 0.68 V) | met |
| lsb_accuracy | 5% | 0.83% | ss_cold, range low, vset 0.95 V | met |
| lsb_drift | 200 ppm/C | 20.5 ppm/C | tt, range low, vset 0.95 V | met |
| lsb_drift_stretch (stretch) | 100 ppm/C | 20.5 ppm/C | tt | met |
| startup | 1 us | 1.58 us | ss_cold, range high (0 us at tt and ff_hot) | missed, pending |
| phase_margin | 55 deg | 61.4 deg | ff_hot, 125 C (66.0 to 70.4 at tt, 69.7 to 74.9 at ss_cold) | met |
| model_agreement, encoder_*, flow_* | | no bench yet | | pending |

The transitions at tt, in LSB of the nominal LSB (ramp, CI). Every error is positive, and the worst is named.

| Range, vset | t1 to t15 | Worst |
|---|---|---|
| 10 mV, 0.85 V | 0.125 on t1 to t4 and t11 to t15, 0 on t5 to t10 | t1, 0.125 |
| 10 mV, 0.95 V | 0 on t1 to t10, 0.125 on t11 to t15 | t11, 0.125 |
| 20 mV, 0.85 V | 0.125 on t1 to t6 and t10 to t15, 0 on t7 to t9 | t1, 0.125 |
| 20 mV, 0.95 V | 0.125 on t1 to t5 and t11 to t15, 0 on t6 to t10 | t1, 0.125 |

The project's own rows hold the review's power-up cases (startup and vdda_off benches, CI):

| Row | Limit | Figure (worst) | Status |
|---|---|---|---|
| vdda_off_vset_current | 1 uA | 0.009 uA | met |
| vdda_off_outputs | 0.5 | 0 (ready, code and flags low) | met |
| ramp_peak_tap, dip_peak_tap, step_peak_tap | 1.32 V | 1.051, 1.051, 1.054 V | met |
| ramp_ready_early | 0 us | 0 us | met |
| dip_ready_early | 0 us | 0.25 us, ff_hot | missed, pending |
| step_ready_early | 0 us | 0.25 us, ff_hot | missed, pending |
| offset_up_start | -5 to 5% | -100% (no start), ss_cold | missed, pending |
| offset_down_start | -5 to 5% | 4.58%, ss_cold | met |

One ramp run takes about 7 CPU minutes at tt and at ss_cold, against the budget of 6. The whole CI took 1757 s (29.3 minutes) on 8 cores, against the aim of 30 minutes, and ended SIGNOFF OPEN. Rows that are not met and parts that are not built stand in signoff/pending, which CI prints.

## Using it

Two commands do everything on a fresh machine:

```
make ramp      # converts at typical and prints every transition
make test      # the project's own tests: transition finder and encoder in d_cosim
```

`make lsb`, `make offset`, `make startup` and `make stability` run the other benches at tt (`CORNER=ss_cold` picks another corner). `.ci/run` installs what it needs, builds from source, runs `make test`, then `signoff run` on each configuration in signoff/.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches over the corners and mismatch, and holds each figure to the specification's locked limits in signoff/ravik.limits.toml. Only SIGNOFF PASS, its last line, is signed off. While rows stand in signoff/pending the run ends with SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block; ravik_units.spice and ravik_ladder.spice are written by the scripts beside them |
| rtl/ | the encoder and its d_cosim wrapper |
| benches/ | plain ngspice decks, and transitions.py, the ramp's post script |
| tests/ | tests of transitions.py (cases in tests/cases/) and a digital-only d_cosim deck |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
