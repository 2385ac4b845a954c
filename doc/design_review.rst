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
