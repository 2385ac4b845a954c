# pickmixbias

Equation-based sizing of a single-ended npn13G2 transconductance downconversion mixer on IHP SG13G2, proved on a laid-out, signed-off block.
It implements the large-signal model of *Predicting the Performance of a 26 GHz Transconductance Modulated Downconversion Mixer as a Function of LO Drive and DC Bias* (Ball, Electronics, 2022), recomputed and fitted to the kit's VBIC npn13G2 (the model and the fitter are later issues; the paper's text is in docs/paper/).

## Two commands
| Command | What it does |
|---|---|
| `make design` | installs the package, writes the views of designs/mixer.toml into build/ (SPICE netlist, GDS, LEF) and prints the cell's figures |
| `make test` | the test command: pytest, then `make signoff` (emit, then `signoff run signoff/mixer.toml`) |

`bash .ci/run` is CI: it installs what the project uses, runs `make test`, prints signoff/pending and fails unless signoff ends in SIGNOFF PASS or SIGNOFF OPEN.
`make views` copies the built netlist and LEF into cells/ and lef/, which are committed; signoff's rebuilt check holds them equal to a fresh build.

## Tools the project needs
- `signoff`, the machine's sign-off command: the project's sign-off (DRC, LVS, extraction, the benches on the extracted netlist, the faults). Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is listed in signoff/pending.
- ngspice 45, KLayout, Magic and Netgen on PATH, and the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk).
- Python 3.11 with numpy, scipy, klayout and psutil (the kit's PCell library imports it); pytest for the tests.

## The block
`mixer` (ports rfin, ifout, iref, vdd, vss): two unit npn13G2 (Nx = 4) as the core, a buffered replica bias (four unit npn13G2, an sg13_lv_nmos follower, rppd R_B and bleed, cap_cmim decoupling), an rppd IF load and a cap_cmim LO bypass. The sizing and its reasons: docs/sizing.md. The design review and its tests: docs/review.md.
Bias: feed iref = 0.30 uA (designs/mixer.toml, `[bias] iref_a`), the same at every corner.

## Figures
Schematic netlist, conv bench, A_L = 0.3 V (run: `signoff sim signoff/mixer.toml conv --schematic`, 2026-12-22):

| Corner | gm_c (mS) | DC current, LO on (mA) | G_c (dB) | V_b (mV) |
|---|---|---|---|---|
| typ | 15.65 | 0.740 | 3.05 | 559.3 |
| bcs | 18.27 | 0.826 | 5.08 | 553.5 |
| wcs | 13.63 | 0.666 | 1.18 | 566.6 |

Mismatch, 40 fixed-seed samples at typ (same run): gm_c 13.15 to 17.48 mS, sigma 1.13 mS; yield 1.0.
The signed-off figures are those of the extracted netlist in the last `make test`; see signoff/pending for what is not met or not built.
