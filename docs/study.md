# pickmixbias: study

## 1. The model fitted to the kit's npn13G2

### 1.1 Fits
The model's parameters are fitted to ngspice runs of the block's core as drawn: two npn13G2 units of Nx = 4 in parallel (the card's `npn13G2` subcircuit from cornerHBT.lib, each unit its own instance), at V_CE = 0.8 V.
`pickmixbias fit --corner C --temp 27 --nx 4 --units 2 --idc 0.00078` makes the runs and writes data/fits/npn13g2_nx4x2_C_27c.toml for the first block's core (two units of Nx = 4), which sections 1.1 and 1.2 describe. The block with the bias loop has a core of eight units of Nx = 1, fitted by `make fits` at -40, 27 and 85 C (sections 1.3 and 1.4).
The three files below were written by that command on 2026-12-23 at 09:35 (ngspice-45, the kit under $PDK_ROOT).
A fit of the core (8 x Nx = 1, typ, -40 C) makes 34 ngspice runs, which take about 3.7 s of CPU. With the fitting it takes about 17 s of CPU, or 12 s of wall time at four workers.

The runs are a forward Gummel sweep (V_BE 0.40 to 1.05 V in 5 mV steps at 27 C), two output sweeps, Y-parameters from 1 to 40 GHz at seven biases (10 uA to 2.5 mA per unit of Nx), and collector waveforms at 21 GHz on a grid of V_b from 0.45 to 0.70 V at 27 C and A_L of 0.134, 0.2, 0.3 and 0.4 V.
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
| IKF | mA | 59.58 | 85.28 | 50.77 |
| BF |  | 919 | 1695 | 522.3 |
| RE | Ohm | 4.092 | 3.229 | 5.013 |
| RB | Ohm | 4.526 | 3.811 | 5.355 |
| RC | Ohm | 14.47 | 13.4 | 15.5 |
| CJE | fF | 18.68 | 15.64 | 21.75 |
| CJC | fF | 14.49 | 13.26 | 15.7 |
| TF | ps | 0.09123 | 0.07957 | 0.1031 |
| XTF |  | 104.1 | 498.9 | 70.97 |
| ITF | A | 8.117 | 3.329 | 64.6 |
| m (1/V) | | -2.496 | -2.474 | -2.586 |
| f | | 3.24 | 3.234 | 3.266 |

The residuals of each fit are written into its file.

| Residual (RMS) | typ | bcs | wcs |
|---|---|---|---|
| Gummel, ln I_C | 0.65 % | 0.76 % | 0.63 % |
| Gummel, ln I_B | 5.82 % | 5.62 % | 5.75 % |
| Y11, relative |Y| | 1.38 % | 1.17 % | 1.69 % |
| Y12, relative |Y| | 3.94 % | 3.31 % | 4.61 % |
| Y21, relative |Y| | 2.31 % | 2.77 % | 2.11 % |
| Y11, Y12, Y21 together | 2.76 % | 2.58 % | 3.08 % |
| saturation sweep, I_C / max | 0.83 % | 1.35 % | 0.48 % |
| waveform, k from the line | 6.23 % | 6.05 % | 5.47 % |
| waveform, best k at each point | 5.83 % | 5.56 % | 4.78 % |

The base current's residual is the largest because the card's base current has its own ideality (NEI = 1.066 against NF = 1.018) and the model has one BF.

### 1.2 The model against the lone device
The same core, with its base driven by V_b + A_L cos(w_LO t) + A_R cos(w_RF t) (A_L = 0.3 V, A_R = 1 mV, 21 and 26 GHz) and its collector at 0.8 V, is run in ngspice at the fit's temperature (selft = 0, the dtemp above).
The run settles for 0.5 ns and is read over the next 1 ns window at 0.5 ps.
ngspice's figures are those of the collector terminal current: its mean, its peak, the magnitude of its 21 GHz component and abs(I_c(5 GHz)) / A_R.
The model's figures come from the same fit file at the same points, the refined model for DC, I_pk, C1 and gm_c, and the paper's (Eqs. 13, 12 and 18 to 19) beside it.
The refined C1 and I_pk are those of the model's terminal current, its transport current less the B-C charge current along its own periodic solution.
The table below was made by `pickmixbias lone data/fits/npn13g2_nx4x2_C_27c.toml --vb 0.67 0.70 0.75` for each corner on 2026-12-23 at 09:36.
The paper's I_pk is the refined model's, from the same periodic solution.

| Corner | V_b (V) | DC ngspice / refined / paper (mA) | I_pk ngspice / model (mA) | C1 ngspice / refined / paper (mA) | gm_c ngspice / refined / paper (mS) | refined error (dB) | paper error (dB) |
|---|---|---|---|---|---|---|---|
| typ | 0.67 | 4.554 / 4.536 / 4.219 | 21.57 / 21.19 | 8.156 / 8.085 / 7.737 | 43.33 / 42.14 / 12.90 | -0.24 | -10.53 |
| typ | 0.70 | 6.239 / 6.165 / 5.508 | 27.24 / 26.55 | 10.940 / 10.770 / 10.060 | 49.33 / 47.29 / 16.76 | -0.37 | -9.38 |
| typ | 0.75 | 9.640 / 9.411 / 8.094 | 37.24 / 35.97 | 16.290 / 15.850 / 14.600 | 57.21 / 54.12 / 24.34 | -0.48 | -7.42 |
| bcs | 0.67 | 5.871 / 5.791 / 5.353 | 27.95 / 27.07 | 10.500 / 10.320 / 9.833 | 56.93 / 53.89 / 16.39 | -0.48 | -10.81 |
| bcs | 0.70 | 8.082 / 7.874 / 6.979 | 35.49 / 33.92 | 14.160 / 13.750 / 12.780 | 65.14 / 60.48 / 21.29 | -0.65 | -9.71 |
| bcs | 0.75 | 12.550 / 12.020 / 10.230 | 47.66 / 45.96 | 21.200 / 20.250 / 18.530 | 73.44 / 69.18 / 30.89 | -0.52 | -7.52 |
| wcs | 0.67 | 3.590 / 3.596 / 3.479 | 17.10 / 16.93 | 6.468 / 6.430 / 6.324 | 34.54 / 33.99 / 10.54 | -0.14 | -10.31 |
| wcs | 0.70 | 4.930 / 4.909 / 4.584 | 21.62 / 21.29 | 8.682 / 8.595 / 8.269 | 39.12 / 38.24 / 13.78 | -0.20 | -9.06 |
| wcs | 0.75 | 7.634 / 7.529 / 6.825 | 29.62 / 28.95 | 12.940 / 12.710 / 12.080 | 45.48 / 43.87 / 20.14 | -0.31 | -7.08 |

The refined gm_c is within 0.7 dB of ngspice at every point (design review R1's limit is 2 dB) and the model's I_pk within 5 % (R5).
The paper's gm_c lies 7 to 11 dB under ngspice, as R1 found.
These biases are well above the block's: the DC current with the LO on is 3.6 to 12.6 mA against the idc limit of 3 mA, and the peaks of 17 to 48 mA pass the card's valid 24 mA for Nx = 8.
The same comparison at the block's bias (`pickmixbias lone FIT --vb 0.55 0.57 0.60`, 2026-12-23 09:36) is given in the next table.

| Corner | V_b (V) | DC ngspice / refined (mA) | I_pk ngspice / model (mA) | gm_c ngspice / refined / paper (mS) | refined error (dB) | paper error (dB) |
|---|---|---|---|---|---|---|
| typ | 0.55 | 0.594 / 0.605 | 4.21 / 4.21 | 13.80 / 14.12 / 2.23 | +0.20 | -15.81 |
| typ | 0.57 | 0.947 / 0.965 | 6.25 / 6.27 | 18.85 / 19.19 / 3.41 | +0.15 | -14.86 |
| typ | 0.60 | 1.701 / 1.725 | 10.07 / 10.08 | 26.73 / 26.84 / 5.67 | +0.04 | -13.47 |
| bcs | 0.55 | 0.753 / 0.769 | 5.32 / 5.36 | 17.58 / 18.00 / 2.84 | +0.21 | -15.84 |
| bcs | 0.57 | 1.203 / 1.227 | 7.92 / 7.98 | 24.10 / 24.49 / 4.33 | +0.14 | -14.92 |
| bcs | 0.60 | 2.169 / 2.198 | 12.85 / 12.85 | 34.46 / 34.31 / 7.20 | -0.04 | -13.60 |
| wcs | 0.55 | 0.452 / 0.461 | 3.25 / 3.24 | 10.73 / 10.99 / 1.74 | +0.21 | -15.80 |
| wcs | 0.57 | 0.728 / 0.743 | 4.86 / 4.88 | 14.78 / 15.11 / 2.68 | +0.19 | -14.82 |
| wcs | 0.60 | 1.323 / 1.344 | 7.91 / 7.93 | 21.15 / 21.38 / 4.53 | +0.09 | -13.39 |

The fits are made at a fixed temperature, while the block heats itself.
With the card's self-heating on, as in the block, and 40 ns of settling (`pickmixbias lone FIT --vb 0.55 0.57 0.60 --self-heating`, typ, 2026-12-23 09:36), ngspice gives the figures in the next table beside those at the fit's temperature.

| V_b (V) | DC, fit temperature / self-heating (mA) | gm_c, fit temperature / self-heating (mS) | refined gm_c error against self-heating (dB) |
|---|---|---|---|
| 0.55 | 0.594 / 0.591 | 13.80 / 13.76 | +0.22 |
| 0.57 | 0.947 / 0.952 | 18.85 / 18.89 | +0.13 |
| 0.60 | 1.701 / 1.732 | 26.73 / 26.95 | -0.04 |

The DC current differs by under 2 % and gm_c by under 0.1 dB, so the fit's temperature rise of 1.02 K stands for the block's own heating in this range.

Without `--vb`, `pickmixbias lone` runs at the V_b where the refined model's LO-on DC current at A_L = 0.3 V is 0.5, 1 and 2 times the fit's operating current (the `--idc` of the fit, 0.78 mA here).
Those runs (`pickmixbias lone data/fits/npn13g2_nx4x2_C_27c.toml`, 2026-12-23 09:36) give the next table.

| Corner | V_b (mV) | DC ngspice / refined (mA) | gm_c ngspice / refined / paper (mS) | refined error (dB) | paper error (dB) |
|---|---|---|---|---|---|
| typ | 533.45 | 0.383 / 0.390 | 10.02 / 10.26 / 1.49 | +0.21 | -16.57 |
| typ | 560.52 | 0.766 / 0.780 | 16.41 / 16.75 / 2.82 | +0.18 | -15.31 |
| typ | 594.32 | 1.537 / 1.560 | 25.26 / 25.42 / 5.20 | +0.06 | -13.74 |
| bcs | 525.17 | 0.383 / 0.390 | 10.58 / 10.85 / 1.50 | +0.22 | -16.94 |
| bcs | 550.57 | 0.764 / 0.780 | 17.75 / 18.18 / 2.87 | +0.20 | -15.82 |
| bcs | 581.55 | 1.532 / 1.560 | 28.06 / 28.31 / 5.35 | +0.08 | -14.40 |
| wcs | 543.57 | 0.382 / 0.390 | 9.50 / 9.75 / 1.49 | +0.22 | -16.10 |
| wcs | 572.24 | 0.765 / 0.780 | 15.25 / 15.58 / 2.80 | +0.18 | -14.72 |
| wcs | 608.71 | 1.537 / 1.560 | 22.93 / 23.14 / 5.15 | +0.08 | -12.97 |

tests/test_fit_ngspice.py repeats this comparison at typ on every CI run and holds each of DC, I_pk, C1 and the refined gm_c within 2 dB.
It also fits Nx = 2 and Nx = 8 (one unit, 27 C) and holds Is at Nx = 8 to the card's 4.81e-17 x Nx/4 = 9.62e-17 A within 2 %, and the ratios of Is and IKF to the card's 4.
The same two fits, run on their own on 2026-12-23 at 02:08, gave Is of 2.409e-17 and 9.597e-17 A and ratios of 3.98 (Is) and 3.94 (IKF).
tests/test_fit.py fits committed ngspice runs of a SPICE Gummel-Poon device (tests/cases/gp_fit/) and holds its Is, NF, VAF, IKF, BF, RE, RB, RC, CJE, CJC and TF to the true values within 0.1 to 3 % (the tolerance of each is in the test), and the transit time over the fitted currents within 3 %.

### 1.3 The core of the block with the bias loop
The core of the block with the bias loop is eight unit npn13G2 of Nx = 1 in parallel. `make fits` (`pickmixbias fit --corner C --temp T --nx 1 --units 8 --idc 0.00074`, 2026-12-23 09:32 to 09:35) fitted it at each corner and at -40, 27 and 85 C, at the operating temperature rise of 0.84 K, into data/fits/npn13g2_nx1x8_C_T.toml (T as m40c, 27c, 85c). The residuals at 27 C (rms, in %) are in this table. Section 1.4 gives the other temperatures.

| Corner | Gummel ln I_C | Gummel ln I_B | abs(Y) of Y11, Y12, Y21 | Saturation | k waveform |
|---|---|---|---|---|---|
| typ | 0.61 | 5.8 | 2.7 | 0.72 | 6.2 |
| bcs | 0.71 | 5.6 | 2.6 | 1.24 | 6.0 |
| wcs | 0.60 | 5.7 | 3.1 | 0.41 | 5.5 |

The model from these fits against ngspice transients of the lone core at A_L = 0.3 V (`pickmixbias lone data/fits/npn13g2_nx1x8_C_27c.toml --vb 0.55 0.57 0.60`, 2026-12-23 09:36) is summarised below. Each entry is the refined gm_c's error, with the paper's error after the slash, in dB.

| Corner | V_b = 0.55 V | V_b = 0.57 V | V_b = 0.60 V |
|---|---|---|---|
| typ | +0.18 / -15.8 | +0.14 / -14.9 | +0.04 / -13.5 |
| bcs | +0.20 / -15.9 | +0.14 / -14.9 | -0.03 / -13.6 |
| wcs | +0.20 / -15.8 | +0.17 / -14.9 | +0.09 / -13.4 |

At V_b = 0.67, 0.70 and 0.75 V (`pickmixbias lone data/fits/npn13g2_nx1x8_C_27c.toml --vb 0.67 0.70 0.75`, 2026-12-23 09:36) the refined gm_c is within 0.64 dB at every corner, and the paper's is 7.1 to 10.8 dB under.


### 1.4 The core's fits over temperature
The model's equations carry no temperature law, so a fit holds only at the temperature it was made at, and the sizing takes a fit for every corner and temperature it uses.
`pickmixbias fit --temp T` runs ngspice with `.temp T` and the operating rise of 0.84 K, and the file's name carries the temperature (npn13g2_nx1x8_typ_m40c.toml at -40 C).
`pickmixbias.fitter.fitfile.lookup(corner, temp_c, nx, units, folder)` returns the file of a fit and raises FitFileError, naming the file it looked for, when the file is missing, cannot be read, or holds another corner, size or temperature.
A temperature with no fit is therefore an error, and the 27 C fit is never used elsewhere with V_T moved.

V_BE at a fixed current moves with temperature, so the two sweeps set in V_b follow it, with the ends of the Gummel sweep rounded outwards to its 5 mV step.

| Sweep | At 27 C (V) | Slope (mV/K) | -40 C (V) | 85 C (V) |
|---|---|---|---|---|
| Gummel, start | 0.40 | -2.0 | 0.530 | 0.280 |
| Gummel, end | 1.05 | -0.75 | 1.105 | 1.010 |
| Waveform grid, V_b | 0.45 to 0.70 | -0.8 | 0.504 to 0.754 | 0.404 to 0.654 |

The slopes differ because V_BE falls about 2.1 mV/K at nA, where the junction alone sets it, but only 0.7 to 1 mV/K at 1 to 24 mA, where RB, RE and high injection take much of it.
A Gummel sweep of the core from 0.20 to 1.30 V at each corner and temperature (`fit.gummel_run` with the range widened, 2026-12-23 09:40) gave the V_BE in the next table at the two currents that bound the fit: 2 nA, the lower end of the Is and NF region (0.25 nA per Nx), at bcs, whose V_BE is lowest, and 24 mA, the card's 3 mA x Nx, at wcs, whose V_BE is highest.

| Temperature | V_BE at 2 nA, bcs (V) | Sweep start (V) | V_BE at 24 mA, wcs (V) | Sweep end (V) |
|---|---|---|---|---|
| -40 C | 0.582 | 0.530 | 1.062 | 1.105 |
| 27 C | 0.438 | 0.400 | 1.014 | 1.050 |
| 85 C | 0.308 | 0.280 | 0.973 | 1.010 |

The 27 C sweep's end was raised from 1.00 to 1.05 V, because at wcs it stopped at 19 mA. The typ and bcs fits at 27 C are unchanged by this, and the wcs fits moved by under 2 % in every parameter but XTF and ITF.
The other runs are placed on the Gummel sweep by current (output sweeps, Y-parameters) or are set in V_CE.
The Early fit's range of 0.5 to 1.1 V stays straight at every temperature (the largest departure from the fitted line is 2e-5 of I_C at -40, 27 and 85 C, typ), and the saturation fit's range of 0.05 to 0.6 V gives residuals of 0.3 to 1.3 %.
The bounds of the least-squares fit scale with Nx and not with temperature.

The fitted parameters of the whole core (eight units) are listed below.

| Parameter | Unit | typ -40 | typ 27 | typ 85 | bcs -40 | bcs 27 | bcs 85 | wcs -40 | wcs 27 | wcs 85 |
|---|---|---|---|---|---|---|---|---|---|---|
| Is | A | 6.576e-22 | 1.092e-16 | 1.052e-13 | 8.285e-22 | 1.375e-16 | 1.324e-13 | 4.871e-22 | 8.073e-17 | 7.788e-14 |
| NF |  | 1.0079 | 1.0182 | 1.0280 | 1.0079 | 1.0182 | 1.0280 | 1.0079 | 1.0182 | 1.0280 |
| BF |  | 1699 | 917.4 | 645.3 | 3130 | 1692 | 1196 | 977.4 | 521.7 | 364.9 |
| IKF | mA | 329.6 | 61.16 | 45.79 | 5984 | 88.48 | 51.63 | 98.48 | 51.68 | 42.75 |
| RB | Ohm | 3.904 | 4.424 | 4.865 | 3.238 | 3.687 | 3.99 | 4.702 | 5.306 | 5.778 |
| RE | Ohm | 4.667 | 4.091 | 3.742 | 3.642 | 3.228 | 2.901 | 5.606 | 5.008 | 4.616 |
| CJE | fF | 19.12 | 19.31 | 19.52 | 15.89 | 16.14 | 16.49 | 22.38 | 22.51 | 22.6 |
| CJC | fF | 13.92 | 14.49 | 15.05 | 12.81 | 13.26 | 13.69 | 15.01 | 15.71 | 16.4 |
| TF | ps | 0.06075 | 0.09265 | 0.1197 | 0.05442 | 0.08218 | 0.1013 | 0.06423 | 0.1037 | 0.1365 |
| m | 1/V | -1.888 | -2.488 | -2.927 | -1.714 | -2.448 | -3.029 | -2.145 | -2.595 | -2.949 |
| f |  | 3.035 | 3.238 | 3.288 | 2.97 | 3.221 | 3.331 | 3.171 | 3.273 | 3.296 |

Their residuals (rms, in %) are in the next table.

| Residual | typ -40 | typ 27 | typ 85 | bcs -40 | bcs 27 | bcs 85 | wcs -40 | wcs 27 | wcs 85 |
|---|---|---|---|---|---|---|---|---|---|
| Gummel, ln I_C | 0.72 | 0.61 | 0.56 | 0.73 | 0.71 | 0.62 | 0.77 | 0.60 | 0.54 |
| Gummel, ln I_B | 6.05 | 5.81 | 5.08 | 6.22 | 5.61 | 5.09 | 6.04 | 5.75 | 5.02 |
| Y11, Y12, Y21 together | 3.82 | 2.73 | 1.62 | 3.13 | 2.56 | 1.76 | 4.49 | 3.07 | 1.59 |
| Y12 | 5.88 | 3.91 | 1.70 | 4.65 | 3.29 | 1.85 | 6.94 | 4.59 | 1.70 |
| saturation sweep, I_C / max | 0.70 | 0.72 | 0.50 | 1.05 | 1.24 | 0.79 | 0.31 | 0.41 | 0.31 |
| waveform, k from the line | 6.08 | 6.24 | 5.44 | 8.13 | 6.01 | 5.93 | 6.53 | 5.47 | 5.35 |

At -40 C the Gummel sweep up to 24 mA shows too little of the high-injection knee to separate IKF from RE: IKF rises to 330 mA at typ and 6.0 A at bcs, against 61 and 88 mA at 27 C, while RE rises 13 to 14 %. The DC fit itself is no worse (0.72 and 0.73 % in ln I_C), so this is a trade inside the fit and not a loss of accuracy over the fitted currents.
ITF sits at 75 A at typ -40 C, near its bound of 80 A (10 A per Nx). XTF and ITF are not separable at these currents (section 1.1).
The Y12 residual and the k residual are largest at -40 C, up to 6.9 % (wcs) and 8.1 % (bcs).

The model from these fits against ngspice transients of the lone core (`pickmixbias lone data/fits/npn13g2_nx1x8_C_T.toml`, the runs of `make lone`, 2026-12-23 09:35 to 09:36) is given in full for typ at -40 and 85 C in the next table.
Each V_b is the one at which the refined model's LO-on DC current is 0.5, 1 and 2 times the fit's operating current of 0.74 mA, and ngspice runs at the fit's own temperature.

| Temperature | V_b (mV) | DC ngspice / refined / paper (mA) | I_pk ngspice / model (mA) | C1 ngspice / refined / paper (mA) | gm_c ngspice / refined / paper (mS) | refined error (dB) | paper error (dB) |
|---|---|---|---|---|---|---|---|
| -40 C | 590.87 | 0.364 / 0.370 / 0.485 | 3.002 / 2.977 | 0.920 / 0.882 / 0.913 | 11.40 / 11.63 / 1.52 | +0.18 | -17.49 |
| -40 C | 614.18 | 0.728 / 0.740 / 0.903 | 5.362 / 5.360 | 1.521 / 1.497 / 1.692 | 18.03 / 18.30 / 2.82 | +0.13 | -16.12 |
| -40 C | 644.40 | 1.463 / 1.480 / 1.635 | 9.364 / 9.339 | 2.827 / 2.817 / 3.044 | 26.74 / 26.79 / 5.07 | +0.02 | -14.44 |
| 85 C | 476.98 | 0.367 / 0.370 / 0.426 | 2.584 / 2.543 | 0.919 / 0.893 / 0.798 | 8.447 / 8.605 / 1.33 | +0.16 | -16.06 |
| 85 C | 506.84 | 0.731 / 0.740 / 0.832 | 4.739 / 4.734 | 1.506 / 1.488 / 1.549 | 14.24 / 14.55 / 2.58 | +0.19 | -14.83 |
| 85 C | 542.84 | 1.459 / 1.480 / 1.594 | 8.512 / 8.547 | 2.778 / 2.779 / 2.942 | 22.57 / 22.90 / 4.90 | +0.12 | -13.26 |

The refined gm_c's error at every corner and temperature, with the paper's after the slash, in dB, is summarised below, with the V_b at the operating current.

| Corner | Temperature | V_b at 0.74 mA (mV) | 0.37 mA | 0.74 mA | 1.48 mA |
|---|---|---|---|---|---|
| typ | -40 C | 614.18 | +0.18 / -17.5 | +0.13 / -16.1 | +0.02 / -14.4 |
| typ | 27 C | 558.48 | +0.18 / -16.7 | +0.17 / -15.4 | +0.06 / -13.9 |
| typ | 85 C | 506.84 | +0.16 / -16.1 | +0.19 / -14.8 | +0.12 / -13.3 |
| bcs | -40 C | 605.29 | +0.18 / -18.0 | +0.14 / -16.8 | +0.01 / -15.3 |
| bcs | 27 C | 548.69 | +0.20 / -17.0 | +0.20 / -15.9 | +0.09 / -14.5 |
| bcs | 85 C | 496.25 | +0.15 / -16.4 | +0.19 / -15.2 | +0.13 / -13.8 |
| wcs | -40 C | 624.45 | +0.17 / -17.0 | +0.10 / -15.5 | -0.01 / -13.7 |
| wcs | 27 C | 570.04 | +0.20 / -16.2 | +0.17 / -14.9 | +0.08 / -13.1 |
| wcs | 85 C | 519.65 | +0.20 / -15.7 | +0.20 / -14.3 | +0.14 / -12.6 |

The refined gm_c is within 0.21 dB of ngspice at every point, and its DC current is 0.7 to 1.9 % above ngspice's.
The paper's gm_c lies 12.6 to 18.0 dB under.
tests/test_fit_ngspice.py repeats the typ comparison at -40 and 85 C at the operating current and holds DC, I_pk, C1 and the refined gm_c within 2 dB.

## 2. Peak conversion gain against ngspice
The peak bench (benches/peak.sp with pickmixbias.benches.peak) forces V_b at rfin, DC-coupled with the LO of 0.3 V and the RF of 2 mV, over a grid of 10 points that the model sets for each run. The grid starts where the refined model's G_c is 10 dB under its value at the grid's end, and ends at the lower of 3 mA of the model's DC current and 50 mV past the headroom edge, where the collector's low point (its DC level less the LO and IF swing) reaches V_b + A_L - 0.4 V. Each point runs 26 ns from its own operating point, so that the self-heating settles, and reads the last 1 ns. With V_b forced the bias loop rails, so iref is fed from a source with compliance. The model side takes the sizing's fit of the run's HBT corner and temperature, with the block's whole IF load at the run's RES and CAP corners. peak_error takes the size of the refined model's peak less ngspice's, and the paper's error is printed beside it.
The next table gives the runs of `signoff sim signoff/mixer.toml peak --samples 0` on the extracted block that `pickmixbias size` wrote (2026-12-23 10:57 to 11:44, the code of commit 44b4082). CI runs the same grid at every corner (peak_error) and at -40 and 85 C (peak_error_temp).

| Corner | Temperature | Peak G_c, ngspice (dB) | Peak G_c, refined (dB) | Peak G_c, paper (dB) | Error, refined (dB) | Error, paper (dB) | V_b of the peak, ngspice / refined (mV) | Headroom edge (mV) |
|---|---|---|---|---|---|---|---|---|
| typ | -40 C | 8.33 | 9.51 | -2.78 | 1.18 | 11.12 | 665.4 / 686.9 | 645.0 |
| typ | 27 C | 7.69 | 9.13 | -2.66 | 1.44 | 10.35 | 614.4 / 636.6 | 597.1 |
| typ | 85 C | 6.84 | 8.45 | -3.01 | 1.60 | 9.85 | 573.7 / 584.7 | 553.3 |
| bcs | -40 C | 10.63 | 11.52 | -1.86 | 0.89 | 12.49 | 660.6 / 669.9 | 637.0 |
| bcs | 27 C | 9.75 | 10.97 | -1.68 | 1.22 | 11.43 | 609.7 / 619.4 | 588.6 |
| bcs | 85 C | 8.86 | 10.43 | -1.49 | 1.57 | 10.36 | 562.8 / 573.0 | 544.5 |
| wcs | -40 C | 6.53 | 7.65 | -3.75 | 1.11 | 10.28 | 679.3 / 703.4 | 653.4 |
| wcs | 27 C | 5.83 | 7.32 | -3.48 | 1.49 | 9.31 | 631.2 / 656.5 | 606.5 |
| wcs | 85 C | 5.13 | 6.56 | -4.43 | 1.43 | 9.56 | 584.5 / 596.2 | 563.5 |
| loop_worst | -40 C | 10.24 | 11.42 | -1.96 | 1.18 | 12.20 | 650.9 / 669.6 | 630.1 |
| loop_worst | 85 C | 8.26 | 10.19 | -1.60 | 1.93 | 9.86 | 554.1 / 575.5 | 535.9 |

Every error is at most 1.93 dB (loop_worst at 85 C) against the 2 dB of peak_error, so the row is met with little to spare. In every run the model's peak sits at the grid's end, which the bench flags: ngspice's G_c collapses within 20 to 25 mV past the headroom edge, and the model's keeps rising (miss:model_headroom_edge), so the grid's end, not the model, sets the model's peak. Below the edge the model stood within 0.33 dB of ngspice at every point of the typ runs at -40, 27 and 85 C (their points read one by one, 2026-12-23 10:50); the other corners' points were not read one by one. The paper's model reads 9.3 to 12.5 dB under ngspice. The wiring capacitance at ifout is 33.4 fF in the model's estimate and 32.2 fF in the extracted netlist.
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
