<!-- Written by pickmixbias report build/signoff/mixer --datasheet docs/datasheet.md --mc build/mc400 --temperatures build/crossings/temp, from the signoff run of taskset -c 0,1 bash .ci/run on a fresh clone of commit d5c895d (2026-12-24 02:35 to 03:12). Do not edit. -->
# mixer: npn13G2 downconversion mixer, datasheet

## 1. Description
The block is a single-ended transconductance mixer on IHP SG13G2: 8 unit npn13G2 (Nx = 1) with the LO and the RF on their common base and the IF at their collectors. A bias loop holds the core's LO-on DC current at 8 times iref: its replica, one more unit on the same base, sees the LO and the RF as the core does, and the loop sets the base's DC level through R_B. The loop integrates on C_INT with a zero in R_Z. R_IF and C_LO load the IF on chip.
The figures below come from the signoff run of taskset -c 0,1 bash .ci/run on a fresh clone of commit d5c895d (2026-12-24 02:35 to 03:12), on the extracted netlist (Magic, parasitics "rc"). Its verdict was SIGNOFF PASS, and 5 items stand open in signoff/pending (section 8), so the block is not released.

## 2. Ports
The ports are listed in the order of the subcircuit.

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF and LO in, AC-coupled by the source; the bias loop sets its DC level through R_B |
| ifout | output | IF out at the core's collectors, R_IF to vdd and C_LO to vss on chip |
| iref | input | reference current in, from a source at vdd with at least 0.5 V across it |
| vdd | supply | 1.08 V |
| vss | ground | emitters, substrate and the loop's return |

## 3. Operating conditions
The block is specified over the following conditions.

| Condition | Value |
|---|---|
| Supply vdd | 1.08 V |
| Temperature | -40 to 85 C |
| Kit corners | cornerHBT, cornerRES and cornerCAP at typ, bcs and wcs |
| iref | 68.2 uA, constant over temperature and corners |
| LO-on DC current held by the loop | 0.5458 mA |
| LO | 21 GHz, 0.3 V peak at rfin, turned on over 20 ns or more |
| RF, IF | 26 GHz, 5 GHz |
| Source capacitance at rfin | 1 pF to 10 pF |
| IF load off chip | 20 fF |

## 4. Rows of the specification
Every row of the specification and of the project's own is given with its worst corner or sample and its margin in the row's own sense (positive is met).

| Row | Limit | Worst | Where | Margin | Values | Status |
|---|---|---|---|---|---|---|
| gmc | >= 10 mS | 12.083 mS | wcs | +2.083 mS | 4 | pass |
| idc | <= 3 mA | 0.55254 mA | wcs | +2.447 mA | 4 | pass |
| ip1db | >= 20 mV | 33.842 mV | loop_worst | +13.84 mV | 4 | pass |
| peak_error | <= 2 dB | 0.12117 dB | wcs | +1.879 dB | 4 | pass |
| yield | >= 0.9 | 1 | typ at 27 C, mean of 40 samples | +0.1 | 1 | pass |
| iip3 (stretch) | no limit | 240.11 mV | wcs | no limit | 4 | measured |
| lo_trade (stretch) | <= 1 dB | 0.023422 dB | loop_worst | +0.9766 dB | 4 | met |
| bias_settled | <= 0.5 mV | 0.091648 mV | wcs | +0.4084 mV | 4 | pass |
| gmc_temp | >= 10 mS | 10.788 mS | wcs temp=85 | +0.7876 mS | 1 | pass |
| idc_temp | <= 3 mA | 0.55302 mA | wcs temp=-40 | +2.447 mA | 1 | pass |
| iref_headroom | >= 200 mV | 553.03 mV | wcs | +353 mV | 4 | pass |
| iref_headroom_temp | >= 200 mV | 525.59 mV | wcs temp=85 | +325.6 mV | 1 | pass |
| mirror_ratio | <= 10 % | 1.239 % | wcs | +8.761 % | 4 | pass |
| mirror_ratio_temp | <= 10 % | 1.3269 % | wcs temp=-40 | +8.673 % | 1 | pass |
| loop_overshoot | <= 25 % | 14.465 % | bcs csrc=10p | +10.53 % | 8 | pass |
| loop_tau | <= 20 ns | 13.983 ns | typ csrc=10p | +6.017 ns | 8 | pass |
| loop_overshoot_temp | <= 25 % | 15.937 % | bcs csrc=10p temp=85 | +9.063 % | 2 | pass |
| loop_tau_temp | <= 20 ns | 16.434 ns | bcs csrc=10p temp=85 | +3.566 ns | 2 | pass |
| peak_error_temp | <= 2 dB | 0.30416 dB | wcs temp=85 | +1.696 dB | 1 | pass |
| peak_error_target | <= 1 dB | 0.12117 dB | wcs | +0.8788 dB | 4 | pass |
| peak_inside | <= 0 | 0 | typ | +0 | 4 | pass |
| peak_vb_error | <= 10 mV | 0.96656 mV | bcs | +9.033 mV | 4 | pass |
| ip1db_temp | >= 20 mV | 33.759 mV | bcs temp=-40 | +13.76 mV | 1 | pass |
| ip1db_model_error | <= 1 dB | 0.20721 dB | loop_worst | +0.7928 dB | 4 | pass |
| ip1db_model_error_temp | <= 1 dB | 0.20721 dB | loop_worst | +0.7928 dB | 1 | pass |
| idc_samples | <= 3 mA | 0.72487 mA | typ sample 34 | +2.275 mA | 40 | pass |

## 5. Figures over temperature
The next table gives gm_c, the DC current and IP1dB at each corner at -40, 27 and 85 C (loop_worst is the loop's worst crossing, hbt bcs, res wcs, cap bcs). The cases that the run above leaves out come from the runs at -40 and 85 C of make crossings on commit d7058a0 (2026-12-24 03:51 to 04:04).

| Corner | gm_c (mS), -40 / 27 / 85 C | DC current, LO on (mA), -40 / 27 / 85 C | IP1dB (mV), -40 / 27 / 85 C |
|---|---|---|---|
| typ | 14.83 / 12.85 / 11.36 | 0.5528 / 0.5521 / 0.5516 | 37.2 / 41.29 / 45.36 |
| bcs | 16.17 / 13.74 / 11.99 | 0.5526 / 0.5518 / 0.5512 | 33.76 / 38.37 / 42.79 |
| wcs | 13.73 / 12.08 / 10.79 | 0.553 / 0.5525 / 0.5521 | 40.4 / 44.08 / 47.92 |
| loop_worst | 16.16 / - / 11.99 | 0.5523 / - / 0.5509 | 33.84 / - / 42.98 |

## 6. Monte Carlo
In the run, the yield row reads 1 on gm_c >= 10 mS (typ at 27 C, mean of 40 samples), against >= 0.9. The yield row is held at 27 C. At wcs and 85 C it fails.
The 400-sample run (signoff sim signoff/mixer.toml conv --corner typ --samples 400 -j 4 --out build/mc400 on commit 26c6b79 (2026-12-24 02:55 to 03:28)) gives the spread in the next table.

| Figure | Mean | Sigma | Least (sample) | Greatest (sample) |
|---|---|---|---|---|
| gm_c (mS) | 12.95 | 0.98 | 10.13 (185) | 16.53 (295) |
| DC current, LO on (mA) | 0.5593 | 0.0577 | 0.4156 (185) | 0.7896 (99) |
| DC over iref | 8.198 | 0.846 | 6.091 (185) | 11.574 (99) |

## 7. Area
The layout is 6968 um^2, most of it the 8.4 pF of C_INT.

## 8. Not judged by signoff
The items below stand open in signoff/pending; those whose reason starts with 'tool:' are checks that signoff can't make, with the project's own check in their place.

| Item | Reason |
|---|---|
| part:mixer_diff | the differential pair sharing the bias mirror (next release) is not built yet |
| part:lna | the cascode LNA in front of the mixer (next release) is not built yet |
| pex:npn_wires | tool: signoff's pex notes that Magic extracts no resistance in the wires to an npn13G2, so the emitter, base and collector wiring of the core and replica is simulated without R; the own estimate stands in (pickmixbias.emit.wiring, tests/test_npn_wiring.py): every unit's Via2 emitter strap, Metal2 spread and Metal3 plane column, its Via1 base and collector straps, and the Metal2 rfin, ifout and iref buses between units, from the drawn layout and the kit's Magic extraction file; with the high-end values at wcs and 85 C (schematic) gm_c falls 1.9 % (10.78 to 10.57 mS) and DC over iref moves from 8.07 to 8.01 (run of 2026-12-23 10:03, the sized block), a share that the sizing's target holds; the npn13G2 PCell's own Metal1, contacts and emitter Via1 are not estimated |
| miss:model_speed | the whole sizing of nine fits takes 9.7 s and a 100 x 100 (A_L, V_b) map 7.3 s on one core (make bench-size, make bench-model, 2026-12-24 00:14, other jobs on the other cores) against the aim of under 1 s each: the periodic solution with the collector node takes 64 BDF2 steps, 9 to 16 periods and about 2.7 Newton solves a step; three attempts (the last period's path as each step's start, the load's slow mode carried with the whole state, a 1 uV periodic tolerance with scans ending past the gain's peak) brought the sizing from 23 s to 9.7 s (doc/design_review.rst, P19) |
| miss:* | a failing case or a probe's finding; list each as miss:WHERE with its reason |
