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

Every figure comes from the schematic (no block is drawn yet and the model is not built). The three corners are tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V, -40 C) and ff_hot (1.32 V, 3.6 V, 125 C). Each figure names its bench run: "CI" is the signoff run that .ci/run makes, and the other runs are `signoff sim` runs of the same bench on the design as it stands, made while the blocks were changed.

| Row | Limit | Figure (worst) | Where, run | Status |
|---|---|---|---|---|
| transitions_tt | 0.5 LSB | 0.125 LSB | tt, both ranges, both setpoints (ramp, CI) | met |
| transitions | 0.5 LSB | 0.25 LSB | ss_cold, range low, both setpoints (ramp, CI); 0.125 LSB at tt and ff_hot | met |
| transitions_200msps (stretch) | 0.5 LSB | 0.25 LSB | every corner, range low (ramp, CI) | met |
| power | 3.0 mW | 1.23 mW | tt, range high (ramp, CI) | met |
| offset_sigma | 2.5 mV | 1.69 mV | tt, vcm 1.10 V, 30 samples (1.68 mV at 0.68 V) (offset) | met |
| lsb_accuracy | 5% | 0.83% | ss_cold (lsb; 0.35% at tt) | met |
| lsb_drift | 200 ppm/C | 20.5 ppm/C | tt, range low, vset 0.95 V (lsb) | met |
| lsb_drift_stretch (stretch) | 100 ppm/C | 20.5 ppm/C | tt (lsb) | met |
| startup | 1 us | 0.107 us | ff_hot, range low (startup; 0.007 us at ss_cold, 0 at tt) | met |
| phase_margin | 55 deg | 61.1 deg | ff_hot, 125 C (stability; 65.7 to 70.0 at tt, 69.4 to 74.6 at ss_cold) | met |
| model_agreement, encoder_*, flow_* | | no bench yet | | pending |

The project's own rows (benches startup, startup_mc, vdda_off, offset, lsb):

| Row | Limit | Figure (worst) | Where | Status |
|---|---|---|---|---|
| vdda_off_vset_current | 1 uA | 0.009 uA | tt | met |
| vdda_off_outputs | 0.5 | 0 (ready, code and flags low) | tt | met |
| ramp_peak_tap, dip_peak_tap, step_peak_tap | 1.32 V | 1.058 V | every corner | met |
| ramp_ready_early, step_ready_early | 0 us | 0 us | every corner | met |
| dip_ready_early | 0 us | 0.12 us | ff_hot, range high | missed, pending |
| offset_up_start, offset_down_start | -5 to 5% | -4.58% and 4.58% | ff_hot and ss_cold | met |
| startup_mismatch | -5 to 5%, every sample | 4.57% | ss_cold sample 6, 30 samples at tt and at ss_cold | met |
| offset_mean | -1 to 1 mV | 0.33 mV | tt, vcm 1.10 V, 30 samples | met |
| offset_sigma_corners | 2.5 mV | 2.38 mV | ff_hot, vcm 1.10 V (1.44 mV at ss_cold) | met |
| decision_time | 1.5 ns | 0.87 ns | ff_hot, every sample | met |
| lsb_mismatch_high | 5% | 6.63% | tt, range low, mean plus 3 sigma of 30 samples | missed, pending |
| lsb_mismatch_low | -5% | -6.69% | tt, range high, mean minus 3 sigma | missed, pending |

The crossings of the specification's ranges beyond the three corners are in doc/crossings.md (make crossings). Three cases miss a row there and stand in signoff/pending: the comparator's offset with vdd at 1.08 V and 125 C (6.54 mV at ff), the startup row with vdda ending at 3.6 V (1.52 us at tt), and one start-up case at ss, -40 C and 3.6 V that gives no figure.

## CPU time

The ramp sets the CI time, because signoff runs its 18 points in waves of eight. The ramp decks set xtrtol back to 7, which ngspice lowers to 1 for the whole circuit when an XSPICE device is present. On a 16-cycle ramp at tt this cut the CPU time from 259 to 173 s with every code equal. In CI on a clean clone (8 cores) each full ramp took 422 to 464 s of wall time with seven other runs beside it: about 7.0 minutes at tt and 7.3 to 7.7 minutes at ss_cold, against the budget of 6 minutes, which is still missed. A 10 ns step cap and a looser reltol brought one run to 274 s but made the step collapse at the first clock edges with the larger comparator (design notes), so neither is in. The whole CI on a clean clone took 2598 s (43.3 minutes, 329 CPU minutes) on 8 cores, over the aim of 30 minutes, and ended SIGNOFF FAIL only because the planted nulling-resistor fault crashed its bench instead of failing its row; that fault now stands in signoff/pending as a listed miss. Rows that are not met and parts that are not built stand in signoff/pending, which CI prints.

## Using it

Two commands do everything on a fresh machine:

```
make ramp      # converts at typical and prints every transition
make test      # the project's own tests: transition finder and encoder in d_cosim
```

`make lsb`, `make offset`, `make startup` and `make stability` run the other benches at tt (`CORNER=ss_cold` picks another corner). `make crossings` runs the short benches at the crossings of the specification's ranges and writes doc/crossings.md (outside CI, about two CPU hours). `.ci/run` installs what it needs, builds from source, runs `make test`, then `signoff run` on each configuration in signoff/.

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
