# Review table

Each finding of the design review of the architecture (R1 to R8, one round, 2026-12-22) and of the second review of the plan (issue 6), with the test or run that covers it in the project, or the part that will.
"Extracted run" below is `signoff run signoff/mixer.toml` of 2026-12-22 22:52 (verdict SIGNOFF OPEN); "schematic run" is `signoff sim signoff/mixer.toml conv --schematic` of the same day.

## Design review R1 to R8
| # | Finding | Covered by | State |
|---|---|---|---|
| R1 | The paper's gm_c can't meet gmc and idc together; the default prediction is the refined g1/2 | Model part: the refined gm_c = g1/2 along the periodic solution is the default of `pickmixbias model` and `vb`; the paper's gm_c is printed beside it, labelled. tests/test_mixer.py: `test_r1_refined_gmc_vanishes_with_the_lo` (gm_c / A_L constant within 1 % from 3 mV to 0.1 mV, and under 1e-3 of the 0.3 V value), `test_r1_paper_bound_gmc_under_c0k_over_a_l` (at every non-negative fixture waveform), `test_r1_paper_gmc_keeps_converting_without_lo` (the failing case). tests/test_device.py `test_exponential_device_closed_form` holds the refined gm_c to I1(x) within 1e-6. The block itself meets gmc and idc on the extracted netlist (13.44 mS at wcs, 0.810 mA at bcs). Fitter part: against ngspice transients of the lone core (two units of Nx = 4, V_b = 0.67, 0.70 and 0.75 V, A_L = 0.3 V), the refined gm_c from data/fits/ is within 0.24, 0.37 and 0.48 dB at typ and within 0.65 dB at every corner, the paper's 7.1 to 10.8 dB under; at the block's bias (V_b = 0.55 to 0.60 V) within 0.21 dB (docs/study.md, section 1.2, runs of 2026-12-23 02:10); tests/test_fit_ngspice.py `test_refined_gmc_within_2_db_of_the_lone_device` repeats it at typ. | built |
| R2 | The V_b inverse on a peaking gm_c(V_b) | bias.solve_vb: 121-point scan from cut-off to the LO-on DC cap of 3 mA, first upward crossing, brentq in that cell; an unreachable target names the largest gm_c and exits 2. tests/test_bias.py: `test_r2_two_roots_give_the_low_one`, `test_r2_one_percent_either_side_of_the_peak` (0.99 met, 1.01 fails), `test_r2_a_root_past_the_dc_cap_fails`, `test_first_upward_crossing` (unequal values in both orders), `test_command_line_says_unreachable_and_exits_non_zero`. | built |
| R3 | "Mirror ratio doubled" must fail lvs; "emitter multiplier halved" must fail spec:gmc | [[fault]] mirror_ratio_doubled (tests/faults/mirror_ratio_doubled.patch: the replica drawn with half its units): caught by lvs, "xqr0 is npn13g2 emitters=16 in the schematic and emitters=8 in the layout". [[fault]] emitter_multiplier_halved (the core one unit of two, in designs/mixer.toml): caught by spec:gmc, 7.10 mS at wcs against 13.44 mS clean. Extracted run. | built |
| R4 | "C0k for C1k" needs a mixer.py test | tests/test_mixer.py `test_r4_gm_lo_matches_fft_fundamental`: gm_LO x A_L against the FFT fundamental at k = 1, T1 = Tp/4, I_bm = 0, within 1 %. [[fault]] c0k_for_c1k (tests/faults/c0k_for_c1k.patch) runs it on the patched copy, where C0k = I_pk/pi replaces C1k = I_pk/2. | built |
| R5 | Devices leave their valid range at the LO peak | cell.py refuses a cell past 3 mA x Nx peak current, a peak V_be' outside 0.65 to 0.96 V, an rppd over 1.2 mA/um, Nx outside 1 to 10, and the kit's minimum sizes; tests/test_cell.py has a case on each side of each limit. Extracted run: I_pk 5.68 mA at bcs against 24 mA; V_b + A_L = 0.867 V at wcs. Fitter part: the model's I_pk, DC and C1 against the lone core in ngspice are within 5 % at the three biases and corners of docs/study.md, section 1.2; tests/test_fit_ngspice.py `test_model_current_within_2_db_of_the_lone_device` holds each within 2 dB at typ. The fitter keeps out of the k fit every waveform whose peak passes the card's 3 mA x Nx (tests/test_fit.py `test_tran_points_outside_the_current_range_are_left_out`). The sizing's rule Nx >= I_pk,max / 3 mA waits for `pickmixbias size`. | built for the cell and the model's I_pk; the sizing's check open (part:size) |
| R6 | The LO-on base current starves the replica | The replica is buffered (docs/sizing.md, "Bias"): the follower supplies every base current, so the shift is I_B R_B alone. conv prints ib_ua (the LO-on base DC current, the R_B drop over R_B at the RES corner) and vb_shift_mv (LO-off minus LO-on V_b at rfin). Extracted run: I_B 0.35 / 0.73 / 1.23 uA and shift 0.32 / 0.80 / 1.51 mV at bcs / typ / wcs (limit 5 mV). The model prints the LO-on base DC current of its periodic solution (`pickmixbias model`, ib_refined_ua; tests/test_device.py `test_exponential_device_closed_form` holds it to Is/BF I0(x) within 1e-6). The model's solution of the replica node is not built: the bias is being redesigned as an integrating loop, and that node's equation follows the new topology. | built for the block; the model's replica node not built (part:size) |
| R7 | Transients read mid-settling | conv settles 30 ns from the LO-off operating point, then reads 1 ns windows at 0.5 ps. The post script voids a run whose DC current or V_b moves > 0.5 % between the last two windows (tests/test_benchpost.py: 0.49 % passes, 0.51 % fails, both signs). Extracted run: the largest move 0.041 % (wcs). Fitter part: every fit run has the card's self-heating off (selft = 0) at dtemp = rth x V_CE x I_C of a unit, 1.02 K at the design's LO-on 0.78 mA, and each fit file says so in its self_heating line and holds temp_c = 28.02 C; tests/test_fit.py `test_operating_temperature_rise_closed_form`. The lone-device comparison runs at the same temperature; with the card's self-heating on instead (40 ns settled, typ, V_b = 0.55 to 0.60 V) ngspice's DC current moves under 2 % and its gm_c under 0.1 dB (docs/study.md, section 1.2). | built for conv and the fitter |
| R8 | The simulation budget was never counted | See "Budget" below. | measured for conv |

## Second review of the plan (issue 6)
The cases that held are also written up in doc/design_review.rst.

| Case | What was run | Result | State |
|---|---|---|---|
| 1. The settling check passes runs whose V_b the mirror has not set | conv uses no precharge: it starts from the LO-off operating point of the netlist under test, so the mirror sets V_b. The project's own row bias_settled in signoff/mixer.toml bounds the V_b left to settle, drift per ns x 10 ns, to 0.5 mV, and the post script voids a run past it. tests/test_conv_bench.py (schematic, typ): a run precharged 20 mV above the operating point is refused at the bench's window; with 60 ns of settling the two starts agree in V_b within 0.5 mV and in gm_c within 1 %; the bench's 30 ns window agrees with the 60 ns run. | The 10 ns bound: after 25 ns the plain run's V_b decays by about 0.36 each 5 ns (a 5 ns time constant), schematic at typ. A 20 mV precharge rings for about 50 ns. Extracted run: bias_settled 0.041 to 0.174 mV (wcs worst). | fixed |
| 2. iref is neither an output nor fixed across corners | iref is an output of the sizing (designs/mixer.toml, [bias] iref_a = 0.30 uA), written to cells/mixer.bench.spice as mixer_iref_a; signoff/mixer.toml includes that file in every simulation, so conv feeds the one value at every corner and sample. | Extracted run: V_b 553.6 / 559.3 / 566.5 mV at bcs / typ / wcs with the one iref; gmc and idc met at all three. | fixed |

## Other findings of this issue
| Finding | Evidence | State |
|---|---|---|
| signoff keeps a schematic name only for an npn13G2 alone on its nets, so the parallel core units are renamed in the extracted netlist (X17, X18) | signoff's extraction of the block | conv is a command bench: pickmixbias.benchrun finds the core devices by their nets (collector ifout, base rfin) in whatever netlist it is given; tests/test_benchrun.py |
| The extraction has no R in the npn13G2 wiring | signoff's pex note | signoff/pending pex:npn_wires (tool:); tests/test_npn_wiring.py estimates the emitter wiring's cost at 3.95 % of gm_c at wcs |
| VBIC's own base-current probe of the core (@q[ib], printed as ib_probe_ua) reads 0.23 to 0.29 uA above the current through R_B | extracted run: 0.59 / 0.96 / 1.51 uA against 0.35 / 0.73 / 1.23 uA at bcs / typ / wcs | ib_ua is the R_B current, which is what R6 bounds; the offset is not explained (perhaps currents VBIC leaves out of its reported base current, such as avalanche or the parasitic transistor's); tests/test_conv_bench.py holds the two within 35 % at typ on the schematic |
| The rppd model (r3_cmc) warns "V(i1,c) voltage is greater than specified by vmax" for R_IF, R_B and R_BL | ngspice output of the extracted runs | warnings only; the kit's rppd subcircuit sets no vmax. Not investigated further |
| The follower's gate (iref port) sits at 0.95 V: 0.13 V under vdd = 1.08 V for the circuit that feeds iref | schematic operating point, typ | a limit on the iref source, stated in docs/sizing.md |

## Budget (R8)
| Run | Transients | CPU time | Wall time |
|---|---|---|---|
| one conv transient, extracted netlist, typ (33 ns at 0.5 ps), measured alone | 1 | 20.2 s | 20.4 s |
| one conv transient, schematic, typ, measured alone | 1 | 8.1 s | 8.3 s |
| conv on the schematic, 3 corners + 40 samples (schematic run, 8 cores) | 43 | 7 min 55 s | 1 min 9 s |
| `signoff run signoff/mixer.toml` (extracted run, 8 cores): DRC, LVS, extraction, conv at 3 corners + 40 samples, 4 faults | 46 | 19 min 47 s | 3 min 14 s |
| pytest: tests/test_conv_bench.py and tests/test_npn_wiring.py run the schematic conv deck 6 times | 6 | about 1 min 10 s | about 35 s |

On 2 cores the signoff run takes about 10 min (19.8 CPU-min / 2); with pytest, CI stays well under 45 minutes.
The p1db, peak, trade and iip3 benches are not built; their counts (about 130 transients, architecture, section 6) are not measured yet.
