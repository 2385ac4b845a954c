# pickmixbias: study

## 1. The model fitted to the kit's npn13G2

### 1.1 Fits
The model's parameters are fitted to ngspice runs of the block's core as drawn: two npn13G2 units of Nx = 4 in parallel (the card's `npn13G2` subcircuit from cornerHBT.lib, each unit its own instance), at V_CE = 0.8 V.
`pickmixbias fit --corner C --temp 27 --nx 4 --units 2 --idc 0.00078` makes the runs and writes data/fits/npn13g2_nx4x2_C_27c.toml for the first block's core (two units of Nx = 4), which sections 1.1 and 1.2 describe. The block with the bias loop has a core of eight units of Nx = 1, fitted by the same command with `--nx 1 --units 8 --idc 0.00074` at -40, 27 and 85 C (sections 1.3 and 1.4).
Every fit file names its command on its second line. The files in use came with commit 10a9fef, written by those commands on 2026-12-24 between 00:14 and 00:21 (ngspice-45, the kit under $PDK_ROOT). The same twelve commands, rerun one after another at one worker into a scratch folder on 2026-12-24 from 00:36 to 00:38, wrote every file again byte for byte.
A fit of the core (8 x Nx = 1, typ, -40 C) makes 43 ngspice runs, which take 4.8 s of CPU run one after another (its decks rerun by themselves, 2026-12-24 00:34). With the fitting it takes 8.1 s of CPU and 8.1 s of wall time at one worker on one core (`pickmixbias fit --corner typ --temp -40 --nx 1 --units 8 --idc 0.00074 --workers 1`, 2026-12-24 00:33). The twelve fits of the rerun took 7.8 to 17.0 s of wall time each.

The runs are a forward Gummel sweep (V_BE 0.40 to 1.05 V in 5 mV steps at 27 C), three output sweeps (V_CE 0 to 1.2 V at 2.5 uA per unit of Nx, and 0 to 0.8 V at 0.5 and 2.5 mA per unit of Nx), Y-parameters from 1 to 40 GHz at seven biases (10 uA to 2.5 mA per unit of Nx), and collector waveforms at 21 GHz on a grid of V_b from 0.45 to 0.80 V in 50 mV steps at 27 C and A_L of 0.134, 0.2, 0.3 and 0.4 V.
The grid of the earlier fits ended at 0.70 V, so at A_L = 0.134 V, the LO trade's drive, only one waveform entered the k fit. The points at 0.75 and 0.80 V add two more at 0.134 V and one or two at 0.2 V, whose peaks stay under the card's current. Of the 32 waveforms, 14 enter the k fit at typ and bcs and 15 at wcs (the reruns above).
The parameters come from these runs as follows.

| Parameters | Run | Method |
|---|---|---|
| Is, NF | Gummel, 0.25 nA to 0.25 uA per Nx | straight line through ln I_C less ln(1/q1) |
| VAF | output sweep at 2.5 uA per Nx, V_CE 0.5 to 1.1 V | slope over intercept of I_C, with q1 of the model |
| IKF, RE, BF, CJE, CJC, TF, XTF, ITF, RB | Gummel (I_C up to the card's 3 mA x Nx; I_B from 2.5 uA to 0.75 mA per Nx) and Y11, Y12, Y21 at every bias | one least-squares fit of ln I_C, ln I_B and the complex Y relative to abs(Y), the two parts weighted alike, with RC and the epi's RCI in series in the collector |
| RC, BR | output sweeps at 0.5 and 2.5 mA per Nx | least squares on I_C over V_CE 0.05 to 0.6 V (both junctions free, the card's epi in series with RC) and on ln I_B over V_CE 0.02 to 0.25 V at a tenth of that weight; alternated twice with the fit above |
| m, f | waveforms with a peak from 0.125 mA per Nx to the card's 3 mA x Nx | the k in [1, 2] of least RMS error at each point, then a straight line in V_b |

The epi under the emitter is not fitted, because the runs do not separate its RCI from RC. Its RCI, GAMM, VO and HRCF are the card's at the fit's temperature by VBIC's own temperature laws, with RCI divided by the units, and RC is the extrinsic resistance (the card's RCX) alone.
For the core of two units of Nx = 4 at 28.02 C the epi is RCI = 6.455 Ohm, GAMM = 2.60e-14, VO = 0.804 V and HRCF = 1000 at every corner.
VAR, VJE, MJE, VJC, MJC, FC, VTF and TR are taken from the card (VER, PE, ME, PC, MC, FC, VTF, TR), because these runs do not determine them. NR is set to NF, and IKR keeps the card's value (20 mA for the whole core).
The knee fraction of V_tt is the fit's constant 0.05.
Y22 is not fitted. The model's external collector reaches the intrinsic device through RC and the epi (Derivations of the large-signal model, section 2). The earlier model held the intrinsic collector at a fixed voltage and did not use RC.
For the k fit, the B-C charge current of the fitted CJC along the drive is added to ngspice's collector terminal current, so that the fit sees the current of the model's current source.
XTF and ITF are not separable at these currents (ITF lies far above them); only the transit time they give with TF over the fitted currents is determined.

Self-heating is fitted at the operating temperature (design review R7).
Every run has the card's self-heating off (selft = 0) and dtemp = rth x V_CE x I_C of a unit, with the card's rth (3260 K/W at Nx = 4), V_CE = 0.8 V and I_C = 0.39 mA, half the fit's operating LO-on DC current of 0.78 mA (its `--idc`).
That is a rise of 1.02 K, and the fit files hold temp_c = 28.02 C, the temperature at which the epi is taken as well.
The LO period (48 ps) is about a hundred times shorter than the card's thermal time constant (rth x cth, 5.2 ns at Nx = 4), so the temperature follows the mean power, not the LO.

The fitted parameters are listed below for the whole core (two units).

| Parameter | Unit | typ | bcs | wcs |
|---|---|---|---|---|
| Is | A | 1.109e-16 | 1.397e-16 | 8.207e-17 |
| NF |  | 1.0178 | 1.0178 | 1.0178 |
| VAF | V | 250.9 | 250.2 | 251.8 |
| IKF | mA | 59.12 | 84.25 | 50.88 |
| BF |  | 919.4 | 1696 | 522.5 |
| BR |  | 1995 | 2382 | 1369 |
| RE | Ohm | 4.080 | 3.221 | 5.006 |
| RB | Ohm | 4.777 | 4.050 | 5.552 |
| RC | Ohm | 6.522 | 5.028 | 7.912 |
| CJE | fF | 18.45 | 15.58 | 21.57 |
| CJC | fF | 14.59 | 13.34 | 15.80 |
| TF | ps | 0.1175 | 0.1031 | 0.1246 |
| XTF |  | 9.640 | 362.7 | 50.34 |
| ITF | A | 34.02 | 1.664 | 8.622 |
| m | 1/V | -2.890 | -2.885 | -2.854 |
| f |  | 3.460 | 3.461 | 3.418 |

RC lies within 2.2 % of the card's RCX at 28.02 C (6.505, 5.139 and 7.872 Ohm at typ, bcs and wcs). The RC of the fits of 2026-12-23 09:35, 13.4 to 15.5 Ohm, stood for the extrinsic and the epi resistance together.
BR is new. m and f moved from -2.50 and 3.24 (typ) with the grid's new points, and TF from 0.091 to 0.118 ps (typ) with XTF and ITF. RB rose 3.7 to 6.3 %, and Is, NF, VAF, IKF, BF, RE, CJE and CJC moved by under 1.3 %.

The residuals of each fit are written into its file.

| Residual (RMS) | typ | bcs | wcs |
|---|---|---|---|
| Gummel, ln I_C | 0.63 % | 0.76 % | 0.60 % |
| Gummel, ln I_B | 5.86 % | 5.64 % | 5.77 % |
| Y11, relative abs(Y) | 1.42 % | 1.12 % | 1.52 % |
| Y12, relative abs(Y) | 2.99 % | 2.44 % | 3.80 % |
| Y21, relative abs(Y) | 2.22 % | 2.73 % | 2.03 % |
| Y11, Y12, Y21 together | 2.30 % | 2.21 % | 2.64 % |
| saturation sweep at 0.5 mA per Nx, I_C / max | 1.71 % | 2.10 % | 1.52 % |
| saturation sweep at 2.5 mA per Nx, I_C / max | 1.41 % | 1.48 % | 1.34 % |
| saturation sweeps, ln I_B from 0.02 to 0.25 V | 7.16 % | 8.88 % | 5.47 % |
| waveform, k from the line | 5.90 % | 5.84 % | 5.18 % |
| waveform, best k at each point | 5.45 % | 5.32 % | 4.60 % |

The Gummel base current's residual is large because the card's base current has its own ideality (NEI = 1.066 against NF = 1.018) and the model has one BF.
The residual of the saturation sweep at 0.5 mA per Nx is 1.5 to 2.1 %, against 0.5 to 1.4 % when RC was fitted to that sweep alone and held the epi's resistance as well. One RC beside the card's epi now serves both sweeps, and the base current deep in saturation, which BR sets, has a residual of 5.5 to 8.9 %.
The Y residuals fell from 2.6 to 3.1 % to 2.2 to 2.6 %.

### 1.2 The model against the lone device
The same core, with its base driven by V_b + A_L cos(w_LO t) + A_R cos(w_RF t) (A_L = 0.3 V, A_R = 1 mV, 21 and 26 GHz) and its collector at 0.8 V, is run in ngspice at the fit's temperature (selft = 0, the dtemp above).
The run settles for 0.5 ns and is read over the next 1 ns window at 0.5 ps.
ngspice's figures are those of the collector terminal current: its mean, its peak, the magnitude of its 21 GHz component and abs(I_c(5 GHz)) / A_R.
The model's figures come from the same fit file at the same points, the refined model for DC, I_pk, C1 and gm_c, and the paper's (Eqs. 13, 12 and 18 to 19) beside it.
The model holds its external collector at the same 0.8 V, and RC and the epi lie between it and the intrinsic collector, as in the card. The refined gm_c comes from the conversion matrix of the periodic solution (Derivations of the large-signal model, section 4) and is the intrinsic collector's static current at 5 GHz over A_R.
The refined C1 and I_pk are those of the model's terminal current, its transport current less the B-C charge current along its own periodic solution.
The paper's I_pk is the peak of the refined model's transport current along the same solution.
The table below was made by `pickmixbias lone data/fits/npn13g2_nx4x2_C_27c.toml --vb 0.67 0.70 0.75 --workers 1` for each corner on 2026-12-24 at 00:31.

| Corner | V_b (V) | DC ngspice / refined / paper (mA) | I_pk ngspice / model (mA) | C1 ngspice / refined / paper (mA) | gm_c ngspice / refined / paper (mS) | refined error (dB) | paper error (dB) |
|---|---|---|---|---|---|---|---|
| typ | 0.67 | 4.554 / 4.527 / 4.354 | 21.57 / 21.05 | 8.156 / 8.081 / 7.904 | 43.33 / 42.02 / 13.17 | -0.27 | -10.34 |
| typ | 0.70 | 6.239 / 6.155 / 5.767 | 27.24 / 26.36 | 10.940 / 10.760 / 10.360 | 49.33 / 47.17 / 17.27 | -0.39 | -9.12 |
| typ | 0.75 | 9.640 / 9.399 / 8.700 | 37.24 / 35.67 | 16.290 / 15.830 / 15.220 | 57.21 / 53.85 / 25.37 | -0.53 | -7.06 |
| bcs | 0.67 | 5.871 / 5.780 / 5.541 | 27.95 / 26.89 | 10.500 / 10.300 / 10.070 | 56.93 / 53.75 / 16.78 | -0.50 | -10.61 |
| bcs | 0.70 | 8.082 / 7.860 / 7.332 | 35.49 / 33.66 | 14.160 / 13.730 / 13.190 | 65.14 / 60.32 / 21.98 | -0.67 | -9.44 |
| bcs | 0.75 | 12.550 / 11.990 / 10.970 | 47.66 / 45.20 | 21.200 / 20.170 / 19.220 | 73.44 / 66.91 / 32.04 | -0.81 | -7.21 |
| wcs | 0.67 | 3.590 / 3.584 / 3.527 | 17.10 / 16.78 | 6.468 / 6.428 / 6.374 | 34.54 / 33.83 / 10.62 | -0.18 | -10.24 |
| wcs | 0.70 | 4.930 / 4.894 / 4.690 | 21.62 / 21.09 | 8.682 / 8.585 / 8.381 | 39.12 / 38.07 / 13.97 | -0.24 | -8.95 |
| wcs | 0.75 | 7.634 / 7.511 / 7.100 | 29.62 / 28.65 | 12.940 / 12.680 / 12.340 | 45.48 / 43.65 / 20.57 | -0.36 | -6.89 |

The refined gm_c lies 0.18 to 0.81 dB under ngspice at these points (design review R1's limit is 2 dB), and the model's I_pk 1.9 to 5.2 % under.
The model of 2026-12-23, whose intrinsic collector sat at 0.8 V without RC, was closer here: its gm_c lay 0.14 to 0.65 dB under and its I_pk up to 4.4 % under. The largest move is at bcs and 0.75 V, from -0.52 to -0.81 dB, and the 5 % that the I_pk kept before is now passed at bcs, 0.70 and 0.75 V (5.2 %).
At bcs and 0.75 V the model's intrinsic collector falls to 0.12 V above its emitter at the LO peak of 45 mA, and its B-C junction reaches 0.79 V forward, so the device is in quasi-saturation for part of the period. At 0.55 to 0.60 V the intrinsic collector stays above 0.61 V and the B-C junction under 0.25 V at every corner (the refined model's periodic solution of these fits, 2026-12-24 00:39).
ngspice's figures equal those of the runs of 2026-12-23, because its decks did not change.
The paper's gm_c lies 6.9 to 10.6 dB under ngspice, as R1 found.
These biases are well above the block's: the DC current with the LO on is 3.6 to 12.6 mA against the idc limit of 3 mA, and the peaks of 17 to 48 mA pass the card's valid 24 mA for Nx = 8.
The same comparison at the block's bias (`pickmixbias lone FIT --vb 0.55 0.57 0.60 --workers 1`, 2026-12-24 00:31) is given in the next table.

| Corner | V_b (V) | DC ngspice / refined (mA) | I_pk ngspice / model (mA) | gm_c ngspice / refined / paper (mS) | refined error (dB) | paper error (dB) |
|---|---|---|---|---|---|---|
| typ | 0.55 | 0.594 / 0.603 | 4.21 / 4.18 | 13.80 / 14.05 / 2.22 | +0.15 | -15.89 |
| typ | 0.57 | 0.947 / 0.961 | 6.25 / 6.22 | 18.85 / 19.10 / 3.39 | +0.12 | -14.91 |
| typ | 0.60 | 1.701 / 1.719 | 10.07 / 10.00 | 26.73 / 26.74 / 5.67 | +0.00 | -13.46 |
| bcs | 0.55 | 0.753 / 0.767 | 5.32 / 5.32 | 17.58 / 17.93 / 2.82 | +0.17 | -15.90 |
| bcs | 0.57 | 1.203 / 1.224 | 7.92 / 7.93 | 24.10 / 24.40 / 4.31 | +0.11 | -14.95 |
| bcs | 0.60 | 2.169 / 2.192 | 12.85 / 12.77 | 34.46 / 34.20 / 7.23 | -0.07 | -13.56 |
| wcs | 0.55 | 0.452 / 0.459 | 3.25 / 3.22 | 10.73 / 10.92 / 1.72 | +0.15 | -15.91 |
| wcs | 0.57 | 0.728 / 0.739 | 4.86 / 4.83 | 14.78 / 15.00 / 2.65 | +0.13 | -14.91 |
| wcs | 0.60 | 1.323 / 1.338 | 7.91 / 7.85 | 21.15 / 21.26 / 4.50 | +0.04 | -13.44 |

At the block's bias the refined gm_c is within 0.175 dB of ngspice (0.21 dB with the model of 2026-12-23), its DC current 1.1 to 1.8 % above and its I_pk within 1.2 %.

The fits are made at a fixed temperature, while the block heats itself.
With the card's self-heating on, as in the block, and 40 ns of settling (`pickmixbias lone FIT --vb 0.55 0.57 0.60 --self-heating --workers 1`, typ, 2026-12-24 00:31), ngspice gives the figures in the next table beside those at the fit's temperature.

| V_b (V) | DC, fit temperature / self-heating (mA) | gm_c, fit temperature / self-heating (mS) | refined gm_c error against self-heating (dB) |
|---|---|---|---|
| 0.55 | 0.594 / 0.591 | 13.80 / 13.76 | +0.18 |
| 0.57 | 0.947 / 0.952 | 18.85 / 18.89 | +0.09 |
| 0.60 | 1.701 / 1.732 | 26.73 / 26.95 | -0.07 |

The DC current differs by under 2 % and gm_c by under 0.1 dB, so the fit's temperature rise of 1.02 K stands for the block's own heating in this range.

Without `--vb`, `pickmixbias lone` runs at the V_b where the refined model's LO-on DC current at A_L = 0.3 V is 0.5, 1 and 2 times the fit's operating current (the `--idc` of the fit, 0.78 mA here).
Those runs (`pickmixbias lone data/fits/npn13g2_nx4x2_C_27c.toml --workers 1`, 2026-12-24 00:31) give the next table.

| Corner | V_b (mV) | DC ngspice / refined (mA) | gm_c ngspice / refined / paper (mS) | refined error (dB) | paper error (dB) |
|---|---|---|---|---|---|
| typ | 533.56 | 0.385 / 0.390 | 10.04 / 10.23 / 1.47 | +0.16 | -16.66 |
| typ | 560.66 | 0.768 / 0.780 | 16.45 / 16.71 / 2.80 | +0.14 | -15.37 |
| typ | 594.50 | 1.542 / 1.560 | 25.31 / 25.36 / 5.21 | +0.02 | -13.73 |
| bcs | 525.25 | 0.384 / 0.390 | 10.59 / 10.83 / 1.49 | +0.19 | -17.03 |
| bcs | 550.67 | 0.766 / 0.780 | 17.78 / 18.14 / 2.86 | +0.17 | -15.87 |
| bcs | 581.68 | 1.536 / 1.560 | 28.11 / 28.26 / 5.36 | +0.05 | -14.40 |
| wcs | 543.74 | 0.384 / 0.390 | 9.53 / 9.71 / 1.48 | +0.16 | -16.21 |
| wcs | 572.47 | 0.768 / 0.780 | 15.30 / 15.52 / 2.79 | +0.12 | -14.79 |
| wcs | 608.98 | 1.544 / 1.560 | 22.99 / 23.06 / 5.15 | +0.03 | -12.99 |

tests/test_lone.py holds these V_b to their DC currents within 0.01 % on three of the fits.
tests/test_fit_ngspice.py repeats this comparison at typ on every CI run and holds each of DC, I_pk, C1 and the refined gm_c within 2 dB.
It also fits Nx = 2 and Nx = 8 (one unit, 27 C) and holds Is at Nx = 8 to the card's 4.81e-17 x Nx/4 = 9.62e-17 A within 2 %, and the ratios of Is and IKF to the card's 4 within 5 and 15 %.
The same two fits, run on their own (`pickmixbias fit --corner typ --nx 2 --units 1 --idc 0 --workers 1`, and the same with `--nx 8`, 2026-12-24 00:33), gave Is of 2.409e-17 and 9.597e-17 A and ratios of 3.98 (Is) and 3.94 (IKF).
tests/test_fit.py fits committed ngspice runs of a SPICE Gummel-Poon device without an epi (tests/cases/gp_fit/) and holds its Is, NF, VAF, IKF, BF, RE, RB, RC, CJE, CJC and TF to the true values within 0.1 to 3 % and its BR within 10 % (the tolerance of each is in the test), and the transit time over the fitted currents within 3 %.

### 1.3 The core of the block with the bias loop
The core of the block with the bias loop is eight unit npn13G2 of Nx = 1 in parallel. `pickmixbias fit --corner C --temp T --nx 1 --units 8 --idc 0.00074` (2026-12-24 00:14 to 00:21) fitted it at each corner and at -40, 27 and 85 C, at the operating temperature rise of 0.84 K, into data/fits/npn13g2_nx1x8_C_T.toml (T as m40c, 27c, 85c).
`make fits` gives no `--idc`, so it takes the design's operating current (now 0.5458 mA) and does not remake these files. The residuals at 27 C (rms, in %) are in this table. Section 1.4 gives the other temperatures.

| Corner | Gummel ln I_C | Gummel ln I_B | abs(Y) of Y11, Y12, Y21 | Saturation, 0.5 mA per Nx | Saturation, 2.5 mA per Nx | k waveform |
|---|---|---|---|---|---|---|
| typ | 0.59 | 5.8 | 2.3 | 1.64 | 1.37 | 5.9 |
| bcs | 0.72 | 5.6 | 2.2 | 2.03 | 1.44 | 5.9 |
| wcs | 0.57 | 5.8 | 2.6 | 1.47 | 1.31 | 5.2 |

The model from these fits against ngspice transients of the lone core at A_L = 0.3 V (`pickmixbias lone data/fits/npn13g2_nx1x8_C_27c.toml --vb 0.55 0.57 0.60 --workers 1`, 2026-12-24 00:31) is summarised below. Each entry is the refined gm_c's error, with the paper's error after the slash, in dB.

| Corner | V_b = 0.55 V | V_b = 0.57 V | V_b = 0.60 V |
|---|---|---|---|
| typ | +0.14 / -15.9 | +0.10 / -14.9 | +0.00 / -13.5 |
| bcs | +0.17 / -15.9 | +0.11 / -15.0 | -0.06 / -13.6 |
| wcs | +0.13 / -15.9 | +0.11 / -14.9 | +0.04 / -13.5 |

At V_b = 0.67, 0.70 and 0.75 V (`pickmixbias lone data/fits/npn13g2_nx1x8_C_27c.toml --vb 0.67 0.70 0.75 --workers 1`, 2026-12-24 00:31) the refined gm_c lies 0.18 to 0.83 dB under ngspice, the most at bcs and 0.75 V (0.64 dB at most with the model of 2026-12-23), and the paper's is 6.9 to 10.6 dB under.


### 1.4 The core's fits over temperature
The model's equations carry no temperature law, so a fit holds only at the temperature it was made at, and the sizing takes a fit for every corner and temperature it uses.
`pickmixbias fit --temp T` runs ngspice with `.temp T` and the operating rise of 0.84 K, takes the card's epi at that temperature, and the file's name carries the temperature (npn13g2_nx1x8_typ_m40c.toml at -40 C).
`pickmixbias.fitter.fitfile.lookup(corner, temp_c, nx, units, folder)` returns the file of a fit and raises FitFileError, naming the file it looked for, when the file is missing, cannot be read, or holds another corner, size or temperature.
A temperature with no fit is therefore an error, and the 27 C fit is never used elsewhere with V_T moved.

V_BE at a fixed current moves with temperature, so the two sweeps set in V_b follow it, with the ends of the Gummel sweep rounded outwards to its 5 mV step.

| Sweep | At 27 C (V) | Slope (mV/K) | -40 C (V) | 85 C (V) |
|---|---|---|---|---|
| Gummel, start | 0.40 | -2.0 | 0.530 | 0.280 |
| Gummel, end | 1.05 | -0.75 | 1.105 | 1.010 |
| Waveform grid, V_b | 0.45 to 0.80 | -0.8 | 0.504 to 0.854 | 0.404 to 0.754 |

The slopes differ because V_BE falls about 2.1 mV/K at nA, where the junction alone sets it, but only 0.7 to 1 mV/K at 1 to 24 mA, where RB, RE and high injection take much of it.
A Gummel sweep of the core from 0.20 to 1.30 V at bcs and wcs and each temperature (`fit.gummel_run` with the range widened, 2026-12-24 00:36) gave the V_BE in the next table at the two currents that bound the fit: 2 nA, the lower end of the Is and NF region (0.25 nA per Nx), at bcs, whose V_BE is lowest, and 24 mA, the card's 3 mA x Nx, at wcs, whose V_BE is highest.

| Temperature | V_BE at 2 nA, bcs (V) | Sweep start (V) | V_BE at 24 mA, wcs (V) | Sweep end (V) |
|---|---|---|---|---|
| -40 C | 0.582 | 0.530 | 1.062 | 1.105 |
| 27 C | 0.438 | 0.400 | 1.014 | 1.050 |
| 85 C | 0.308 | 0.280 | 0.973 | 1.010 |

The 27 C sweep's end was raised from 1.00 to 1.05 V, because at wcs it stopped at 19 mA.
The other runs are placed on the Gummel sweep by current (output sweeps, Y-parameters) or are set in V_CE.
The Early fit's range of 0.5 to 1.1 V stays straight at every temperature (the largest departure from the fitted line is 2.1e-5, 2.1e-5 and 1.8e-5 of I_C at -40, 27 and 85 C, typ, in runs of 2026-12-24 00:36), and the two saturation sweeps give I_C residuals of 1.2 to 2.0 % at every corner and temperature.
The bounds of the least-squares fit scale with Nx and not with temperature.

The fitted parameters of the whole core (eight units) are listed below.

| Parameter | Unit | typ -40 | typ 27 | typ 85 | bcs -40 | bcs 27 | bcs 85 | wcs -40 | wcs 27 | wcs 85 |
|---|---|---|---|---|---|---|---|---|---|---|
| Is | A | 6.576e-22 | 1.092e-16 | 1.052e-13 | 8.285e-22 | 1.375e-16 | 1.324e-13 | 4.871e-22 | 8.073e-17 | 7.788e-14 |
| NF |  | 1.0079 | 1.0182 | 1.0280 | 1.0079 | 1.0182 | 1.0280 | 1.0079 | 1.0182 | 1.0280 |
| BF |  | 1701 | 917.8 | 645.3 | 3133 | 1691 | 1196 | 978.1 | 521.9 | 364.9 |
| BR |  | 8819 | 1980 | 796.7 | 9524 | 2340 | 1034 | 7229 | 1340 | 542.7 |
| IKF | mA | 295.2 | 60.98 | 45.90 | 2030 | 91.94 | 52.03 | 97.19 | 51.50 | 42.80 |
| RB | Ohm | 4.124 | 4.682 | 5.002 | 3.250 | 3.899 | 4.217 | 4.847 | 5.399 | 5.855 |
| RE | Ohm | 4.648 | 4.081 | 3.742 | 3.626 | 3.236 | 2.904 | 5.591 | 5.000 | 4.613 |
| RC | Ohm | 6.301 | 6.523 | 6.655 | 4.963 | 5.011 | 5.129 | 7.683 | 7.910 | 8.110 |
| CJE | fF | 18.81 | 19.11 | 19.46 | 15.63 | 16.14 | 16.44 | 22.09 | 22.31 | 22.48 |
| CJC | fF | 14.07 | 14.59 | 15.10 | 12.94 | 13.35 | 13.74 | 15.16 | 15.80 | 16.45 |
| TF | ps | 0.09248 | 0.1176 | 0.1346 | 0.08574 | 0.1033 | 0.1201 | 0.09302 | 0.1253 | 0.1507 |
| m | 1/V | -2.666 | -2.883 | -3.013 | -2.582 | -2.884 | -3.026 | -2.764 | -2.853 | -2.950 |
| f |  | 3.509 | 3.457 | 3.331 | 3.491 | 3.461 | 3.329 | 3.555 | 3.417 | 3.294 |

The card's epi, taken at each fit's temperature, is the same at every corner, with HRCF = 1000. Its other terms for the whole core are given in the next table.

| Temperature | RCI (Ohm) | GAMM | VO (V) |
|---|---|---|---|
| -40 C | 6.068 | 1.23e-19 | 0.551 |
| 27 C | 6.454 | 2.54e-14 | 0.803 |
| 85 C | 6.739 | 2.74e-11 | 1.046 |

RC lies within 4.4 % of the card's RCX at the fit's temperature at every corner and temperature (bcs at 85 C is the farthest).
The residuals of these fits (rms, in %) are in the next table.

| Residual | typ -40 | typ 27 | typ 85 | bcs -40 | bcs 27 | bcs 85 | wcs -40 | wcs 27 | wcs 85 |
|---|---|---|---|---|---|---|---|---|---|
| Gummel, ln I_C | 0.68 | 0.59 | 0.56 | 0.72 | 0.72 | 0.62 | 0.70 | 0.57 | 0.53 |
| Gummel, ln I_B | 6.10 | 5.84 | 5.08 | 6.26 | 5.58 | 5.08 | 6.09 | 5.77 | 5.03 |
| Y11, Y12, Y21 together | 3.00 | 2.29 | 1.47 | 2.50 | 2.19 | 1.60 | 3.76 | 2.63 | 1.44 |
| Y12 | 4.51 | 2.99 | 1.23 | 3.39 | 2.44 | 1.35 | 5.85 | 3.80 | 1.23 |
| saturation sweep at 0.5 mA per Nx, I_C / max | 1.83 | 1.64 | 1.30 | 2.03 | 2.03 | 1.50 | 1.65 | 1.47 | 1.23 |
| saturation sweep at 2.5 mA per Nx, I_C / max | 1.41 | 1.37 | 1.23 | 1.48 | 1.44 | 1.26 | 1.26 | 1.31 | 1.17 |
| saturation sweeps, ln I_B | 3.49 | 7.11 | 8.67 | 5.34 | 8.63 | 12.03 | 3.67 | 5.51 | 6.07 |
| waveform, k from the line | 6.11 | 5.92 | 5.42 | 8.19 | 5.86 | 5.87 | 6.01 | 5.20 | 5.30 |

At -40 C the Gummel sweep up to 24 mA shows too little of the high-injection knee to separate IKF from RE: IKF rises to 295 mA at typ and 2.0 A at bcs, against 61 and 92 mA at 27 C, while RE rises 12 to 14 %. The DC fit itself is no worse (0.68 and 0.72 % in ln I_C), so this is a trade inside the fit and not a loss of accuracy over the fitted currents.
ITF lies between 0.07 and 43 A, the highest at wcs (-40 and 27 C), about half its bound of 80 A (10 A per Nx). XTF and ITF are not separable at these currents (section 1.1).
BR falls with temperature, from 7200 to 9500 at -40 C to 540 to 1030 at 85 C. The base current in saturation is matched worst at bcs and 85 C (12 %).
The Y12 residual and the k residual are largest at -40 C, up to 5.9 % (wcs) and 8.2 % (bcs).

The model from these fits against ngspice transients of the lone core (`pickmixbias lone data/fits/npn13g2_nx1x8_C_T.toml --workers 1`, the commands of `make lone` at one worker, 2026-12-24 00:31 to 00:33) is given in full for typ at -40 and 85 C in the next table.
Each V_b is the one at which the refined model's LO-on DC current is 0.5, 1 and 2 times the fit's operating current of 0.74 mA, and ngspice runs at the fit's own temperature.

| Temperature | V_b (mV) | DC ngspice / refined / paper (mA) | I_pk ngspice / model (mA) | C1 ngspice / refined / paper (mA) | gm_c ngspice / refined / paper (mS) | refined error (dB) | paper error (dB) |
|---|---|---|---|---|---|---|---|
| -40 C | 590.96 | 0.365 / 0.370 / 0.480 | 3.010 / 2.965 | 0.921 / 0.898 / 0.904 | 11.43 / 11.62 / 1.51 | +0.15 | -17.60 |
| -40 C | 614.29 | 0.730 / 0.740 / 0.901 | 5.375 / 5.335 | 1.524 / 1.516 / 1.687 | 18.07 / 18.28 / 2.81 | +0.10 | -16.16 |
| -40 C | 644.52 | 1.466 / 1.480 / 1.652 | 9.382 / 9.300 | 2.834 / 2.836 / 3.071 | 26.77 / 26.78 / 5.12 | +0.00 | -14.37 |
| 85 C | 477.10 | 0.368 / 0.370 / 0.423 | 2.590 / 2.539 | 0.921 / 0.904 / 0.794 | 8.467 / 8.579 / 1.32 | +0.11 | -16.12 |
| 85 C | 507.00 | 0.733 / 0.740 / 0.829 | 4.753 / 4.713 | 1.510 / 1.502 / 1.543 | 14.27 / 14.50 / 2.57 | +0.14 | -14.89 |
| 85 C | 543.06 | 1.465 / 1.480 / 1.590 | 8.538 / 8.500 | 2.787 / 2.794 / 2.934 | 22.62 / 22.81 / 4.89 | +0.07 | -13.30 |

The refined gm_c's error at every corner and temperature, with the paper's after the slash, in dB, is summarised below, with the V_b at the operating current.

| Corner | Temperature | V_b at 0.74 mA (mV) | 0.37 mA | 0.74 mA | 1.48 mA |
|---|---|---|---|---|---|
| typ | -40 C | 614.29 | +0.15 / -17.6 | +0.10 / -16.2 | +0.00 / -14.4 |
| typ | 27 C | 558.62 | +0.14 / -16.8 | +0.13 / -15.5 | +0.03 / -13.9 |
| typ | 85 C | 507.00 | +0.11 / -16.1 | +0.14 / -14.9 | +0.07 / -13.3 |
| bcs | -40 C | 605.35 | +0.16 / -18.1 | +0.13 / -16.8 | +0.00 / -15.3 |
| bcs | 27 C | 548.77 | +0.18 / -17.1 | +0.17 / -16.0 | +0.06 / -14.5 |
| bcs | 85 C | 496.35 | +0.12 / -16.4 | +0.15 / -15.3 | +0.10 / -13.9 |
| wcs | -40 C | 624.62 | +0.13 / -17.1 | +0.07 / -15.6 | -0.03 / -13.7 |
| wcs | 27 C | 570.25 | +0.14 / -16.3 | +0.11 / -14.9 | +0.03 / -13.2 |
| wcs | 85 C | 519.89 | +0.13 / -15.7 | +0.13 / -14.4 | +0.07 / -12.7 |

The refined gm_c is within 0.18 dB of ngspice at every point (0.21 dB with the model of 2026-12-23), and its DC current is 0.5 to 1.6 % above ngspice's.
The paper's gm_c lies 12.7 to 18.1 dB under.
tests/test_fit_ngspice.py repeats the typ comparison at -40 and 85 C at the operating current and holds DC, I_pk, C1 and the refined gm_c within 2 dB.

### 1.5 The lone core with the IF load
The lone core is the block's eight npn13G2 of Nx = 1 with selft = 0 and the fit's dtemp of 0.84 K, collector on R_IF (rppd) from the 1.08 V supply, with C_LO (cap_cmim) and the bench's 20 fF to ground, all as kit devices at the corner. Ideal sources drive the base with V_b, the 0.3 V LO at 21 GHz and the 2 mV RF at 26 GHz. Each run settles for 3 ns and is read over the last 1 ns at 0.5 ps. G_c is |V_c(5 GHz)| over A_R at the base, and the DC current is the supply's. The headroom edge is the V_b at which the collector's low point (mean less the 21 GHz and 5 GHz amplitudes) meets V_b + A_L - 0.4 V. The peak is the vertex of the parabola through the highest G_c and its two neighbours. A coarse 10 mV scan finds both, and the set then holds a point every 5 mV from 10 dB under the peak to 80 mV past the edge. A run whose DC current moves by more than 0.5 % over its last two windows, or whose A_L or A_R at the base is off by more than 0.1 %, stops the generator.

`make lone-core-set` (tests/cases/lone_core_set.py, 2026-12-23 23:42 to 23:45 on commit 3480f0b, two workers) made 404 ngspice runs in 174 s and wrote the set byte for byte as committed. The nine sets are given in the next table. A unit's peak collector current reached at most 1.83 mA (bcs, -40 C) against the card's 3 mA, so every set runs the full 80 mV past its edge. The DC current moved by at most 2e-10 of itself over the last two windows of any run.

| Corner | Temperature | V_b span (mV) | Points | Runs | Peak V_b (mV) | Peak G_c (dB) | Edge (mV) | G_c at the span's end (dB) |
|---|---|---|---|---|---|---|---|---|
| typ | -40 C | 585 to 730 | 30 | 49 | 669.1 | 9.26 | 645.6 | -2.73 |
| bcs | -40 C | 580 to 720 | 29 | 47 | 658.5 | 11.58 | 637.5 | -1.27 |
| wcs | -40 C | 590 to 735 | 30 | 51 | 679.9 | 7.21 | 654.1 | -3.47 |
| typ | 27 C | 530 to 680 | 31 | 45 | 618.1 | 8.58 | 597.8 | -3.08 |
| bcs | 27 C | 525 to 670 | 30 | 43 | 607.8 | 10.74 | 589.3 | -1.94 |
| wcs | 27 C | 535 to 690 | 32 | 46 | 629.0 | 6.62 | 607.2 | -4.31 |
| typ | 85 C | 475 to 635 | 33 | 41 | 570.1 | 7.78 | 553.8 | -3.52 |
| bcs | 85 C | 470 to 625 | 32 | 40 | 559.6 | 9.83 | 544.9 | -2.43 |
| wcs | 85 C | 485 to 645 | 33 | 42 | 582.6 | 5.94 | 564.2 | -4.55 |

ngspice's G_c peaks 15 to 26 mV past the edge, and at the span's end, 55 to 65 mV further on, it has fallen by 10.5 to 12.9 dB.
tests/test_lone_core_set.py holds the refined model (the corner's fit, the IF load of the lone core without wiring) to every point within 1 dB and its peak V_b within 10 mV of ngspice's. The model with the collector node (docs/derivations.md, section 2) meets both at every corner and temperature, as the next table shows (the test module's model side on commit ae3b9b9, run 2026-12-24 00:06). Up to the edge it stays within 0.18 dB, and its largest error anywhere is 0.67 dB (wcs, 27 C, 53 mV past the edge). Each peak lies within 0.9 mV of ngspice's, the model's peak G_c within 0.32 dB. The model of commit efbc664, whose collector sat at its DC level through the LO period, kept rising past ngspice's peak: it missed by over 1 dB from 5 to 8 mV past that peak and found no collector level 40 to 46 mV past it.

| Corner | Temperature | Error up to the edge, largest (dB) | Error anywhere, largest (dB at mV) | Peak V_b, ngspice / model (mV) | Peak G_c, ngspice / model (dB) |
|---|---|---|---|---|---|
| typ | -40 C | 0.16 | +0.29 at 700 | 669.1 / 669.5 | 9.26 / 9.02 |
| bcs | -40 C | 0.16 | -0.63 at 720 | 658.5 / 658.9 | 11.58 / 11.26 |
| wcs | -40 C | 0.15 | +0.55 at 715 | 679.9 / 680.8 | 7.21 / 7.01 |
| typ | 27 C | 0.16 | +0.47 at 650 | 618.1 / 618.3 | 8.58 / 8.44 |
| bcs | 27 C | 0.18 | -0.58 at 670 | 607.8 / 608.0 | 10.74 / 10.56 |
| wcs | 27 C | 0.15 | +0.67 at 660 | 629.0 / 629.4 | 6.62 / 6.50 |
| typ | 85 C | 0.13 | +0.49 at 600 | 570.1 / 570.3 | 7.78 / 7.76 |
| bcs | 85 C | 0.15 | -0.59 at 625 | 559.6 / 559.7 | 9.83 / 9.77 |
| wcs | 85 C | 0.13 | +0.66 at 615 | 582.6 / 582.9 | 5.94 / 5.95 |

One finding of the set shaped the model's figures. The devices' op-variable probe @q[ic] carries the static collector current only, so in saturation it reads up to 0.5 mA more DC than R_IF carries (3.41 against 2.92 mA at V_b = 0.70 V, typ, 27 C), and the set takes the DC current from the supply. The conv bench's gm_c reads those probes, so the model's gm_c is the intrinsic collector's static current at f_IF as well, and its G_c is the collector's own IF voltage.

## 2. Peak conversion gain against ngspice
The peak bench (benches/peak.sp with pickmixbias.benches.peak) forces V_b at rfin, DC-coupled with the LO of 0.3 V and the RF of 2 mV, over a grid of 12 points that the model's collector sets for each run. The grid runs from 100 mV under the headroom edge, where the collector's low point (its DC level less the LO and IF swing) reaches V_b + A_L - 0.4 V, to the lower of 50 mV past that edge and 3 mA of the model's DC current. The edge comes from the collector's level and swing, not from the model's G_c, so the grid does not move with the gain under test. Each point runs 26 ns from its own operating point, so that the self-heating settles, and reads the last 1 ns. With V_b forced the bias loop rails, so iref is fed from a source with compliance. The model side takes the sizing's fit of the run's HBT corner and temperature, with the block's whole IF load at the run's RES and CAP corners. Each peak is the vertex of the parabola through the highest grid point and its two neighbours, for ngspice and for the model alike. peak_error takes the size of the refined model's peak less ngspice's, and the paper's error is printed beside it.
The next table gives the runs of `signoff sim signoff/mixer.toml peak --samples 0` on the extracted block of the sizing of commit ae3b9b9 (2026-12-24 00:04 to 00:13, that commit's code). CI runs the same grid at every corner (peak_error) and at -40 and 85 C (peak_error_temp).

| Corner | Temperature | Peak G_c, ngspice (dB) | Peak G_c, refined (dB) | Peak G_c, paper (dB) | Error, refined (dB) | Error, paper (dB) | V_b of the peak, ngspice / refined (mV) | Headroom edge (mV) |
|---|---|---|---|---|---|---|---|---|
| typ | -40 C | 8.64 | 8.35 | -3.81 | 0.29 | 12.46 | 664.6 / 664.9 | 645.7 |
| typ | 27 C | 7.89 | 7.88 | -3.73 | 0.02 | 11.62 | 615.3 / 616.2 | 598.0 |
| typ | 85 C | 6.81 | 6.82 | -3.50 | 0.02 | 10.31 | 565.8 / 569.4 | 554.4 |
| bcs | -40 C | 11.01 | 10.76 | -2.11 | 0.25 | 13.12 | 655.4 / 655.7 | 637.8 |
| bcs | 27 C | 9.95 | 9.99 | -1.89 | 0.05 | 11.83 | 605.1 / 606.1 | 589.6 |
| bcs | 85 C | 8.76 | 8.75 | -1.62 | 0.00 | 10.38 | 555.3 / 559.0 | 545.5 |
| wcs | -40 C | 6.49 | 6.22 | -5.32 | 0.28 | 11.81 | 674.1 / 675.0 | 654.2 |
| wcs | 27 C | 6.04 | 5.92 | -5.19 | 0.12 | 11.24 | 625.9 / 626.7 | 607.5 |
| wcs | 85 C | 5.01 | 5.31 | -5.05 | 0.30 | 10.05 | 579.7 / 581.8 | 564.7 |
| loop_worst | -40 C | 10.49 | 10.40 | -3.10 | 0.08 | 13.59 | 648.5 / 648.9 | 630.8 |
| loop_worst | 85 C | 8.20 | 8.17 | -2.70 | 0.03 | 10.90 | 546.2 / 547.8 | 536.7 |

Every error is at most 0.30 dB (wcs at 85 C) against the 2 dB of peak_error and the sizing's 1 dB target for the model's error, and the model's peak lies inside the grid in every run, within 3.7 mV of ngspice's (bcs at 85 C). The model's G_c now collapses past the edge as ngspice's does, so the model, not the grid's end, sets its peak. The earlier model, whose collector sat at its DC level through the LO period, read 0.89 to 1.93 dB over ngspice with its peak at the grid's end in every run (the runs of 2026-12-23 10:57 to 11:44, code of commit 44b4082). The paper's model reads 10.1 to 13.6 dB under ngspice. The wiring capacitance at ifout is 33.4 fF in the model's estimate and 32.2 fF in the extracted netlist.
One grid point was checked against a second simulation: at V_b = 603.3 mV (typ, 27 C, schematic) the peak bench reads 7.617 dB and the conv deck with the same V_b forced in place of its DC block, read by conv's own post script, 7.632 dB (tests/test_peak_bench.py, 2026-12-23 10:53). The model's G_c on the grid agrees with `pickmixbias model` within 0.1 dB (tests/test_peak.py).
The figure docs/figures/peak_gc.svg draws G_c against V_b at each corner, ngspice, the refined and the paper's model, with the headroom edge. It is written by `make peak-figure` from the runs above, which it names.

## 3. Input-referred 1 dB compression against ngspice
The p1db bench (benches/p1db.sp with pickmixbias.benches.p1db) drives the block as a user does, with A_L = 0.3 V through the bias loop, and steps the RF amplitude upward inside one transient. The run starts near the settled point as conv does (docs/sizing.md, section 3.6). The first step holds about 2 mV until 40 ns (130 ns, after a 20 ns LO ramp, in the runs of this section), and each of the next seven raises the source by 8 mV (15.7 to 62.8 mV at the base), ramped over 0.5 ns and held 20 ns. Each step is read over its last three 1 ns windows with conv's settling rules, so that a step still moving voids the run. G_c is the IF fundamental at ifout over the measured A_R, and IP1dB is the A_R where G_c is 1 dB under the first step's, read linearly in A_R^2 between the two steps around it (exact for a third-order compression). A run whose steps never reach 1 dB fails.
The replica sees the RF too, so the loop lowers V_b as the RF grows and holds the DC current. The refined IP1dB does the same in the model: at each A_R it solves V_b so that the LO-on DC current with the RF on is the design's 0.5475 mA. The RF is added to the drive of the LO's periodic solution quasi-statically and both phases are averaged, which gives the refined gm_c exactly as A_R goes to zero. For an exponential device it gives the Bessel form 2 I1(x) / (x I0(x)) with x = A_R / V_T (tests/test_p1db.py). The paper's IP1dB (Eq. 24, derived form) holds V_b fixed, where the core expands slightly, so it reads about 1.7 times the block's.
The next table gives the p1db runs of `signoff run` in `bash .ci/run` on a fresh clone of commit 14f68c8 (2026-12-23 15:23 to 15:55), on the extracted block. The V_b and DC current are those of the first and last step.

| Corner | Temperature | IP1dB, ngspice (mV) | IP1dB, refined (mV) | IP1dB, paper (mV) | Refined against ngspice (dB) | V_b, first / last step (mV) | DC current, first / last step (mA) |
|---|---|---|---|---|---|---|---|
| typ | -40 C | 37.5 | 36.5 | 75.2 | -0.24 | 604.8 / 585.9 | 0.553 / 0.551 |
| typ | 27 C | 41.8 | 40.7 | 76.6 | -0.23 | 547.8 / 530.2 | 0.552 / 0.550 |
| typ | 85 C | 46.1 | 44.9 | 77.3 | -0.23 | 494.7 / 478.2 | 0.551 / 0.549 |
| bcs | -40 C | 34.0 | 33.1 | 74.0 | -0.23 | 596.4 / 575.4 | 0.554 / 0.550 |
| bcs | 27 C | 38.5 | 37.8 | 75.9 | -0.16 | 538.4 / 519.2 | 0.553 / 0.549 |
| bcs | 85 C | 43.0 | 42.4 | 76.7 | -0.12 | 484.4 / 466.5 | 0.552 / 0.548 |
| wcs | -40 C | 41.2 | 39.8 | 76.3 | -0.30 | 614.6 / 597.5 | 0.551 / 0.552 |
| wcs | 27 C | 45.1 | 43.5 | 78.0 | -0.33 | 559.0 / 542.9 | 0.551 / 0.551 |
| wcs | 85 C | 49.4 | 47.3 | 78.5 | -0.36 | 507.2 / 492.1 | 0.550 / 0.550 |
| loop_worst | -40 C | 34.3 | 33.1 | 74.0 | -0.29 | 596.3 / 575.4 | 0.553 / 0.550 |
| loop_worst | 85 C | 43.5 | 42.4 | 76.7 | -0.23 | 484.3 / 466.6 | 0.551 / 0.549 |

The least IP1dB is 34.0 mV (bcs at -40 C) against the ip1db row's 20 mV. The loop holds the DC current within 0.8 % over the steps while V_b falls 15 to 21 mV. The refined IP1dB stands 0.12 to 0.36 dB under ngspice's at every corner and temperature (rows ip1db_model_error and ip1db_model_error_temp, 1 dB), and the paper's 4.0 to 6.8 dB over it. The worst V_b left to settle at a step is 0.35 mV (bcs), against the 0.5 mV of bias_settled.
The steps of the typ run at 27 C are in the next table, ngspice's compression beside the refined model's at the same A_R.

| Step | A_R (mV) | G_c (dB) | Compression, ngspice (dB) | Compression, refined (dB) | V_b (mV) | DC current (mA) |
|---|---|---|---|---|---|---|
| 0 | 2.00 | 0.605 | 0 | 0 | 547.77 | 0.5519 |
| 1 | 15.70 | 0.464 | -0.141 | -0.152 | 546.70 | 0.5523 |
| 2 | 23.55 | 0.285 | -0.320 | -0.344 | 545.30 | 0.5524 |
| 3 | 31.40 | 0.034 | -0.571 | -0.606 | 543.32 | 0.5521 |
| 4 | 39.25 | -0.282 | -0.887 | -0.935 | 540.80 | 0.5517 |
| 5 | 47.11 | -0.655 | -1.260 | -1.319 | 537.74 | 0.5512 |
| 6 | 54.96 | -1.075 | -1.680 | -1.750 | 534.20 | 0.5507 |
| 7 | 62.81 | -1.530 | -2.135 | -2.214 | 530.20 | 0.5501 |

Started near the settled point, the bench read IP1dB of 33.8 to 48.0 mV over the corners of CI at their own temperature and at -40 and 85 C (CI of 2bb3249 and `make crossings` of 5944d56, 2026-12-24), against 34.0 to 49.4 mV after the ramp in CI of efbc664, and the refined IP1dB stood 0.09 to 0.19 dB from it against 0.12 to 0.36 dB. The ramped runs read their first step while V_b still rose to its end, so that step's gain read up to 0.06 dB under the started run's (wcs at 85 C) and the compression of the later steps smaller.
One step was checked against a second simulation on the schematic at typ and 27 C: the step at 48 mV of source, read inside the stepped transient after 20 ns, gives A_R 47.39 mV, G_c 0.046 dB, 0.5548 mA and V_b 536.20 mV, and conv's deck fed that A_R from the start and settled over 130 ns gives 47.35 mV, 0.054 dB, 0.5549 mA and 536.21 mV (tests/test_p1db_bench.py in `bash .ci/run` of commit 5d92e56, 2026-12-23 16:04). The test allows 0.1 dB, a quarter of the 0.4 dB between that step and the one before it.

## 4. The LO trade, model and ngspice
The trade bench (benches/trade.sp with pickmixbias.benches.trade) asks how much peak G_c is given up when the LO drive falls by 7 dB, from A_L = 0.3 V to 134.0 mV at the base. It forces V_b at rfin as the peak bench does and runs the peak bench's points at each LO amplitude, each amplitude on a grid of its own by the peak bench's rule: 12 points from 100 mV under the model's headroom edge at that amplitude to the lower of 50 mV past it and 3 mA of the model's DC current. At 134.0 mV the edge lies 144 to 150 mV higher than at 0.3 V. The 0.3 V grid is the peak bench's. Each point runs 26 ns and reads its last 1 ns, as in the peak bench, but starts with the LO at its trough, so that its operating point is solved at V_b - A_L. With the LO starting at zero the operating point at V_b = 788 mV (wcs, 134.0 mV) did not converge (`signoff sim` of 2026-12-24 00:49).
Each peak is the vertex of the parabola through the highest grid point and its two neighbours, taken over the grid points from the first up to the last whose ngspice DC current is at most 3 mA. gc_loss_db is the peak at 0.3 V less the peak at 134.0 mV, so a negative loss is a gain. Beside it the bench prints the refined model's loss on the same grids by the same rule, and the model's own peaks, scanned from cut-off to the DC cap with a fine search around the best point (pickmixbias.sizing.trade.peak).

The next table gives the runs of `signoff sim signoff/mixer.toml trade iip3 --samples 0 -j 2` on the extracted block of designs/mixer.toml at commit de6bb01 (2026-12-24 01:17 to 01:29, that commit's code). No grid point carried more than 3 mA, and no peak lay at a grid's end.

| Corner | Temperature | Peak G_c at 0.3 V, ngspice / refined (dB) | V_b of that peak, ngspice (mV) | Peak G_c at 134.0 mV, ngspice / refined (dB) | V_b of that peak, ngspice (mV) | DC current at the peaks, ngspice (mA) | Loss, ngspice (dB) | Loss, refined on the grids (dB) | Loss, refined, scanned (dB) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 27 C | 7.90 / 7.87 | 615.3 | 8.03 / 8.02 | 755.5 | 2.33 / 2.04 | -0.13 | -0.14 | -0.72 |
| bcs | 27 C | 9.96 / 10.00 | 605.1 | 10.88 / 10.87 | 749.7 | 2.55 / 2.66 | -0.91 | -0.87 | -0.68 |
| wcs | 27 C | 6.06 / 5.92 | 625.9 | 6.23 / 6.75 | 767.7 | 2.11 / 1.86 | -0.17 | -0.83 | -0.66 |
| loop_worst | -40 C | 10.51 / 10.44 | 648.4 | 10.49 / 10.44 | 793.1 | 2.21 / 1.82 | +0.02 | +0.00 | -0.98 |

The block loses at most 0.02 dB of peak G_c for 7 dB less LO (loop_worst), against the 1 dB of lo_trade, and gains up to 0.91 dB at bcs. At 134.0 mV the peak needs V_b 140 to 145 mV higher, and 1.82 to 2.66 mA of DC current against 2.11 to 2.55 mA at 0.3 V. The refined model reads the same losses within 0.04 dB at typ, bcs and loop_worst, and 0.66 dB more gain than ngspice at wcs.
The grid limits how well a peak is read. The gain collapses past the headroom edge within one grid step of 13.6 mV, so the parabola through the three highest points can lie well off the curve's own peak. The model shows by how much: its peak on the grids differs from its scanned peak by 0.07 to 0.62 dB, and its loss on the grids from its scanned loss by 0.17 to 0.98 dB. At wcs the two highest ngspice points at 134.0 mV are equal within 0.01 dB (6.088 and 6.083 dB at 761.0 and 774.6 mV), and the model's differ by 0.34 dB, which puts the two vertices 0.52 dB apart. The bench's loss is therefore uncertain by some tenths of a dB, and every corner still meets lo_trade with more than 0.9 dB to spare.

The 0.3 V side was checked against the peak bench twice. On the schematic at typ, tests/test_trade_ngspice.py runs the trade deck and the peak deck on the three grid points around the model's peak at each amplitude. With the peak deck's LO also started at its trough, both peaks and the loss agree within 0.005 dB. The peak deck as it is, its LO starting at zero, reads 0.011 dB less at 0.3 V (8.7224 against 8.7338 dB), the start's effect after 26 ns. On the extracted block the peak bench's own runs at the four corners are in the next table beside the trade bench's 0.3 V side.

| Corner | Temperature | Peak G_c, peak bench (dB) | Peak G_c at 0.3 V, trade bench (dB) | Difference (dB) | V_b of the peak, peak bench / trade bench (mV) |
|---|---|---|---|---|---|
| typ | 27 C | 7.893 | 7.904 | +0.011 | 615.35 / 615.34 |
| bcs | 27 C | 9.948 | 9.962 | +0.014 | 605.13 / 605.13 |
| wcs | 27 C | 6.044 | 6.056 | +0.012 | 625.86 / 625.85 |
| loop_worst | -40 C | 10.497 | 10.510 | +0.013 | 648.45 / 648.43 |

The peak bench's runs are `signoff sim signoff/mixer.toml peak --samples 0 -j 2 --corner typ,bcs,wcs --at temp=27` and the same with `--corner loop_worst --at temp=-40` (2026-12-24 01:29 to 01:35, commit de6bb01). The trade bench reads 0.011 to 0.014 dB more at every corner, as on the schematic, and the same V_b.

The trade bench adds 24 points of 26 ns, 624 ns of extracted netlist, at each of the four corners. Its run at typ took 242 s of CPU time alone, extraction and post script included (`signoff sim signoff/mixer.toml trade --corner typ --samples 0 -j 1`, 2026-12-24 00:43, its LO then starting at zero), of which the post script took 10 s. The trade and iip3 benches together, eight runs, took 1357 s of CPU time and 11 min 34 s on two cores in the run of the first table.

## 5. Input third-order intercept against ngspice
The iip3 bench (benches/iip3.sp with pickmixbias.benches.iip3) drives the block as p1db does, with A_L = 0.3 V through the bias loop, and adds two RF tones of equal amplitude at 26 and 27 GHz. Their IF products lie at 5 and 6 GHz and their third-order products, at 25 and 28 GHz, at 4 and 7 GHz, all whole cycles of the 1 ns window. The run starts near the loop's settled point as p1db does, with the LO at full amplitude and the tones on from t = 0, and the first step is read before 40 ns (130 ns, after a 20 ns LO ramp, in the runs of the first table below). Each tone's source then steps from 8.1 to 11.2 and 15.2 mV, ramped over 0.5 ns and held 20 ns, and each step is read over its last three windows with conv's settling rules.
The products are read from the core's collector current, the sum of the unit devices' static collector currents as conv reads gm_c. A straight line through the means of the last two windows is taken out of the newest window first, because the loop still moves the DC current by tens of nA a ns at 130 ns (62 nA a ns on the schematic at typ), and such a ramp puts some nA into every bin. At each step the intercept of a side is the A_R where the fundamental and IM3, on slopes of 1 and 3 through that step, meet, sqrt(|I_fundamental| A_1 A_2 / |I_IM3|), and the side's IIP3 is the geometric mean over the steps, which is the fit of both lines in dB. The 4 GHz side pairs with the 26 GHz tone and the 7 GHz side with the 27 GHz tone. iip3_mv is the lesser side. The 4 GHz bin also holds 4 f_LO - (f_1 + 2 f_2), a third-order product through the LO's fourth harmonic that this frequency plan cannot separate from the IM3, and the 7 GHz bin holds no such product.
A run fails unless both tones at the base agree within 1 %, and the least-squares slope of each side's fundamental over the steps is 1 within 0.05 and that of its IM3 is 3 within 0.15. The steps start at 8 mV because the readings have a floor of a few nA. Two runs of the p1db deck with these two tones in place of its one (schematic, typ, 2026-12-24 00:36 and 00:37, not kept) showed it: with the RF off the bins at 4 and 7 GHz held 1.7 and 2.0 nA once the ramp was taken out, and at 8 mV of source the 4 GHz product read 125.3 nA with a time step of at most 1 ps and 122.2 nA with at most 0.5 ps. At 4 mV the same product is about 15 nA, too close to that floor for its slope. The steps end near 15 mV, where the fundamental's slope is still inside its tolerance at loop_worst (0.956).
The paper's IIP3 (Eq. 25, derived form) is taken at the model's settled V_b, where the model carries the design's DC current.

The next table gives the iip3 runs of the same `signoff sim` as section 4 (commit de6bb01, 2026-12-24 01:17 to 01:29). A_R at the base was 7.93 to 7.95, 10.98 to 11.00 and 14.90 to 14.93 mV, and the worst V_b left to settle at a step 0.15 mV (wcs).

| Corner | Temperature | IIP3, 4 GHz side (mV) | IIP3, 7 GHz side (mV) | Slope of the fundamental / IM3, 4 GHz side | Slope of IM3, 7 GHz side | IM3 at 8 mV, 4 / 7 GHz (dBc) | IIP3, paper (mV) | Paper against ngspice (dB) | V_b, first step / model (mV) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 27 C | 217.7 | 242.7 | 0.971 / 3.014 | 3.071 | -57.6 / -59.7 | 232.0 | +0.55 | 547.1 / 546.3 |
| bcs | 27 C | 189.9 | 195.2 | 0.965 / 3.000 | 3.018 | -55.2 / -55.7 | 229.7 | +1.65 | 537.7 / 537.2 |
| wcs | 27 C | 240.1 | 300.5 | 0.975 / 3.037 | 3.056 | -59.5 / -63.4 | 236.5 | -0.13 | 558.3 / 557.1 |
| loop_worst | -40 C | 181.3 | 198.9 | 0.956 / 3.019 | 2.995 | -54.6 / -56.0 | 224.4 | +1.85 | 595.5 / 595.4 |

Started near the settled point, the bench read 179.7 to 237.5 mV on the extracted block, the 4 GHz side again the lesser at every corner: typ 216.8, bcs 189.8, wcs 237.5 and loop_worst 179.7 mV, within 1.6 mV of the ramped runs, with the fundamental's slope at loop_worst 0.955 (`signoff sim signoff/mixer.toml iip3 --samples 0 -j 2` into build/iip3_start, 2026-12-24 02:36, the code of the commit that adds this paragraph; 1 min 12 s on two cores for the four corners).

The block's IIP3 is 181 to 240 mV at the base, 13.9 to 14.5 dB over the IP1dB of section 3 (runs of an earlier sizing), and the 4 GHz side is the lesser at every corner. Over the steps each side's intercept moves by at most 3.2 % (typ, 7 GHz side, 246.4 to 238.8 mV). The paper's IIP3 stands 0.13 dB under to 1.85 dB over ngspice's, and it moves by only 12 mV over the corners, where ngspice's moves by 59 mV.
At ifout the products carry the IF load, which falls by about 4.5 dB from 4 to 7 GHz (102 against 60 Ohm in the typ run's own products), so the bench prints the port's IM3 beside the collector's but reads no intercept there. The port's 7 GHz product rises with slopes of 3.19 at wcs and 3.22 at loop_worst, against 3.06 and 3.00 at the collector, so at these amplitudes no extrapolation would hold at the port.
The ramped iip3 bench added 170 ns of extracted netlist at each corner, the started one 80 ns. The ramped run at typ took 70 s of CPU time alone with extraction and post script (`signoff sim signoff/mixer.toml iip3 --corner typ --samples 0 -j 1`, 2026-12-24 00:42), and its deck alone 62 s when ngspice ran it again outside signoff.
The extrapolation is checked against a hand calculation on made-up tones (tests/test_iip3.py): two tones through a cubic of known IIP3 (220 mV) and an ideal multiplier read back the hand calculation of each step exactly and the cubic's IIP3 within 1 %, a factor of 2 in the cubic moves the reading by 3.01 dB, and a slope just past either tolerance fails the run.
