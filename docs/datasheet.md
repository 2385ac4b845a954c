<!-- Written by pickmixbias report build/signoff/mixer --datasheet docs/datasheet.md --mc build/mc400, from the signoff run of bash .ci/run on a fresh clone of commit d97e5a6 (2026-12-23 17:29 to 17:56). Do not edit. -->
# mixer: npn13G2 downconversion mixer, datasheet

## 1. Description
The block is a single-ended transconductance mixer on IHP SG13G2: 8 unit npn13G2 (Nx = 1) with the LO and the RF on their common base and the IF at their collectors. A bias loop holds the core's LO-on DC current at 8 times iref: its replica, one more unit on the same base, sees the LO and the RF as the core does, and the loop sets the base's DC level through R_B. The loop integrates on C_INT with a zero in R_Z. R_IF and C_LO load the IF on chip.
The figures below come from the signoff run of bash .ci/run on a fresh clone of commit d97e5a6 (2026-12-23 17:29 to 17:56), on the extracted netlist (Magic, parasitics "rc"). Its verdict was SIGNOFF PASS, and 7 items stand open in signoff/pending (section 8), so the block is not released.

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
| iref | 68.4 uA, constant over temperature and corners |
| LO-on DC current held by the loop | 0.5475 mA |
| LO | 21 GHz, 0.3 V peak at rfin, turned on over 20 ns or more |
| RF, IF | 26 GHz, 5 GHz |
| Source capacitance at rfin | 1 pF to 10 pF |
| IF load off chip | 20 fF |

## 4. Rows of the specification
Every row of the specification and of the project's own is given with its worst corner or sample and its margin in the row's own sense (positive is met).

| Row | Limit | Worst | Where | Margin | Values | Status |
|---|---|---|---|---|---|---|
| gmc | >= 10 mS | 12.064 mS | wcs | +2.064 mS | 4 | pass |
| idc | <= 3 mA | 0.5528 mA | bcs | +2.447 mA | 4 | pass |
| ip1db | >= 20 mV | 34.273 mV | loop_worst | +14.27 mV | 4 | pass |
| peak_error | <= 2 dB | 1.4892 dB | wcs | +0.5108 dB | 4 | pass |
| yield | >= 0.9 | 1 | typ, mean of 40 samples | +0.1 | 1 | pass |
| iip3 (stretch) | no limit | not measured | | | 0 | not measured: there is no [[bench]] named iip3 yet |
| lo_trade (stretch) | <= 1 dB | not measured | | | 0 | not measured: there is no [[bench]] named trade yet |
| bias_settled | <= 0.5 mV | 0.14769 mV | wcs | +0.3523 mV | 4 | pass |
| gmc_temp | >= 10 mS | 10.763 mS | wcs temp=85 | +0.7631 mS | 8 | pass |
| idc_temp | <= 3 mA | 0.55366 mA | bcs temp=-40 | +2.446 mA | 8 | pass |
| iref_headroom | >= 200 mV | 552.93 mV | wcs | +352.9 mV | 4 | pass |
| iref_headroom_temp | >= 200 mV | 525.46 mV | wcs temp=85 | +325.5 mV | 8 | pass |
| mirror_ratio | <= 10 % | 0.97266 % | bcs | +9.027 % | 4 | pass |
| mirror_ratio_temp | <= 10 % | 1.1309 % | bcs temp=-40 | +8.869 % | 8 | pass |
| loop_overshoot | <= 25 % | 14.628 % | bcs csrc=10p | +10.37 % | 8 | pass |
| loop_tau | <= 20 ns | 13.897 ns | bcs csrc=10p | +6.103 ns | 8 | pass |
| loop_overshoot_temp | <= 25 % | 16.147 % | bcs csrc=10p temp=85 | +8.853 % | 16 | pass |
| loop_tau_temp | <= 20 ns | 16.469 ns | bcs csrc=10p temp=85 | +3.531 ns | 16 | pass |
| peak_error_temp | <= 2 dB | 1.9256 dB | loop_worst temp=85 | +0.07436 dB | 8 | pass |
| ip1db_temp | >= 20 mV | 34.016 mV | bcs temp=-40 | +14.02 mV | 8 | pass |
| ip1db_model_error | <= 1 dB | 0.32669 dB | wcs | +0.6733 dB | 4 | pass |
| ip1db_model_error_temp | <= 1 dB | 0.36459 dB | wcs temp=85 | +0.6354 dB | 8 | pass |
| idc_samples | <= 3 mA | 0.72401 mA | typ sample 34 | +2.276 mA | 40 | pass |

## 5. Figures over temperature
The next table gives gm_c, the DC current and IP1dB at each corner at -40, 27 and 85 C (loop_worst is the loop's worst crossing, hbt bcs, res wcs, cap bcs).

| Corner | gm_c (mS), -40 / 27 / 85 C | DC current, LO on (mA), -40 / 27 / 85 C | IP1dB (mV), -40 / 27 / 85 C |
|---|---|---|---|
| typ | 14.85 / 12.85 / 11.36 | 0.5526 / 0.5519 / 0.5511 | 37.53 / 41.78 / 46.07 |
| bcs | 16.21 / 13.76 / 12.02 | 0.5537 / 0.5528 / 0.5521 | 34.02 / 38.49 / 43 |
| wcs | 13.72 / 12.06 / 10.76 | 0.5514 / 0.5507 / 0.5498 | 41.22 / 45.14 / 49.36 |
| loop_worst | 16.19 / - / 12 | 0.5526 / - / 0.5508 | 34.27 / - / 43.51 |

## 6. Monte Carlo
In the run, the yield row reads 1 on gm_c >= 10 mS (typ, mean of 40 samples), against >= 0.9.
The 400-sample run (make mc400 of 2026-12-23 16:22 to 17:22, on the code of commit c50b1b9) gives the spread in the next table.

| Figure | Mean | Sigma | Least (sample) | Greatest (sample) |
|---|---|---|---|---|
| gm_c (mS) | 12.95 | 0.97 | 10.14 (185) | 16.52 (295) |
| DC current, LO on (mA) | 0.5590 | 0.0575 | 0.4156 (185) | 0.7882 (99) |
| DC over iref | 8.168 | 0.840 | 6.073 (185) | 11.518 (99) |

## 7. Area
The layout is 6968 um^2, most of it the 8.4 pF of C_INT.

## 8. Not judged by signoff
The items below stand open in signoff/pending; those whose reason starts with 'tool:' are checks that signoff can't make, with the project's own check in their place.

| Item | Reason |
|---|---|
| stretch:iip3 | the two-tone bench is not built yet |
| stretch:lo_trade | the LO-drive trade bench is not built yet |
| part:mixer_diff | the differential pair sharing the bias mirror (next release) is not built yet |
| part:lna | the cascode LNA in front of the mixer (next release) is not built yet |
| pex:npn_wires | tool: signoff's pex notes that Magic extracts no resistance in the wires to an npn13G2, so the emitter, base and collector wiring of the core and replica is simulated without R; the own estimate stands in (pickmixbias.emit.wiring, tests/test_npn_wiring.py): every unit's Via2 emitter strap, Metal2 spread and Metal3 plane column, its Via1 base and collector straps, and the Metal2 rfin, ifout and iref buses between units, from the drawn layout and the kit's Magic extraction file; with the high-end values at wcs and 85 C (schematic) gm_c falls 1.9 % (10.78 to 10.57 mS) and DC over iref moves from 8.07 to 8.01 (run of 2026-12-23 10:03, the sized block), a share that the sizing's target holds; the npn13G2 PCell's own Metal1, contacts and emitter Via1 are not estimated |
| miss:model_headroom_edge | the model's G_c past the headroom edge stands 3.3 dB (V_b 0.63 V, 2.55 mA) and 6.6 dB (0.64 V) over the lone core in ngspice (typ, 27 C) against 1 dB; at 0.62 V it is +0.49 dB. Moving the model's collector to its DC level changes gm_c by under 1 %: ngspice's collector swings about 0.1 V at the LO over the card's collector resistance and quasi-saturation, which the model holds at DC (tests/test_if_load_ngspice.py) |
| miss:* | a failing case or a probe's finding; list each as miss:WHERE with its reason |
