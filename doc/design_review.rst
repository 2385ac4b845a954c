Design review of the mixer blocks
=================================

This is the project's one review table. It holds every finding of the design review
(R1 to R21 and R24, four rounds; R22, R23 and R25 are the LNA's and come with it), the two cases of the second review of the plan (C1, C2) and the
findings of the project's own probes and runs (P1 to P31). Each row gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it.

The runs named in the rows are these.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Name
     - Run
   * - extracted run
     - ``signoff run signoff/mixer.toml`` inside ``bash .ci/run`` on a fresh clone of commit
       72ea704 with an empty HOME, 2026-12-23 07:51 to 08:03, on the block with the
       re-compensated loop (M2 and M3 of 5 um / 0.13 um, R_Z of 2.7 kOhm). Magic extraction with
       parasitics "rc", verdict SIGNOFF OPEN (ip1db and peak_error open, their benches not built)
   * - sized run
     - ``signoff run signoff/mixer.toml`` inside ``bash .ci/run`` on a fresh clone of commit
       6dd5c9f with an empty HOME, 2026-12-23 10:19 to 10:34, on the block that `pickmixbias
       size` wrote (0.5475 mA, iref 68.4 uA). Every row met, ip1db and peak_error open. Its
       faults check stopped on a planted fault whose patch still held the hand design's lines
       (mended in the next commit)
   * - crossing run
     - ``make crossings`` of 2026-12-23 09:12 to 09:17 on the same block, with the loop bench of R20 (docs/sizing.md, section 6.2)
   * - first loop's run
     - ``signoff run signoff/mixer.toml`` of 2026-12-23 04:33 on the first loop (M2 and M3 of
       20 um / 0.5 um, R_Z of 2.2 kOhm)

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R1
     - The paper's gm_c = C1k / (2 A_L) is at most C0k / A_L for a current that never goes
       negative: 10 mS at 3 mA and A_L = 0.3 V, so gmc and idc can't both be met by it.
       Above V_tt it also predicts conversion with no LO.
     - high
     - The default prediction is the refined gm_c = g1/2, g1 the LO fundamental of
       d ic / d V_be' along the periodic solution of the same model. The paper's gm_c is
       printed beside it and labelled "paper".
     - tests/test_mixer.py: test_r1_refined_gmc_vanishes_with_the_lo,
       test_r1_paper_bound_gmc_under_c0k_over_a_l, test_r1_paper_gmc_keeps_converting_without_lo.
       tests/test_device.py: test_exponential_device_closed_form. tests/test_fit_ngspice.py:
       test_refined_gmc_within_2_db_of_the_lone_device. docs/study.md, section 1.3: within
       0.2 dB of the lone core at the block's bias, every corner.
   * - R2
     - gm_c(V_b) peaks, so a target has two roots or none, and brentq over a wide bracket fails
       or returns the high root.
     - medium
     - A 121-point scan from cut-off to the LO-on DC cap of 3 mA, the first upward crossing,
       brentq inside that cell. An unreachable target is an error naming the largest gm_c.
     - tests/test_bias.py: test_r2_two_roots_give_the_low_one,
       test_r2_one_percent_either_side_of_the_peak, test_r2_a_root_past_the_dc_cap_fails,
       test_first_upward_crossing, test_command_line_says_unreachable_and_exits_non_zero.
   * - R3
     - Doubling the mirror ratio raises the LO-on DC current only about 1.2 times, so idc would
       not catch it. With one replica unit, a halved replica is no valid device.
     - medium
     - "Mirror ratio doubled" is planted in the layout writer (the core drawn with twice its
       units, schematic unchanged) and must fail lvs. "Emitter multiplier halved" is planted
       where the design file is read (the cell built with half its core units, four of eight)
       and must fail spec:gmc (P22).
     - [[fault]] mirror_ratio_doubled and emitter_multiplier_halved. Extracted run: lvs reports
       "xqm0 is npn13g2 emitters=8 in the schematic and emitters=16 in the layout", and spec:gmc
       reads 7.40 mS at wcs with the core halved.
   * - R4
     - The fault "C0k used in place of C1k" changes gm_LO in mixer.py, where no Fourier or V_b
       test looks, so it would pass.
     - medium
     - A mixer.py test: gm_LO x A_L against the FFT fundamental at k = 1, T1 = Tp/4,
       I_bm = 0, where C1 = I_pk/2 and C0 = I_pk/pi differ by 36 %.
     - tests/test_mixer.py: test_r4_gm_lo_matches_fft_fundamental, run on the patched copy by
       [[fault]] c0k_for_c1k (extracted run: the test failed on it, as it must).
   * - R5
     - At Nx = 2, V_b = 0.70 V and A_L = 0.3 V the LO peak takes the device to 6.5 to 9 mA,
       past the card's 3 mA x Nx, and V_b + A_L past its 0.96 V.
     - medium
     - The cell refuses a design past the card's range and an rppd past its current rating. The
       model's I_pk is compared with the peak of an ngspice transient of the lone device. The k
       fit leaves out every waveform whose peak passes 3 mA x Nx. The sizing's rule on Nx waits
       for ``pickmixbias size`` (part:size in signoff/pending).
     - tests/test_cell.py (a case on each side of each limit). tests/test_fit_ngspice.py:
       test_model_current_within_2_db_of_the_lone_device. tests/test_fit.py:
       test_tran_points_outside_the_current_range_are_left_out.
   * - R6
     - The LO-on base current (about 1 uA) through R_B shifts V_b, and an ideal DC block hides
       it.
     - medium
     - The loop supplies every base current through R_B and holds the replica's collector
       current at iref whatever the base currents are, so their shift is removed. conv prints
       the LO-on base DC current of core and replica (ib_ua, see P3) and the V_b shift from LO
       off to LO on. The model's solution of the loop node is not built (part:size).
     - tests/test_conv_bench.py: test_each_conv_figure_against_a_hand_calculation holds ib_ua
       to the R_B current less the DC block's charging current within 5 %.
   * - R7
     - Transients read mid-settling: the bias node and the card's self-heating (rth x cth about
       5 ns) move the DC current and V_b through the window.
     - medium
     - conv starts near the settled point (R10) and reads its windows from 36.9 ns. A
       run whose DC current or V_b moves more than 0.5 % between the last two windows is void.
       The fitter runs at the operating temperature with selft = 0.
     - tests/test_benchpost.py: test_dc_current_drift_rule (0.49 % passes, 0.51 % fails, both
       signs), test_relative_move_of_zero_and_negative_references. tests/test_fit.py:
       test_operating_temperature_rise_closed_form.
   * - R8
     - The simulation budget was never counted. Later, CI did not fit 60 minutes on a machine
       of 2 cores: held to 2 cores, CI of efbc664 took 61 min 36 s.
     - medium
     - Budget counted in CPU-minutes for 2 cores. Each ngspice run of a bench records its CPU
       time, and pickmixbias.results.budget sums a signoff run's by bench. The benches through
       the loop start near the settled point (R10). The own temperature rows run in CI only at
       their worst corner and temperature, and ``make crossings`` runs every other case.
     - docs/sizing.md, section 7. ``taskset -c 2,3 bash .ci/run`` on a fresh clone with an
       empty HOME: 21 min 13 s on commit 2bb3249 (2026-12-24 01:27 to 01:48, 41.4 CPU-minutes,
       30.0 of them ngspice in the spec check), against 61 min 36 s on efbc664 (119.9
       CPU-minutes), the aim being under 50 minutes. With the peak grid of 12 points and the
       trade and iip3 benches, ``taskset -c 0,1 bash .ci/run`` on d5c895d took 36 min 17 s
       (2026-12-24 02:35 to 03:12, 71.2 CPU-minutes, 53.3 of them ngspice in the spec check,
       16.5 in the trade bench); the iip3 bench's start near the settled point came after it.
       With the differential pair's signoff beside the mixer's, ``taskset -c 0,1 bash .ci/run``
       on 7baaa0c took 43 min 58 s (2026-12-24 06:56 to 07:40; 62.5 CPU-minutes of ngspice in
       the two spec checks, 17.4 of them the pair's).
       Earlier, on 8 cores: 24 min 11 s on 5d92e56, 121 minutes
       of user CPU for the whole of CI of 184b0ca, and 156 CPU-minutes of runs in the spec check
       of 14f68c8.
   * - R9
     - The loop's stability depends on the capacitance at rfin, which is outside the block. At
       the loop's worst crossing (hbt bcs, res wcs, cap bcs, -40 C) the first loop overshot
       33.4 % at 1 pF as the bench read it, and 45 % as V_b read per LO period.
     - high
     - The loop integrates on C_INT with a zero (R_Z). The mirror's pole at nd, set by the
       large M2 and M3 (20 um / 0.5 um, 4 fingers each), sat near 0.6 GHz, under the loop's
       crossover at 1 pF. M2 and M3 are now 5 um / 0.13 um with 4 fingers, a quarter of the
       gate area, which moves that pole about four times higher at the same current, and R_Z is
       2.7 kOhm (docs/sizing.md, section 3.3). In an LO-off loop-gain
       analysis at the worst crossing the phase margin went from 35 to 71 degrees at 1 pF
       (74 to 83 degrees at 10 pF). The datasheet states 1 pF to 10 pF at rfin.
     - Rows loop_overshoot (<= 25 %) and loop_tau (<= 20 ns) at 1 pF and 10 pF at typ, bcs,
       wcs and loop_worst, and loop_overshoot_temp and loop_tau_temp at the same corners at -40
       and 85 C. Read per LO period (R20), the extracted loop runs of 2026-12-23 09:02 on the
       hand design gave an overshoot of 0.1 to 14.0 % (worst bcs, 10 pF, 85 C; loop_worst at
       1 pF 13.5 %) and an envelope of 0.48 to 13.8 ns. On the sized block, whose lower iref
       slows the loop, the sized run gives 0.1 to 16.1 % and 0.5 to 16.5 ns, worst at the same
       point (docs/sizing.md, sections 6.1 and 6.2). tests/test_benchpost.py holds the figures to
       first- and second-order responses; tests/test_loop_bench.py holds the V_b step to two
       conv runs and the overshoot to a run at half the time step.
   * - R10
     - The CI budget was counted before the loop existed. An LO switched on at once empties
       C_INT, which then refills at iref / C_INT for about 100 ns.
     - medium
     - The benches through the loop start near the settled point, from an operating point
       with the LO off, iref at Q_rep's LO-off current at the model's settled V_b and the
       model's LO-on base current drawn from rfin, and then run the LO at full amplitude from
       t = 0. conv reads its windows from 36.9 ns (126.9 ns after the former 20 ns ramp), p1db
       ends its first step at 40 ns (130 ns), the loop bench steps iref at 80 ns (150 ns). A
       user's LO should still turn on over some tens of ns. Ramped over 20 ns, the block
       settles within about 130 ns (docs/sizing.md, section 3.6).
     - tests/test_conv_bench.py (schematic, typ, 27 C): the started run agrees with the run
       ramped from the LO-off operating point to 130 ns within the bias_settled bound of V_b and
       1.9 % of DC current and gm_c; starts 20 mV over and under the model's V_b settle or are
       void; a run cut at 10 ns is refused. Extracted, every corner of CI at -40 and 85 C: the
       started V_b stands 0.06 to 0.35 mV over the ramped one (docs/sizing.md, section 6.3).
   * - R11
     - The LO-on mirror magnifies emitter resistance that the core has and the replica has not:
       1 Ohm at wcs and 85 C takes 10.5 mS under 10 mS.
     - medium
     - The same emitter strap on every unit, the replica included, into a Metal3 vss plane.
       conv prints the DC current over iref against the drawn ratio, with the rows
       mirror_ratio and mirror_ratio_temp (<= 10 %). The wiring that Magic does not extract is
       estimated (P2).
     - tests/test_npn_wiring.py: every unit's straps are identical; the conv bench on the
       schematic at wcs and 85 C bare, with the whole wiring estimate, and with 1 Ohm of
       core-only return (docs/sizing.md, section 3.7). Extracted run: mirror_ratio at most
       0.84 %; sized run: at most 1.13 %.
   * - R12
     - The next release's stacked cascode LNA keeps 0.21 V of V_CE at 27 C and 0.16 V at -40 C
       at 1.08 V, where fT is 1.3 to 2.6 times under the 0.8 V fit's.
     - medium
     - Separate the two DC paths of the cascode, or take a resistive shunt-feedback cascode, and
       fit the device at the V_CE that each device sees.
     - None yet. The LNA is not built (part:lna in signoff/pending).
   * - R13
     - A crossing mended at a mixed corner could not be kept as a row, because an ``at`` row
       moves hbt, res and cap together, and the list missed the loop's worst case.
     - medium-low
     - A mended mixed crossing becomes a project [[corner]] of signoff/mixer.toml, its runs
       counted in the budget. The loop's worst case (hbt bcs, res wcs, cap bcs, -40 C) missed
       loop_overshoot on the first loop and is now the corner loop_worst, so every row of the
       project runs there in CI.
     - ``make crossings`` (signoff/crossings.toml): crossing run, every row met at every
       crossing (docs/sizing.md, section 6.2). ``signoff run`` validates the configuration and
       lists the corners (extracted run: "typ, bcs, wcs, loop_worst").
   * - R14
     - The peak grid runs past the core's saturation knee, so the model's peak sits at the
       grid's end and ngspice's does not.
     - high
     - The model's collector is now three nodes (the fit's RC, the card's epi with Kull's
       quasi-saturation, the GP reverse transport and BR) and drives the IF load's node, solved
       with the base in the periodic solution; gm_c and G_c come from the conversion matrix of
       that solution over 17 frequencies (docs/derivations.md, sections 2 and 4). With the
       collector held at its DC level through the LO period, the earlier model stood +3.3 dB
       over the lone core at V_b = 0.63 V and +6.6 dB at 0.64 V (typ, 27 C) and its peak sat at
       the grid's end in every peak run. Now it stays within 0.67 dB of the lone core at every
       point of the nine stored sets, from 10 dB under the peak to 80 mV past the edge, with each
       peak within 0.9 mV of ngspice's, and within 0.30 dB of the extracted block's peak at every
       corner and temperature, each peak inside the grid and within 3.7 mV (docs/study.md,
       sections 1.5 and 2). miss:model_headroom_edge is dropped.
     - tests/test_lone_core_set.py (the stored set of `make lone-core-set`, 404 ngspice runs):
       test_model_gain_within_1_db_at_every_point and test_model_peak_v_b_within_10_mv at each
       of the nine sets. tests/test_if_load_ngspice.py: test_gain_past_the_headroom_edge at
       0.62, 0.63 and 0.64 V. The peak bench's rows on the extracted block (`signoff sim ...
       peak` of 2026-12-24 00:04 to 00:13). tests/test_if_load.py: the collector's mean
       against vdd - I_DC R_IF, and its LO swing against the load's impedance.
   * - R15
     - A peak grid from cut-off breaks the budget.
     - medium
     - The peak bench runs a fixed grid of 12 points from 100 mV under the model's headroom edge
       to the lower of 50 mV past it and 3 mA, each point 26 ns, in one ngspice run a corner.
       The grid comes from the collector's level and swing, not from the model's G_c, so that
       it does not move with the gain under test (fourth review). 12 runs in CI (4 corners at
       their own temperature, and at -40 and 85 C), about 130 s of CPU each.
     - One extracted point timed alone: 10.8 s of CPU for 26 ns (2026-12-23 11:56). The R8 row.
       tests/test_peak.py: test_the_grid_spans_the_headroom_edge,
       test_a_grid_of_other_than_8_to_12_points_fails.
   * - R16
     - The sizing's margin was applied to the model, not to the bench.
     - medium
     - `pickmixbias size` raises each fit's target by the refined model's measured excess over
       the extracted conv at equal DC current, 0.11 to 0.18 dB over the nine fits with the
       collector node (`python3 -m pickmixbias.sizing.excess` on the conv run of 2026-12-23
       23:54; 0.22 to 0.32 dB for the earlier model), and by the gm_c that the wiring estimate takes off the extracted block,
       0.169 dB at wcs and 85 C (pex:npn_wires). Both are recorded with their runs in
       designs/mixer.size.toml and in the first lines of designs/mixer.toml. The first sizing,
       without the wiring's share, read 10.56 mS on the extracted block at wcs and 85 C but
       10.37 mS with the wiring estimate, under the 10.5 mS target (P12).
     - tests/test_npn_wiring.py: test_wiring_gm_c_and_mirror (schematic, wcs, 85 C, high-end
       wiring: 10.57 mS, run of 2026-12-23 10:03). Extracted conv at wcs and 85 C: 10.76 mS
       (``signoff sim`` of 10:04). tests/test_size.py: test_targets_in_the_bench_and_the_model.
       tests/test_excess.py: the excess against two runs 1 % apart, garbled runs and inputs.
   * - R17
     - The tool's only IP1dB is the paper's fixed-V_b figure, about 1.7 times the block's.
     - medium
     - The p1db bench steps A_R inside one settled transient through the loop (2 mV until
       40 ns from the start near the settled point, 130 ns before R10's start, then 15.7 to
       62.8 mV at the base, 20 ns a step) and reads IP1dB between steps,
       linearly in A_R^2. The refined IP1dB (pickmixbias.model.linearity) re-solves V_b at each A_R so that
       the LO-on DC current with the RF on stays at iref x 8. On the extracted block it reads 33.1
       to 47.3 mV against the bench's 34.0 to 49.4 mV, under it by 0.13 to 0.37 dB at every
       corner and temperature; the paper's reads 74 to 79 mV. `pickmixbias size` now holds an
       IP1dB target of 25 mV with it: every fit compresses by under 1 dB at 25 mV (worst
       -0.577 dB) and the collector keeps room for that A_R's IF swing (at least 335 mV).
     - Rows ip1db, ip1db_temp, ip1db_model_error and ip1db_model_error_temp on the extracted
       block at every corner (p1db run). tests/test_p1db_bench.py: the step at 48 mV of source
       against a conv run at that A_R settled from the start. tests/test_p1db.py: the reading on
       made-up steps, and the refined IP1dB of an exponential device against its Bessel form.
       tests/test_size.py: an IP1dB target just past the model's fails, and a supply 5 mV short
       of the IF swing's room fails.
   * - R18
     - The IF load's collector-substrate junction has no source in the fit.
     - medium-low
     - The model's IF load holds every capacitance at ifout: C_LO, the bench's 20 fF, the
       drawn wiring (the layout writer's estimate with the kit's Magic extraction file, 33.4 fF
       against 32.2 fF in the extracted netlist), the fit's CJC and the card's cjcp and its
       grading a unit, both at their operating voltages: 372.9 fF at typ and 27 C against the
       316 fF of before. conv's second gm_c measurement takes the same node and reads R_IF's
       current across it, because the loop draws about 1 uA of IF from vdd.
     - tests/test_if_load_ngspice.py: |Z_IF| at 5 GHz against an ngspice AC run of the lone core
       with the block's R_IF and C_LO, 89.76 against 89.08 Ohm (2 % allowed; leaving out cjcp
       moves it 3.2 %). tests/test_if_load.py: each term against a hand calculation, the wiring
       within 20 % of the extracted netlist's. tests/test_conv_bench.py: gmc_supply within 2 %
       of gmc.
   * - R19
     - A sizing with the 85 C margin alone fails the yield row.
     - medium
     - The sizing also holds gm_c at typ and 27 C to 10 mS + 2.33 sigma, sigma 8.23 % of the
       mean from the 40 samples of CI on 45f6517 (1.305 mS at 15.86 mS): 12.37 mS in the bench's
       terms. It needs 0.5386 mA there against 0.5475 mA at wcs and 85 C, which sets the DC
       current; the typ figure binds next.
     - CI's 40-sample yield on the sized block. tests/test_size.py:
       test_targets_in_the_bench_and_the_model.
   * - R20
     - The loop bench read V_b as a 1 ns moving mean and under-read the overshoot of a loop
       that rings at about 1.5 ns. On a synthetic second-order step (1.5 ns ring, 25 %
       overshoot, a 300 mV LO at 21 GHz on it) the 1 ns mean read 10.4 % and an envelope of
       0.98 ns for a 0.5 ns first-order response. Its 1 ps linearized samples also left an LO
       ripple of about 5 % of the step in a single period's mean.
     - medium
     - V_b is now the mean of v(rfin) over each whole LO period, integrated exactly over
       ngspice's own time points (the deck no longer linearizes; its time step stays at 2 ps),
       so a period's mean holds no LO beyond what the time step leaves. The post script checks
       that no step exceeds 2 ps and voids a run whose per-period V_b scatters more than 2 % of
       the step over the 8 ns before it; the extracted runs scatter 0.40 to 0.83 %. A_L is
       read by a least-squares fit to the samples, and the deck sets its source for 0.3 V at
       rfin at each csrc (the block's input acts as about 68 fF behind the DC block); the post
       script holds A_L to 0.3 V within 1 %, as conv does.
     - tests/test_benchpost.py: test_r20_the_ring_at_1_pf_reads_its_overshoot_and_envelope
       (25.0 % and 0.574 ns read, against 25 % and 0.541 ns),
       test_r20_a_fast_first_order_response_reads_no_overshoot, both written first and failing
       on the 1 ns mean (commit e822eea); test_loop_ripple_per_period_rule, test_loop_time_step_past_the_decks_fails,
       test_loop_lo_amplitude_must_be_0p3_v_within_1_pct, test_period_means_of_a_ramp_and_a_sine.
       tests/test_loop_bench.py: test_r20_the_overshoot_stands_at_half_the_time_step (bcs,
       1 pF, schematic, 2 ps against 1 ps: within 1 point and 10 %). Extracted, loop_worst at
       1 pF: 13.49, 13.61 and 13.56 % at 2, 1 and 0.5 ps (docs/sizing.md, section 6.1).
   * - R21
     - The pair's LO rejection, held at every sample, fails a good pair and can pass a broken
       one (fourth round). With a unit's DC current at about 9.7 % sigma, the halves differ by
       about 4.85 %, so 20 dB of rejection is about 2 sigma, and with both C_LO open the
       common-mode and differential LO grow together.
     - high
     - lo_rejection is a yield (at least 0.9 of 40 samples at 20 dB or more) and lo_leak bounds
       the differential LO at the IF ports to 10 mV at every sample. The sizing states the
       halves' mismatch from the unit's (pickmixbias.sizing.pair): 4.87 % sigma of the DC
       difference, if_offset 8.40 mV, lo_leak 1.06 mV, 4.0 % of samples under 20 dB. The 40
       samples of the extracted pair gave 5.20 %, 9.54 mV, 1.13 mV and 3 of 40, with a yield
       of 0.925 on lo_rejection, lo_leak at most 3.09 mV and if_offset at most 27.7 mV
       (docs/mixer_diff.md, section 4).
     - tests/test_pair.py: test_the_halves_mismatch_against_a_hand_calculation,
       test_r21_the_stated_mismatch_holds_to_the_pairs_40_samples (the samples of the pair's
       run on 2773b7d, tests/cases/mixer_diff/samples_40.csv, with its generator),
       test_r21_a_stated_sigma_just_past_either_bound_fails. tests/test_diff_bench.py: the
       hand calculation of lo_rejection, lo_leak and if_offset from the device currents of
       unequal halves.
   * - R24
     - The pair does not fit CI's budget at the mixer's counts (fourth round): about 1730 s of
       spec on 8 cores at twice the netlist, more with unequal source capacitances and with a
       fault judged on a 40-sample row.
     - medium
     - One extracted conv run of the pair was timed before any count was set: 31.6 to 36.8 s
       of CPU at 1 ps, against 13 to 17 s for the mixer. The pair's conv runs at a 2 ps step
       (11 to 20 s a run; gm_c +0.6 % against 1 ps), the loop at 1 and 10 pF on both bases
       together, the own temperature rows at the mixer's worst cases only, unequal sources and
       the other temperature cases in ``make crossings`` (loop_uneven), and the halved-half
       fault is judged on spec:gmc and the own if_offset_nominal, never on a 40-sample row.
       The pair's spec check took 19.7 CPU-minutes of ngspice on 2773b7d (conv 46 runs, 10.8;
       loop 10 runs, 9.0) and 17.4 in CI held to 2 cores on 7baaa0c (9.1 and 8.3).
     - The R8 row: ``taskset -c 0,1 bash .ci/run`` on 7baaa0c, both blocks, 43 min 58 s
       (docs/sizing.md, section 7.1).
   * - C1
     - A bias precharge from the model can pass the settling check unsettled, because a slow
       bias node drifts far less than 0.5 % a window while millivolts of error remain.
     - medium
     - conv started from the netlist's own LO-off operating point until R10's start near the
       settled point, which sets C_INT and rfin from the model. The row bias_settled bounds the
       V_b left to settle (drift per ns times the loop_tau bound) to 0.5 mV. At wcs and 85 C
       the slowest part of the settling has a time constant of about 26 ns (R_Z C_INT and the
       loop), over the 20 ns bound, so the estimate there is about a quarter under the V_b
       left (docs/sizing.md, section 3.6).
     - tests/test_conv_bench.py: test_a_run_cut_short_is_refused,
       test_the_start_agrees_with_the_lo_ramp, test_a_start_20_mv_off_settles_or_is_void.
       Extracted run: bias_settled at most 0.38 mV; sized run, settling to 126.9 ns: at most
       0.15 mV (P13); started, every corner of CI at -40 and 85 C: at most 0.11 mV (make
       crossings of 5944d56).
   * - C2
     - iref was not an output and could differ by corner, so every row could pass with a bias
       no chip gets.
     - medium
     - iref is an output of the sizing (designs/mixer.toml, 68.4 uA, constant over temperature),
       written once to cells/mixer.bench.spice, which every bench reads at every corner,
       temperature and sample.
     - tests/test_cell.py (the cell refuses an iref that is not the DC current over the mirror
       ratio). Sized run: DC current over iref within 1.13 % of 8 everywhere.
   * - P1
     - signoff keeps a schematic name only for an npn13G2 alone on its nets, so the parallel
       core units are renamed in the extracted netlist.
     - medium
     - pickmixbias.benches.benchrun finds the core (collector ifout, base rfin) and the replica
       (collector iref, base rfin) by their nets in whatever netlist it is given.
     - tests/test_benchrun.py: test_core_devices_of_an_extracted_netlist,
       test_replica_devices_of_an_extracted_netlist_and_the_schematic,
       test_no_replica_device_fails.
   * - P2
     - Magic extracts no resistance in the wires to an npn13G2, so the emitter, base and
       collector wiring of the core and replica is simulated without it.
     - medium
     - pex:npn_wires stays open as a 'tool:' row. pickmixbias.emit.wiring estimates every unit's
       emitter, base and collector strap and the Metal2 buses from the drawn layout, with the
       sheet and via resistances of the kit's Magic extraction file, and inserts them into the
       schematic.
     - tests/test_npn_wiring.py: each kind of resistance against a hand calculation from the
       drawn geometry; missing or garbled inputs fail; conv at wcs and 85 C with the high-end
       values (docs/sizing.md, section 3.7).
   * - P3
     - conv's LO-on base current, read as the mean R_B drop over R_B, depended on the time step:
       0.84 uA at 0.5 ps and 1.09 uA at 1 ps (extracted, typ), 0.11 uA at 0.25 ps (schematic).
     - low
     - Cause: at ngspice's default reltol of 1e-3 the Newton error of the devices' charge
       currents leaves a false DC current in the base terminals, which grows as the step
       shrinks (-0.07, -0.19 and -0.95 uA at 1, 0.5 and 0.25 ps, typ, schematic; -0.01 uA at
       reltol 1e-4). The loop holds V_b, so the devices' static base currents stay put and the
       error shows only in the R_B drop. ib_ua is now the sum of the static base-current probes
       of the core and the replica. R_B itself read 1 % high (P4).
       The probes are not static, though: each unit's ib carries about +-147 uA of charge
       current at the LO for a mean of about 0.12 uA. The mean of the 0.5 ps linearized samples
       gave 1.101 and 1.100 uA with the time step held at 1 and 0.5 ps (typ, extracted,
       2026-12-23 09:12), while the trapezoid over ngspice's own time points of the same runs
       gave 0.75 and 0.92 uA. The bench keeps the first reading, which the R_B current at
       reltol 1e-4 supports; no row uses ib_ua.
     - tests/test_conv_bench.py: ib_ua against the R_B current at reltol 1e-4, less the DC
       block's charging current, within 5 %, and against the bench's own run within 2 %.
       tests/test_benchpost.py: test_the_replica_counts_in_the_base_current_only,
       test_a_run_without_the_replica_probe_fails.
   * - P4
     - Rppd.r_ohm counted the rppd's width offset once, where the kit counts it twice (the
       subcircuit passes W = w + 0.006 um and the card res_rppd adds its own xw = 0.006 um).
       R_B read 1065 Ohm against ngspice's 1054 Ohm (typ), within the old test's 2 %.
     - low
     - kit.rppd_terms reads the card's xw as well.
     - tests/test_cell.py: test_rppd_and_cmim_values_against_ngspice within 0.2 %,
       test_rppd_card_without_its_width_offset_fails.
   * - P5
     - The rppd model (r3_cmc) prints "V(i1,c) voltage is greater than specified by vmax", and
       some runs print "The temperature limiting function received NaN".
     - low
     - None needed. Both are printed only for Newton iterates of the operating point that
       ngspice rejects: the iref and nz nodes, held at DC only by the off replica, M1's gate and
       C_INT, are thrown to 1e3 to 1e15 V before gmin stepping converges. vmax defaults to
       9.9e9 V and the kit's card does not set it. The NaN is VBIC's self-heating limiter on
       such an iterate. A run with a full .nodeset at the solution prints neither and gives
       every conv figure equal within 1e-9 relative (typ, schematic, 2026-12-23 07:30).
     - The run judge (pickmixbias.benches.benchrun) lets warnings through and fails on failed analyses;
       tests/test_benchrun.py.
   * - P6
     - pytest.approx with only rel keeps its default absolute tolerance of 1e-12, so 14
       comparisons of values under 1e-12 (farads, Is, TF) passed whatever the value. A mutated
       cmim perimeter term passed for this reason.
     - medium
     - Every such comparison now has abs = 0. The 14 were found by running the whole test suite
       once with pytest.approx wrapped to report an expected value under 1e-9 given without abs
       (2026-12-23 07:35 and 07:47); every test still passes.
     - tests/test_cell.py: test_cmim_capacitance_against_a_hand_calculation fails on the mutated
       perimeter term.
   * - P7
     - A random mutation draw of the project's measurement code (16 mutants) left four alive:
       the cmim perimeter term, the zero and the sign of relative_move's reference, and the unit
       of the cmim minimum-side message.
     - low
     - A case for each.
     - tests/test_cell.py: test_cmim_capacitance_against_a_hand_calculation,
       test_cmim_min_side_message_gives_the_side_in_um. tests/test_benchpost.py:
       test_relative_move_of_zero_and_negative_references. Each was run against its mutant and
       failed.
   * - P8
     - The first block's follower put the iref port at 0.95 V at 27 C and 1.055 V at -40 C,
       leaving the source that feeds iref no room at 1.08 V.
     - medium
     - The bias loop puts the iref port at M1's V_GS.
     - Rows iref_headroom and iref_headroom_temp (>= 200 mV). Sized run: at least 525 mV.
   * - P9
     - M2 and M3 at 0.13 um are shorter than the gate contact, so the layout writer's gate strap
       left the contacts of the outer fingers outside the poly and Metal1 (Cnt.g, Cnt.h, M1.c,
       M1.c1).
     - medium
     - The gate strap is widened at both ends to enclose every contact.
     - signoff's drc on the block (extracted run: no violation).
   * - P10
     - The fitter's runner (pickmixbias.benches.spice) failed a run on any line it did not list, so an
       operating point that ngspice recovers by gmin or source stepping, whose warnings the
       bench judge lets through, voided a fit.
     - low
     - The stepping lines (singular matrix, the start and failure of each stepping, the
       transient operating point's start) are let through when a completion note follows them;
       a stepping that never completes still fails the run on its first line.
     - tests/test_spice.py: test_an_operating_point_recovered_by_stepping_is_read (the lines of
       the recovered_gmin and recovered_tran_op logs of tests/cases/ngspice_logs),
       test_a_stepping_that_never_completes_fails, test_a_line_that_is_not_understood_fails.
   * - P11
     - A random mutation draw over benchpost.py left two mutants of last_windows alive: its size
       check accepting a run one or two samples short (count * n - 1 for count * n + 1), and its
       uniformity check reaching one step further back (count * n + 2), which a real run's
       coarser step before the fine windows would fail.
     - low
     - A case for each.
     - tests/test_benchpost.py: test_windows_need_every_sample (0, 1 and 2 samples short),
       test_a_coarser_step_just_before_the_windows_is_let_through. Each was run against its
       mutant and failed (2026-12-23 09:06).
   * - P12
     - The first sizing met 10.5 mS at wcs and 85 C on the extracted block (10.56 mS) but read
       10.37 mS on the schematic with the wiring estimate, because the extraction leaves out the
       npn13G2 wiring whose share the target did not hold.
     - medium
     - The sizing's target holds the wiring estimate's share (0.169 dB) beside the model's
       excess (R16). The sized block reads 10.57 mS with the wiring, 10.76 mS extracted.
     - tests/test_npn_wiring.py: test_wiring_gm_c_and_mirror, which failed on the first sizing
       (run of 2026-12-23 10:01) and passes on this one (10:03).
   * - P13
     - With the sized block's lower iref (68.4 against 92 uA) conv's run to 100 ns was void at
       wcs and 85 C: 0.59 mV of V_b left to settle against 0.5 mV. At typ and 85 C it left
       0.48 mV.
     - medium
     - conv settles until 126.9 ns (0.18 mV left at wcs and 85 C). The loop keeps its sizes;
       loop_tau and loop_overshoot still pass with margin on the sized block. Started near the
       settled point (R10), conv reads from 36.9 ns with 0.11 mV left there.
     - The bias_settled row on the extracted block at every corner, and the rows' void rule
       (tests/test_benchpost.py: test_vb_residual_rule).
   * - P14
     - At -40 C the Gummel sweep up to 3 mA x Nx shows too little of the high-injection knee
       to separate IKF from RE: IKF reads 330 mA (typ) and 6.0 A (bcs, 75 % of its bound)
       against 61 and 88 mA at 27 C, and ITF of the typ -40 C fit reads 75 A against its 80 A
       bound. The Gummel residual stays 0.73 %.
     - low
     - None needed for the sizing: at the block's currents these terms barely act, and the
       refined gm_c of every -40 C fit stands within 0.21 dB of the lone core in ngspice
       (docs/study.md). A fit that needs them at -40 C needs a sweep past the card's current.
     - `make lone` on the nine fits (runs of 2026-12-23 09:35 to 09:36).
   * - P15
     - The p1db deck wrote each step's windows to a file named by its end time in seconds, and
       ngspice rewrote 1.3e-07 as 1.3E-07 in the name, so the post script found none of them and
       the first run failed on a missing file.
     - low
     - The files are named by the step's end in picoseconds (p1db_40000.txt).
     - The p1db run at every corner; tests/test_p1db.py: test_a_missing_step_file_fails.
   * - P16
     - With the IP1dB target's IF swing held, a sizing that needs close to 3 mA leaves the
       collector under the base (the low point 708 mV short at 2.99 mA, wcs fixture), so the
       sizing test of a gm_c target just inside reach, which sized to 2.99 mA, now stops on the
       IF swing.
     - low
     - None in the product: the bound is the design's. The test of the gm_c reach runs with a
       3 V supply, so that only the reach decides it.
     - tests/test_size.py: test_a_target_just_past_reach_names_the_fit_and_its_best,
       test_a_collector_without_room_for_the_if_swing_fails.
   * - P17
     - The one replica unit carries the mirror's whole mismatch, which the mirror_ratio rows,
       judged at the nominal corners, do not see. Over 400 samples at typ DC over iref spreads
       10.3 % and the least gm_c, 10.14 mS, comes with the least DC current (sample 185).
     - medium-low
     - None in the design: the sizing's yield margin (sigma 8.23 % of the mean) covers the 7.52 %
       of the 400 samples, and all 400 meet 10 mS. The reason and the trade of a second replica
       unit are in docs/sizing.md, section 3.8. The own row idc_samples holds the DC current of
       each of CI's 40 samples under 3 mA.
     - `make mc400` (2026-12-23 16:22 to 17:22); rows yield and idc_samples in CI;
       tests/test_montecarlo.py.
   * - P18
     - A random mutation draw over the peak and p1db post scripts left mutants alive. The
       tolerance on a grid point's V_b tightened from 0.1 mV to 10 uV and A_R_V changed from
       2 mV to 0.2 mV each passed the whole suite. The peak figure's y label moved to another
       panel and two messages of the p1db post script naming the wrong step passed the
       modules' own tests.
     - low
     - A case for each. The code as it stands names the right step in every message, so no
       product line changed. Because the issue does not give the two message mutants, a mutant
       was applied to each message that names a step: the first step's gain, the last step's
       gain and A_R (the crossing that pickmixbias.model.linearity gives the p1db post script),
       the reference step's A_R, and the two times of a step that ends elsewhere (swapped).
       The V_b case pins the 0.1 mV limit from both sides, with the 1 % limit on A_L of the same
       check beside it.
     - tests/test_peak.py: test_a_point_off_its_v_b_or_a_l_fails_the_run (V_b 0.09 mV off runs,
       0.11 mV fails, either sign), test_the_deck_drives_the_amplitudes_of_the_model_side,
       test_the_y_label_sits_on_the_first_panel_only. tests/test_p1db.py:
       test_a_curve_message_names_its_own_step, test_a_reference_off_2_mv_fails,
       test_a_step_that_ends_elsewhere_fails. Ten mutants on scratch copies (A_R also in the
       deck, the label on the second and on the last panel) each failed its case (2026-12-23
       23:38 to 23:40), and each passed both files' earlier tests (23:35 to 23:37).
   * - P19
     - The model with the collector node is far slower than the aim of the whole sizing and a
       100 x 100 map each under a second on one core. The first sizing on it took 23 s: the load's
       node relaxes over R_IF C, about two LO periods, and near the headroom edge the periodic
       solution needed up to 38 periods, with 4.8 Newton solves a step.
     - low
     - Three attempts, each timed by the sizing on one core: the last period's path, moved to
       where the period stands, as each step's start (16 s, about 2.7 solves a step); the
       load's slow mode estimated a point and the whole state carried along it, not the load's
       node alone (10 s, 9 to 16 periods); a periodic tolerance of 1 uV, which moved the largest
       error over the lone core set by under 1e-3 dB, and scans that end one coarse step past the gain's peak.
       Best: 9.7 s for the sizing and 7.3 s for the map (make bench-size, make bench-model,
       2026-12-24 00:14). 32 steps a period did not settle near the edge. Listed as
       miss:model_speed.
     - make bench-size and make bench-model (benchmarks, not tests).
   * - P20
     - ngspice's op-variable probe @q[ic] of a VBIC device is its static collector current: it
       leaves out the charge currents, so in saturation it reads up to 0.5 mA more DC than R_IF
       carries (3.41 against 2.92 mA at V_b = 0.70 V, lone core, typ, 27 C), and its IF current
       over the IF voltage is not the load's impedance.
     - low
     - The lone core set takes its DC current from the supply and G_c from the collector's
       voltage. The conv bench's gm_c reads those probes at the operating point, where the
       static and terminal currents agree within a few per cent, so the model's gm_c is the
       intrinsic collector's static current at f_IF too, and its G_c the collector's own IF
       voltage (docs/study.md, section 1.5).
     - A terminal probe (a 0 V source in series with the collectors) against @q[ic] in exploratory
       runs of 2026-12-23 at V_b = 0.62, 0.66 and 0.70 V; tests/test_if_load_ngspice.py.
   * - P21
     - The sizing scanned each fit with its collector held at the fit's V_CE and took the
       figures at the settled V_b on the IF load. With the collector node, the load's LO swing
       and RC take 2.2 % off gm_c at the settled V_b (10.27 against 10.5 mS on the test
       fixture), so a block sized so would miss its target.
     - medium
     - The scans solve each fit on its own IF load (sizing.Stack with the loads), the same
       model as the figures. The DC current on the load saturates under 3 mA, so a scan that
       never reaches the cap ends one coarse step past the gain's peak.
     - tests/test_size.py: test_the_v_b_invariant_holds_at_every_fit (the figure at the
       settled V_b within 1e-5 of the target).
   * - P22
     - The fault emitter_multiplier_halved was a patch of designs/mixer.toml whose second hunk
       held the committed design's i_dc_a, so on a block sized for another request (gm_c of
       12 mS) it did not apply ("1 out of 2 hunks FAILED") and signoff failed. The other four
       patches hold no sized number: the three of the layout writer change code whose drawing
       depends on the core's units and the kept sizes alone (a sizing for 12 mS and one at
       A_L = 0.25 V give a layout equal to the committed one, shape for shape, by KLayout's
       LayoutDiff), and c0k_for_c1k changes model code.
     - high
     - The fault is planted where the design is read: pickmixbias.design.build makes the cell
       with half the core units of whatever design file it is given, and scales the loop's DC
       current with the mirror ratio, so it applies to every design that the sizing writes.
     - tests/test_faults.py: every patch under tests/faults/ applies by patch -p1 --dry-run,
       without fuzz, to copies of the project sized for 12 mS and for A_L = 0.25 V with their
       views remade; the former patch (tests/cases/faults/sized_design.patch) fails there, and
       the planted cell of both copies has four core units and half the DC current.
       ``signoff run signoff/mixer.toml --only faults`` on one core (2026-12-23 23:45 to
       2026-12-24 00:49, committed design): the patched block's conv read gm_c of 6.11 to
       8.20 mS at the gmc row's four corners, against 12.06 to 16.19 mS of the clean run at the
       same corners, so spec:gmc failed as it must. The clean spec run, which the check runs in
       full, did not end within signoff's 60 minutes on one core, so that item was reported as
       an error. The other four faults were caught (lvs, lvs, drc and the R4 test).
       ``signoff run signoff/mixer.toml`` of a block sized for 12 mS (docs/sizing.md, section
       2.3, 2026-12-24 02:35 to 02:52): SIGNOFF PASS, all five faults caught, the halved block
       reading 7.28 to 9.76 mS at the gmc row's four corners.
   * - P23
     - The sizing took a gm_c target of 0, a negative one, nan or inf as a target like any
       other and called it out of reach. The command line's --gmc, --al and --supply went
       around the checks of the inputs file altogether.
     - low
     - Inputs.check refuses a gm_c target that is not a positive, finite number with its own
       message, and holds the other inputs to their ranges. pickmixbias size runs it on the
       inputs with the command line's values before it reads a fit, and the sizing runs it
       before any search.
     - tests/test_size.py: test_a_gm_c_target_that_is_not_positive_and_finite_is_refused_before_the_fits
       (0, -0, -1e-3, -5e-324, nan, +-inf and 1e400, with a fits folder that is not there),
       test_the_least_and_greatest_finite_gm_c_targets_pass_the_check,
       test_the_sizing_itself_refuses_a_gm_c_target_that_is_not_positive_and_finite,
       test_an_inputs_file_with_a_gm_c_target_that_is_not_positive_and_finite_fails.
   * - P24
     - ``pickmixbias report`` stopped on every run of signoff/mixer.toml once the iip3 and trade
       benches existed ("row iip3: the run's report names no such item"): signoff gives a
       measured stretch row no item of the spec check, only a note ("stretch row iip3,
       measured: ..."), and the report took such a note only for a row not measured.
     - medium
     - The report reads a stretch row's status and text from its note, and its values from
       the run's values as for any row. A row noted as not measured that has values, and a
       stretch row with no readable note, fail.
     - tests/test_report.py: test_a_measured_stretch_row_takes_its_status_from_signoffs_note
       (values in both orders), test_a_stretch_row_noted_as_not_measured_but_with_values_fails,
       test_a_stretch_row_without_a_readable_note_fails. ``pickmixbias report`` on the run of
       docs/sizing.md, section 2.3.
   * - P25
     - pytest imported the package that pip had last installed in editable mode, which may be
       another clone's src/ (a CI run on a fresh clone installs its own): tests of this tree
       then ran another tree's code and passed while three tests of the iip3 bench failed here.
     - medium
     - pyproject.toml gives pytest ``pythonpath = ["src"]``, and tests/conftest.py puts this
       tree's src/ first in PYTHONPATH for the runs that a test starts.
     - tests/test_install.py: test_the_tests_import_this_trees_code (in pytest and in a
       process that it starts).
   * - P26
     - Once CI ran each own temperature row only at its worst case, the datasheet's table of
       gm_c, DC current and IP1dB over temperature, written from CI's run alone, held 9 of its
       12 cells at -40 and 85 C as "-" (datasheet from CI of d5c895d).
     - low
     - ``pickmixbias report --datasheet`` takes a second run of every corner at -40 and 85 C
       (``--temperatures build/crossings/temp`` of ``make crossings``) and names it; the
       signoff run's own value stands where both give one. A row's value that names its
       temperature goes there.
     - tests/test_report.py: test_the_datasheet_fills_the_temperatures_from_a_second_run (a
       missing second run fails), test_a_row_value_that_names_its_temperature_goes_there (a
       garbled temperature fails), test_the_command_needs_a_name_for_the_temperatures_run.
   * - P27
     - ``make crossings`` on the block of 0.5458 mA (2026-12-24 03:30 to 03:46) failed at the
       peak bench at loop_worst and 85 C: the model found no periodic solution within 40 LO
       periods at the grid point 23 mV past the headroom edge (V_b = 559.46 mV), where its
       neighbours took 8 and 9. Once the IF load's slow mode had settled into the noise, the
       periodic solution kept carrying the whole state along it with the decay of an earlier
       period (0.466), which multiplied the faster nodes' error by -0.87 each period: 50 periods
       to converge.
     - high
     - Where the slow mode has settled into the noise, nothing is carried (the decay is 0).
       The point then converges in 8 periods; at the four points checked beside it (553 to
       566 mV) the collector level moves by under 0.1 uV, and designs/mixer.toml is still
       regenerated byte for byte (tests/test_size.py).
     - tests/test_peak.py: test_every_point_of_the_loop_worst_grid_at_85_c_is_solved and
       test_the_periodic_solution_converges_at_every_v_b_at_85_c (V_b from 0.40 to 0.80 V in
       1 mV steps at A_L of 0.3 V and 134 mV for the three fits at 85 C), both failing on the
       former code. A probe of the same sweep over all 27 fits and loads (three HBT corners, the
       typ and the two mixed RES and CAP loads, -40, 27 and 85 C) at A_L of 0.3 V, 0.2 V and
       134 mV found five points without a solution on the former code, all at 85 C, and none
       on the mended one, at most 10 periods (2026-12-24, not kept). The failed run again after the fix:
       ``signoff sim signoff/crossings.toml peak --corner loop_worst --at temp=85 --samples 0``
       (docs/sizing.md, section 6.2).
   * - P28
     - The pair's first layout fed R_IF_p and R_IF_n from a vdd strap to a pin at the right
       edge: 14.9 Ohm of extracted vdd wiring to R_IF_p and 4.7 Ohm to R_IF_n, so the IF ports
       sat 6.0 mV apart with no mismatch at all (conv at typ, extracted, on de1c146), a fifth of
       the if_offset row's 30 mV taken by the drawing. Found by reading the first extracted run.
     - high
     - Both IF loads are fed from one strap tapped on the centre line, from a vdd pin at the
       top edge: 3.83 Ohm to each. The offset without mismatch is now 0.02 to 0.06 mV at every
       corner (docs/mixer_diff.md, section 5).
     - tests/test_layout_diff.py: the vdd branches to the two R_IF are mirror images, and the
       committed extraction (tests/fixtures/mixer_diff_vdd_extracted.spice) holds the two
       resistances within 0.5 Ohm, by the nodal solve of pickmixbias.emit.wiring, with cases
       just past 0.5 and 5 Ohm in both orders and garbled netlists. The row if_offset_nominal.
   * - P29
     - The pair's first drive put A_L 1 % off 0.3 V at bcs and loop_worst with 1 pF on the
       bases (303.0 mV), so those loop runs were void. It took the base's input as 42 fF of
       devices at every HBT corner plus every capacitor on the base, but the devices give 37,
       42 and 47 fF at bcs, typ and wcs, and a capacitor between the two bases carries no LO,
       which drives both in phase.
     - medium
     - conv and the loop bench set their sources from the devices' share at the run's HBT
       corner and the netlist's capacitors on the base, leaving out those to the other base.
       A_L then reads 299.7 to 300.0 mV in every loop run and 298.3 to 298.4 mV in conv at 2 ps.
     - tests/test_diff_bench.py: test_the_loop_drive_takes_the_netlists_base_capacitors,
       test_the_drive_follows_the_hbt_corner (both orders), test_a_drive_without_the_runs_hbt_corner_fails.
   * - P30
     - The pair with half n's units halved (the planted fault) extracted into 6012 resistors,
       5910 on vss, and each of its conv runs took 195 to 351 s of CPU against about 15 s, so
       the fault's eight runs alone would have cost CI 26 to 47 CPU-minutes. The Via4 array
       that joined C_INT's Metal5 plate to the vss plane over their whole overlap (34 rows of
       158 cuts) extracts as a dense mesh, which the extracted netlist keeps or not depending on
       the unit count: 4 and 4, 8 and 2 and 16 and 16 units mesh too, 8 and 8 happened not to.
       Found by timing the first faults check of the pair.
     - medium
     - Via4 joins the plate to the plane over the top vss strip only (two rows). The extracted
       vss net then holds 61 resistors for 8 and 4 units and 165 for 8 and 8, and a conv run of
       the halved pair takes 13.5 to 14.9 s of CPU (signoff sim of 2026-12-24, on c211bb7).
     - tests/test_layout_diff.py: the Via4 cuts between the vss plane and C_INT's plate form one
       or two rows for 8 and 8, 8 and 4, 4 and 8, 4 and 4 and 16 and 16 units, failing on the
       former drawing; a third row and no cuts fail.

   * - P31
     - The documents gave every row over -40 to 85 C. The yield row binds at 27 C and fails at
       wcs and 85 C.
     - low
     - The documents and the datasheet writer say so.
     - tests/test_report.py, the yield's datasheet text.
