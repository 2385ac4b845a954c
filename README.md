# pickmixbias

Equation-based sizing of a single-ended npn13G2 transconductance downconversion mixer on IHP SG13G2, proved on a laid-out, signed-off block.
It implements the large-signal model of *Predicting the Performance of a 26 GHz Transconductance Modulated Downconversion Mixer as a Function of LO Drive and DC Bias* (Ball, Electronics, 2022), recomputed and fitted to the kit's VBIC npn13G2. `pickmixbias size` writes the block's design file from that model at every HBT corner and at -40, 27 and 85 C (the paper's text is in docs/paper/).

## Commands
| Command | What it does |
|---|---|
| `make size` | sizes the block from the fits and designs/mixer.size.toml, and writes designs/mixer.toml and build/size/table.md |
| `make size-diff` | sizes the differential pair as its half circuit from designs/mixer_diff.size.toml, writes designs/mixer_diff.toml and build/size/table_diff.md, and prints the halves' mismatch that the kit's unit mismatch gives |
| `make design` | installs the package, writes the views of designs/mixer.toml and designs/mixer_diff.toml into build/ (SPICE netlist, xschem symbol, GDS, LEF) and prints the cells' figures |
| `make test` | the test command: pytest and, beside it, `make signoff` (emit, then `signoff run signoff/mixer.toml` and `signoff run signoff/mixer_diff.toml`); each one's output is printed when it ends |
| `make bench-model` | times a 100 x 100 (A_L, V_b) map of both models (a benchmark, not a test) |
| `make bench-size` | times the whole sizing beside one `pickmixbias vb` inverse, in one process (a benchmark, not a test) |
| `make peak-figure RUN="..."` | draws the peak bench's G_c against V_b, ngspice and both models, from a signoff run's spec folder (SPEC, default build/signoff/mixer/spec) into docs/figures/peak_gc.svg, naming RUN in it |
| `make lone-core-set` | runs the core's eight npn13G2 with the block's IF load in ngspice over V_b at every HBT corner and at -40, 27 and 85 C, and writes the stored set tests/cases/lone_core/ that tests/test_lone_core_set.py holds the model to (about 3 minutes on 2 workers) |
| `make crossings` | conv and the loop bench on the extracted netlist at the crossings of the operating range (signoff/crossings.toml, signoff/crossings_diff.toml), every bench at the corners of CI at -40 and 85 C, where CI runs each own temperature row only at its worst case, and the pair's loop with unequal sources on its two bases; not part of CI; prints their tables and fails when a row is not met |
| `python3 -m pickmixbias.results.budget build/signoff/mixer` | the ngspice CPU time of a signoff run's benches, summed by bench (docs/sizing.md, section 7) |
| `make mc400` | conv at typ with 400 fixed-seed mismatch samples on the extracted netlist (`signoff sim`), about an hour on 8 cores, not part of CI; writes the yield on gm_c and the spread of gm_c, the DC current and DC over iref, each least and greatest with its sample, into build/mc400.txt and build/mc400.md |
| `make datasheet RUN="..." MC_RUN="..." TEMPS_RUN="..."` | writes docs/datasheet.md with `pickmixbias report` from the last signoff run (build/signoff/mixer), `make mc400` and the runs at -40 and 85 C of `make crossings`, naming the three runs |

`bash .ci/run` is CI: it installs what the project uses, runs `make test`, prints signoff/pending and fails unless each block's signoff ends in SIGNOFF PASS or SIGNOFF OPEN. Held to 2 cores (`taskset -c 0,1`) it took 43 min 58 s on commit 7baaa0c, with both blocks' signoff (docs/sizing.md, section 7.1).
`make views` copies the built netlist, the xschem symbol and the LEF into cells/ and lef/, which are committed; signoff's rebuilt check holds them equal to a fresh build.
To place the block in an xschem schematic, put cells/ on XSCHEM_LIBRARY_PATH and place mixer.sym: its pins come in the subcircuit's order, and the netlist it writes includes cells/mixer.spice (tests/test_symbol.py netlists one with xschem).

## Tools the project needs
- `signoff`, the machine's sign-off command: the project's sign-off (DRC, LVS, extraction, the benches on the extracted netlist, the faults). Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is listed in signoff/pending.
- ngspice 45, KLayout, Magic and Netgen on PATH, and the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk).
- Python 3.11 with numpy, scipy, klayout and psutil (the kit's PCell library imports it); pytest for the tests.
  `make install` installs the package with the Python of PYTHON (default python3) and stops with the way out when that Python is older than 3.11 or refuses pip, as a system Python that is externally managed does: make a virtual environment (`python3.11 -m venv .venv`) and give `PYTHON=.venv/bin/python` to every make.

## The model
The large-signal model of the paper, re-derived in docs/derivations.md, runs from a fit file of the device (GP-style parameters and the waveform shape).
Its collector reaches the intrinsic device through the fit's RC and the card's epi (Kull's quasi-saturation), carries the GP reverse transport and BR, and drives the IF load's node, which is solved with the base in the LO's periodic solution. The device therefore saturates where the LO peak pulls the collector under the base, and the model's G_c peaks and collapses where ngspice's does.
`pickmixbias fit` writes them from ngspice runs of the kit's npn13G2, one file a HBT corner, size and temperature, into data/fits/; each file names the command that made it and holds its residuals.
A fit holds only at the temperature it was made at, which its name carries (27c, m40c for -40 C, 85c).
data/fits/npn13g2_nx1x8_{typ,bcs,wcs}_{m40c,27c,85c}.toml are the block's core, eight units of Nx = 1 (`make fits`); data/fits/npn13g2_nx4x2_{typ,bcs,wcs}_27c.toml are the first block's core, two units of Nx = 4, which docs/study.md and the fitter's tests use.
`pickmixbias.fitter.fitfile.lookup(corner, temp_c, nx, units)` finds the file of a fit and fails, naming the file, when there is none.
docs/study.md, section 1, gives the fitted parameters, the residuals and the model against ngspice transients of the lone core.
tests/cases/model_fixture.toml is an own test fixture of the model's tests, not a fit, and no figure of it describes the kit.

| Command | What it prints |
|---|---|
| `pickmixbias model FIT --al 0.3 --vb 0.56` | one point: I_bm, I_pk, V_tt, T1, k; gm_c, LO-on DC current and G_c of the refined and of the paper's model; IP1dB and IIP3 of the paper's |
| `pickmixbias vb FIT --al 0.3 --gmc 10e-3` | the V_b of the refined model for a target gm_c, under the 3 mA DC cap, with Eq. 34 as printed and as derived beside it; exit 2 when the target is out of reach |
| `pickmixbias map FIT` | the time of an (A_L, V_b) map of both models, and how many of its points lie outside the card's or the fit's range; with `--csv` and `--svg` instead the map itself over the fit's own range, and the figure of G_c with contours of gm_c and of the DC current and the V_b that holds `--gmc` as A_L falls (docs/figures/lo_trade_map.svg) |
| `pickmixbias trade` | at each of the nine fits, the peak G_c over V_b at A_L = 0.3 V and at 7 dB less (`--db`), under the 3 mA DC cap, the V_b and DC current of each peak, and the G_c lost; a peak past the card's or the fit's range is marked |
| `pickmixbias ip1db FIT --idc 0.55e-3` | the refined IP1dB, V_b re-solved at each A_R so that the LO-on DC current stays at --idc as the bias loop holds it (default: the design's), and the paper's IP1dB at V_b held, beside it |
| `pickmixbias report RUN` | for every row of signoff/mixer.toml, the worst corner or sample of signoff's run folder RUN (build/signoff/mixer), its figure, the limit and the margin in the row's own sense, and the rows not measured with signoff's reason; with `--datasheet` it writes the datasheet |
| `pickmixbias size` | the sizing: for each of the nine fits the DC current that meets its gm_c target in the bench's terms, the largest of them as the design's, and at that current each fit's settled V_b, peak collector current of one unit, gm_c, G_c, the refined compression and the collector's slack at the IP1dB target of 25 mV, and the paper's IP1dB and IIP3; writes designs/mixer.toml; exit 2, writing nothing, when a target is out of reach or a limit is passed, and before any search when the gm_c target (`--gmc`, S) is not a positive, finite number |
| `pickmixbias fit --corner typ --temp -40 --nx 1 --units 8` | runs ngspice on the kit's npn13G2 (build/fit/) and writes data/fits/npn13g2_nx1x8_typ_m40c.toml; `make fits` does the three corners at -40, 27 and 85 C |
| `pickmixbias lone FIT` | DC, I_pk, C1 and gm_c of the model against an ngspice transient of the lone device of a fit, at the V_b where the model's LO-on DC current is 0.5, 1 and 2 times the fit's operating current (or `--vb`), A_L = 0.3 V, at the fit's temperature (or `--self-heating`); `make lone` does every fit of the core |

Every figure names the model that made it: "refined" (the conversion matrix of the periodic solution, the default) or "paper" (Eqs. 18 to 33).
model, vb and map print no point past the card's valid range (3 mA x Nx of collector current at the LO peak, a V_BE of 0.96 V) or outside what the fit was made over (A_L of 0.134 to 0.4 V, the V_b of its waveform grid): model and vb exit 2 naming the limit, and map counts such points and leaves them out.
The refined G_c is the collector's own IF voltage over A_R with the whole IF load (R_IF against C_LO, the bench's 20 fF, the drawn wiring and the core's collector-substrate junction at its level; the collector-base junction is the device's own charge), and gm_c is the intrinsic collector's static current at f_IF, as the benches' device probes read it.
The stored lone core set (`make lone-core-set`) holds the refined G_c within 1 dB of ngspice at every point from 10 dB under the peak to 80 mV past the headroom edge, at every HBT corner and temperature, and its peak V_b within 10 mV (0.67 dB and 0.9 mV at worst; docs/study.md, section 1.5).
`make bench-model` (A_L from 0.05 to 0.5 V, V_b from 0.35 to 0.75 V, the test fixture) flags 6890 of the 10,000 points as outside the card's or the fit's range in 2.8 s and solves the other 3110 on the IF load in 4.4 s; `make bench-size` takes 9.7 s for the whole sizing of nine fits, against 3.6 s for one `pickmixbias vb` inverse of one fit (runs of 2026-12-24 00:14 on one core of this machine, other jobs on its other cores). The aim of under a second for each is not met (miss:model_speed).
`python3 -m pickmixbias.sizing.excess SPEC --run NAME --write` measures the refined model's gm_c over an extracted conv run's at each fit and writes it, with the run's name, into designs/mixer.size.toml.

## The package
The package is grouped by the stages of the flow. pickmixbias.model holds the device, the LO waveform, the mixer's figures, the refined IP1dB, the bias inverse, a fit's parameters (ModelParams) and the tones, and imports nothing from the fitter or the benches; pickmixbias.fitter the fits to ngspice runs of the kit's npn13G2 and their files; pickmixbias.sizing the sizing; pickmixbias.emit the block's views (netlist, symbol, layout, LEF) and the wiring estimate; pickmixbias.benches the benches' runner and post scripts; pickmixbias.results the report, the Monte Carlo summary and the datasheet. The block's description (cell, design) and the kit's data stay at the top.

## The block
`mixer` (ports rfin, ifout, iref, vdd, vss): eight unit npn13G2 (Nx = 1) as the core and a bias loop whose replica is one more unit with its base on rfin, the LO-driven node, so that the loop holds the core's LO-on DC current at iref times 8 from -40 to 85 C. The loop integrates on C_INT (cap_cmim) with a zero (rppd R_Z), drives vbias with an sg13_lv_nmos and sg13_lv_pmos push-pull stage, and feeds rfin through rppd R_B; an rppd IF load and a cap_cmim LO bypass complete the block. It is stable for 1 pF to 10 pF of source capacitance at rfin. The sizing and its reasons: docs/sizing.md. The design review, each finding with its test or run: doc/design_review.rst.
Bias: feed iref = 68.2 uA (designs/mixer.toml, `[bias] iref_a`, constant over temperature), the same at every corner, from a source that can work with 0.5 V across it. The LO should turn on over some tens of ns, so that the loop tracks it. Ramped over 20 ns from the LO-off operating point, the block settles within about 130 ns. The benches start near the settled point instead, from the model's V_b (docs/sizing.md, section 3.6).

## The differential pair
`mixer_diff` (ports rfp, rfn, ifp, ifn, iref, vdd, vss) is two halves of the mixer's core, eight units each, on one bias loop whose replica is a unit on each base. The LO drives both bases in phase and the RF in antiphase, so the IF is differential and the LO is common mode at ifp and ifn. Feed iref = 136.3 uA (designs/mixer_diff.toml). Its sizing, layout, benches and figures: docs/mixer_diff.md. Its signoff ends in SIGNOFF OPEN while its compression and peak benches are not built (signoff/pending).

## Figures
Extracted netlist (Magic, parasitics "rc"), conv bench, A_L = 0.3 V, iref = 68.2 uA at every corner and temperature, the block of designs/mixer.toml as `pickmixbias size` wrote it (0.5458 mA). Run: `signoff run signoff/mixer.toml` in `taskset -c 0,1 bash .ci/run` on a fresh clone of commit d5c895d with an empty HOME, 2026-12-24 02:35 to 03:12, verdict SIGNOFF PASS (docs/sizing.md, section 7.1). CI runs each own temperature row only at its worst case, so only wcs runs at -40 and 85 C there (docs/sizing.md, section 7.2).

| Corner | gm_c at 27 C (mS) | DC current, LO on (mA) | DC / iref | G_c (dB) | V_b, conv / model (mV) | iref headroom (mV) |
|---|---|---|---|---|---|---|
| typ | 12.85 | 0.552 | 8.09 | 0.61 | 547.8 / 546.3 | 556 |
| bcs | 13.74 | 0.552 | 8.09 | 1.83 | 538.4 / 537.2 | 557 |
| wcs | 12.08 | 0.553 | 8.10 | -0.55 | 559.1 / 557.1 | 553 |
| wcs at -40 C | 13.73 | 0.553 | 8.11 | 0.58 | 614.7 / 612.8 | 578 |
| wcs at 85 C | 10.79 | 0.552 | 8.09 | -1.53 | 507.4 / 505.4 | 526 |
| loop_worst, -40 C | 16.16 | 0.552 | 8.10 | 3.38 | 596.3 / 595.4 | 581 |

The rows on the same run are in this table. loop_worst is the loop's worst crossing of the operating range (hbt bcs, res wcs, cap bcs, -40 C), kept as a corner in CI. The benches start near the settled point, from the model's V_b (docs/sizing.md, section 3.6).

| Row | Limit | Worst (where) | State |
|---|---|---|---|
| gmc | >= 10 mS | 12.08 mS (wcs) | met |
| idc | <= 3 mA | 0.553 mA (wcs) | met |
| yield, 40 samples at typ and 27 C | >= 0.9 | 1.0 (gm_c 11.27 to 15.74 mS, mean 13.02, sigma 1.13) | met |
| gmc_temp (own) | >= 10 mS at -40 and 85 C | 10.79 mS (wcs, 85 C) | met |
| idc_temp (own) | <= 3 mA at -40 and 85 C | 0.553 mA (wcs, -40 C) | met |
| iref_headroom, iref_headroom_temp (own) | >= 200 mV | 553 mV (wcs); 526 mV (wcs, 85 C) | met |
| mirror_ratio, mirror_ratio_temp (own) | DC / iref within 10 % of 8 | 1.24 % (wcs); 1.33 % (wcs, -40 C) | met |
| loop_overshoot, loop_overshoot_temp (own) | <= 25 % at 1 and 10 pF | 14.5 % (bcs, 10 pF); 15.9 % (bcs, 10 pF, 85 C) | met |
| loop_tau, loop_tau_temp (own) | <= 20 ns | 14.0 ns (typ, 10 pF); 16.4 ns (bcs, 10 pF, 85 C) | met |
| bias_settled (own) | <= 0.5 mV | 0.09 mV (wcs) | met |
| ip1db, ip1db_temp (own) | >= 20 mV | 33.8 mV (loop_worst); 33.8 mV (bcs, -40 C) | met |
| ip1db_model_error, ip1db_model_error_temp (own) | refined IP1dB within 1 dB of the bench's | 0.21 dB (loop_worst) | met |
| peak_error, peak_error_temp | <= 2 dB | 0.12 dB (wcs); 0.30 dB (wcs, 85 C) | met |
| peak_error_target (own) | <= 1 dB | 0.12 dB (wcs) | met |
| peak_inside (own) | every peak inside its grid | all four | met |
| peak_vb_error (own) | <= 10 mV | 0.97 mV (bcs) | met |
| lo_trade (stretch) | G_c given up for 7 dB less LO <= 1 dB | +0.02 dB (loop_worst); -0.91 dB at bcs, a gain | met |
| iip3 (stretch) | no limit | 181.3 to 240.1 mV, the least at loop_worst | measured |

The loop rows read V_b per LO period (design review R20). The peak, trade and IIP3 figures are discussed in docs/study.md, sections 2, 4 and 5, with the figure docs/figures/peak_gc.svg (from `signoff sim` of 2026-12-24 00:04).
The design targets of the sizing are met with 2.7 % to spare at wcs and 85 C (10.79 against 10.5 mS), and the typ figure of 12.85 mS is over 10 mS + 2.33 sigma of the samples (12.64 mS).

A 400-sample run at typ on the extracted block (`signoff sim signoff/mixer.toml conv --corner typ --samples 400 -j 4`, as `make mc400` runs it on four workers, 2026-12-24 02:55 to 03:28; docs/sizing.md, section 3.8) gave a yield of 1.0 on gm_c >= 10 mS: gm_c 10.13 to 16.53 mS (mean 12.95, sigma 0.98), the DC current 0.416 to 0.790 mA and DC over iref 6.09 to 11.57, its spread set by the one replica unit. docs/datasheet.md is written from the signoff run above, that run and `make crossings` by `make datasheet`.

Block area 6968 um^2 (91.44 um x 76.20 um), most of it the 8.4 pF of C_INT. DRC, LVS, extraction, LEF, rebuilt views and the five planted faults pass in the run of the tables above.
At the eight crossings of the operating range and at every corner of CI at -40 and 85 C (`make crossings` of commit d7058a0, 2026-12-24 03:51 to 04:04) every row but the yield is met: gm_c at least 10.75 mS, loop overshoot at most 15.9 %, envelope at most 17.1 ns, IP1dB at least 33.8 mV, peak error at most 0.30 dB (docs/sizing.md, section 6.2). The yield fails at wcs and 85 C.
The extraction has no resistance in the npn13G2 wiring (a 'tool:' row in signoff/pending). The own estimate of the straps and buses stands in: 1.9 % of gm_c at wcs and 85 C on the sized block (10.78 to 10.57 mS, schematic), a share that the sizing's target holds.
Only a last line SIGNOFF PASS is signed off; signoff/pending lists what is not met or not built.
