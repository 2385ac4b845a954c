# Derivations of the large-signal model

pickmixbias implements the large-signal model of *Predicting the Performance of a 26 GHz Transconductance Modulated Downconversion Mixer as a Function of LO Drive and DC Bias* (Ball, Electronics, 2022), cited here as "the paper", with each equation re-derived.
Where the printed form agrees with the derivation it is used as printed. Where it does not, both forms are given, the derived one is used, and a test holds it.
Equation numbers are the paper's. Every figure below names the run or test that made it.

## 1. Device: collector current and charges (Eqs. 1-7)

The device is one Gummel-Poon transistor for the whole emitter multiplier (module `device`, class `GpParams`).
Eqs. 1 to 4 are used as printed, with V_T = kT/q at the device temperature:

    ic   = Is / NqB (e^(V_be / NF V_T) - 1)                       (1)
    NqB  = q1s (1 + sqrt(1 + 4 q2s)) / 2                           (2)
    q1s  = 1 / (1 - V_be/VAR - V_bc/VAF)                           (3)
    q2s  = Is/IKF (e^(V_be/NF V_T) - 1) + Is/IKR (e^(V_bc/NR V_T) - 1)   (4)

The paper's Eq. 1 is the forward part of the transport current. The model carries the reverse part too, so that the device saturates when its collector falls under its base:

    i_t  = Is / NqB [(e^(V_be / NF V_T) - 1) - (e^(V_bc / NR V_T) - 1)]

with V_bc = V_be - V_ce at the internal nodes. The base current is the forward ideal term Is/BF (e^(V_be/NF V_T) - 1) of the Fig. 1b circuit plus the B-C junction's Is/BR (e^(V_bc/NR V_T) - 1), which flows from the internal base to the internal collector.
The paper holds the collector at the LO as a short (Gamma_L = -1 in Eq. 17), which is right while the device is far from saturation. The block's collector is not a short: at 21 GHz its IF load (C_LO in parallel with R_IF) is about 25 Ohm, and the LO current's fundamental of several mA swings it by about 0.1 V. Near the headroom edge that swing and the drop in the collector's own resistance put the internal B-C junction into forward bias at the LO peak, and ngspice's G_c collapses there (measured, docs/study.md, section 1.5). The model's collector therefore has three nodes (section 2).

The model integrates charges, not capacitances, so that the periodic solution conserves charge:

    Q_be = Q_je(V_be) + TFF ic          Q_bc = Q_jc(V_bc) + TR I_R / NqB

with TFF from Eq. 7 as printed (the ratio uses ic, as the paper writes it).
Eqs. 5 and 6 are the derivatives of these charges at constant TFF and NqB. The exact derivative adds ic dTFF/dV_be and the slope of NqB.
Both forms are held by `tests/test_device.py`: `test_eq5_is_the_charge_derivative_at_low_injection` (within 0.1 % with XTF = 0 and no Early effect) and `test_eq5_differs_where_the_transit_time_moves` (Eq. 5 is 19 % above the charge derivative at 0.85 V on the test fixture; the test asks for over 5 %).
The depletion terms of Eqs. 5 and 6 diverge at V = VJ, which the LO peak can pass. Above FC VJ the capacitance is continued as a straight line, as SPICE does. `test_depletion_charge_is_the_integral_of_its_capacitance` and `test_depletion_capacitance_is_continuous_at_fc` hold the charge and its continuation.

## 2. Device: the external drive and the LO period (Eq. 8, Fig. 1b)

V_be' at the pins reaches the junction through RB and RE (Fig. 1b), and the external collector reaches the intrinsic device through RC (the card's RCX) and the epi under the emitter (the card's RCI with Kull's quasi-saturation, as VBIC writes it). The unknowns at each instant are the internal V_be, the internal V_ce and V_cx, the extrinsic collector's node between RC and the epi, all from the internal emitter:

    V_be' = V_be + RE (i_B + i_C) + RB i_B
    I_epi = i_C                                   (KCL at the internal collector)
    V_C   = V_cx + RE (i_B + i_C) + RC I_epi

where i_B = i_be + i_bc + dQ_be/dt + dQ_bc/dt and i_C = i_t - i_bc - dQ_bc/dt. The epi carries

    I_ohm = (V_cx - V_ce + V_T (K_i - K_x - ln((K_i + 1) / (K_x + 1)))) / RCI,    K = sqrt(1 + GAMM e^(V_bc / V_T))
    I_epi = I_ohm / sqrt(1 + (RCI I_ohm / (VO D))^2),    D = 1 + sqrt((V_cx - V_ce)^2 + 0.01) / (2 VO HRCF)

with K_i at the internal B-C voltage and K_x at the extrinsic one. The carriers that a forward-biased B-C junction injects lower the epi's resistance (GAMM), and the drift velocity saturates (VO, HRCF). RC and BR are fitted; RCI, GAMM, VO and HRCF are the card's at the fit's temperature by VBIC's own temperature laws, because the runs do not separate RCI from RC (the fit file says which).
The external collector is either held at a voltage (the fit's own condition, used by the fitter and the lone-device comparisons) or drives the IF load: R_IF to vdd in parallel with C_LO, the bench's 20 fF, the wiring and the core's collector-substrate junction at the collector's level. The collector-base junction is the device's own Q_bc and is not counted again in the load.

At each step the three node equations (with the load's node eliminated through its own BDF2 relation) are solved by Newton's method with every step held to 50 mV. A static solve (the charge terms left out) gives the DC operating point at forced terminal voltages (`device.static_point`), which the fitter uses for its output sweeps.
At DC with the collector held, the forward-active curve I_o(V_b) = I_bm and its inverse keep the single-node form of section 1 (`device.dc_current`, `device.external_for_current`).

Under LO drive (Eq. 8 with A_R = 0) the charge derivatives are taken by BDF2 with 64 steps a period. The run starts from the DC state at the LO peak and goes on until no node moves more than 1 uV over one period, at most 40 periods.
The load's node relaxes over R_IF C, about two LO periods, and its error shrinks by a factor a each period (about e^(-Tp / R_IF C) in the forward region, near zero in saturation). a is estimated a point from the last two periods, and the whole state is moved along that mode by a / (1 - a) of the last period's change, so that the periods needed fall from over 30 to 9 to 16.
A solution that does not settle, or a Newton solve that does not converge in 80 iterations, is an error, never a figure.
The refinement from 64 to 256 steps a period moves the LO-on DC current, I_pk and the refined gm_c by under 0.2, 0.3 and 0.1 % (`test_steps_per_period_converge`).
I_pk is the largest transport current over the period, refined by a parabola through the three highest samples. The LO-on DC current is the mean of the current into the external collector, which R_IF carries.

On an exponential device (no resistance, charge, high injection or Early effect) the periodic solution is known in closed form, with x = A_L / (NF V_T) and I0, I1 the modified Bessel functions:

| Figure | Closed form | Held by |
|---|---|---|
| LO-on DC current | Is e^(V_b/NF V_T) I0(x) - Is | `test_exponential_device_closed_form`, within 1e-6 |
| I_pk | Is (e^((V_b + A_L)/NF V_T) - 1) | the same test |
| refined gm_c | Is e^(V_b/NF V_T) I1(x) / (NF V_T) | the same test |

## 3. The clipped cosine (Eqs. 9-16, 30)

With phi = 2 pi T1 / Tp, Delta = I_pk - I_bm and the waveform of Eqs. 9 to 11 (even about t = 0), the cosine coefficients are

    C_n = (4/Tp) integral from 0 to T1 of (I_bm + Delta cos(k w t)) cos(n w t) dt
        = (2 I_bm / (n pi)) sin(n phi) + (Delta / pi) [ sin((k+n) phi)/(k+n) + sin((k-n) phi)/(k-n) ]     (n >= 1)
    C_0 = 2 I_bm T1/Tp + Delta sin(k phi) / (k pi)

n = 1 gives Eq. 12, n = 3 gives Eq. 30, and C_0 is Eq. 13, each exactly as printed. The limit k -> 1 of the (k - 1) term is phi, which gives Eq. 14 as printed. Within 1e-6 of k = 1 the model uses Eq. 14.
`tests/test_waveform.py` holds every closed form within 1 % of an FFT of the sampled waveform (`test_closed_forms_match_the_fft`, `test_c11_matches_the_fft`) and C1k tending to C11 (`test_c1k_tends_to_c11`).

T1 follows Eq. 15 with its arccos argument clipped to [-1, 1]: T1 = 0 where the device never reaches V_tt and Tp/2 where it never falls below it. At A_L = 0 the waveform is the constant I_bm and T1 = Tp/2, so C0k = I_bm.
k follows Eq. 16, clipped to [1, 2]. m, f and the knee are fitted once a corner; V_tt is the V_be' at which the DC current is a stated fraction (`knee_fraction` of the fit file) of I_pk.

## 4. Conversion transconductance (Eqs. 18-22)

The paper's model is used as printed and labelled "paper":

    gm_LO = C1k / A_L       gm_c = gm_LO / 2 x M_B x M_C                   (18, 19, 20)

The base is driven from a voltage, so M_B = 1. The collector's match factor M_C is replaced by the IF load itself: G_c = 20 log10(gm_c |Z_IF(f_IF)|) with Z_IF the block's R_IF in parallel with C_LO and the bench's 20 fF (`test_gain_of_r_if_and_c_at_f_if`).

For a collector current that never goes negative, |C1| <= 2 C0, because |integral of i cos| <= integral of i. So the paper's gm_c is at most C0k / A_L: 10 mS at 3 mA and A_L = 0.3 V. `tests/test_mixer.py::test_r1_paper_bound_gmc_under_c0k_over_a_l` holds the bound at every fixture point whose waveform is non-negative.
Above V_tt the paper's waveform never cuts off, and C1k / A_L tends to the DC slope as A_L tends to 0, so the paper's model predicts conversion without an LO (`test_r1_paper_gmc_keeps_converting_without_lo`).

The tool's default, labelled "refined", is the small-signal mixing of the RF by the periodic solution of section 2.
The solution is linearised at each of its 64 samples: the partials of the base and internal collector currents, of both charges and of the epi's current in the three node voltages. Each partial is a periodic function of time, and its Fourier coefficients act on a small signal at the frequencies f_IF + n f_LO as a Toeplitz matrix (the conversion matrix). The charges' partials act with j omega of the row's frequency, and the load with its impedance there (conjugate at negative frequencies).
With 17 frequencies (n from -8 to 8) and the RF at n = 1, one linear solve a point gives the IF at the external collector: its voltage V_if, so G_c = 20 log10 |V_if / A_R|, and the intrinsic collector's static current I_c(f_IF), so gm_c = |I_c(f_IF)| / A_R as the benches' device probes read it.
The sidebands matter only past the headroom edge: on the typ fit at 27 C, 7 against 17 frequencies moved G_c by under 0.1 dB below the edge and by up to 1.5 dB 80 mV past it (exploratory runs of 2026-12-23 on the lone core with its IF load, V_b 0.50 to 0.71 V).
With the collector held and the charges and resistances left out, the matrix reduces to the product of g(t) = d ic / d V_be' with the RF, and with g(t) = g0 + g1 cos(w_L t) + ... the IF is (g1/2) A_R, so

    gm_c = g1 / 2

which tends to 0 with A_L (`test_r1_refined_gmc_vanishes_with_the_lo`) and matches the closed form of section 2 on an exponential device. Without an LO the matrix moves nothing to the IF (`test_without_lo_there_is_no_conversion`), and V_if is the load's impedance across the IF current at the collector (`test_the_if_voltage_is_the_load_across_the_if_current`).

## 5. Linearity (Eqs. 23-33)

Eq. 23 writes the IF current as a series in the RF amplitude, I_IF = gm1 A_R + gm3 A_R^3 + ..., so gm1 and gm3 are the describing-function coefficients of the fundamental. Eqs. 26 to 29 fit an exponential device I_DC e^(A cos w t) to the LO harmonics, with A dimensionless (drive over V_T):

    C1k = I_DC A        C3k = I_DC A^3 / 24        A = sqrt(24 C3k / C1k)                    (28, 29)

Eq. 29 is sound as printed (`test_eq29_recovers_the_drive_of_an_exponential`: A equals x within 1 % at x = 0.05 and 0.2).
The cubic part of the fundamental of e^(A cos w t) is 3A^3/24 = A^3/8 (Eq. 28), so

    gm1 A_L = I_DC A          gm3 A_L^3 = I_DC 3A^3/24          gm1/gm3 = 8 A_L^2 / A^2 = A_L^2 C1k / (3 C3k)     (31-33)

The table below sets each printed form beside the derived one. The model uses the derived forms, with |C3k| since the clipped cosine's third harmonic can have either sign.

| Eq. | Printed | Derived and used | Why | Held by |
|---|---|---|---|---|
| 24 | sqrt(gm1/gm3 (10^(-1/20) - 1)) | sqrt(|gm1/gm3| (1 - 10^(-1/20))) | with gm1/gm3 > 0 from Eq. 33 the printed radicand is negative; the exponential expands where a real device compresses, so only the magnitude carries over | `test_eq24_as_printed_has_no_real_root_for_eq33`, `test_eq24_derived_is_the_1db_point_of_a_cubic` (1e-6 against a brute-force 1 dB point) |
| 25 | sqrt(gm1^4 / gm3^3) | sqrt(|gm1/gm3|) | the printed form has units of A^(1/2) V^(5/2) and changes with the unit of current; the intercept of gm1 A and the IM3 term gm3 A^3 is sqrt(gm1/gm3) | `test_eq25_as_printed_depends_on_the_current_unit`, `test_eq25_derived_is_the_two_tone_intercept_of_a_cubic` (1e-4 against a two-tone FFT) |
| 31 | gm1 A_L = A | gm1 A_L = I_DC A = C1k | A is dimensionless, so the printed form equates a current with a number | used only through the ratio of Eq. 33 |
| 32 | gm3 A_L^3 = 3A^2/24 | gm3 A_L^3 = I_DC 3A^3/24 = 3 C3k | the cubic term of Eq. 28 goes as A^3; Eq. 33 as printed follows from A^3, not A^2 | `test_eq32_cubic_term_goes_as_a_cubed` |
| 33 | gm1/gm3 = 8 A_L^2 / A^2 | the same | sound with Eqs. 31 and 32 derived | `test_eq29_recovers_the_drive_of_an_exponential` |

IP1dB and IIP3 are then A_L sqrt((1 - 10^(-1/20)) C1k / (3 |C3k|)) and A_L sqrt(C1k / (3 |C3k|)), in V peak at the base. Where C3k = 0 (the half-wave cosine) the forms give no compression (infinite); where C1k <= 0 they give none (nan). Both are labelled "paper".

## 6. V_b for a target gm_c (Eq. 34)

The paper averages the k = 1 (Eq. 14) and k = 2 (Eq. 12) forms of C1k at T1 from Eq. 15:

    C1avg = (2 I_bm / pi) sin(phi) + (Delta / (2 pi)) (phi + sin(2 phi)/2 + sin(phi) + sin(3 phi)/3)

At phi = pi/2 (V_b at V_tt, where the gain peaks) and with Delta close to I_pk (I_pk > I_bm), pi C1avg = 2 I_bm + (pi/4 + 1/3) I_pk.
With C1k = 2 A_L gm_c (Eqs. 18, 19), I_bm = (Is/NqB) e^(V_b/NF V_T) and I_pk = I_bm e^(A_L/NF V_T):

    V_b = NF V_T ln[ 2 pi gm_c A_L NqB / (Is {2 + (pi/4 + 1/3) e^(A_L / NF V_T)}) ]          (34, derived)

The printed constant is (pi + 11)/4 + 11/12 = pi/4 + 11/3 = 4.452 against pi/4 + 1/3 = 1.119 derived, and the printed form has V_T where the derivation gives NF V_T.
No choice of phi, series or bound among the paper's stated steps gives the printed constant. It equals the derived one exactly if each "11" reads "1": (pi + 1)/4 + 1/12 = pi/4 + 1/3. The typeset original was not examined. With the exponential term dominant the printed constant puts V_b lower by V_T ln(4.452/1.119) = 1.38 V_T, 36 mV at 27 C.
Both are printed by `pickmixbias vb` beside the reported V_b (`tests/test_bias.py::test_eq34_derived_inverts_the_averaged_fundamental`, `test_eq34_printed_sits_low_by_the_ratio_of_constants`).

The reported V_b is the numeric inverse of the refined model (module `bias`). The refined gm_c rises and then falls with V_b, so a target can have two roots or none.
The scan runs 121 points from cut-off (V_b + A_L at the V_be' of 1 nA DC) to the V_b where the LO-on DC current reaches the specification's 3 mA. The first upward crossing of the target is solved by brentq inside its grid cell. A target the scan does not reach is an error naming the largest gm_c found and its V_b (exit status 2 from the command line).

The table gives the inverse on the test fixture for gm_c = 10 mS, the collector held at the fixture's V_CE (`bias.solve_vb` on the code of the model with the collector node, run 2026-12-24 00:05; `pickmixbias vb` gives the same V_b and refuses the points outside the fixture's stated range). The fixture is not a fit, so these figures show the method, not the kit.

| A_L (mV) | V_b, refined (mV) | DC current, LO on (mA) | V_b, Eq. 34 printed (mV) | V_b, Eq. 34 derived (mV) |
|---|---|---|---|---|
| 100 | 717.2 | 0.398 | 682.9 | 734.2 |
| 200 | 628.7 | 0.383 | 601.1 | 653.5 |
| 300 | 537.4 | 0.392 | 511.6 | 564.2 |
| 400 | 444.5 | 0.404 | 419.0 | 471.8 |
| 500 | 350.5 | 0.418 | 324.8 | 377.7 |

V_b rises as A_L falls on this low branch (`test_vb_rises_as_lo_falls`). The design review's R2 cases are in the same file: a two-root target returns the low root, a target 1 % above the largest fails and 1 % below it is met, and a root past the 3 mA cap fails.
