# Design notes

Each design failure met while building the first cut, with its cause and the fix. Figures come from the schematic at tt unless a corner is named.

## Reference core

- **LSB drift of 150 ppm/C with R_b/R_2 = 7.** The first cut (R_b 49 units, R_2 7 units) gave an LSB rising from 9.88 to 10.12 mV over -40 to 125 C (DC sweep, tt, ideal OTA). With the kit's npn13G2 the PTAT term was too strong. R_2 was raised to 8 units (R_b/R_2 = 6.1), found from a sweep of a fractional R_2, and the drift fell to 22 ppm/C (lsb bench, tt).
- **LSB 4.5% low after that change.** Lowering R_b/R_2 lowers V_BE + (R_b/R_2) dV_BE. The copy ratio was moved from 18/5 to 19/5 fingers (degeneration 5 against 19 units), which puts the LSB at 10.02 mV and 20.02 mV (lsb bench, tt, 27 C).
- **Operating point stalled in gmin and source stepping.** The npn13G2 model's self-heating node returned NaN on the way out of the zero-current state. Self-heating is off in all nine bipolars (selft=0); at 4 uA it is worth under 0.05 K.
- **Singular matrix in the degeneration strings.** The strings at vdda sat over the substrate, 3 V beyond the rppd model's limit. They now lie in an N-well on vdda (bn = vdda).
- **Start-up released before the bipolars conducted (second review, case 1).** A tenth of nominal current leaves both branches as equal resistors, where only the OTA offset decides. M_n now compares a full copy of the branch current in a copy of R_b (S = I R_b) against its own threshold, which sits above the V_BE onset at every temperature, so M_s injects until the bipolars carry current. With 5 mV of OTA offset either way the core still starts, and the LSB ends at -3.9% and +4.2% (startup bench, tt).
- **LSB spread of 1.85% sigma over mismatch (three sigma about 6.3%, rows lsb_mismatch_high and lsb_mismatch_low).** Runs with one group's mismatch on at a time split it into the bipolars (1.89%), the resistors (1.41%), the OTA (about 1.1%), the branch sources (0.79%) and the mirror copies (0.20%), at tt over 15 samples each. The kit gives each npn13G2 about 10% area mismatch whatever its emitter size, so only more devices help. A current mismatch between the branches times R_a is an offset at the OTA inputs, so it counts about four times in the LSB. Three cuts were tried and none is in the design:
  - Four copies of each branch (Q1:Q2 4:32, four strings per resistor, a 480 um2 OTA pair) gave 1.44% sigma but 6.01% and -5.55% at three sigma, with four times the resistor instances, which would have doubled the ramp's CPU time.
  - Six copies met both rows in range low (3.56% and -4.75%), but the stability bench found no operating point at ff_hot and -40 C.
  - Q1:Q2 as 4:32 at the same branch current, resistor units of 2u by 15.35u instead of 1u by 7.5u (four times the area at the same instance count), R_a of 11 units, R_2 of 7 and a 360 um2 OTA pair gave 1.3% sigma, and 5.56% at three sigma in range low. A 1% longer unit centred the spread (4.03% and -4.45%) but moved the start with 5 mV of OTA offset at ff_hot to -5.1%. That cut also gives the core a unit of another shape than the ladder's, so the ratio R_seg/R_b would move with the passives' corners, and it was not run at ss_cold or ff_hot.

- **The LSB's lower half follows vdda through vc; a separate sink bias tried and left out.** With an ac source on vdda and the loop closed (psrr bench, extracted core), the LSB moves by -35.2 to -37.5 dB per volt at 100 kHz and -14.5 to -15.9 dB at 1 MHz at the three corners, and the lower half, (vset - t1)/7, carries it: -28.7 to -30.9 dB at 100 kHz against -52.9 to -54.5 dB for the upper half. vc is both the sinks' gate and the gate of every PMOS cascode, whose gate capacitance couples it to vdda, and through the sinks' transconductance that moves the lower half. A diode of the sinks' own in the mirror (vk: the core's vc diode again, fed by a branch copy with a vc cascode, 10.6 uA from vdda) took the rejection to 50.4 to 52.4 dB at 100 kHz, 24.1 to 27.1 dB at 1 MHz and 11.2 to 14.6 dB at 10 MHz, both halves alike, with the worst phase margin at 56.7 deg in place of 57.5 deg and every other row of the lsb, startup, ramp (tt) and ready_fall benches held (not CI). It is not in, because the stability bench under the planted nulling-resistor fault then lost its operating point at ss_cold, range high, 125 C: Newton failed with or without node sets on the copy's four nodes, with itl1 at 3000 and with the comparators' latches set either way, gmin and source stepping failed, and the transient fallback stopped with a time step too small, so the fault would have caught nothing at that point. What is left after vk follows the loop gain, flat to about 3 kHz and falling at 20 dB a decade, that is vg's tracking of vdda through the OTA's output stage, a change of the drawn core.

## Layout of the reference core

- **pSD and EXTBlock spacing between resistor units.** Units at 1.4 um pitch leave 0.04 um between the pSD of neighbours and 0.2 um between their EXTBlock, against 0.31 um for both (pSD.b, EXTB.b). The script fills pSD, EXTBlock and SalBlock across each row, so the row is one region of each.
- **Every ptap1 mirrored onto the origin in a test cell.** pya.DTrans(4, 3) is read as a rotation code and a mirror flag, not as an offset. Every instance is now placed with a DVector.
- **Lower rppd heads left open in the first extraction.** A wire drawn from a higher to a lower point came out as a 0.2 um stub beside its end, so each lower joint missed its head and LVS saw 145 resistors where 15 were expected. The wire helpers now sort their ends, and the rows merge to the schematic's strings.
- **No operating point on the extracted core.** Magic's netlist gives every npn13G2 as `npn13g2 nx=1`, so the schematic's selft=0 is lost and self-heating stalls Newton as it did before (five of the six stability runs at tt ended with a timestep too small). `make extracted` writes a copy with selft=0 put back, and signoff/refcore.toml signs off on that copy. With it the stability bench gives 56.5 to 69.4 deg at 14 of its 18 points, with the bench's 150 fF lump on vg still in place beside the extracted 112 fF. At tt and -40 C, and at ff_hot and 27 C, both ranges still end with a timestep too small in the transient operating point. A copy of the tt, -40 C deck without pre_layout=0 on the extracted MOS finished its operating point and gave 61.1 deg, so the failure belongs to Newton's path and not to the circuit.
- **Nulling resistor drawn ten times too long.** The rppd PCell takes l as the length of one segment, so l=220u with nine bends drew 2.2 mm and made the OTA cell 269 um tall. Ten segments of 20.86 um with nine bends give the 220 um of effective length in the kit's model, because each bend adds about 1.27 um there.
- **LVS saw Xnull at 228.22 um against 220 um.** Magic counts the whole width of every bend as length. The schematic now gives Xnull as the PCell draws it (l=20.855u b=9), which the model turns into 219.96 um. The segment stays on the 5 nm drawing grid, which 20.859 um missed in the kit's DRC. The nulling-resistor fault patch was moved to the new line.
- **Stability lost its operating point with Xnull at l=20.86u b=9.** At range 1 and -40 C, at tt and at ss_cold, Newton ended in the NaN solution already seen at vset in the start-up benches, while the same bench with l=220u converged at all 18 points. The two lengths differ by 8 nm of model length, so this is the same fragile sequence of steps and not the resistor. With l=20.855u all 18 points converge (stability at tt, ss_cold and ff_hot). The worst margin stays 61.07 deg at ff_hot and 125 C, and every point is within 0.03 deg of the unbent resistor but ff_hot at range 1 and -40 C, whose operating point moved its gain by 0.16 dB and its margin from 63.8 to 64.9 deg.
- **The benches on the extracted core.** With the layout key in signoff/ravik.toml, lsb, startup, startup_mc, stability and ramp simulate the extracted core. The top level's wire loads on vg and vc dropped from 150 and 100 fF to 50 and 40 fF, because the core's own wiring (112 fF on vg, 75 fF on vc) now comes with its netlist. The lsb bench read the branch current from the core's xpa, which the extracted netlist renames, so it reads the mirror's preamp-bias copy, which has a branch's fingers and units. Its node set still held the first cut's A' and B' and took minutes of source stepping on the extracted core; it now uses the stability bench's set, and every point converges by Newton.
- **Stability on the extracted core lost its operating point at tt, -40 C, range high.** Newton, gmin and source stepping and the transient operating point all ended in NaN at a Q2 instance, with or without node sets for the OTA and start-up, KLU, a larger gmin, more stepping or a slower transient operating point. A 100 Gohm shunt on every node (rshunt 1e11 in place of 1e12) lets the transient operating point finish, and the margin there (65.33 deg) equals range low's within 0.01 deg. Nine of the 18 runs still reach their point through the transient operating point, and each gives the sign and margin of its neighbours. A 1 Gohm shunt converges by Newton but moves the operating point, so it is not used.
- **OTA offset cannot be planted in the extracted core.** The start-up cases with 5 mV of OTA offset alter the threshold of the schematic's xinp, which the extracted netlist splits into four fingers under other names, and ngspice stops at the alter. Those cases now run in their own deck (startup_offset), so the startup row's deck stays clean, and rows offset_up_start and offset_down_start stand in signoff/pending.
- **Metal3 drops 0.23 um apart.** The router placed its 0.4 um Metal3 drops at the plain Metal3 space. Lines wider than 0.39 um need 0.24 um over a run of more than 1 um (M3.e), and three pairs of drops kept only 0.23 um over 10.5 to 28.5 um. The kit's deck passes such a pair, since both lines are wide (signoff/pending, wide_space_deck). The router now keeps 0.24 um, and layout/wide_space.py checks the wide-line spacing rules in make test. The core's wiring in the simulated netlist goes from 1,122.2 to 1,122.6 fF, and its phase margin alone at ff_hot from 57.18 to 57.09 deg (signoff/refcore.toml on commit a43de52 and on the change, extracted core, not CI).

- **Start-up strings cost CPU without setting a ratio.** Every rppd is an r3_cmc device with internal nodes, and the ramp deck carried 549 of them, 457 in the extracted core. The sense copy of R_b (xrn, 49 units), the degeneration of M_p (xrsp, 19 units) and that of the ready delay's copy (xrc1 and xrc2, 76 units) set only a threshold and a delay, so each is now one bent rppd of 1 um width from the kit's PCell, in place of the serpentine rows and their dummy columns (168 drawn units). The PCell's l is one segment and the model adds 1.268 um a bend, so xrn has 16 segments of 22.595 um, xrsp 4 of 35.895 um and xrc 15 of 38.17 um. In a DC run at tt each is within 0.03% of the string it replaces at 27 C. The heads are a smaller share of a long device, so the bent resistors read 0.26 to 0.28% below the strings at -40 C and 0.36 to 0.37% above them at 125 C. The block keeps its substrate rails, its NWell on vdda with the tie on the right, and its tracks, and a Metal2 strap joins the two substrate rails where the dummy columns did. signoff/refcore.toml ends SIGNOFF PASS on commit 581cd9a, with rb_unit_missing still caught by LVS.

  The benches ran on the extracted core before (commit 64e2fe3) and after (581cd9a), with other runs beside them on the machine:

  | Figure (run) | Unit strings | Bent devices |
  |---|---|---|
  | rppd lines in the extracted core's netlist | 457 (30 dummies) | 292 (6 dummies) |
  | rppd instances in a ramp deck | 549 | 384 |
  | Devices matched by LVS | 475 | 334 |
  | Core area | 52,182 um2 | 52,182 um2 |
  | Wiring from Magic, rppd bodies included | 1,946 fF | 1,783 fF |
  | Floating rppd bodies dropped by make extracted | 765 fF | 660 fF |
  | Wiring on vg and on vc | 111.6 and 74.5 fF | 111.4 and 74.5 fF |
  | lsb_accuracy, worst (lsb, 12 points at tt, ss_cold, ff_hot) | 0.832% | 2.149%, a false state (Benches and simulator), and 0.832% at the other 11 points |
  | lsb_drift (lsb, tt, 4 points) | 19.46 to 20.47 ppm/C | 19.46 to 20.47 ppm/C |
  | startup row settle_us, worst (startup, 6 points) | 0.0158 us | 0.0158 us |
  | step_settle_us, worst (startup, ss_cold, range high) | 1.3860 us | 1.3882 us |
  | Highest tap of ramp, dip and step (startup) | 1.0575 V | 1.0575 V |
  | dip_ready_early_us, worst (startup, ff_hot, range high) | 0.1515 us | 0.1507 us |
  | Final LSB error after ramp, dip and step (startup) | -0.560 to 0.637% | -0.560 to 0.637% |
  | pm_deg, worst (stability, 18 points) | 57.499 deg | 57.501 deg |
  | ramp_final_error_pct (startup_mc, tt, 30 samples) | -5.19 to 5.39%, sigma 2.31%, 2 outside 5% | -5.09 to 5.60%, sigma 2.62%, 3 outside 5% |
  | CPU of one ramp (ramp, tt, range low, vset 0.85 V, both at once) | 513 s | 442 s |
  | CPU of all the lsb, stability, startup and startup_mc runs above | 2,030 s | 1,828 s |

  The other figures of the startup bench moved by at most 0.0022 us and 0.1 mV, every phase margin by at most 0.18 deg, and the other 11 points of the lsb bench not at all. The ramp printed the same codes and figures. Removing 165 instances renumbers the extracted devices and so reorders the mismatch draws, so the startup_mc samples cannot be compared one by one, and only their spread is shown.

## Ready and pass devices

- **ready_a high at low vdda during power-up.** C_d sat from X to ground, so X rose with vdda only through the weak pull-up and ready_a followed vdda. C_d now returns to vdda.
- **ready_d high for most of a supply dip (second review, case 2).** At 1.2 V of vdda the loop rails vg to ground and the copies still carry 8 uA, so the current sense kept ready_a high. ready_a is now NOR(X, T, W), where W is high when vg falls below about 0.7 V, and T when the current is lost. Both clear ready_a at once.
- **Taps overshoot when the pass devices close.** With the pass devices open the mirror drains sat at the rails and emptied into the ladder (1.43 V peak with a fast pass gate). The mirror outputs are now parked in resistors below ladder level, and rp still ramps over about 100 ns. That cut still reached 1.37 V in the 20 mV range after a dip, because the parks let go when ready_a rose while the pass devices were still open, so the source drain charged towards vdda. The parks now let go only once rp is high, and the highest tap is 1.054 V at every corner (startup, CI).
- **ready_d rose 30 ns before the LSB was within 5%.** ready_d followed ready_a while rp was still ramping. ready_d now follows rp through a high-threshold inverter and about 0.1 us of delay.

- **Ready delay set by a weak pull-up against R_d.** X fell through R_d against a 0.5u/8u PMOS, so the delay moved with process, temperature and vdda and took 3 us at ss_cold (startup row 1.58 us). A quarter copy of the branch current now charges C_d from 0 V, and an NMOS at Vth,n reads it, so the delay is C_d Vth,n / I. C_d is emptied while the current is low or vg is railed.
- **Core parked at half current by the OTA offset (offset_up_start, and samples 5 and 8 at tt with 5 mV added).** Near half current the bipolars barely conduct and both branches are equal resistors, so A' - B' is a few millivolts and the OTA offset sets a second operating point there. The OTA balances any current that M_s draws from vg with a tiny input change, so a stronger M_s only moves the margin. A current of about 0.15 uA into A until ready_a now holds A' some 10 mV above B' at that point, and the core starts with 5 mV of offset either way (-3.5% and +4.5%, startup, ss_cold). It lifts the branch current by about 1% until ready_a.
- **ready_d rose while the LSB was still 5% off after the new delay.** At ss_cold the core now rails vg low during the ramp until vdda allows the operating point, and the loop climbs out over about 0.5 us. W now trips near 1.0 V of vg instead of 0.7 V, so the delay starts when vg is near its operating point, and ready_h waits a further 0.15 us after the parks let go.
- **Timestep too small at Q1 on the dip at ff_hot** with the start current split over two 60 um PMOS in series. One 0.5u/120u device converges.
- **X's pull-up drew 5.8 uA from vdda in operation.** xpx (0.5u/8u) had its gate on vss and held X up against xnx whenever C_d was charged, so it drew 5.80 uA at tt, 5.28 uA at ss_cold and 5.76 uA at ff_hot in operation, with 3.6 V across its oxide at ff_hot. X only has to be high while D is empty. xpx now takes its gate from D, so X is a skewed inverter of D, and the pull-up is off with 0 V across its oxide once C_d is charged. While D rises to xnx's threshold the pull-up loses only part of its drive, so X falls at 0.770 V of D instead of 0.801 V (ss_cold, range high, ramp), and ready_d rises 6 to 20 ns earlier. The LSB enters 5% earlier by about as much, because the pass devices close earlier, so the shortest time from the LSB entering 5% to ready_d stays 6.2 ns. Two other cuts were measured. A longer device on vss (0.3u/48u) still drew 0.62 uA at tt and does not fit the PMOS row. A gate on ready_a makes X and ready_a a latch, which moved ready_d by only 2.4 to 5.5 ns but sent the stability bench's transient operating point at tt, range low, -40 C into NaN with either layout's wiring, where the gate on D converges. The drawn change is the gate's track in the start-up's PMOS row, and signoff/refcore.toml ends SIGNOFF PASS with the same area and phase margins (57.18, 63.76 and 69.77 deg). Every startup row keeps its verdict, the lsb bench gives the same figures at all 12 corner points, and startup_mc moves no sample by more than 0.0012 points (tt, 30 samples). The runs below are on the extracted core, before on commit f65b8ef and after on this change, with the currents from an operating point at the corner's temperature, range low, vset 0.85 V.

  | Figure (run) | Gate on vss | Gate on D |
  |---|---|---|
  | xpx current at tt, ss_cold, ff_hot | 5.80, 5.28, 5.76 uA | under 1 fA, under 1 fA, 1.2 pA |
  | vdda current at tt, range low and high | 202.2, 161.4 uA | 196.4, 155.6 uA |
  | settle_us (startup, ss_cold, range low and high) | 0.0159, 0.0151 us | 0.0124, 0.0114 us |
  | ready_d rises on the ramp (startup, tt, range low and high) | 8.3684, 8.3654 us | 8.3536, 8.3507 us |
  | ready_d rises on the ramp (startup, ss_cold) | 9.8426, 9.8394 us | 9.8240, 9.8208 us |
  | ready_d rises on the ramp (startup, ff_hot) | 7.1429, 7.1407 us | 7.1323, 7.1298 us |
  | ready_d rises after the step (startup, tt, ss_cold, ff_hot, range low) | 1.1194, 1.3487, 0.9779 us | 1.1086, 1.3335, 0.9720 us |
  | ramp_ready_early_us and step_ready_early_us (startup, every point) | 0 us | 0 us |
  | dip_ready_early_us (startup, tt, range low and high) | 0.1115, 0.1222 us | 0.1128, 0.1224 us |
  | dip_ready_early_us (startup, ss_cold) | 0.0748, 0.0760 us | 0.0749, 0.0765 us |
  | dip_ready_early_us (startup, ff_hot) | 0.1376, 0.1524 us | 0.1364, 0.1529 us |

  dip_settle_us falls by 18 to 20 ns and step_settle_us by 6 to 16 ns, the tap peaks move by at most 0.1 mV and the final errors by at most 0.00004 points.
- **The ready down-shifter drew 30.5 uA from vdd in operation.** Its lv pull-up (xpd, 0.5u/0.5u, gate on vss) held yd up against xnd whenever ready_h was high, that is, all the time the converter runs. yd is now pulled up through an hv NMOS from vdd whose gate is rpl, ready_h's complement in the vdda domain, and pulled down by xnd as before. A weak lv pull-up (0.15u/10u) stays only to hold ready_d low while vdda is down. In operation vdd now supplies 0.58 uA at tt, 0.45 uA at ss_cold and 0.65 uA at ff_hot outside the comparators and clock buffer (operating points of core, mirror and ladder, schematic). ready_d falls 4.1, 4.3 and 4.2 ns after ready_a at tt, ss_cold and ff_hot, where it fell 4.3, 4.6 and 4.4 ns after (mirror alone with ready_a stepped, schematic, with xcr2 as in the next entry), so the open race of R6 does not grow.
- **ready_d rose earlier without the ratioed pull-up.** yd now crosses vdd/2 near xnd's threshold, at about 0.8 V of ready_h instead of 1.07 V, so ready_d rose 14 to 47 ns earlier (startup, every corner, commit f65b8ef). xcr2 went from 8 to 9.3 um a side, 35% more capacitance on ready_h's slow ramp. The time from the LSB's last entry into 5% to the rise of ready_d, on the ramp and after the step, is now 14.9 to 93.8 ns (startup, tt, ss_cold and ff_hot, both ranges, extracted core), where it was 20.3 to 128.5 ns before the mirror and X pull-up changes (commit cf18487); the least is after the step at tt in range high. ramp_ready_early and step_ready_early stay 0 at every corner.
- **The range leaker drew 10.3 uA from vdda in range high, and range stayed high with vdd down.** xnlk (0.3u/10u, gate on vdda) pulled rh down against xpl2 all the time the range was high, which held rh at 3.08 V instead of 3.3 V at tt. Being the weaker device, it only biased the latch as both supplies came up: with range high and vdd then falling to 0 V, rh stayed at 3.08 V (2.79 V at ss_cold, 3.37 V at ff_hot), so the 20 mV range stayed selected while vdd was down. The leaker's gate now comes from vdn, which an hv NMOS with its gate on vdd holds low whenever vdd is up, against a weak hv PMOS (0.3u/20u, 0.49 uA at tt) whose gate sits on vdd, so that its oxide sees vdda - vdd. The leaker (1u/0.5u) now outpulls xpl2, and rh falls to 0 V while vdd is down and returns to vdda with it at tt, ss_cold and ff_hot (mirror alone with vdd cycled, schematic). In operation the leaker draws nothing, and vdda supplies 9.8 uA less in range high at tt.
- **Parks and dummies cost CPU without setting a ratio.** xrps (5 units), xrpk (38), xrds and xrdk (11 each) are now one bent rppd each, within 0.04% of the unit strings at tt, 27 C (l of 8.695, 28.365 and 13.145 um a segment with 3, 9 and 5 bends). Together with the start-up's bent devices the ramp deck holds 392 rppd instances instead of 549. A 16-sample copy of the CI ramp deck at tt, range low, vset 0.85 V (5 us of power-up and 43 clocked cycles) took 181 s of CPU instead of 220 s with every code equal, on the default solver.
- **The stability bench lost a point after the start-up was redrawn.** At ff_hot, range low, -40 C Newton now fails at the first operating point, and gmin stepping ends in the zero-current state, where the unbiased OTA holds vg at 3.07 V against M_s, so the bench finds no unity-gain frequency. The bench's own node set leaves out most of the named nodes, and with the lsb bench's node set in its place that point converges by Newton at 58.90 deg, as it did before the change. The other 17 points move by at most 0.08 deg (stability, tt, ss_cold and ff_hot, extracted core), and 14 of the 18 reached their operating point through gmin stepping or the transient operating point before the change as well. Such points hang on small changes. At tt, range low, -40 C the unchanged circuit with the new layout's wiring ends its transient operating point in NaN while the changed one converges, and there the lsb bench's node set does not help, because the comparators' latches are left unset. The stability bench now carries the node set of the next entry.
- **Stability's operating point rested on ngspice's fallbacks.** With every change of netlist in this round (bent resistors, the front-end level, the mirror and the X pull-up) other points of the 18 lost Newton, and gmin and source stepping and the transient fallback either ended in singular matrices in the rppd strings (a unit of a degeneration string in the well on vdda), in the zero-current state, or in a false state with a margin of 422 deg (ss_cold, range high, 125 C). The fallbacks also took the planted nulling-resistor fault's runs apart, so that one of its 18 points gave no figure, which catches nothing. Two things were missing from the node set. The comparators' nodes: with the clock low each latch sits in reset, but its SR latch is bistable and its tail and preamp outputs float, and without them Newton failed at tt, -40 C, range low even from an exact core node set, while the same deck without the comparators converged at once. And the temperature: the node set held the 27 C values, up to 0.1 V off at -40 and 125 C on the bipolar nodes, and the cascode sources were set 0.3 to 0.6 V above their real place. The bench now sets the comparators' nodes and takes the core's values as a line in temperature and, through vdd, in process, read from converged points; the control block sets tk from the corner's temperature and rebuilds the circuit. Newton then converges at 14 of 18 points, the other 4 (at 125 C, tt and ss_cold) land through the fallbacks at the margins that Newton gives there in other runs, and the fault gives a figure at all 18 points (37.3 to 52.9 deg). The worst margin stays 57.50 deg (ff_hot, 125 C, range low), and the largest is now 70.49 deg where a fallback had given 70.9 and 422 deg (stability, every corner, extracted core). KLU stays in the bench (640 s against 920 s on the default solver in its own measurement); on the default solver with the old node set two clean points gave no figure.

## Comparator

- **Neutralisation capacitors doubled the kick.** The kick is almost entirely common mode, so cross-coupled capacitors added to it. Hold capacitors (80 fF) on the preamp outputs replaced them.
- **No room for a cascoded pair.** With the inputs at 1.10 V and vdd at 1.08 V the pair's source sits near 0.68 V, and a cascode with its gate at vdd pushes the pair into triode.
- **Latch offset of 7.6 mV sigma.** The first latch had small cross-coupled devices, a kick that starved its inputs, and a NAND SR latch whose load followed q. Larger latch devices, a weak tail, inverters and a NOR SR latch brought the comparator to 2.26 mV sigma (offset bench, tt, 30 samples).
- **Preamp pair in triode when slow and hot.** At ss, 125 C and vdd 1.08 V with both inputs at 1.10 V, the 46 kohm loads left the pair with 0.04 V of Vds against 0.17 V of Vdsat and a gain of 0.55. One sample never changed its decision within 20 mV and another sat at -15 mV (offset bench, scratch corner ss_hot_low, 30 samples). The pair's threshold is only 0.28 V there, so its outputs would have to sit above about 0.92 V, and no useful load drop gives that. The gain is the load drop times gm/Id, so the loads were cut to 33 kohm (0.2 V drop at tt) and the pair was widened for a higher gm/Id. The gain stays at 4.1 at tt, is 3.0 at ff_hot and about 0.9 in that crossing.
- **Offset sigma 2.26 mV against the 2.0 mV budget.** Runs with the mismatch of all but some devices switched off (mm_ok=0) split it into the preamp (1.72 mV), the latch input pair (0.90 mV) and the cross-coupled pairs (1.17 mV), all referred to the input (offset bench, tt, vcm 0.68 V, 30 samples). The preamp pair went from 12 to 24 um2 and its loads to 1 um width, the latch input pair from 2 to 3 um2, and the cross-coupled pairs from 0.8 to 4 um2. The preamp alone now gives 1.20 mV.
- **A larger latch pair tripled the kick.** A 6 um2 latch input pair took the kick into 8 kohm from -10.8 to -31 mV, because its channel charge is drawn from om and op. The pair stays at 3 um2, and the hold capacitors grew to 150 fF (kick deck, tt, -10.4 mV).
- **Latch too slow at ff_hot.** With the larger latch on the 0.5 um tail, a decision at 0.5 mV took 1.2 ns at ff_hot, and in one sample a bisection step close to the threshold had not resolved 3 ns after the edge, which voided the run. The tail went to 0.7 um, and the slowest decision at ff_hot is now 0.87 ns (offset, ff_hot, 30 samples). Both times are row decision_time's, the lower latch node at half supply, which both nodes reach before the latch regenerates.
- **Threshold follows the previous input.** The preamp loads and the hold capacitors give om and op a time constant of about 6 ns, so 28.5% of an input step taken just after one decision is still missing at the next (tt, vcm 0.68 V), 33% at ss_cold and 54% at 200 MHz. With the input 20 mV beyond the threshold in the cycle before, the threshold moves by -11.4 mV between a high and a low previous decision at tt and by -13.4 mV at ss_cold (hysteresis bench, row hysteresis). The decision's own part, taken from a second swing of 5 mV, stays within 0.12 mV at every corner, so the latch leaves almost nothing on om and op. On the ramp bench the input rises 0.125 LSB a cycle, and this lag reads each rising transition about 0.075 LSB late. Not yet fixed, because a shorter time constant needs smaller hold capacitors (more kick) or lower loads (more preamp current).
- **Kick still on t1 at the next decision.** One comparator into the 8 kohm of t1 leaves -1.1 mV (0.112 LSB) there when the next clock edge starts, at ff_hot and vcm 1.10 V (kick deck, row kick_residual_t1). It is the same after a high and a low decision within 5 uV, so it is a fixed shift of the lowest taps and no memory. Not yet fixed.
- **Third decision changes more than once near the threshold.** The offset bench gives all three cycles the same input, and the decision memory moves each cycle's threshold with the decision before it. In 13 of the 180 samples the third decision therefore changes at least three times within 13 to 180 uV (tt 5 samples, 22 to 82 uV; ss_cold none; ff_hot 8 samples, 13 to 180 uV), with the first or second decision different between the changes. A bisection and any other search can bracket different changes, and the offset is only defined to that width in these samples. Without mismatch the first decision itself flips back and forth between about 95 and 160 uV (tt, vcm 0.825 V), so the third one changes at least seven times there. Not fixed, because it is the threshold memory above seen from a constant input.

## OTA

- **Phase margin 64.6 deg at ff_hot with a 25 kohm nulling resistor.** The second-stage gm is lowest at 125 C. The resistor was raised to about 57 kohm, which moves the zero onto the output pole (70.9 deg with a linear stand-in for the core).
- **Offset sigma 1.54 mV with an 80 um2 pair.** The load mirror added half as much again. A 120 um2 pair and longer loads gave 1.24 mV.

## Benches and simulator

- **Whole-converter operating point not found.** Latches and the reference loop defeat gmin and source stepping for the full converter, so the ramp starts from power-up with the clock held low until the reference has settled.
- **Timestep too small at PWL breakpoints.** The rppd model's internal branch currents stall the step. The transient benches ease abstol to 100 pA and vntol to 10 uV, and put unused PWL corners beyond the run.
- **alterparam takes only the first assignment of a line**, and string comparison in a control `if` does not work. The startup bench sets one parameter a line and numbers its cases.
- **A DC temperature sweep that starts at -40 C fails its fresh operating point.** The lsb bench sweeps outwards from 27 C in two runs.
- **No ready at ss_cold within 2 us.** The first ramp held the clock low for 2 us of power-up, which is enough at tt, but at ss_cold ready rose only 108 samples into the ramp. The power-up phase is now 5 us; it costs little because the clock is held low.
- **Start stuck at ss_cold with 5 mV of OTA offset raising vg.** The current stays near half nominal, with S at 0.6 V, under M_n's threshold, while the railed OTA outpulls M_s (1u/4u). A scratch run with M_s at 4u/0.5u started the core (-3.5%) but stretched ready_d past the LSB on the dip, so the change is not in yet (signoff/pending).
- **Slow ready at ss_cold.** The weak pull-up on X is nearly as strong as the stack through R_d there, so X falls over some 3 us and the startup row is missed (1.58 us). A faster pass-gate chain did not help, because X is the limit (scratch run, ss_cold).
- **Timestep too small at vset in one start-up sample** (startup_mc, ss_cold sample 13 at 9.42 us, and tt sample 3 at 6.0 us before that). With ngdebug set, ngspice reports every node of the Newton solution as NaN, so a device evaluation failed and vset is named only because it is the first node not held by a source. At ss_cold it came on the edge of ready_a, where rpb falls in under 2 ns and the channel charge of xprp and xnrp pulls rp to -0.1 V, which kicks the ladder through the pass devices while it still hangs from vset alone. At tt it came in a quiet 10 ns step with the pass devices off, so no circuit event is common to both. The NaN belongs to one exact sequence of steps: 1 fF on vset, a pause and resume of the run at 9.4 us, or the resized comparators each removed it, and every such run ends at -1.88%. The start-up benches now carry the top level's wire loads, which converge in all 60 runs and move no sample by more than 0.0015 points of LSB error (startup_mc, tt and ss_cold, 30 samples). In the startup bench the loads add at most 0.014 us to a settling time and move no peak tap by more than 0.1 mV, and every row keeps its verdict (tt, ss_cold and ff_hot). The 1 Tohm shunt on every node of startup_mc did not prevent the NaN at ss_cold, and tt sample 3 now converges without it. This does not rule out the NaN at another sample or seed, because its device is not yet known.
- **A ramp run took 10 to 15 CPU minutes.** Profiling a 16-cycle ramp at tt showed that matrix load, that is device evaluation, took 203 of its 258 s. The d_cosim encoder is an XSPICE device, and ngspice then sets trtol to 1 for the whole circuit, which doubles the steps of every clocked cycle. The ramp decks now set xtrtol back to 7, which took that short ramp from 259 to 173 s of CPU with every code equal. Two further cuts were tried and taken out again. A 10 ns cap on the step (ngspice otherwise caps it at the 1 ns print step, so the 5 us power-up costs 5000 points) and a reltol of 3e-4 took one full run at ss_cold from 661 to 274 s of wall time with other runs beside it, but with the larger comparator the step collapsed near the first clock edges at tt and ff_hot in two CI runs (with and without the looser reltol), while 40-cycle test ramps with xtrtol alone ran through at both points.
- **Ramp still over its CPU budget of 6 minutes.** Two more cuts were measured on one ramp (range low, vset 0.85 V, fclk 100 MHz) with other runs beside it. A power-up of 3 us in place of 5 us (ready_d rises at 1.75 us and the ladder span is within 0.5% at 1.86 us at ss_cold) saved only 2.5% of CPU (522 to 509 s at ss_cold), because the clock is held low there and the steps are cheap. A reltol of 2e-4 in the ramp deck cut the CPU by 25% at ss_cold (522 to 391 s) and 17% at tt (441 to 365 s) with every code of every cycle equal, but at ff_hot, range high, vset 0.95 V the run stopped with a time step too small at 6.09 us. Neither cut is in.
- **startup_mc lost 14 of its 30 samples at ss_cold in CI.** With this round's netlists the operating point with vdda at 0 V, where every core node sits near 0 V and the bipolars carry no current at -40 C, left Newton, gmin and source stepping and the transient fallback (a time step too small at an npn13G2 of Q2), so those runs gave no figure (CI of commit c934529). The deck now starts its transient from every node at 0 V (uic), which is what a power-up from zero is, and all 60 samples give a figure. Where both starts gave one, the final LSB errors differ by at most 0.0015 points (startup_mc, tt and ss_cold, 30 samples each, extracted core).
- **Ramp on KLU with a looser reltol.** A 16-sample copy of the CI ramp deck at tt, range low, vset 0.85 V (5 us of power-up with the clock held low, then 43 clocked cycles, the ramp compressed into 16 samples) took 220 s of CPU on the default solver. With every code and the power equal it took 181 s on KLU, 146 s on KLU with reltol 2e-4, 124 s with 5e-4, and 142 s on KLU with trap integration (old netlists); on the new netlists with the bent resistors 157 s on KLU, 116 s with 5e-4, 102 s with 1e-3 and 99 s with trap and 5e-4. At reltol 1e-3 a clocked cycle took 79 time points, 27 of them in the nanosecond after the rising edge and 25 after the falling edge, against about 210 at 1e-4. The power-up alone took 45 s (5,000 points at the 1 ns cap).
- **Time step too small at the start of a clock edge with reltol 1e-3.** The full ramp at 1e-3 with a 2 ns step cap stopped at 3 of 5 points at tt (3.15, 3.65 and 3.92 us), and with the 1 ns cap at ff_hot, range high, vset 0.85 V (3.37 us); both name an npn13G2 of Q2 in the extracted core, and every stop falls on the first point of a rising clock edge. The run is repeatable to the step, and the same deck stopped at 3.45 us ran through, so the failure depends on the exact sequence of steps. At that ff_hot point it stayed with itl4 of 100, rshunt of 1e12, vntol of 1e-4, the default solver and a clock without breakpoints (a tanh of a sine), and moved to 4.44 us with trap; reltol 5e-4, 7e-4 and a chgtol of 1e-15 ran through. The ramp deck takes KLU and reltol 5e-4 with the 1 ns cap. The failure mode stays possible after any change of netlist, so a ramp that stops this way is first rerun at a lower reltol.
- **Step cap and power-up of the ramp.** A 2 ns cap took the 16-sample copy at reltol 1e-3 from 102 to 71 s with every code equal, but it is part of the failures above; with 5 ns ready fell low from cycle 15 on, and with 10 ns (KLU, 1e-4) the first clocked step did not converge. The ramp instead holds the clock low for 3 us in place of 5 us and reads the first sample after 20 cycles in place of 24: the encoder's reset, two synchroniser stages and 16 cycles of ready count take 19, so one is spare.
- **Trapezoidal integration in the ramp, tried and left out.** The configuration integrates with gear. With `method=trap` in the ramp deck (KLU, reltol 5e-4), single runs alone on the machine took 259 s of CPU in place of 338 s at tt and 262 s in place of 363 s at ss_cold (range low, vset 0.85 V, commit 494ec7c), with every code of all 131 cycles equal there and at ff_hot, range high, vset 0.95 V. Over all 18 points, though, ff_hot, range high, vset 0.85 V stopped with a time step too small at 3.33 us, at the same npn13G2 of Q2 (x398) and the same first clock edges as the failures at reltol 1e-3 above, and ff_hot, range low, vset 0.95 V changed 23 of its codes (ramp at tt, ss_cold and ff_hot, not CI). The ramp stays on gear.
- **vdda_off on the default solver with trtol 1.** The power-sequence deck runs the encoder through d_cosim, so ngspice had set trtol to 1 there too, and it solved 10,688 time points in 30 cycles. With xtrtol set back to 7 and KLU, as in the ramp, it takes 6,547 points and 143 s of CPU in place of 227 s alone on the machine; ready, code and flags stay low, and the current from vset reads 0.0290 uA in place of 0.0273 uA (vdda_off, tt, extracted core).
- **KLU in startup_mc, tried and left out.** Since the deck starts from uic it has no operating point for KLU to lose. On KLU the 30 samples at tt and the 30 at ss_cold gave the same figures to the last digit printed (-4.9629 to 5.7345% and -3.6438 to 5.268%) and took 886 s of CPU at each corner, both corners running at once on 8 cores; in CI on the default solver the 60 runs took 1,688 s of wall time beside the other runs, so KLU saves nothing measurable there (startup_mc, tt and ss_cold, extracted core, not CI).
- **Mismatch samples of the lsb bench without a clean operating point.** Some samples failed Newton at one step of the temperature sweep, and ngspice fell back on gmin and source stepping and a transient operating point, which can land in a wrong state (7% error and 550 ppm/C in one sample). The lsb and stability benches now set the first point near the normal state with .nodeset, allow more iterations, and give the internal nodes of the rppd strings a 1 Tohm path (rshunt), so every step starts from the step before.
- **The lsb bench on the extracted core fell into ngspice's fallbacks** in 16 of 72 CI runs, which took up to 779 s each and 9,268 s of CPU in all, and at ss_cold, range high, vset 0.95 V the transient fallback ended in a false state (100% error). Runs without the fifteen comparators converged by Newton in 2.5 s and gave 0.73% there. In DC the comparators draw only gate leakage, which moved no figure by more than 1e-4 of itself at tt and ff_hot, and their SR latches have no state of their own, so the bench leaves them out. The 1 Tohm shunt on every node then still sent Newton into the fallbacks in some mismatch samples, and the fallback gave 4.21% in one where Newton gives 0.91%. Without the shunt all twelve corner points converge by Newton (lsb, tt, ss_cold and ff_hot), and 57 of the 60 mismatch samples at tt; three still stop on a singular matrix in an rppd string and fall back. KLU without the shunt failed in five other samples, and a first point with a 1 Gohm shunt ahead of the sweeps left one sample without any figure and sent a corner point into the fallback. A 1 Gohm shunt throughout converges but moves the LSB by about 1%.
- **Stability runs under the planted nulling-resistor fault found no operating point** at ss_cold, -40 C, range high: Newton, gmin and source stepping failed, and so did the transient operating point. The node set still held the first cut's A' and B' (0.89 V against 1.15 V now) and left the range level shifter, a cross-coupled pair, to settle on its own. The stability bench now starts from the converged state at 27 C, with vg, ready_a and the level shifter's nodes taken from the corner's supplies and range. All 18 runs of the fault give a figure (38.4 to 50.3 deg) and all 18 clean runs meet the row (stability, tt, ss_cold and ff_hot). One clean run (tt, -40 C, range high) still reaches its first point through ngspice's transient operating point and lands in the normal state (70.0 deg, as in its neighbours). A DC temperature sweep from 27 C ahead of the AC analysis does not help, because the AC analysis solves its operating point afresh.
- **Offset bench at 13 s of CPU a run** (2,277 s for its 180 runs in CI). The bisection took 14 transients of 25 ns over +-20 mV, with the 10 ps print step as the largest step, and two more for the decision time. The search now probes where the threshold is expected instead of halving. Every probe also reads the latch imbalance v(la) - v(lb) of all three cycles at 13 times after the edge, and the next probe goes to the zero interpolated at the latest time at which both bracket ends are still below 0.2 V, a little past it. A coarse pass with a 50 ps largest step starts from probes at 0 and at 5 mV on the side that the first one points to, extrapolates further when the threshold lies beyond, and stops at a 32 uV bracket. A fine pass with 10 ps steps starts again at the coarse estimate and stops at the old 2.44 uV, so the coarse probes never form the final bracket. The decision time is taken with a 20 ps step. A threshold beyond 20 mV still prints 1000 mV. The runs below are the offset bench on the comparator schematic, 30 samples at vcm 0.68 and 1.10 V per corner, two runs at a time, and the CPU is the sum of the runs.

  | Corner | CPU before | CPU after | Transients a run after (coarse + fine + decision) |
  |---|---|---|---|
  | tt | 780 s | 336 s | 6.4 + 3.1 + 2 |
  | ss_cold | 788 s | 320 s | 6.6 + 2.5 + 2 |
  | ff_hot | 808 s | 381 s | 6.3 + 3.8 + 2 |
  | all | 2,376 s | 1,036 s | |

  | Point | Sigma before | Sigma after | Mean before | Mean after |
  |---|---|---|---|---|
  | tt, 0.68 V | 1.6751 mV | 1.6749 mV | 0.2821 mV | 0.2843 mV |
  | tt, 1.10 V | 1.6856 mV | 1.6871 mV | 0.3289 mV | 0.3312 mV |
  | ss_cold, 0.68 V | 1.4197 mV | 1.4197 mV | 0.2231 mV | 0.2229 mV |
  | ss_cold, 1.10 V | 1.4352 mV | 1.4352 mV | 0.2444 mV | 0.2445 mV |
  | ff_hot, 0.68 V | 2.3113 mV | 2.3331 mV | 0.4272 mV | 0.4331 mV |
  | ff_hot, 1.10 V | 2.3794 mV | 2.3628 mV | 0.5272 mV | 0.5369 mV |

  In 167 samples the offset stays within 2.44 uV of the bisection and decision_ns within 0.8% (ff_hot, vcm 0.68 V, sample 9, from the 20 ps step). The other 13 bracket another change of the third decision (Comparator), which we checked with runs 1.22 uV either side of both values. Their decision_ns moves by up to 4.6%, because it is timed from the other threshold.
- **Offset cuts that were not taken.** A 50 ps largest step in the bisection alone cut the CPU to 857 s, but it moved the offset by up to 71 uV at tt and 168 uV at ff_hot (partly onto other changes of the decision) and decision_ns by up to 5.6% at ff_hot, because the step then follows the error control and changes from one input to the next. With 20 and 30 ps one ff_hot sample still moved by 159 and 164 uV. An interpolating search with every probe at 10 ps took 8.4 transients a run instead of 14 (tt), which the coarse pass now brings down further. Interpolating the earliest cycle whose decision differs from the first probe on, rather than below 50 uV, took 12 probes on eight hard samples against 9. Coarse brackets of 16 and 64 uV changed the CPU by less than 5% (24 samples).

- **Node sets into the core lost one level down.** The start-up and stability benches and the converter now take the mirror, ladder, comparators and wire loads from one front-end level (ravik_frontend). With the reference core inside that level, every stability run on the extracted core stopped on a .nodeset syntax error. signoff renames a path into the core's start-up and OTA (xcore.xstart.d to xcore.xstart_d) only where it begins at an instance of the extracted cell at the deck's top level, so xfront.xcore.xstart.d stayed as written and named no node. The core therefore stays at the top of each deck, one line beside the front end. Before and after the change every printed figure of startup (tt, ss_cold and ff_hot, both ranges), startup_mc (tt and ss_cold, 30 samples each) and startup_offset (schematic, three corners) is equal to the last digit, and the start-up waveforms are equal bit for bit. The converter's own benches were spot-checked at tt: one ramp (range low, vset 0.85 V, 100 MS/s) gives every transition and flag as before and 1.339344 mW against 1.339348 mW, and vdda_off moved its vset current from 0.02731 to 0.02726 uA.
- **Stability lost its operating point with every wire load in.** The stability bench had carried only the 50 fF on vg. With the front end's other wire loads in place as well, the default solver left Newton at ff_hot, -40 C, range high and ended in a state with a loop gain of -48 dB at 10 Hz, so that run gave no figure. With every load at 0 fF it failed in the same way, so the loads change the solver's path rather than the circuit. On KLU all 18 clean runs converged, but under the planted nulling-resistor fault the run at tt, -40 C, range low stopped with a time step too small in the transient fallback, and a run that stops on an ngspice error voids the row instead of failing it. Where Newton converged the loads moved the margin by under 0.01 deg. The front end therefore takes a parameter (wires=0) that keeps the load on vg alone, and the stability bench uses it on the default solver. All 18 clean runs then meet the row and all 18 runs of the fault give a figure (37.3 to 50.4 deg). Against the bench before the change, every point that reached its operating point without the transient fallback gives the same figures within 0.0001 deg, 1e-5 dB and 2 Hz. Six of the eight points that went through the fallback in either run moved, by up to 0.15 deg of margin and 0.043 dB of DC gain (ss_cold at -40 C and 27 C, tt at -40 C), because the order of the netlist changes where the fallback lands. The worst margin stays 57.50 deg (ff_hot, 125 C, range low).
- **KLU measured in the start-up and stability benches, and left out.** Each deck ran at the same points on KLU and on the default solver with the front end in place (extracted core, startup_offset on the schematic). The CPU times below are summed over a bench's runs, and because the machine was shared, repeated runs of one deck on the default solver spread by up to 17%. startup (tt, ss_cold and ff_hot, both ranges) took 432 s on KLU against 374 to 427 s, needed gmin stepping at ss_cold where the default solver converges by Newton, and moved no figure by more than 0.0007 us or 37 uV. In startup_mc (tt and ss_cold, 30 samples each) KLU found no operating point at vdda 0 V in 8 of the 30 tt samples, where gmin and source stepping and the transient fallback all failed, so those runs gave no figure. The other 52 samples agree within 0.0013 points of LSB error, and the 30 at ss_cold took 604 s against 636 to 687 s. startup_offset (schematic, both ranges at three corners) took 197 s against 180 to 192 s with every figure within 0.002 us. stability took 595 s on KLU against 920 to 923 s, and all 18 runs converged, with margins within 0.002 deg and a DC gain 0.02 to 0.03 dB higher where both solvers converged by Newton. At tt, 125 C, range high, however, KLU went through source stepping and the transient fallback where the default solver needs gmin stepping alone, and under the planted nulling-resistor fault the run at tt, -40 C, range low stopped with a time step too small in the transient fallback, which would void the row rather than catch the fault. The start-up decks therefore stay on the default solver. KLU saves CPU clearly only in stability (about 35%), against the 24% it saved on a ramp-length transient, and stability runs on it since its node set was completed (the entry on stability's operating point).
- **False LSB at ss_cold, range high, vset 0.85 V after the start-up resistors were bent.** The lsb bench's first operating point lost Newton (singular matrix in the mirror's xrps) and ngspice's transient fallback found the normal state, but the sweep from 27 to 125 C that follows it started in a wrong one, at 20.43 mV at 27 C against 20.12 mV in the sweep before. The point read 2.15% and 126 ppm/C (lsb, ss_cold, extracted core, commit 581cd9a) where the unit strings gave 0.61% and 9.4 ppm/C. With the sweeps swapped the wrong state moves to whichever sweep follows the fallback, and the same deck on KLU converges by Newton and gives the unit strings' figures to the last digit (0.61%, 9.38 ppm/C, 20.097 mV at 125 C). The resistors carry no LSB current, so the change only moved Newton's path. The node set of the next bullet removes it.
- **The lsb bench's false point moved when the mirror's parks and dummies became bent devices.** On commit f65b8ef, ss_cold, range low, vset 0.95 V lost Newton at its first point and read 2.40% and 128.4 ppm/C, where the normal state gives 0.83% and 8.41 ppm/C, while range high, vset 0.85 V converged again. Two of the 60 mismatch samples at tt also took the fallbacks and read 7.42% and 491 ppm/C (range low, sample 9) and 4.22% and 147 ppm/C (range high, sample 25) instead of 0.45% and 10.5 ppm/C and 3.89% and 49.1 ppm/C, which took lsb_mismatch_high from 8.79% to 9.80%. Every time, the first sweep's fallback found the normal state at 27 C, and the second sweep then converged by Newton into a false one (10.240 mV at 27 C against 10.083 mV). A reset between the sweeps avoids that, but the transient operating point is itself a little off (0.845% against 0.832%), so only Newton gives the right figures. The node set now covers all 61 named nodes of the core, the mirror and the start-up, where it held 28, and top, bot and the mirror's drains follow vset. All 12 corner points and all 60 samples then reach their first point by Newton, the three false points take the figures above, and no other figure moves by more than 1.2e-6 points of error or 2e-4 ppm/C (lsb, tt with 30 samples, ss_cold and ff_hot, extracted core). The 12 corner points took 15 s of CPU instead of 134 s, and the run with samples at tt 56 s instead of 300 s. The schematic core (ss_cold) and the characterisation's copy of the sweep (ss_cold, both ranges) also converge by Newton. KLU with the old node set converged at the three failing points too, at 4.2 s a point against 0.9 s. The deck has no second attempt, because `option klu` and a reset in the control section do not change the solver.

## Encoder testbench

- **ready_d fell some 2 ns after the pass devices let the ladder go (R6).** ready_d came from ready_h through the down-shifter, and ready_h fell only after rp had fallen far enough for rpl to rise, which is below the level where the pass devices stop carrying the mirror current. The down-shifter's pull-down now has an hv NMOS gated by ready_a in series (xnda), and an hv NMOS gated by rpb pulls yd up (xnub), so ready_d falls about 0.4 ns after ready_a while the LSB leaves 5% about 1 ns after it. With ready_a cut in 100 ps, the previous mirror kept ready_d high for 1.62 to 1.93 ns with the LSB outside 5%, and the new one for none (ready_fall, tt, ss_cold and ff_hot, extracted core).
- **A code sampled after the reference was lost could be presented with ready high.** ready_d reached the output bank only through the two synchroniser stages, so after a fall of ready_d between two edges the sample of the next edge, taken on a ladder that the pass devices had already let go, was registered one edge later while ready still read the synchroniser's old high, and with the clock stopped ready could not fall. ready_d now clears both stages asynchronously, and the second stage clears the count, ready and the bank, released just after a rising edge. The testbench checks at every edge with ready high that ready_d had been high since before the sampling edge, and a monitor checks that every fall clears the outputs within 0.1 ns; on the previous RTL it finds 159 failures, 48 of them such codes.
- **A compile failure of the reset test still printed its figure.** The script read the figures from logs that an earlier run had left in the same folder. It now deletes each top's image and log before compiling, so a top that fails to build or run gives no figure and the script exits non-zero.
- **Icarus 13 stops at array parameters** (packed or unpacked, "sorry: ... not supported yet"). The reset test's schedules are therefore scalar parameters of one lane module, instantiated four times.

## Encoder through the stock flow

- **Setup missed by 0.46 ns at 5 ns (flow_setup_slack).** therm is registered on the falling edge and code, over and under on the rising edge, so the bubble correction, the ones count and the flag compares shared half a period, 2.5 ns at 200 MS/s. At the slow Liberty corner (1.08 V, 125 C) with a 5% derate the worst path (therm_latched[9] to under) had 2.40 ns of logic between a 0.32 ns clock-to-output and a 0.22 ns setup time (flow/run.sh). The flow's timing repair sizes and buffers but does not restructure the count. A half-period target for ABC (ABC_CLOCK_PERIOD_IN_PS of 2500) changed nothing, because the flow's speed script ignores the delay target, and ABC's area script gave -0.60 ns. Three changes to the RTL, each with the same codes, flags and ready in the encoder testbench, closed it:
  - over and under come from the thermometer itself (all ones, all zeros) rather than from the count: -0.34 ns.
  - the majority moved ahead of the falling-edge bank, where the comparators leave time, so the second half holds the count alone: -0.38 ns with a tree of small adders.
  - the count is a carry-save tree of eleven full and half adders: +0.22 ns setup and +0.12 ns hold, no violation (flow/run.sh, routed).
- **KLayout DRC of the block.** The flow's minimal deck (`make drc` in the flow) reports 15 items on the routed encoder, all of them global density and coverage rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2) that hold for the whole chip after fill, and no width, space or enclosure error. The run is not part of flow/run.sh.

## Model and agreement bench

- **vvp crashed on the model's parameter file.** Icarus 13 ends with a segmentation fault on a `return` from inside a `for` loop of an automatic function, and on a character of a string compared with a string literal (`line[0] == "#"`). The parameter lookup now sets a flag and returns once, and comments are found with `substr`. Real ports (`input real`) work in Icarus 13 as written.
- **The lsb bench's node set stopped ngspice on the extracted core.** Inside the extracted core the start-up and OTA nodes are flat (xcore.xstart_d, not xcore.xstart.d), and a `.nodeset` on an absent node with an expression is a syntax error. The agreement bench renames probes inside the core's subcircuits when the netlist holds the core flat, as signoff does for its own decks.
- **Fifteen offset runs took most of the characterisation.** Each bisection of the offset bench takes about 13 s, so the fifteen taps cost 3.3 of 3.9 CPU minutes at tt. Without mismatch the comparators differ only in common mode, and the fifteen taps in range low gave 0.106 to 0.170 mV (tt), which is within 0.007 LSB. The bench now measures the first, middle and last tap and interpolates between them.
- **Every transition of the transistor ramp one step later than the model's.** The first agreement runs gave 0.125 LSB at every transition in both ranges (tt), because the preamp's output lags its input. On the ramp's slope of 0.125 LSB a period the comparator reads about 0.7 mV (0.07 LSB) low in range low, which with the 0.1 to 0.2 mV of systematic offset is past half a ramp step. The offset bench with vfb moving at the ramp's slope gives a lag of 5.3 ns in range low and 5.6 ns in range high (tt), and the model now decides on vfb as it was that long before the edge. On the same two transistor ramps the model then agrees at every transition.
- **The agreement bench lost one corner to a false operating point.** In CI the characterisation's LSB sweep at ss_cold, range low, vset 0.9 V lost Newton at its first point, and ngspice's fallbacks ended in a state that the quadratic fit missed by 5.27%, so the bench gave no figure there. The same deck converges by Newton on KLU. The characterisation now runs the sweep again on KLU whenever the first run needed a fallback (characterise, ss_cold).
- **Characterisation with the new offset search.** The offset decks as characterise writes them (static at 0.75, 0.825, 0.895, 0.965 and 1.05 V, moving at 0.895 and 0.9 V with the slopes of both ranges, at tt, ss_cold and ff_hot without mismatch) took 105 s of CPU against 279 s with the bisection. The moving decks and 9 of the 15 static ones agree within 2.1 uV. The other six moved by 9 to 65 uV (0.0065 LSB at most), because the third decision changes several times within that span (Comparator). At tt, range low the input delay then reads 5.65 ns instead of 5.29 ns, because the static offset at the middle tap moved by 44 uV. What the model applies on the ramp, that offset plus the delay times the slope, is the moving deck's offset, and that moved by 0.7 uV. The agreement bench was not run again with the new search.
