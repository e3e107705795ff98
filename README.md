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

Every figure below comes from the schematic (no block is drawn yet) and from the run named beside it. `signoff sim signoff/ravik.toml BENCH --corner tt` repeats one of them.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| transitions_tt | 0.5 LSB | 0.125 LSB | tt, range 0, vset 0.9 V, 100 MS/s | schematic | ramp |
| transitions_200msps (stretch) | 0.5 LSB | 0.125 LSB | tt, range 0, vset 0.9 V, 200 MS/s | schematic | ramp |
| power | 3.0 mW | 1.10 mW (range 0) | tt, 100 MS/s | schematic | ramp |
| lsb_accuracy | 5% | 1.84% worst | tt, -40 to 125 C, both ranges and setpoints | schematic | lsb |
| lsb_drift | 200 ppm/C | 22 to 135 ppm/C | tt | schematic | lsb |
| startup | 1 us | 0 us (settled before vdda reached 3.0 V) | tt, both ranges | schematic | startup |
| phase_margin | 55 deg | 68.8 deg, DC loop gain 88.5 dB, sign +1 | tt, 27 C, range 0 | schematic | stability |
| offset_sigma | 2.5 mV | 2.24 mV (vcm 0.68 V), 2.26 mV (vcm 1.10 V) | tt, 30 samples | schematic | offset |

The figures at every corner come from the CI run and are listed in doc/design_review.rst. What is not met or not built yet stands in signoff/pending, which CI prints.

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
