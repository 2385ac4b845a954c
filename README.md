# pickmixbias

Equation-based sizing of a single-ended npn13G2 transconductance downconversion mixer on IHP SG13G2, proved on a laid-out, signed-off block.
It implements the large-signal model of *Predicting the Performance of a 26 GHz Transconductance Modulated Downconversion Mixer as a Function of LO Drive and DC Bias* (Ball, Electronics, 2022), recomputed and fitted to the kit's VBIC npn13G2. The model and its fitter are built; the fits of the block's core at each HBT corner are in data/fits/ (the paper's text is in docs/paper/).

## Commands
| Command | What it does |
|---|---|
| `make design` | installs the package, writes the views of designs/mixer.toml into build/ (SPICE netlist, GDS, LEF) and prints the cell's figures |
| `make test` | the test command: pytest, then `make signoff` (emit, then `signoff run signoff/mixer.toml`) |
| `make bench-model` | times a 100 x 100 (A_L, V_b) map of both models (a benchmark, not a test) |

`bash .ci/run` is CI: it installs what the project uses, runs `make test`, prints signoff/pending and fails unless signoff ends in SIGNOFF PASS or SIGNOFF OPEN.
`make views` copies the built netlist and LEF into cells/ and lef/, which are committed; signoff's rebuilt check holds them equal to a fresh build.

## Tools the project needs
- `signoff`, the machine's sign-off command: the project's sign-off (DRC, LVS, extraction, the benches on the extracted netlist, the faults). Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is listed in signoff/pending.
- ngspice 45, KLayout, Magic and Netgen on PATH, and the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk).
- Python 3.11 with numpy, scipy, klayout and psutil (the kit's PCell library imports it); pytest for the tests.

## The model
The large-signal model of the paper, re-derived in docs/derivations.md, runs from a fit file of the device (GP-style parameters and the waveform shape).
`pickmixbias fit` writes them from ngspice runs of the kit's npn13G2, one file a HBT corner and size, into data/fits/; each file names the command that made it and holds its residuals.
data/fits/npn13g2_nx4x2_{typ,bcs,wcs}.toml are the block's core, two units of Nx = 4.
docs/study.md, section 1, gives the fitted parameters, the residuals and the model against ngspice transients of the lone core.
tests/cases/model_fixture.toml is an own test fixture of the model's tests, not a fit, and no figure of it describes the kit.

| Command | What it prints |
|---|---|
| `pickmixbias model FIT --al 0.3 --vb 0.56` | one point: I_bm, I_pk, V_tt, T1, k; gm_c, LO-on DC current and G_c of the refined and of the paper's model; IP1dB and IIP3 of the paper's |
| `pickmixbias vb FIT --al 0.3 --gmc 10e-3` | the V_b of the refined model for a target gm_c, under the 3 mA DC cap, with Eq. 34 as printed and as derived beside it; exit 2 when the target is out of reach |
| `pickmixbias map FIT` | the time of an (A_L, V_b) map of both models |
| `pickmixbias fit --corner typ --nx 4 --units 2` | runs ngspice on the kit's npn13G2 (build/fit/) and writes data/fits/npn13g2_nx4x2_typ.toml; `make fits` does the three corners |
| `pickmixbias lone FIT` | DC, I_pk, C1 and gm_c of the model against an ngspice transient of the lone device of a fit, at V_b = 0.67, 0.70 and 0.75 V (or `--vb`), A_L = 0.3 V, at the fit's temperature (or `--self-heating`); `make lone` does the three corners |

Every figure names the model that made it: "refined" (gm_c = g1/2 along the periodic solution, the default) or "paper" (Eqs. 18 to 33).
`make bench-model` (A_L from 0.05 to 0.5 V, V_b from 0.35 to 0.75 V, the test fixture; run 2026-12-23 00:32 on one core of this machine, otherwise idle) gives both models' 10,000 points in 1.17 s, of which the periodic solution that both share takes 1.15 s. The aim of well under a second for such a map is not met. One point takes about 0.1 s, and `pickmixbias vb` about 2 s.

## The block
`mixer` (ports rfin, ifout, iref, vdd, vss): two unit npn13G2 (Nx = 4) as the core, a buffered replica bias (four unit npn13G2, an sg13_lv_nmos follower, rppd R_B and bleed, cap_cmim decoupling), an rppd IF load and a cap_cmim LO bypass. The sizing and its reasons: docs/sizing.md. The design review and its tests: docs/review.md.
Bias: feed iref = 0.30 uA (designs/mixer.toml, `[bias] iref_a`), the same at every corner.

## Figures
Extracted netlist (Magic, parasitics "rc"), conv bench, A_L = 0.3 V, iref = 0.30 uA at every corner (run: `signoff run signoff/mixer.toml`, 2026-12-22 22:52, verdict SIGNOFF OPEN):

| Corner | gm_c (mS) | DC current, LO on (mA) | G_c (dB) | V_b (mV) | LO-on base current (uA) | V_b shift (mV) |
|---|---|---|---|---|---|---|
| typ | 15.45 | 0.724 | 2.46 | 559.3 | 0.73 | 0.80 |
| bcs | 18.05 | 0.810 | 4.47 | 553.6 | 0.35 | 0.32 |
| wcs | 13.44 | 0.651 | 0.60 | 566.5 | 1.23 | 1.51 |

| Row | Limit | Worst (corner) | State |
|---|---|---|---|
| gmc | >= 10 mS | 13.44 mS (wcs) | met |
| idc | <= 3 mA | 0.810 mA (bcs) | met |
| yield, 40 samples at typ | >= 0.9 | 1.0 (gm_c 13.82 to 17.93 mS, mean 15.41, sigma 1.03) | met |
| ip1db | >= 20 mV | not measured: the p1db bench is not built | open |
| peak_error | <= 2 dB | not measured: the peak bench is not built | open |

Block area 2417 um^2 (44.76 um x 54.01 um). DRC, LVS, extraction, LEF, rebuilt views and the four planted faults pass in that run.
The extraction has no resistance in the npn13G2 wiring (a 'tool:' row in signoff/pending; the own estimate, 4 % of gm_c at wcs, stands in).
Only a last line SIGNOFF PASS is signed off; signoff/pending lists what is not met or not built.
