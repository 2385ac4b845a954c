# Review table

Each finding of the design review of the architecture (R1 to R8, one round, 2026-12-22) and of the second review of the plan (issue 6), with the test or run that covers it in the project, or the part that will. The findings R9 to R11 of the review of the changed bias, and R8 counted again for it, are in doc/design_review.rst.
"Extracted run" below is `signoff run signoff/mixer.toml` of 2026-12-23 04:33 (verdict SIGNOFF OPEN), on the block with the bias loop, where the row says so; the rows that still quote the first block's run of 2026-12-22 22:52 say so.

## Design review R1 to R8
| # | Finding | Covered by | State |
|---|---|---|---|
| R1 | The paper's gm_c can't meet gmc and idc together; the default prediction is the refined g1/2 | Model part: the refined gm_c = g1/2 along the periodic solution is the default of `pickmixbias model` and `vb`; the paper's gm_c is printed beside it, labelled. tests/test_mixer.py: `test_r1_refined_gmc_vanishes_with_the_lo` (gm_c / A_L constant within 1 % from 3 mV to 0.1 mV, and under 1e-3 of the 0.3 V value), `test_r1_paper_bound_gmc_under_c0k_over_a_l` (at every non-negative fixture waveform), `test_r1_paper_gmc_keeps_converting_without_lo` (the failing case). tests/test_device.py `test_exponential_device_closed_form` holds the refined gm_c to I1(x) within 1e-6. The block with the bias loop meets gmc and idc on the extracted netlist (14.61 mS at wcs, 0.742 mA at bcs, extracted run). Fitter part: against ngspice transients of the lone core (two units of Nx = 4, V_b = 0.67, 0.70 and 0.75 V, A_L = 0.3 V), the refined gm_c from data/fits/ is within 0.24, 0.37 and 0.48 dB at typ and within 0.65 dB at every corner, the paper's 7.1 to 10.8 dB under; at the block's bias (V_b = 0.55 to 0.60 V) within 0.21 dB (docs/study.md, section 1.2, runs of 2026-12-23 02:10); tests/test_fit_ngspice.py `test_refined_gmc_within_2_db_of_the_lone_device` repeats it at typ. | built |
| R2 | The V_b inverse on a peaking gm_c(V_b) | bias.solve_vb: 121-point scan from cut-off to the LO-on DC cap of 3 mA, first upward crossing, brentq in that cell; an unreachable target names the largest gm_c and exits 2. tests/test_bias.py: `test_r2_two_roots_give_the_low_one`, `test_r2_one_percent_either_side_of_the_peak` (0.99 met, 1.01 fails), `test_r2_a_root_past_the_dc_cap_fails`, `test_first_upward_crossing` (unequal values in both orders), `test_command_line_says_unreachable_and_exits_non_zero`. | built |
| R3 | "Mirror ratio doubled" must fail lvs; "emitter multiplier halved" must fail spec:gmc | [[fault]] mirror_ratio_doubled (tests/faults/mirror_ratio_doubled.patch: the core drawn with twice its units where the replica has one): caught by lvs, "xqm0 is npn13g2 emitters=8 in the schematic and emitters=16 in the layout". [[fault]] emitter_multiplier_halved (the core four units of eight, in designs/mixer.toml; iref unchanged, so the loop keeps the replica's current and the core's halves): caught by spec:gmc, 7.42 mS at wcs (DC current 0.372 mA) against 14.61 mS clean. Extracted run of the block with the loop. | built |
| R4 | "C0k for C1k" needs a mixer.py test | tests/test_mixer.py `test_r4_gm_lo_matches_fft_fundamental`: gm_LO x A_L against the FFT fundamental at k = 1, T1 = Tp/4, I_bm = 0, within 1 %. [[fault]] c0k_for_c1k (tests/faults/c0k_for_c1k.patch) runs it on the patched copy, where C0k = I_pk/pi replaces C1k = I_pk/2. | built |
| R5 | Devices leave their valid range at the LO peak | cell.py refuses a cell past 3 mA x Nx peak current, a peak V_be' outside 0.65 to 0.96 V, an rppd over 1.2 mA/um, Nx outside 1 to 10, and the kit's minimum sizes; tests/test_cell.py has a case on each side of each limit. Extracted run: I_pk 5.68 mA at bcs and -40 C against 24 mA; V_b + A_L = 0.926 V at wcs and -40 C. Fitter part: the model's I_pk, DC and C1 against the lone core in ngspice are within 5 % at the three biases and corners of docs/study.md, section 1.2; tests/test_fit_ngspice.py `test_model_current_within_2_db_of_the_lone_device` holds each within 2 dB at typ. The fitter keeps out of the k fit every waveform whose peak passes the card's 3 mA x Nx (tests/test_fit.py `test_tran_points_outside_the_current_range_are_left_out`). The sizing's rule Nx >= I_pk,max / 3 mA waits for `pickmixbias size`. | built for the cell and the model's I_pk; the sizing's check open (part:size) |
| R6 | The LO-on base current starves the replica | In the bias loop (docs/sizing.md, section 3) the push-pull stage supplies every base current through R_B, and the loop holds the replica's collector current at iref whatever the base currents are, so the shift they cause is removed. conv prints ib_ua (the R_B current: LO-on base current of core and replica) and vb_shift_mv (LO-off minus LO-on V_b at rfin, now the intended fall of about 230 mV at a held current). Extracted run: ib_ua 0.35 / 0.84 / 1.63 uA at bcs / typ / wcs, 27 C. The model prints the LO-on base DC current of its periodic solution (`pickmixbias model`, ib_refined_ua; tests/test_device.py `test_exponential_device_closed_form`). The model's solution of the loop's node is not built (part:size). | built for the block; the model's loop node not built (part:size) |
| R7 | Transients read mid-settling | conv ramps the LO over 20 ns from the LO-off operating point, settles to 96.9 ns, then reads 1 ns windows at 0.5 ps. The post script voids a run whose DC current or V_b moves > 0.5 % between the last two windows (tests/test_benchpost.py: 0.49 % passes, 0.51 % fails, both signs). Extracted run: the largest move 0.040 % (wcs, 85 C). Fitter part: every fit run has the card's self-heating off (selft = 0) at dtemp = rth x V_CE x I_C of a unit, 1.02 K at the design's LO-on 0.78 mA, and each fit file says so in its self_heating line and holds temp_c = 28.02 C; tests/test_fit.py `test_operating_temperature_rise_closed_form`. The lone-device comparison runs at the same temperature; with the card's self-heating on instead (40 ns settled, typ, V_b = 0.55 to 0.60 V) ngspice's DC current moves under 2 % and its gm_c under 0.1 dB (docs/study.md, section 1.2). | built for conv and the fitter |
| R8 | The simulation budget was never counted | See "Budget" below, and the R8 row of doc/design_review.rst for the block with the loop. | measured for conv and loop |

## Second review of the plan (issue 6)
The cases that held are also written up in doc/design_review.rst.

| Case | What was run | Result | State |
|---|---|---|---|
| 1. The settling check passes runs whose V_b the mirror has not set | conv uses no precharge: it starts from the LO-off operating point of the netlist under test, so the loop sets V_b. The project's own row bias_settled in signoff/mixer.toml bounds the V_b left to settle, drift per ns times the loop_tau bound (20 ns, which the loop bench holds with the measured envelope), to 0.5 mV, and the post script voids a run past it. tests/test_conv_bench.py (schematic, typ): a run cut at 35 ns is refused; the bench's 100 ns run agrees with a 140 ns run in V_b within 0.5 mV and in gm_c within 1 %. | Extracted run: bias_settled 0.07 to 0.40 mV (wcs at 85 C worst); loop envelope up to 12.3 ns. | fixed |
| 2. iref is neither an output nor fixed across corners | iref is an output of the sizing, the LO-on DC current over the mirror ratio (designs/mixer.toml, [bias] iref_a = 92 uA, constant over temperature; the cell refuses any other value), written to cells/mixer.bench.spice as mixer_iref_a; signoff/mixer.toml includes that file in every simulation, so conv and loop feed the one value at every corner, temperature and sample. | Extracted run: DC current over iref 8.00 to 8.08 at the three corners and -40 to 85 C, against the drawn 8. | fixed |

## Other findings of this issue
| Finding | Evidence | State |
|---|---|---|
| signoff keeps a schematic name only for an npn13G2 alone on its nets, so the parallel core units are renamed in the extracted netlist (X17, X18) | signoff's extraction of the block | conv is a command bench: pickmixbias.benchrun finds the core devices by their nets (collector ifout, base rfin) in whatever netlist it is given; tests/test_benchrun.py |
| The extraction has no R in the npn13G2 wiring | signoff's pex note | signoff/pending pex:npn_wires (tool:); tests/test_npn_wiring.py estimates the emitter wiring's cost at 0.5 % of gm_c at wcs and 85 C |
| The LO-on base current through R_B (ib_ua, the mean of vbias less rfin over R_B) depends on the transient's time step, while VBIC's own base-current probe of the core (ib_probe_ua) does not | extracted, typ, 27 C: ib_ua 0.84 uA at a 0.5 ps step and 1.09 uA at 1 ps; ib_probe_ua 0.98 uA at both (docs/sizing.md, section 7). At 1 ps (extracted run): 0.57 / 1.09 / 1.95 uA through R_B against 0.53 / 0.98 / 1.73 uA of the core's probes at bcs / typ / wcs | the mean of a small difference of two nodes that carry the LO is sensitive to the step; the loop removes the shift that this current causes, so no row depends on it. tests/test_conv_bench.py holds the two within 35 % at typ on the schematic |
| The rppd model (r3_cmc) warns "V(i1,c) voltage is greater than specified by vmax" for the rppd resistors | ngspice output of the extracted runs | warnings only; the kit's rppd subcircuit sets no vmax. Not investigated further |
| The first block's follower gate (iref port) sat at 0.95 V at 27 C and 1.055 V at -40 C, too little room for the circuit that feeds iref | schematic operating point, typ, 2026-12-22 | the bias loop puts the iref port at M1's V_GS: headroom 497 to 548 mV in the extracted run, rows iref_headroom and iref_headroom_temp (>= 200 mV) |

## Budget (R8)
The block with the bias loop runs conv for 100 ns and the loop bench for 230 ns. docs/sizing.md, section 7, and the R8 row of doc/design_review.rst give the counts and the times: one extracted conv run took 126 s at a 0.5 ps step and 81 s at the 1 ps that the bench now holds; CI's simulations need about 87 CPU-minutes, about 44 min on 2 cores. The signoff run of 2026-12-23 04:33 took 18 min on the 8 cores of this machine.
The first block's conv ran for 33 ns, 20.2 s a run on the extracted netlist. The p1db, peak, trade and iip3 benches are not built; their counts are not measured yet.
