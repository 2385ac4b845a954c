# pickmixbias: study

## 1. The model fitted to the kit's npn13G2

### 1.1 Fits
The model's parameters are fitted to ngspice runs of the block's core as drawn: two npn13G2 units of Nx = 4 in parallel (the card's `npn13G2` subcircuit from cornerHBT.lib, each unit its own instance), at V_CE = 0.8 V.
`pickmixbias fit --corner C --nx 4 --units 2` makes the runs and writes data/fits/npn13g2_nx4x2_C.toml for the first block's core (two units of Nx = 4), which sections 1.1 and 1.2 describe. The block with the bias loop has a core of eight units of Nx = 1, fitted by `make fits` (section 1.3).
The three files below were written by `make fits` on 2026-12-23 at 02:09 (ngspice-45, the kit under $PDK_ROOT).

The runs are a forward Gummel sweep (V_BE 0.40 to 1.00 V in 5 mV steps), two output sweeps, Y-parameters from 1 to 40 GHz at seven biases (10 uA to 2.5 mA per unit of Nx), and collector waveforms at 21 GHz on a grid of V_b from 0.45 to 0.70 V and A_L of 0.134, 0.2, 0.3 and 0.4 V.
The parameters come from these runs as follows.

| Parameters | Run | Method |
|---|---|---|
| Is, NF | Gummel, 0.25 nA to 0.25 uA per Nx | straight line through ln I_C less ln(1/q1) |
| VAF | output sweep at 2.5 uA per Nx, V_CE 0.5 to 1.1 V | slope over intercept of I_C, with q1 of the model |
| IKF, RE, BF, CJE, CJC, TF, XTF, ITF, RB | Gummel (I_C up to the card's 3 mA x Nx; I_B from 2.5 uA to 0.75 mA per Nx) and Y11, Y12, Y21 at every bias | one least-squares fit of ln I_C, ln I_B and the complex Y relative to abs(Y), the two parts weighted alike |
| RC | output sweep at 0.5 mA per Nx, V_CE 0.05 to 0.6 V | least squares on I_C with both junctions free; alternated twice with the fit above |
| m, f | waveforms with a peak from 0.125 mA per Nx to the card's 3 mA x Nx | the k in [1, 2] of least RMS error at each point, then a straight line in V_b |

VAR, VJE, MJE, VJC, MJC, FC, VTF and TR are taken from the card (VER, PE, ME, PC, MC, FC, VTF, TR), because these runs do not determine them, and NR is set to NF.
The knee fraction of V_tt is the fit's constant 0.05.
The model holds the collector at a fixed voltage, so Y22 is not fitted and RC is not used by the model.
For the k fit, the B-C charge current of the fitted CJC along the drive is added to ngspice's collector terminal current, so that the fit sees the current of the model's current source.
XTF and ITF are not separable at these currents (ITF lies far above them); only the transit time they give with TF over the fitted currents is determined.

Self-heating is fitted at the operating temperature (design review R7).
Every run has the card's self-heating off (selft = 0) and dtemp = rth x V_CE x I_C of a unit, with the card's rth (3260 K/W at Nx = 4), V_CE = 0.8 V and I_C = 0.39 mA, half the design's operating LO-on DC current of 0.78 mA.
That is a rise of 1.02 K, and the fit files hold temp_c = 28.02 C.
The LO period (48 ps) is about a hundred times shorter than the card's thermal time constant (rth x cth, 5.2 ns at Nx = 4), so the temperature follows the mean power, not the LO.

The fitted parameters are listed below for the whole core (two units).

| Parameter | Unit | typ | bcs | wcs |
|---|---|---|---|---|
| Is | A | 1.109e-16 | 1.397e-16 | 8.207e-17 |
| NF |  | 1.0178 | 1.0178 | 1.0178 |
| VAF | V | 250.9 | 250.2 | 251.8 |
| IKF | mA | 59.58 | 85.28 | 50.93 |
| BF |  | 919 | 1695 | 522.2 |
| RE | Ohm | 4.092 | 3.229 | 5.021 |
| RB | Ohm | 4.526 | 3.811 | 5.283 |
| RC | Ohm | 14.47 | 13.4 | 15.48 |
| CJE | fF | 18.68 | 15.64 | 21.76 |
| CJC | fF | 14.49 | 13.26 | 15.7 |
| TF | ps | 0.09123 | 0.07957 | 0.1039 |
| XTF |  | 104.1 | 498.9 | 5.376 |
| ITF | A | 8.117 | 3.329 | 1.877 |
| m (1/V) | | -2.496 | -2.474 | -2.586 |
| f | | 3.24 | 3.234 | 3.266 |

The residuals of each fit are written into its file.

| Residual (RMS) | typ | bcs | wcs |
|---|---|---|---|
| Gummel, ln I_C | 0.65 % | 0.76 % | 0.59 % |
| Gummel, ln I_B | 5.82 % | 5.62 % | 5.73 % |
| Y11, relative |Y| | 1.38 % | 1.17 % | 1.71 % |
| Y12, relative |Y| | 3.94 % | 3.31 % | 4.58 % |
| Y21, relative |Y| | 2.31 % | 2.77 % | 2.16 % |
| Y11, Y12, Y21 together | 2.76 % | 2.58 % | 3.09 % |
| saturation sweep, I_C / max | 0.83 % | 1.35 % | 0.43 % |
| waveform, k from the line | 6.23 % | 6.05 % | 5.47 % |
| waveform, best k at each point | 5.83 % | 5.56 % | 4.78 % |

The base current's residual is the largest because the card's base current has its own ideality (NEI = 1.066 against NF = 1.018) and the model has one BF.

### 1.2 The model against the lone device
The same core, with its base driven by V_b + A_L cos(w_LO t) + A_R cos(w_RF t) (A_L = 0.3 V, A_R = 1 mV, 21 and 26 GHz) and its collector at 0.8 V, is run in ngspice at the fit's temperature (selft = 0, the dtemp above).
The run settles for 0.5 ns and is read over the next 1 ns window at 0.5 ps.
ngspice's figures are those of the collector terminal current: its mean, its peak, the magnitude of its 21 GHz component and abs(I_c(5 GHz)) / A_R.
The model's figures come from the same fit file at the same points, the refined model for DC, I_pk, C1 and gm_c, and the paper's (Eqs. 13, 12 and 18 to 19) beside it.
The refined C1 and I_pk are those of the model's terminal current, its transport current less the B-C charge current along its own periodic solution.
The table below was made by `pickmixbias lone data/fits/npn13g2_nx4x2_C.toml` for each corner on 2026-12-23 at 02:10.
The paper's I_pk is the refined model's, from the same periodic solution.

| Corner | V_b (V) | DC ngspice / refined / paper (mA) | I_pk ngspice / model (mA) | C1 ngspice / refined / paper (mA) | gm_c ngspice / refined / paper (mS) | refined error (dB) | paper error (dB) |
|---|---|---|---|---|---|---|---|
| typ | 0.67 | 4.554 / 4.536 / 4.219 | 21.57 / 21.19 | 8.156 / 8.085 / 7.737 | 43.33 / 42.14 / 12.90 | -0.24 | -10.53 |
| typ | 0.70 | 6.239 / 6.165 / 5.508 | 27.24 / 26.55 | 10.940 / 10.770 / 10.060 | 49.33 / 47.29 / 16.76 | -0.37 | -9.38 |
| typ | 0.75 | 9.640 / 9.411 / 8.094 | 37.24 / 35.97 | 16.290 / 15.850 / 14.600 | 57.21 / 54.12 / 24.34 | -0.48 | -7.42 |
| bcs | 0.67 | 5.871 / 5.791 / 5.353 | 27.95 / 27.07 | 10.500 / 10.320 / 9.833 | 56.93 / 53.89 / 16.39 | -0.48 | -10.81 |
| bcs | 0.70 | 8.082 / 7.874 / 6.979 | 35.49 / 33.92 | 14.160 / 13.750 / 12.780 | 65.14 / 60.48 / 21.29 | -0.65 | -9.71 |
| bcs | 0.75 | 12.550 / 12.020 / 10.230 | 47.66 / 45.96 | 21.200 / 20.250 / 18.530 | 73.44 / 69.18 / 30.89 | -0.52 | -7.52 |
| wcs | 0.67 | 3.590 / 3.593 / 3.476 | 17.10 / 16.92 | 6.468 / 6.425 / 6.318 | 34.54 / 33.95 / 10.53 | -0.15 | -10.32 |
| wcs | 0.70 | 4.930 / 4.904 / 4.579 | 21.62 / 21.27 | 8.682 / 8.587 / 8.261 | 39.12 / 38.20 / 13.77 | -0.21 | -9.07 |
| wcs | 0.75 | 7.634 / 7.522 / 6.818 | 29.62 / 28.91 | 12.940 / 12.700 / 12.070 | 45.48 / 43.81 / 20.11 | -0.32 | -7.08 |

The refined gm_c is within 0.7 dB of ngspice at every point (design review R1's limit is 2 dB) and the model's I_pk within 5 % (R5).
The paper's gm_c lies 7 to 11 dB under ngspice, as R1 found.
These biases are well above the block's: the DC current with the LO on is 3.6 to 12.6 mA against the idc limit of 3 mA, and the peaks of 17 to 48 mA pass the card's valid 24 mA for Nx = 8.
The same comparison at the block's bias (`pickmixbias lone FIT --vb 0.55 0.57 0.60`, 2026-12-23 02:10) is given in the next table.

| Corner | V_b (V) | DC ngspice / refined (mA) | I_pk ngspice / model (mA) | gm_c ngspice / refined / paper (mS) | refined error (dB) | paper error (dB) |
|---|---|---|---|---|---|---|
| typ | 0.55 | 0.594 / 0.605 | 4.21 / 4.21 | 13.80 / 14.12 / 2.23 | +0.20 | -15.81 |
| typ | 0.57 | 0.947 / 0.965 | 6.25 / 6.27 | 18.85 / 19.19 / 3.41 | +0.15 | -14.86 |
| typ | 0.60 | 1.701 / 1.725 | 10.07 / 10.08 | 26.73 / 26.84 / 5.67 | +0.04 | -13.47 |
| bcs | 0.55 | 0.753 / 0.769 | 5.32 / 5.36 | 17.58 / 18.00 / 2.84 | +0.21 | -15.84 |
| bcs | 0.57 | 1.203 / 1.227 | 7.92 / 7.98 | 24.10 / 24.49 / 4.33 | +0.14 | -14.92 |
| bcs | 0.60 | 2.169 / 2.198 | 12.85 / 12.85 | 34.46 / 34.31 / 7.20 | -0.04 | -13.60 |
| wcs | 0.55 | 0.452 / 0.461 | 3.25 / 3.24 | 10.73 / 10.99 / 1.74 | +0.21 | -15.81 |
| wcs | 0.57 | 0.728 / 0.742 | 4.86 / 4.87 | 14.78 / 15.10 / 2.68 | +0.18 | -14.83 |
| wcs | 0.60 | 1.323 / 1.343 | 7.91 / 7.93 | 21.15 / 21.36 / 4.53 | +0.09 | -13.39 |

The fits are made at a fixed temperature, while the block heats itself.
With the card's self-heating on, as in the block, and 40 ns of settling (`pickmixbias lone FIT --vb 0.55 0.57 0.60 --self-heating`, typ, 2026-12-23 02:10), ngspice gives the figures in the next table beside those at the fit's temperature.

| V_b (V) | DC, fit temperature / self-heating (mA) | gm_c, fit temperature / self-heating (mS) | refined gm_c error against self-heating (dB) |
|---|---|---|---|
| 0.55 | 0.594 / 0.591 | 13.80 / 13.76 | +0.22 |
| 0.57 | 0.947 / 0.952 | 18.85 / 18.89 | +0.13 |
| 0.60 | 1.701 / 1.732 | 26.73 / 26.95 | -0.04 |

The DC current differs by under 2 % and gm_c by under 0.1 dB, so the fit's temperature rise of 1.02 K stands for the block's own heating in this range.

tests/test_fit_ngspice.py repeats the comparison of the first table at typ on every CI run and holds each of DC, I_pk, C1 and the refined gm_c within 2 dB.
It also fits Nx = 2 and Nx = 8 (one unit, 27 C) and holds Is at Nx = 8 to the card's 4.81e-17 x Nx/4 = 9.62e-17 A within 2 %, and the ratios of Is and IKF to the card's 4.
The same two fits, run on their own on 2026-12-23 at 02:08, gave Is of 2.409e-17 and 9.597e-17 A and ratios of 3.98 (Is) and 3.94 (IKF).
tests/test_fit.py fits committed ngspice runs of a SPICE Gummel-Poon device (tests/cases/gp_fit/) and holds its Is, NF, VAF, IKF, BF, RE, RB, RC, CJE, CJC and TF to the true values within 0.1 to 3 % (the tolerance of each is in the test), and the transit time over the fitted currents within 3 %.

### 1.3 The core of the block with the bias loop
The core of the block with the bias loop is eight unit npn13G2 of Nx = 1 in parallel. `make fits` (`pickmixbias fit --corner C --nx 1 --units 8 --idc 0.00074`, 2026-12-23 04:31) fitted it at each corner, at the operating temperature rise of 0.84 K, into data/fits/npn13g2_nx1x8_C.toml. The residuals (rms, in %) are in this table.

| Corner | Gummel ln I_C | Gummel ln I_B | abs(Y) of Y11, Y12, Y21 | Saturation | k waveform |
|---|---|---|---|---|---|
| typ | 0.61 | 5.8 | 2.7 | 0.72 | 6.2 |
| bcs | 0.71 | 5.6 | 2.6 | 1.24 | 6.0 |
| wcs | 0.56 | 5.7 | 3.1 | 0.36 | 5.5 |

The model from these fits against ngspice transients of the lone core at A_L = 0.3 V (`pickmixbias lone data/fits/npn13g2_nx1x8_C.toml --vb 0.55 0.57 0.60`, 2026-12-23) is summarised below. Each entry is the refined gm_c's error, with the paper's error after the slash, in dB.

| Corner | V_b = 0.55 V | V_b = 0.57 V | V_b = 0.60 V |
|---|---|---|---|
| typ | +0.18 / -15.8 | +0.14 / -14.9 | +0.04 / -13.5 |
| bcs | +0.20 / -15.9 | +0.14 / -14.9 | -0.03 / -13.6 |
| wcs | +0.19 / -15.8 | +0.17 / -14.9 | +0.08 / -13.4 |

At V_b = 0.67, 0.70 and 0.75 V (`make lone`, 2026-12-23 04:33) the refined gm_c is within 0.64 dB at every corner, and the paper's is 7.1 to 10.8 dB under.

