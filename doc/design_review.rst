Design review: cases from the second review of the plan
=======================================================

The cases of issue 6 that held for the plan, in brief. The tests and runs that cover them
are in the project's review table, docs/review.md, section "Second review of the plan".

Case 1: a bias precharge can pass the settling check unsettled
--------------------------------------------------------------
The plan allowed an ``.ic`` precharge of the bias nodes from the model and judged settling
only by a 0.5 % move between two windows. A slow bias node drifts far less than 0.5 % per
window while millivolts of error remain, so gm_c and the DC current would be read at the
model's bias, not the mirror's. Held: on the schematic, a 20 mV precharge of the buffered
replica rings for about 50 ns. The conv bench now starts from the netlist's own LO-off
operating point (no precharge), and its post script also bounds the V_b left to settle,
drift per ns times the 10 ns bias time constant bound, to 0.5 mV.

Case 2: iref was not an output and could differ by corner
---------------------------------------------------------
The block is biased by a current, but the plan's outputs were V_b and the collector current;
a bench could derive a different iref at each corner and pass every row with a bias no chip
gets. Held. iref is now an output of the sizing (designs/mixer.toml), written once to
cells/mixer.bench.spice, and the conv bench feeds that one value at every corner and sample.
The naive choice, the mixer's LO-on current over the mirror ratio, is about a thousand times
too large: the replica sees no LO, and at V_b = 0.56 V a unit of Nx = 4 carries 82 nA.

Design review: the model's and the fitter's findings R1, R2, R4, R5 and R7
==========================================================================

The first design review found these faults in the plan of the model and the fitter. Each is
fixed and held by a test; the table gives the failing case, its severity, the fix and the test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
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
       test_r1_paper_bound_gmc_under_c0k_over_a_l, test_r1_paper_gmc_keeps_converting_without_lo;
       tests/test_device.py: test_exponential_device_closed_form; tests/test_fit_ngspice.py:
       test_refined_gmc_within_2_db_of_the_lone_device (typ, V_b = 0.67, 0.70, 0.75 V,
       A_L = 0.3 V, fit from data/fits/), and docs/study.md, section 1.2, at every corner.
   * - R2
     - gm_c(V_b) peaks, so a target has two roots or none; brentq over a wide bracket fails
       or returns the high root.
     - medium
     - A 121-point scan from cut-off to the LO-on DC cap of 3 mA, the first upward crossing,
       brentq inside that cell; an unreachable target is an error naming the largest gm_c.
     - tests/test_bias.py: test_r2_two_roots_give_the_low_one,
       test_r2_one_percent_either_side_of_the_peak, test_r2_a_root_past_the_dc_cap_fails,
       test_first_upward_crossing, test_command_line_says_unreachable_and_exits_non_zero.
   * - R4
     - The fault "C0k used in place of C1k" changes gm_LO in mixer.py, where no Fourier or
       V_b test looks, so it would pass.
     - medium
     - A mixer.py test: gm_LO x A_L against the FFT fundamental at k = 1, T1 = Tp/4,
       I_bm = 0, where C1 = I_pk/2 and C0 = I_pk/pi differ by 36 %.
     - tests/test_mixer.py: test_r4_gm_lo_matches_fft_fundamental, run on the patched copy
       by the [[fault]] c0k_for_c1k of signoff/mixer.toml.
   * - R5
     - At Nx = 2, V_b = 0.70 V and A_L = 0.3 V the LO peak takes the device to 6.5 to 9 mA,
       past the card's 3 mA x Nx, and V_b + A_L past its 0.96 V; a model never held to an
       ngspice peak can be wrong there unseen.
     - medium
     - The cell refuses a design past the card's range; the model's I_pk is compared once
       with the peak of an ngspice transient of the lone device; the k fit leaves out every
       waveform whose peak passes 3 mA x Nx.
     - tests/test_cell.py (a case on each side of each limit); tests/test_fit_ngspice.py:
       test_model_current_within_2_db_of_the_lone_device; tests/test_fit.py:
       test_tran_points_outside_the_current_range_are_left_out. The sizing's Nx rule waits
       for pickmixbias size (part:size).
   * - R7
     - The card's self-heating (rth x cth about 5 ns) makes a DC sweep run at a temperature
       that follows each point's power, which the mixer, driven at 21 GHz, never sees.
     - medium
     - The fitter runs every sweep with selft = 0 at dtemp = rth x V_CE x I_C of a unit at
       the design's LO-on DC current, and the fit file states it.
     - tests/test_fit.py: test_operating_temperature_rise_closed_form,
       test_fit_file_reads_back_as_written; the self_heating line of each file in data/fits/.

Design review: the bias loop's findings R8 to R11
=================================================

The second round of the design review found these faults in the changed plan of the bias. R8 is
the first round's budget finding, counted again for the loop. "Extracted run" below is
`signoff run signoff/mixer.toml` of 2026-12-23 04:33; "schematic run" is
`signoff sim signoff/mixer.toml conv --schematic` and `... loop --schematic` of 2026-12-23
03:44 to 03:57.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R8
     - The simulation budget was never counted; the loop makes every conv run longer.
     - medium
     - Budget counted in simulated ns of extracted netlist, with one extracted conv run timed
       before the counts were fixed: 100 ns, 126 s of CPU time, alone on one thread
       (2026-12-23 03:58). CI runs conv at 3 corners, at 2 temperatures of each corner and
       on 40 samples, the loop bench at 3 corners and 2 source capacitances, and the gmc fault
       at 3 corners.
     - docs/sizing.md, section 7: 49 conv runs of 100 ns at 81 s each, 3 more in the fault,
       6 loop runs of 230 ns at 100 s each, 9 schematic runs in pytest; about 87 CPU-minutes,
       about 44 min on 2 cores. The extracted run took 18 min on 8 cores. CI on a fresh clone
       of commit 2e9f204 took 14 min 35 s of wall time and 71.5 min of user CPU time.
   * - R9
     - The loop's stability depends on capacitance outside the block: a second pole at R_B
       times the capacitance at rfin, which is the DC block or the LO driver.
     - high
     - The loop's output is a current (M3 up, M4 down) into the rfin node, so that node
       integrates; a zero (R_Z, 2.2 kOhm, in series with C_INT, 8.4 pF) gives the phase
       back. The datasheet states 1 pF to 10 pF at rfin. bias_settled takes its time constant
       from the loop_tau row, which the loop bench holds with the measured envelope of V_b.
     - Rows loop_overshoot (<= 25 %) and loop_tau (<= 20 ns) at 1 pF and 10 pF, 3 corners.
       Schematic run: overshoot 10.7 to 19.9 %, envelope 1.4 to 12.6 ns. Extracted run:
       overshoot 9.4 to 21.8 %, envelope 1.5 to 12.3 ns (docs/sizing.md, section 6.2).
       tests/test_benchpost.py holds the figures to first- and second-order responses of
       known overshoot and time constant; tests/test_loop_bench.py holds the V_b step to two
       conv runs at iref and 1.05 iref.
   * - R10
     - The CI budget was counted before the loop existed; an LO switched on at once empties
       C_INT, which then refills at iref / C_INT for about 100 ns.
     - medium
     - Benches ramp the LO from 0 over 20 ns (conv) or 40 ns (loop). M4 pulls vbias down
       while the LO turns on, so that the loop can follow it. conv reads
       its windows from 96.9 ns.
     - The timed extracted conv run (R8). tests/test_conv_bench.py: a run cut at 35 ns is
       refused as unsettled; the 100 ns run agrees with a 140 ns run within 0.5 mV of V_b
       and 1 % of gm_c.
   * - R11
     - The LO-on mirror magnifies unmatched emitter resistance: 1 Ohm at wcs and 85 C takes
       10.5 mS under 10 mS.
     - medium
     - The same emitter strap on every unit, replica included (33 Via2 each, 0.30 Ohm), into
       a Metal3 vss plane of about 5 mOhm shared return; conv prints the DC current over iref
       against the drawn ratio, with the rows mirror_ratio and mirror_ratio_temp (<= 10 %).
     - tests/test_layout.py: every unit's strap is identical. tests/test_npn_wiring.py,
       schematic at wcs and 85 C: gm_c 13.18 mS bare, 13.11 mS with the straps, 11.99 mS
       with 1 Ohm of core-only return (DC over iref 7.57 against 8.04). Extracted run: DC over
       iref 8.00 to 8.08 against the drawn 8, rows mirror_ratio and mirror_ratio_temp met.
