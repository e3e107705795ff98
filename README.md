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

The reference core is drawn, and every bench that includes it simulates its extracted netlist; the mirror, ladder, comparators and clock buffer are schematics. The encoder is RTL, in Icarus through d_cosim on transistor runs, and goes through the stock OpenROAD flow. The real-number model is characterised from block runs at each corner. "CI" is the signoff run that .ci/run made on a clean clone of commit 09f45bf (8 cores, empty HOME, nothing else running), which took 2,023 s of wall time and 242.3 CPU-minutes of user time (CPU time below). doc/datasheet.md gives every row with its run and source, the project's own rows, the power by supply and block, the curves and the known limits.

| Row | Limit | Worst figure | Where (run, source) | Status |
|---|---|---|---|---|
| transitions_tt | 0.5 LSB | 0.125 LSB | tt (ramp, CI, extracted core) | met |
| transitions | 0.5 LSB | 0.25 LSB | ss_cold, range low (ramp, CI, extracted core) | met |
| transitions_200msps (stretch) | 0.5 LSB | 0.25 LSB | every corner (ramp, CI, extracted core) | met |
| power | 3.0 mW | 1.145 mW | tt, range high, vset 0.95 V (ramp, CI, extracted core) | met |
| offset_sigma | 2.5 mV | 1.69 mV | tt, vcm 1.10 V (offset, CI, schematic) | met |
| lsb_accuracy | 5% | 0.83% | ss_cold, range low, vset 0.95 V (lsb, CI, extracted core) | met |
| lsb_drift | 200 ppm/C | 20.5 ppm/C | tt (lsb, CI, extracted core) | met |
| startup | 1 us | 0.012 us | ss_cold (startup, CI, extracted core) | met |
| phase_margin | 55 deg | 57.4 deg | ff_hot, 125 C (stability, CI, extracted core) | met |
| model_agreement | 0.25 LSB | 0.125 LSB | ss_cold range low and ff_hot range high (agreement, CI, model against the extracted core); 0 LSB at tt, ss_cold range high and ff_hot range low | met |
| encoder_failures, encoder_checks | 0, 1000 | 0 in 12,098 checks | encoder (CI, Icarus) | met |
| encoder_reset_unknown | 0 | 0 | encoder (CI, Icarus) | met |
| flow_violations | 0 | 0 | flow (CI, routed encoder) | met |
| flow_setup_slack, flow_hold_slack | 0 ns | +0.11 ns, +0.17 ns | slow and fast corners, 5% derate (flow, CI) | met |

The project's own rows missed in CI, each in signoff/pending: dip_ready_early (0.144 us), startup_mismatch (5.47%, 2 of 60 samples), lsb_mismatch_high and lsb_mismatch_low (8.75% and -8.75%), kick_residual_t1 (0.112 LSB at ff_hot), and offset_up_start and offset_down_start, which cannot be measured on the extracted core. ready falls at once with ready_d, also with the clock stopped, and ready_d falls before the LSB leaves 5% when ready_a is cut (rows ready_fall_early and ready_fall_lead, review findings R6 and R17), and the startup row holds at tt with vdda ending at 3.6 V as well (row startup_vdda_high, 0 us). signoff/ravik.toml ends SIGNOFF OPEN. The planted faults mirror_half_to_dummy, null_resistor_short and bubble_padding_swapped are caught in CI, and rb_unit_missing by LVS in signoff/refcore.toml, which ends SIGNOFF PASS.

`make stress` reports the largest device voltages at ff_hot (doc/stress.md); hv gates reach 3.61 V against the 3.3 V of the process specification, which stays open. `make psrr` measures the LSB's rejection of vdda with the loop closed: 35.2 dB at 100 kHz and 14.5 dB at 1 MHz at worst (extracted core, not CI, since its rows come with the fix). The crossings of the specification's ranges beyond the three corners are in doc/crossings.md (make crossings, run on the schematic before the layout; the three crossings with vdda at 3.6 V where the startup row was missed were run again on the extracted core, and meet it).

## Layout

The reference core (ravik_refcore with its OTA and start-up) is drawn by layout/ravik_refcore.py, one KLayout script that places the kit's PCells and draws every wire by hand (`make layout`, which writes build/gds/ravik_refcore.gds). The nine npn13G2 form a 3 by 3 array with Q1 in the centre. Every branch resistor is a string of the 1 um by 7.5 um rppd unit of the ladder, interleaved with its partners in one row with a dummy at each end, and the degeneration strings sit with the branch PMOS in one well on vdda. The OTA's input pair is interleaved ABBA.

signoff/refcore.toml (kind analog) checks the drawn core. In CI it ends SIGNOFF PASS: the kit's DRC deck finds no error (LU.b included), the core takes 52,182 um2 (232 by 225 um), LVS matches 334 devices and 6 ports, and the core alone keeps 57.1 deg of phase margin at ff_hot. The kit's deck passes two wide lines closer than the wide-line spacing rules allow, so layout/wide_space.py checks those rules in make test, and finds no violation (signoff/pending, wide_space_deck). Magic extracts 1,783 fF of wiring, 111 fF of it on vg and 74 fF on vc. The start-up's sense and delay strings are bent rppd devices, one each, where they set no ratio to the ladder, which took the core from 457 to 292 rppd instances (design notes). The planted fault rb_unit_missing (one unit short in R_b2) is caught by LVS.

The benches simulate the extracted core through `make extracted`, which puts back the schematic's selft=0 on the bipolars and drops the rppd bodies that Magic leaves as floating nets (660 fF, almost all of it to the well and substrate that the rppd model already carries), so the benches and signoff's extraction check see 1,123 fF (CI). With those nets a 3 us start-up took 254 s of CPU instead of 8 s. The core's layout is in doc/ravik_refcore_layout.png.

## CPU time

.ci/run prints its wall time, the user CPU of everything that it ran (the shell's `times`) and the number of cores. CI on commit 09f45bf took 2,023 s of wall time and 14,539 s of user CPU (242.3 CPU-minutes) on 8 cores with nothing else running. By bench, as the sum of each run's wall time beside the other runs (one ngspice thread a run): ramp 6,365 s for its 18 runs (321 to 381 s each, 351 to 365 s at ss_cold at 100 MS/s), agreement 2,378 s for its 6 points by its own CPU figure (375 to 411 s each, 51 to 71 s of it the characterisation), startup_mc 1,853 s for 60 runs, offset 1,416 s for 180, startup 715 s for 8 runs (two of them the row at vdda 3.6 V), stability 374 s, startup_offset 314 s, hysteresis 284 s, the three planted faults 189 s of wall time, vdda_off 127 s, kick 126 s, lsb 87 s for 72 runs and ready_fall 62 s for 3. The same benches took 2,232 s and 269.1 CPU-minutes in the CI of 5cab1ce, and with the two start-up runs at 3.6 V left out, 1,793 s and 214.4 CPU-minutes in the CI of 68443d9.

The cuts since the CI of commit 64e2fe3 (3,708 s and 412 CPU-minutes), each with its measured figure in the design notes:

- the ramp on KLU at reltol 5e-4, with a 3 us power-up and a 20-cycle lead; every code within one step of the ramp of the run before;
- the strings that set no ratio to the ladder (the start-up's sense and delay strings, the mirror's parks and dummies) as one bent rppd each, 384 rppd instances in a ramp deck in place of 549, with the drift rechecked;
- the offset search, interpolating in place of halving (2,376 s to 1,036 s for its 180 runs);
- the lsb and stability benches started by Newton from a complete node set;
- vdda_off on KLU with xtrtol 7.

Trapezoidal integration, a cap on the time step and reltol 1e-3 in the ramp were measured and left out: each stopped some ramp with a time step too small or, with a 5 ns cap, let ready fall in mid-ramp.

The CI of commit c934529, with the same decks but startup_mc's start and vdda_off's solver, took 1,353 s and 161.8 CPU-minutes on the machine of that time. The machine of this CI runs the same decks 1.2 to 1.7 times slower, and its speed varies from run to run: the agreement bench, which prints its own CPU time for one unchanged deck, took 261 to 284 s a point there, and 401 to 436 s, 316 to 347 s, 425 to 470 s and 375 to 411 s in the CIs of 49f8fc9 (228.9 CPU-minutes in all), 68443d9 (214.4), 5cab1ce (269.1) and 09f45bf (242.3) here. So the plan's 200 CPU-minutes (aim 150) and 6 CPU-minutes a ramp at ss_cold (223 to 257 s there; 363 s alone and 345 to 446 s in CI here) are met on the earlier machine and missed on this one, its 30 minutes on 8 cores are met in one of the four CIs here, and two cores of this machine would need 107 to 135 minutes, against CI's 120. The budget stays open in signoff/pending (ramp_cpu_budget).

## Using it

Two commands do everything on a fresh machine:

```
make ramp      # converts at typical and prints every transition
make test      # the project's own tests: transition finder, model, encoder in d_cosim, and the core's wide-line spacing
```

Every target that runs a bench first builds what the bench needs (the generated netlists, the encoder's RTL, the core's layout and its extraction), so both commands work on a fresh clone with an empty HOME. `make lsb`, `make offset`, `make startup`, `make stability`, `make psrr`, `make ready_fall`, `make hysteresis` and `make agreement` run the other benches at tt (`CORNER=ss_cold` picks another corner). `make encoder` runs the encoder testbenches in Icarus and `make flow` takes the encoder through the stock OpenROAD flow into build/flow. Three targets stay outside CI: `make linearity` runs the model alone on a sine histogram and writes doc/linearity.md, `make plots` draws the datasheet's curves from the run folders of a signoff run (matplotlib, installed with `python3 -m pip install matplotlib`), and `make stress` reports the largest device voltages at ff_hot into doc/stress.md. `make crossings` runs the short benches at the crossings of the specification's ranges and writes doc/crossings.md (outside CI, about two CPU hours). `make layout` draws the reference core and `make extracted` writes the netlist that the benches simulate. `.ci/run` installs what it needs, builds from source, runs `make test`, `make layout extracted`, then `signoff run` on each configuration in signoff/.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches over the corners and mismatch, and holds each figure to the specification's locked limits in signoff/ravik.limits.toml. Only SIGNOFF PASS, its last line, is signed off. While rows stand in signoff/pending the run ends with SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block; ravik_frontend.spice, the converter without its clock buffer, which ravik.spice and the start-up and stability benches instantiate; ravik_units.spice and ravik_ladder.spice are written by the scripts beside them |
| rtl/ | the encoder and its d_cosim wrapper |
| tb/ | the encoder testbench, its reset test, the testbench behind the model, and run_encoder.sh |
| model/ | the real-number model, characterise.py, agreement.py and the linearity record's testbench |
| flow/ | run.sh, config.mk and the constraints that take the encoder through the stock OpenROAD flow |
| stress/ | stress.py, the device-voltage report behind make stress |
| benches/ | plain ngspice decks, and transitions.py, the ramp's post script |
| tests/ | tests of transitions.py, of the model and of layout/wide_space.py (cases in tests/cases/), a digital-only d_cosim deck, and the fault patches of signoff's configurations (tests/faults/) |
| layout/ | ravik_refcore.py, the KLayout script of the reference core; wide_space.py, the check of the wide-line spacing rules that stands in for the kit's deck (make wide_space, in make test); extracted_netlist.py, which writes the netlist that the benches simulate; plot_layout.py |
| signoff/ | ravik.toml and refcore.toml, the locked limits and the pending list |
| doc/ | the datasheet and its curves (plots.py), the design review table, the design notes, the linearity record and the crossings table |
