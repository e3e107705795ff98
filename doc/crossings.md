# Crossings

Each block's shortest bench was run once on the schematic at the crossings below by
`make crossings`, which calls `signoff sim` on crossings/ravik_crossings.toml. The rows
and their verdicts are signoff's own table for that run, copied unchanged. The offset
bench ran 30 mismatch samples at each crossing, the other benches ran without mismatch.
Each row names the commit that its run simulated. The runs were made in parts with the
script's --benches and --only options and collected with --collect. A bench marked not run
was not run to its end at that crossing.

| Crossing | Conditions |
|---|---|
| ss_hot_low | ss, 1.08 V, vdda 3.0 V, 125 C, passives wcs |
| ff_hot_low | ff, 1.08 V, vdda 3.0 V, 125 C, passives bcs |
| ff_cold_high | ff, 1.32 V, vdda 3.6 V, -40 C, passives bcs |
| ss_cold_bcs | ss, 1.08 V, vdda 3.0 V, -40 C, passives bcs |
| ss_cold_bcs_high | ss, 1.32 V, vdda 3.6 V, -40 C, passives bcs |
| ff_hot_wcs | ff, 1.32 V, vdda 3.6 V, 125 C, passives wcs |
| tt_low | tt, 1.08 V, vdda 3.0 V, 27 C, passives typical |
| tt_high | tt, 1.32 V, vdda 3.6 V, 27 C, passives typical |
| tt_vdd_low_vdda_high | tt, 1.08 V, vdda 3.6 V, 27 C, passives typical |
| tt_vdd_high_vdda_low | tt, 1.32 V, vdda 3.0 V, 27 C, passives typical |

| Crossing | Bench | Commit | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | offset | f2abcbc | comparator input offset sigma, no trim, at both ends of the ladder's common-mode range | at most 2.5 | 3.105 | mV | ss_hot_low vcm=1.1, sigma of 30 samples | 1.7865 | 3.105 | missed on the schematic |
| ss_hot_low | offset | f2abcbc | comparator systematic input offset, mean of the mismatch samples, both ends of the common-mode range | at least -1, at most 1 | 1.1782 | mV | ss_hot_low vcm=1.1, mean of 30 samples | 0.26107 | 1.1782 | missed on the schematic |
| ss_hot_low | offset | f2abcbc | comparator input offset sigma, no trim, at the slow cold and fast hot corners | at most 2.5 | 3.105 | mV | ss_hot_low vcm=1.1, sigma of 30 samples | 1.7865 | 3.105 | missed on the schematic |
| ss_hot_low | offset | f2abcbc | comparator decision from the clock edge, input 0.5 mV beyond the sample's own threshold | at most 1.5 | 0.90261 | ns | ss_hot_low vcm=1.1 sample 27 | 0.78936 | 0.90261 | met on the schematic |
| ss_hot_low | lsb | 0b08b45 | untrimmed LSB within 5% of 10.0 mV and 20.0 mV over -40 to 125 C | at most 5 | 0.83343 | % | ss_hot_low range=0 vset=0.95 | 0.61313 | 0.83343 | met on the schematic |
| ss_hot_low | lsb | 0b08b45 | LSB drift by the box method, -40 to 125 C | at most 200 | 9.3754 | ppm/C | ss_hot_low range=1 vset=0.85 | 8.3808 | 9.3754 | met on the schematic |
| ss_hot_low | lsb | 0b08b45 | LSB drift by the box method, -40 to 125 C, stretch goal | at most 100 | 9.3754 | ppm/C | ss_hot_low range=1 vset=0.85 | 8.3808 | 9.3754 | met on the schematic (stretch) |
| ss_hot_low | startup | 8d8d619 | LSB within 1% of final, after vdda reaches 3.0 V on a 10 us ramp from zero | at most 1 | -0 | us | ss_hot_low range=0 | -0 | -0 | met on the schematic |
| ss_hot_low | startup | 8d8d619 | highest tap voltage on the vdda ramp from zero (DR10) | at most 1.32 | 1.0522 | V | ss_hot_low range=1 | 0.97614 | 1.0522 | met on the schematic |
| ss_hot_low | startup | 8d8d619 | highest tap voltage through a dip of vdda to 1.2 V for 2 us (DR8, DR10) | at most 1.32 | 1.0527 | V | ss_hot_low range=1 | 0.97636 | 1.0527 | met on the schematic |
| ss_hot_low | startup | 8d8d619 | highest tap voltage starting from zero current at full vdda (DR10) | at most 1.32 | 1.0527 | V | ss_hot_low range=1 | 0.97636 | 1.0527 | met on the schematic |
| ss_hot_low | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda ramp from zero | at most 0 | 0 | us | ss_hot_low range=0 | 0 | 0 | met on the schematic |
| ss_hot_low | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda dip | at most 0 | 0.11004 | us | ss_hot_low range=1 | 0.092199 | 0.11004 | missed on the schematic |
| ss_hot_low | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, start at full vdda | at most 0 | 0 | us | ss_hot_low range=0 | 0 | 0 | met on the schematic |
| ss_hot_low | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset raising vg | at least -5, at most 5 | -3.4768 | % | ss_hot_low range=1 | -3.4768 | -3.3807 | met on the schematic |
| ss_hot_low | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset lowering vg | at least -5, at most 5 | 4.6131 | % | ss_hot_low range=0 | 4.5003 | 4.6131 | met on the schematic |
| ss_hot_low | stability | 0b08b45 | phase margin of the reference loop around the OTA | at least 55 | 69.408 | deg | ss_hot_low range=0 temp=125 | 69.408 | 74.572 | met on the schematic |
| ff_hot_low | offset | f2abcbc | comparator input offset sigma, no trim, at both ends of the ladder's common-mode range | at most 2.5 | 6.538 | mV | ff_hot_low vcm=1.1, sigma of 30 samples | 2.1348 | 6.538 | missed on the schematic |
| ff_hot_low | offset | f2abcbc | comparator systematic input offset, mean of the mismatch samples, both ends of the common-mode range | at least -1, at most 1 | 3.6886 | mV | ff_hot_low vcm=1.1, mean of 30 samples | 0.32837 | 3.6886 | missed on the schematic |
| ff_hot_low | offset | f2abcbc | comparator input offset sigma, no trim, at the slow cold and fast hot corners | at most 2.5 | 6.538 | mV | ff_hot_low vcm=1.1, sigma of 30 samples | 2.1348 | 6.538 | missed on the schematic |
| ff_hot_low | offset | f2abcbc | comparator decision from the clock edge, input 0.5 mV beyond the sample's own threshold | at most 1.5 | 0.87367 | ns | ff_hot_low vcm=1.1 sample 27 | 0.70315 | 0.87367 | met on the schematic |
| ff_hot_low | lsb | 0b08b45 | untrimmed LSB within 5% of 10.0 mV and 20.0 mV over -40 to 125 C | at most 5 | 0.62858 | % | ff_hot_low range=1 vset=0.85 | 0.41369 | 0.62858 | met on the schematic |
| ff_hot_low | lsb | 0b08b45 | LSB drift by the box method, -40 to 125 C | at most 200 | 30.702 | ppm/C | ff_hot_low range=0 vset=0.95 | 29.459 | 30.702 | met on the schematic |
| ff_hot_low | lsb | 0b08b45 | LSB drift by the box method, -40 to 125 C, stretch goal | at most 100 | 30.702 | ppm/C | ff_hot_low range=0 vset=0.95 | 29.459 | 30.702 | met on the schematic (stretch) |
| ff_hot_low | startup | 8d8d619 | LSB within 1% of final, after vdda reaches 3.0 V on a 10 us ramp from zero | at most 1 | -0 | us | ff_hot_low range=0 | -0 | -0 | met on the schematic |
| ff_hot_low | startup | 8d8d619 | highest tap voltage on the vdda ramp from zero (DR10) | at most 1.32 | 1.0495 | V | ff_hot_low range=1 | 0.97478 | 1.0495 | met on the schematic |
| ff_hot_low | startup | 8d8d619 | highest tap voltage through a dip of vdda to 1.2 V for 2 us (DR8, DR10) | at most 1.32 | 1.0504 | V | ff_hot_low range=1 | 0.97525 | 1.0504 | met on the schematic |
| ff_hot_low | startup | 8d8d619 | highest tap voltage starting from zero current at full vdda (DR10) | at most 1.32 | 1.0503 | V | ff_hot_low range=1 | 0.97517 | 1.0503 | met on the schematic |
| ff_hot_low | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda ramp from zero | at most 0 | 0 | us | ff_hot_low range=0 | 0 | 0 | met on the schematic |
| ff_hot_low | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda dip | at most 0 | 0.11102 | us | ff_hot_low range=1 | 0.097661 | 0.11102 | missed on the schematic |
| ff_hot_low | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, start at full vdda | at most 0 | 0 | us | ff_hot_low range=0 | 0 | 0 | met on the schematic |
| ff_hot_low | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset raising vg | at least -5, at most 5 | -4.5867 | % | ff_hot_low range=1 | -4.5867 | -4.4896 | met on the schematic |
| ff_hot_low | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset lowering vg | at least -5, at most 5 | 3.4981 | % | ff_hot_low range=0 | 3.3838 | 3.4981 | met on the schematic |
| ff_hot_low | stability | 0b08b45 | phase margin of the reference loop around the OTA | at least 55 | 60.846 | deg | ff_hot_low range=0 temp=125 | 60.846 | 63.827 | met on the schematic |
| ff_cold_high | offset | f2abcbc | comparator input offset sigma, no trim, at both ends of the ladder's common-mode range | at most 2.5 | 1.6165 | mV | ff_cold_high vcm=0.68, sigma of 30 samples | 1.6093 | 1.6165 | met on the schematic |
| ff_cold_high | offset | f2abcbc | comparator systematic input offset, mean of the mismatch samples, both ends of the common-mode range | at least -1, at most 1 | 0.36678 | mV | ff_cold_high vcm=1.1, mean of 30 samples | 0.31624 | 0.36678 | met on the schematic |
| ff_cold_high | offset | f2abcbc | comparator input offset sigma, no trim, at the slow cold and fast hot corners | at most 2.5 | 1.6165 | mV | ff_cold_high vcm=0.68, sigma of 30 samples | 1.6093 | 1.6165 | met on the schematic |
| ff_cold_high | offset | f2abcbc | comparator decision from the clock edge, input 0.5 mV beyond the sample's own threshold | at most 1.5 | 0.44526 | ns | ff_cold_high vcm=0.68 sample 27 | 0.39818 | 0.44526 | met on the schematic |
| ff_cold_high | lsb | 0b08b45 | untrimmed LSB within 5% of 10.0 mV and 20.0 mV over -40 to 125 C | at most 5 | 0.61993 | % | ff_cold_high range=1 vset=0.85 | 0.40834 | 0.61993 | met on the schematic |
| ff_cold_high | lsb | 0b08b45 | LSB drift by the box method, -40 to 125 C | at most 200 | 30.619 | ppm/C | ff_cold_high range=0 vset=0.95 | 29.296 | 30.619 | met on the schematic |
| ff_cold_high | lsb | 0b08b45 | LSB drift by the box method, -40 to 125 C, stretch goal | at most 100 | 30.619 | ppm/C | ff_cold_high range=0 vset=0.95 | 29.296 | 30.619 | met on the schematic (stretch) |
| ff_cold_high | startup | 8d8d619 | LSB within 1% of final, after vdda reaches 3.0 V on a 10 us ramp from zero | at most 1 | -0 | us | ff_cold_high range=0 | -0 | -0 | met on the schematic |
| ff_cold_high | startup | 8d8d619 | highest tap voltage on the vdda ramp from zero (DR10) | at most 1.32 | 1.0509 | V | ff_cold_high range=1 | 0.97535 | 1.0509 | met on the schematic |
| ff_cold_high | startup | 8d8d619 | highest tap voltage through a dip of vdda to 1.2 V for 2 us (DR8, DR10) | at most 1.32 | 1.0535 | V | ff_cold_high range=1 | 0.97672 | 1.0535 | met on the schematic |
| ff_cold_high | startup | 8d8d619 | highest tap voltage starting from zero current at full vdda (DR10) | at most 1.32 | 1.0534 | V | ff_cold_high range=1 | 0.97667 | 1.0534 | met on the schematic |
| ff_cold_high | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda ramp from zero | at most 0 | 0 | us | ff_cold_high range=0 | 0 | 0 | met on the schematic |
| ff_cold_high | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda dip | at most 0 | 0.088081 | us | ff_cold_high range=1 | 0.08401 | 0.088081 | missed on the schematic |
| ff_cold_high | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, start at full vdda | at most 0 | 0 | us | ff_cold_high range=0 | 0 | 0 | met on the schematic |
| ff_cold_high | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset raising vg | at least -5, at most 5 | -4.1278 | % | ff_cold_high range=1 | -4.1278 | -4.0233 | met on the schematic |
| ff_cold_high | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset lowering vg | at least -5, at most 5 | 3.9794 | % | ff_cold_high range=0 | 3.8589 | 3.9794 | met on the schematic |
| ff_cold_high | stability | 0b08b45 | phase margin of the reference loop around the OTA | at least 55 | 61.069 | deg | ff_cold_high range=0 temp=125 | 61.069 | 64.152 | met on the schematic |
| ss_cold_bcs | offset | f2abcbc | comparator input offset sigma, no trim, at both ends of the ladder's common-mode range | at most 2.5 | 1.525 | mV | ss_cold_bcs vcm=1.1, sigma of 30 samples | 1.5187 | 1.525 | met on the schematic |
| ss_cold_bcs | offset | f2abcbc | comparator systematic input offset, mean of the mismatch samples, both ends of the common-mode range | at least -1, at most 1 | 0.25643 | mV | ss_cold_bcs vcm=1.1, mean of 30 samples | 0.23511 | 0.25643 | met on the schematic |
| ss_cold_bcs | offset | f2abcbc | comparator input offset sigma, no trim, at the slow cold and fast hot corners | at most 2.5 | 1.525 | mV | ss_cold_bcs vcm=1.1, sigma of 30 samples | 1.5187 | 1.525 | met on the schematic |
| ss_cold_bcs | offset | f2abcbc | comparator decision from the clock edge, input 0.5 mV beyond the sample's own threshold | at most 1.5 | 0.74103 | ns | ss_cold_bcs vcm=0.68 sample 27 | 0.6437 | 0.74103 | met on the schematic |
| ss_cold_bcs | lsb | 0b08b45 | untrimmed LSB within 5% of 10.0 mV and 20.0 mV over -40 to 125 C | at most 5 | 0.72069 | % | ss_cold_bcs range=1 vset=0.85 | 0.50177 | 0.72069 | met on the schematic |
| ss_cold_bcs | lsb | 0b08b45 | LSB drift by the box method, -40 to 125 C | at most 200 | 30.365 | ppm/C | ss_cold_bcs range=0 vset=0.95 | 29.341 | 30.365 | met on the schematic |
| ss_cold_bcs | lsb | 0b08b45 | LSB drift by the box method, -40 to 125 C, stretch goal | at most 100 | 30.365 | ppm/C | ss_cold_bcs range=0 vset=0.95 | 29.341 | 30.365 | met on the schematic (stretch) |
| ss_cold_bcs | startup | 8d8d619 | LSB within 1% of final, after vdda reaches 3.0 V on a 10 us ramp from zero | at most 1 | -0 | us | ss_cold_bcs range=0 | -0 | -0 | met on the schematic |
| ss_cold_bcs | startup | 8d8d619 | highest tap voltage on the vdda ramp from zero (DR10) | at most 1.32 | 1.0511 | V | ss_cold_bcs range=1 | 0.97547 | 1.0511 | met on the schematic |
| ss_cold_bcs | startup | 8d8d619 | highest tap voltage through a dip of vdda to 1.2 V for 2 us (DR8, DR10) | at most 1.32 | 1.0515 | V | ss_cold_bcs range=1 | 0.97571 | 1.0515 | met on the schematic |
| ss_cold_bcs | startup | 8d8d619 | highest tap voltage starting from zero current at full vdda (DR10) | at most 1.32 | 1.0515 | V | ss_cold_bcs range=1 | 0.9757 | 1.0515 | met on the schematic |
| ss_cold_bcs | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda ramp from zero | at most 0 | 0 | us | ss_cold_bcs range=0 | 0 | 0 | met on the schematic |
| ss_cold_bcs | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda dip | at most 0 | 0.059752 | us | ss_cold_bcs range=1 | 0.057619 | 0.059752 | missed on the schematic |
| ss_cold_bcs | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, start at full vdda | at most 0 | 0 | us | ss_cold_bcs range=0 | 0 | 0 | met on the schematic |
| ss_cold_bcs | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset raising vg | at least -5, at most 5 | -4.2295 | % | ss_cold_bcs range=1 | -4.2295 | -4.1224 | met on the schematic |
| ss_cold_bcs | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset lowering vg | at least -5, at most 5 | 3.8823 | % | ss_cold_bcs range=0 | 3.7587 | 3.8823 | met on the schematic |
| ss_cold_bcs | stability | 0b08b45 | phase margin of the reference loop around the OTA | at least 55 | 61.891 | deg | ss_cold_bcs range=0 temp=125 | 61.891 | 65.513 | met on the schematic |
| ss_cold_bcs_high | offset | f2abcbc | comparator input offset sigma, no trim, at both ends of the ladder's common-mode range | at most 2.5 | 1.5622 | mV | ss_cold_bcs_high vcm=0.68, sigma of 30 samples | 1.5506 | 1.5622 | met on the schematic |
| ss_cold_bcs_high | offset | f2abcbc | comparator systematic input offset, mean of the mismatch samples, both ends of the common-mode range | at least -1, at most 1 | 0.3195 | mV | ss_cold_bcs_high vcm=1.1, mean of 30 samples | 0.28939 | 0.3195 | met on the schematic |
| ss_cold_bcs_high | offset | f2abcbc | comparator input offset sigma, no trim, at the slow cold and fast hot corners | at most 2.5 | 1.5622 | mV | ss_cold_bcs_high vcm=0.68, sigma of 30 samples | 1.5506 | 1.5622 | met on the schematic |
| ss_cold_bcs_high | offset | f2abcbc | comparator decision from the clock edge, input 0.5 mV beyond the sample's own threshold | at most 1.5 | 0.51179 | ns | ss_cold_bcs_high vcm=0.68 sample 27 | 0.45986 | 0.51179 | met on the schematic |
| ss_cold_bcs_high | lsb | 0b08b45 | untrimmed LSB within 5% of 10.0 mV and 20.0 mV over -40 to 125 C | at most 5 |  | % |  |  |  | not measured |
| ss_cold_bcs_high | lsb | 0b08b45 | LSB drift by the box method, -40 to 125 C | at most 200 |  | ppm/C |  |  |  | not measured |
| ss_cold_bcs_high | lsb | 0b08b45 | LSB drift by the box method, -40 to 125 C, stretch goal | at most 100 |  | ppm/C |  |  |  | not measured (stretch) |
| ss_cold_bcs_high | startup | 8d8d619 | LSB within 1% of final, after vdda reaches 3.0 V on a 10 us ramp from zero | at most 1 |  | us |  |  |  | not measured |
| ss_cold_bcs_high | startup | 8d8d619 | highest tap voltage on the vdda ramp from zero (DR10) | at most 1.32 |  | V |  |  |  | not measured |
| ss_cold_bcs_high | startup | 8d8d619 | highest tap voltage through a dip of vdda to 1.2 V for 2 us (DR8, DR10) | at most 1.32 |  | V |  |  |  | not measured |
| ss_cold_bcs_high | startup | 8d8d619 | highest tap voltage starting from zero current at full vdda (DR10) | at most 1.32 |  | V |  |  |  | not measured |
| ss_cold_bcs_high | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda ramp from zero | at most 0 |  | us |  |  |  | not measured |
| ss_cold_bcs_high | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda dip | at most 0 |  | us |  |  |  | not measured |
| ss_cold_bcs_high | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, start at full vdda | at most 0 |  | us |  |  |  | not measured |
| ss_cold_bcs_high | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset raising vg | at least -5, at most 5 |  | % |  |  |  | not measured |
| ss_cold_bcs_high | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset lowering vg | at least -5, at most 5 |  | % |  |  |  | not measured |
| ss_cold_bcs_high | stability | 3ee061d | phase margin of the reference loop around the OTA | at least 55 | 62.085 | deg | ss_cold_bcs_high range=0 temp=125 | 62.085 | 65.751 | met on the schematic |
| ff_hot_wcs | offset | f2abcbc | comparator input offset sigma, no trim, at both ends of the ladder's common-mode range | at most 2.5 | 2.0335 | mV | ff_hot_wcs vcm=1.1, sigma of 30 samples | 1.9615 | 2.0335 | met on the schematic |
| ff_hot_wcs | offset | f2abcbc | comparator systematic input offset, mean of the mismatch samples, both ends of the common-mode range | at least -1, at most 1 | 0.48258 | mV | ff_hot_wcs vcm=1.1, mean of 30 samples | 0.37516 | 0.48258 | met on the schematic |
| ff_hot_wcs | offset | f2abcbc | comparator input offset sigma, no trim, at the slow cold and fast hot corners | at most 2.5 | 2.0335 | mV | ff_hot_wcs vcm=1.1, sigma of 30 samples | 1.9615 | 2.0335 | met on the schematic |
| ff_hot_wcs | offset | f2abcbc | comparator decision from the clock edge, input 0.5 mV beyond the sample's own threshold | at most 1.5 | 0.85375 | ns | ff_hot_wcs vcm=1.1 sample 27 | 0.70341 | 0.85375 | met on the schematic |
| ff_hot_wcs | lsb | 50995f0 | untrimmed LSB within 5% of 10.0 mV and 20.0 mV over -40 to 125 C | at most 5 | 0.9277 | % | ff_hot_wcs range=0 vset=0.95 | 0.71073 | 0.9277 | met on the schematic |
| ff_hot_wcs | lsb | 50995f0 | LSB drift by the box method, -40 to 125 C | at most 200 | 9.2216 | ppm/C | ff_hot_wcs range=1 vset=0.85 | 8.3001 | 9.2216 | met on the schematic |
| ff_hot_wcs | lsb | 50995f0 | LSB drift by the box method, -40 to 125 C, stretch goal | at most 100 | 9.2216 | ppm/C | ff_hot_wcs range=1 vset=0.85 | 8.3001 | 9.2216 | met on the schematic (stretch) |
| ff_hot_wcs | startup | 8d8d619 | LSB within 1% of final, after vdda reaches 3.0 V on a 10 us ramp from zero | at most 1 | 1.6747 | us | ff_hot_wcs range=0 | 1.6737 | 1.6747 | missed on the schematic |
| ff_hot_wcs | startup | 8d8d619 | highest tap voltage on the vdda ramp from zero (DR10) | at most 1.32 | 1.052 | V | ff_hot_wcs range=1 | 0.976 | 1.052 | met on the schematic |
| ff_hot_wcs | startup | 8d8d619 | highest tap voltage through a dip of vdda to 1.2 V for 2 us (DR8, DR10) | at most 1.32 | 1.0537 | V | ff_hot_wcs range=1 | 0.97691 | 1.0537 | met on the schematic |
| ff_hot_wcs | startup | 8d8d619 | highest tap voltage starting from zero current at full vdda (DR10) | at most 1.32 | 1.0537 | V | ff_hot_wcs range=1 | 0.97691 | 1.0537 | met on the schematic |
| ff_hot_wcs | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda ramp from zero | at most 0 | 0 | us | ff_hot_wcs range=0 | 0 | 0 | met on the schematic |
| ff_hot_wcs | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda dip | at most 0 | 0.13365 | us | ff_hot_wcs range=1 | 0.12187 | 0.13365 | missed on the schematic |
| ff_hot_wcs | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, start at full vdda | at most 0 | 0 | us | ff_hot_wcs range=0 | 0 | 0 | met on the schematic |
| ff_hot_wcs | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset raising vg | at least -5, at most 5 | -3.3796 | % | ff_hot_wcs range=1 | -3.3796 | -3.2883 | met on the schematic |
| ff_hot_wcs | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset lowering vg | at least -5, at most 5 | 4.7043 | % | ff_hot_wcs range=0 | 4.5974 | 4.7043 | met on the schematic |
| ff_hot_wcs | stability | 50995f0 | phase margin of the reference loop around the OTA | at least 55 | 69.069 | deg | ff_hot_wcs range=0 temp=125 | 69.069 | 74.016 | met on the schematic |
| tt_low | offset | f2abcbc | comparator input offset sigma, no trim, at both ends of the ladder's common-mode range | at most 2.5 | 1.852 | mV | tt_low vcm=1.1, sigma of 30 samples | 1.6418 | 1.852 | met on the schematic |
| tt_low | offset | f2abcbc | comparator systematic input offset, mean of the mismatch samples, both ends of the common-mode range | at least -1, at most 1 | 0.53361 | mV | tt_low vcm=1.1, mean of 30 samples | 0.257 | 0.53361 | met on the schematic |
| tt_low | offset | f2abcbc | comparator input offset sigma, no trim, at the slow cold and fast hot corners | at most 2.5 | 1.852 | mV | tt_low vcm=1.1, sigma of 30 samples | 1.6418 | 1.852 | met on the schematic |
| tt_low | offset | f2abcbc | comparator decision from the clock edge, input 0.5 mV beyond the sample's own threshold | at most 1.5 | 0.6487 | ns | tt_low vcm=0.68 sample 27 | 0.57428 | 0.6487 | met on the schematic |
| tt_low | lsb | 50995f0 | untrimmed LSB within 5% of 10.0 mV and 20.0 mV over -40 to 125 C | at most 5 | 0.34404 | % | tt_low range=0 vset=0.95 | 0.2076 | 0.34404 | met on the schematic |
| tt_low | lsb | 50995f0 | LSB drift by the box method, -40 to 125 C | at most 200 | 20.479 | ppm/C | tt_low range=0 vset=0.95 | 19.532 | 20.479 | met on the schematic |
| tt_low | lsb | 50995f0 | LSB drift by the box method, -40 to 125 C, stretch goal | at most 100 | 20.479 | ppm/C | tt_low range=0 vset=0.95 | 19.532 | 20.479 | met on the schematic (stretch) |
| tt_low | startup | 8d8d619 | LSB within 1% of final, after vdda reaches 3.0 V on a 10 us ramp from zero | at most 1 | -0 | us | tt_low range=0 | -0 | -0 | met on the schematic |
| tt_low | startup | 8d8d619 | highest tap voltage on the vdda ramp from zero (DR10) | at most 1.32 | 1.0512 | V | tt_low range=1 | 0.97564 | 1.0512 | met on the schematic |
| tt_low | startup | 8d8d619 | highest tap voltage through a dip of vdda to 1.2 V for 2 us (DR8, DR10) | at most 1.32 | 1.0518 | V | tt_low range=1 | 0.97601 | 1.0518 | met on the schematic |
| tt_low | startup | 8d8d619 | highest tap voltage starting from zero current at full vdda (DR10) | at most 1.32 | 1.0518 | V | tt_low range=1 | 0.97601 | 1.0518 | met on the schematic |
| tt_low | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda ramp from zero | at most 0 | 0 | us | tt_low range=0 | 0 | 0 | met on the schematic |
| tt_low | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda dip | at most 0 | 0.082544 | us | tt_low range=1 | 0.073378 | 0.082544 | missed on the schematic |
| tt_low | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, start at full vdda | at most 0 | 0 | us | tt_low range=0 | 0 | 0 | met on the schematic |
| tt_low | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset raising vg | at least -5, at most 5 | -3.8738 | % | tt_low range=1 | -3.8738 | -3.7734 | met on the schematic |
| tt_low | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset lowering vg | at least -5, at most 5 | 4.2252 | % | tt_low range=0 | 4.1088 | 4.2252 | met on the schematic |
| tt_low | stability | 50995f0 | phase margin of the reference loop around the OTA | at least 55 | 65.608 | deg | tt_low range=0 temp=125 | 65.608 | 69.81 | met on the schematic |
| tt_high | offset | f2abcbc | comparator input offset sigma, no trim, at both ends of the ladder's common-mode range | at most 2.5 | 1.7206 | mV | tt_high vcm=1.1, sigma of 30 samples | 1.7107 | 1.7206 | met on the schematic |
| tt_high | offset | f2abcbc | comparator systematic input offset, mean of the mismatch samples, both ends of the common-mode range | at least -1, at most 1 | 0.36092 | mV | tt_high vcm=1.1, mean of 30 samples | 0.32104 | 0.36092 | met on the schematic |
| tt_high | offset | f2abcbc | comparator input offset sigma, no trim, at the slow cold and fast hot corners | at most 2.5 | 1.7206 | mV | tt_high vcm=1.1, sigma of 30 samples | 1.7107 | 1.7206 | met on the schematic |
| tt_high | offset | f2abcbc | comparator decision from the clock edge, input 0.5 mV beyond the sample's own threshold | at most 1.5 | 0.50911 | ns | tt_high vcm=0.68 sample 27 | 0.45774 | 0.50911 | met on the schematic |
| tt_high | lsb | 3ee061d | untrimmed LSB within 5% of 10.0 mV and 20.0 mV over -40 to 125 C | at most 5 | 0.34798 | % | tt_high range=0 vset=0.95 | 0.19909 | 0.34798 | met on the schematic |
| tt_high | lsb | 3ee061d | LSB drift by the box method, -40 to 125 C | at most 200 | 20.405 | ppm/C | tt_high range=0 vset=0.95 | 19.379 | 20.405 | met on the schematic |
| tt_high | lsb | 3ee061d | LSB drift by the box method, -40 to 125 C, stretch goal | at most 100 | 20.405 | ppm/C | tt_high range=0 vset=0.95 | 19.379 | 20.405 | met on the schematic (stretch) |
| tt_high | startup | 8d8d619 | LSB within 1% of final, after vdda reaches 3.0 V on a 10 us ramp from zero | at most 1 | 1.5224 | us | tt_high range=0 | 0.95413 | 1.5224 | missed on the schematic |
| tt_high | startup | 8d8d619 | highest tap voltage on the vdda ramp from zero (DR10) | at most 1.32 | 1.0513 | V | tt_high range=1 | 0.97562 | 1.0513 | met on the schematic |
| tt_high | startup | 8d8d619 | highest tap voltage through a dip of vdda to 1.2 V for 2 us (DR8, DR10) | at most 1.32 | 1.0531 | V | tt_high range=1 | 0.97655 | 1.0531 | met on the schematic |
| tt_high | startup | 8d8d619 | highest tap voltage starting from zero current at full vdda (DR10) | at most 1.32 | 1.0531 | V | tt_high range=1 | 0.97655 | 1.0531 | met on the schematic |
| tt_high | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda ramp from zero | at most 0 | 0 | us | tt_high range=0 | 0 | 0 | met on the schematic |
| tt_high | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda dip | at most 0 | 0.10467 | us | tt_high range=1 | 0.095776 | 0.10467 | missed on the schematic |
| tt_high | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, start at full vdda | at most 0 | 0 | us | tt_high range=0 | 0 | 0 | met on the schematic |
| tt_high | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset raising vg | at least -5, at most 5 | -3.8675 | % | tt_high range=1 | -3.8675 | -3.7693 | met on the schematic |
| tt_high | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset lowering vg | at least -5, at most 5 | 4.2293 | % | tt_high range=0 | 4.1153 | 4.2293 | met on the schematic |
| tt_high | stability | 3ee061d | phase margin of the reference loop around the OTA | at least 55 | 65.814 | deg | tt_high range=0 temp=125 | 65.814 | 70.231 | met on the schematic |
| tt_vdd_low_vdda_high | offset | f2abcbc | comparator input offset sigma, no trim, at both ends of the ladder's common-mode range | at most 2.5 | 1.852 | mV | tt_vdd_low_vdda_high vcm=1.1, sigma of 30 samples | 1.6418 | 1.852 | met on the schematic |
| tt_vdd_low_vdda_high | offset | f2abcbc | comparator systematic input offset, mean of the mismatch samples, both ends of the common-mode range | at least -1, at most 1 | 0.53361 | mV | tt_vdd_low_vdda_high vcm=1.1, mean of 30 samples | 0.257 | 0.53361 | met on the schematic |
| tt_vdd_low_vdda_high | offset | f2abcbc | comparator input offset sigma, no trim, at the slow cold and fast hot corners | at most 2.5 | 1.852 | mV | tt_vdd_low_vdda_high vcm=1.1, sigma of 30 samples | 1.6418 | 1.852 | met on the schematic |
| tt_vdd_low_vdda_high | offset | f2abcbc | comparator decision from the clock edge, input 0.5 mV beyond the sample's own threshold | at most 1.5 | 0.6487 | ns | tt_vdd_low_vdda_high vcm=0.68 sample 27 | 0.57428 | 0.6487 | met on the schematic |
| tt_vdd_low_vdda_high | lsb | 3ee061d | untrimmed LSB within 5% of 10.0 mV and 20.0 mV over -40 to 125 C | at most 5 | 0.34798 | % | tt_vdd_low_vdda_high range=0 vset=0.95 | 0.19909 | 0.34798 | met on the schematic |
| tt_vdd_low_vdda_high | lsb | 3ee061d | LSB drift by the box method, -40 to 125 C | at most 200 | 20.405 | ppm/C | tt_vdd_low_vdda_high range=0 vset=0.95 | 19.379 | 20.405 | met on the schematic |
| tt_vdd_low_vdda_high | lsb | 3ee061d | LSB drift by the box method, -40 to 125 C, stretch goal | at most 100 | 20.405 | ppm/C | tt_vdd_low_vdda_high range=0 vset=0.95 | 19.379 | 20.405 | met on the schematic (stretch) |
| tt_vdd_low_vdda_high | startup | 8d8d619 | LSB within 1% of final, after vdda reaches 3.0 V on a 10 us ramp from zero | at most 1 | 1.5224 | us | tt_vdd_low_vdda_high range=0 | 0.9543 | 1.5224 | missed on the schematic |
| tt_vdd_low_vdda_high | startup | 8d8d619 | highest tap voltage on the vdda ramp from zero (DR10) | at most 1.32 | 1.0511 | V | tt_vdd_low_vdda_high range=1 | 0.97563 | 1.0511 | met on the schematic |
| tt_vdd_low_vdda_high | startup | 8d8d619 | highest tap voltage through a dip of vdda to 1.2 V for 2 us (DR8, DR10) | at most 1.32 | 1.0528 | V | tt_vdd_low_vdda_high range=1 | 0.97655 | 1.0528 | met on the schematic |
| tt_vdd_low_vdda_high | startup | 8d8d619 | highest tap voltage starting from zero current at full vdda (DR10) | at most 1.32 | 1.0528 | V | tt_vdd_low_vdda_high range=1 | 0.97655 | 1.0528 | met on the schematic |
| tt_vdd_low_vdda_high | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda ramp from zero | at most 0 | 0 | us | tt_vdd_low_vdda_high range=0 | 0 | 0 | met on the schematic |
| tt_vdd_low_vdda_high | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda dip | at most 0 | 0.1051 | us | tt_vdd_low_vdda_high range=1 | 0.095047 | 0.1051 | missed on the schematic |
| tt_vdd_low_vdda_high | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, start at full vdda | at most 0 | 0 | us | tt_vdd_low_vdda_high range=0 | 0 | 0 | met on the schematic |
| tt_vdd_low_vdda_high | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset raising vg | at least -5, at most 5 | -3.8675 | % | tt_vdd_low_vdda_high range=1 | -3.8675 | -3.7693 | met on the schematic |
| tt_vdd_low_vdda_high | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset lowering vg | at least -5, at most 5 | 4.2293 | % | tt_vdd_low_vdda_high range=0 | 4.1153 | 4.2293 | met on the schematic |
| tt_vdd_low_vdda_high | stability | 3ee061d | phase margin of the reference loop around the OTA | at least 55 | 65.814 | deg | tt_vdd_low_vdda_high range=0 temp=125 | 65.814 | 70.146 | met on the schematic |
| tt_vdd_high_vdda_low | offset | f2abcbc | comparator input offset sigma, no trim, at both ends of the ladder's common-mode range | at most 2.5 | 1.7206 | mV | tt_vdd_high_vdda_low vcm=1.1, sigma of 30 samples | 1.7107 | 1.7206 | met on the schematic |
| tt_vdd_high_vdda_low | offset | f2abcbc | comparator systematic input offset, mean of the mismatch samples, both ends of the common-mode range | at least -1, at most 1 | 0.36092 | mV | tt_vdd_high_vdda_low vcm=1.1, mean of 30 samples | 0.32104 | 0.36092 | met on the schematic |
| tt_vdd_high_vdda_low | offset | f2abcbc | comparator input offset sigma, no trim, at the slow cold and fast hot corners | at most 2.5 | 1.7206 | mV | tt_vdd_high_vdda_low vcm=1.1, sigma of 30 samples | 1.7107 | 1.7206 | met on the schematic |
| tt_vdd_high_vdda_low | offset | f2abcbc | comparator decision from the clock edge, input 0.5 mV beyond the sample's own threshold | at most 1.5 | 0.50911 | ns | tt_vdd_high_vdda_low vcm=0.68 sample 27 | 0.45774 | 0.50911 | met on the schematic |
| tt_vdd_high_vdda_low | lsb | 3ee061d | untrimmed LSB within 5% of 10.0 mV and 20.0 mV over -40 to 125 C | at most 5 | 0.34404 | % | tt_vdd_high_vdda_low range=0 vset=0.95 | 0.2076 | 0.34404 | met on the schematic |
| tt_vdd_high_vdda_low | lsb | 3ee061d | LSB drift by the box method, -40 to 125 C | at most 200 | 20.479 | ppm/C | tt_vdd_high_vdda_low range=0 vset=0.95 | 19.532 | 20.479 | met on the schematic |
| tt_vdd_high_vdda_low | lsb | 3ee061d | LSB drift by the box method, -40 to 125 C, stretch goal | at most 100 | 20.479 | ppm/C | tt_vdd_high_vdda_low range=0 vset=0.95 | 19.532 | 20.479 | met on the schematic (stretch) |
| tt_vdd_high_vdda_low | startup | 8d8d619 | LSB within 1% of final, after vdda reaches 3.0 V on a 10 us ramp from zero | at most 1 | -0 | us | tt_vdd_high_vdda_low range=0 | -0 | -0 | met on the schematic |
| tt_vdd_high_vdda_low | startup | 8d8d619 | highest tap voltage on the vdda ramp from zero (DR10) | at most 1.32 | 1.0513 | V | tt_vdd_high_vdda_low range=1 | 0.97567 | 1.0513 | met on the schematic |
| tt_vdd_high_vdda_low | startup | 8d8d619 | highest tap voltage through a dip of vdda to 1.2 V for 2 us (DR8, DR10) | at most 1.32 | 1.052 | V | tt_vdd_high_vdda_low range=1 | 0.97599 | 1.052 | met on the schematic |
| tt_vdd_high_vdda_low | startup | 8d8d619 | highest tap voltage starting from zero current at full vdda (DR10) | at most 1.32 | 1.052 | V | tt_vdd_high_vdda_low range=1 | 0.976 | 1.052 | met on the schematic |
| tt_vdd_high_vdda_low | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda ramp from zero | at most 0 | 0 | us | tt_vdd_high_vdda_low range=0 | 0 | 0 | met on the schematic |
| tt_vdd_high_vdda_low | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, vdda dip | at most 0 | 0.082279 | us | tt_vdd_high_vdda_low range=1 | 0.07409 | 0.082279 | missed on the schematic |
| tt_vdd_high_vdda_low | startup | 8d8d619 | time ready_d is high while the LSB is outside 5%, start at full vdda | at most 0 | 0 | us | tt_vdd_high_vdda_low range=0 | 0 | 0 | met on the schematic |
| tt_vdd_high_vdda_low | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset raising vg | at least -5, at most 5 | -3.8738 | % | tt_vdd_high_vdda_low range=1 | -3.8738 | -3.7734 | met on the schematic |
| tt_vdd_high_vdda_low | startup | 8d8d619 | final LSB error after a start with 5 mV of OTA offset lowering vg | at least -5, at most 5 | 4.2252 | % | tt_vdd_high_vdda_low range=0 | 4.1088 | 4.2252 | met on the schematic |
| tt_vdd_high_vdda_low | stability | 3ee061d | phase margin of the reference loop around the OTA | at least 55 | 65.608 | deg | tt_vdd_high_vdda_low range=0 temp=125 | 65.608 | 69.866 | met on the schematic |

## Start-up with vdda ending at 3.6 V, rerun on the extracted core

The three crossings where the startup row was missed above (tt_high, tt_vdd_low_vdda_high and ff_hot_wcs) were run again on commit d1ddeca, with the drawn core's extracted netlist and the current start-up and mirror (`signoff sim crossings/ravik_crossings.toml startup --corner tt_high,tt_vdd_low_vdda_high,ff_hot_wcs --samples 0`). The startup row is now met at all three; the worst is 0.678 us at ff_hot_wcs in range low, and 0 us at tt with vdda at 3.6 V. The rows below are signoff's table for that run, copied unchanged. The other benches and crossings were not rerun.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LSB within 1% of final, after vdda reaches 3.0 V on a 10 us ramp from zero | at most 1 | 0.67829 | us | ff_hot_wcs range=0 | -0 | 0.67829 | met on the schematic |
| highest tap voltage on the vdda ramp from zero (DR10) | at most 1.32 | 1.0532 | V | tt_high range=1 | 0.97613 | 1.0532 | met on the schematic |
| highest tap voltage through a dip of vdda to 1.2 V for 2 us (DR8, DR10) | at most 1.32 | 1.0579 | V | tt_high range=1 | 0.97816 | 1.0579 | met on the schematic |
| highest tap voltage starting from zero current at full vdda (DR10) | at most 1.32 | 1.0579 | V | tt_high range=1 | 0.9781 | 1.0579 | met on the schematic |
| time ready_d is high while the LSB is outside 5%, vdda ramp from zero | at most 0 | 0 | us | tt_high range=0 | 0 | 0 | met on the schematic |
| time ready_d is high while the LSB is outside 5%, vdda dip | at most 0 | 0.16416 | us | ff_hot_wcs range=1 | 0.12285 | 0.16416 | missed on the schematic |
| time ready_d is high while the LSB is outside 5%, start at full vdda | at most 0 | 0 | us | tt_high range=0 | 0 | 0 | met on the schematic |
