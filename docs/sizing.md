# First sizing of the mixer block

The hand calculation behind designs/mixer.toml (issue 2). The model of *Predicting the Performance of a 26 GHz Transconductance Modulated Downconversion Mixer as a Function of LO Drive and DC Bias* (Ball, 2022) comes in a later issue; this sizing uses the kit's npn13G2 card and textbook large-signal algebra only. Each figure from a simulation names its run.

## Targets
| Figure | Specification | Design target (architecture, section 7) |
|---|---|---|
| gm_c at A_L = 0.3 V | >= 10 mS | >= 10.5 mS at wcs |
| collector DC current, LO on | <= 3 mA | <= 2.5 mA at bcs |
| yield on gm_c, 40 samples | >= 0.9 | mean gm_c several sigma above 10 mS |

## Core: ideal exponential device
Kit card (sg13g2_hbt_mod.lib): Is = 4.81e-17 A x (Nx/4), NF = 1.018. At 27 C, V_T = kT/q = 25.865 mV, so NF V_T = 26.33 mV.
With v_be = V_b + A_L cos(theta) and I_c = Is exp(v_be / (NF V_T)), x = A_L / (NF V_T) = 0.3 / 0.02633 = 11.39:
- DC: I_dc = Is e^(V_b/NF V_T) I0(x); I0(11.39) = 10611.
- Conversion transconductance, half the LO-fundamental of g(t) = dI_c/dv_be: gm_c = Is e^(V_b/NF V_T) I1(x) / (NF V_T); I1(11.39) = 10134.
- So gm_c = 0.955 I_dc / (NF V_T): an ideal device gives 36 mS per mA of DC current.

Core of Nx = 8 (Is = 9.62e-17 A), aimed at gm_c = 15 mS at typ so that wcs keeps a margin:
- Is e^(V_b/NF V_T) = 15e-3 x 0.02633 / 10134 = 3.90e-8 A, so V_b = 0.02633 x ln(3.90e-8 / 9.62e-17) = 0.522 V.
- I_dc = 3.90e-8 x 10611 = 0.41 mA; I_pk = 3.90e-8 x e^11.39 = 3.5 mA.

## Core: the real device
At the LO peak the emitter resistance takes part of the drive. RE = 7.13 Ohm x 4/Nx per device (card), 3.57 Ohm for two devices of Nx = 4 in parallel.
- At I_c = 4 mA, I_c RE = 14 mV against NF V_T = 26 mV: g(t) = I_c / (NF V_T + I_c RE) is a third lower at the peak.
- Expect about 1.5 x the ideal current for the same gm_c: I_dc about 0.62 mA, V_b about 0.522 + 0.02633 ln 1.5 = 0.533 V.
- High injection (IKF = 9 mA x Nx/4 = 18 mA) and the base resistance (RBX + RBI = 14.5 Ohm for the pair) lower it further; the schematic run below settles 26 mV higher, at V_b = 0.559 V and 0.69 to 0.74 mA.

Nx = 8 as two unit devices of Nx = 4. A larger Nx at the same gm_c needs less current (lower current density, less RE drop); Nx = 4 in one device needed 1.4 to 1.6 x the current of Nx = 8 for 10.8 to 13.5 mS in lone-device transients at A_L = 0.3 V, typ (exploratory runs with the collector held at 0.9 V; not kept in the project).

## Valid range (design review R5)
| Check | Value | Limit (source) |
|---|---|---|
| I_pk, highest corner (bcs) | about 5.5 mA | 3 mA x Nx = 24 mA (card's valid range) |
| V_be' peak = V_b + A_L, highest V_b (wcs) | 0.567 + 0.3 = 0.867 V | 0.65 to 0.96 V (card) |
| R_IF current, rated for the idc limit | 3 mA | 1.2 mA/um x 3 um = 3.6 mA (SG13G2 Process Specification, section 2.8) |
| R_BL current | V_b / 5.3 kOhm = 0.11 mA | 1.2 mA/um x 0.5 um = 0.6 mA |

cell.py refuses a cell past any of these; tests/test_cell.py holds a case on each side of each limit.

## Bias: why the replica is buffered (design review R6)
The plan's replica is a diode-connected npn13G2 whose V_BE at iref sets V_b through R_B, with iref about 20 x the mixer's LO-on base current I_B so that the V_b shift stays <= 5 mV.
- At V_b = 0.56 V a unit npn13G2 of Nx = 4 carries Is e^(V_b/NF V_T) = 4.81e-17 x e^(0.56/0.02633) = 82 nA.
- The mixer's LO-on base current is I_B = 0.35 to 1.23 uA (extracted run below), so iref >= 20 I_B = 7 to 25 uA needs a replica of 85 to 300 such units. Not a design.
- With iref of a few hundred nA through a plain diode replica, I_B takes most of it: the shift NF V_T ln(iref / (iref - I_B)) has no solution once I_B > iref.

So the replica is buffered: an sg13_lv_nmos source follower M_F (drain vdd, gate = Q_rep's collector = iref, source = vbias) supplies every base current from vdd. The loop holds Q_rep's collector current at iref exactly, so V_b = NF V_T ln(iref / Is_rep) whatever I_B is; the LO-on shift is I_B R_B alone.
- R_BL (5.3 kOhm) draws about 0.1 mA through M_F, so that I_B moves the follower's V_GS by NF V_T x I_B / 0.1 mA, under 0.5 mV, which the loop then removes.
- The follower's gate sits at V_b + V_GS = 0.95 V: 0.13 V of headroom under vdd = 1.08 V for the source that feeds iref.
- R_B = 1.07 kOhm: I_B R_B = 0.4 to 1.3 mV, inside the 5 mV of R6; high against the base's impedance at 21 GHz (about 100 Ohm).
- C_DEC = 0.6 pF: 12.6 Ohm at 21 GHz, so the LO at vbias is 0.3 V x 12.6 / 1070 = 3.5 mV and the replica's rectification moves V_b by under 0.2 mV.

## iref: one value for every corner and sample (issue 6, case 2)
iref is an output of the sizing: the replica's collector current at the chosen V_b. The base currents come from vdd through M_F, so iref carries no I_B.
- Replica Nx = 16 (four units of Nx = 4; mirror ratio Nx_core / Nx_rep = 0.5): Is_rep = 1.92e-16 A; at V_b = 0.559 V, iref = 1.92e-16 x e^(0.559/0.02633) = 0.32 uA. Chosen: iref = 0.30 uA.
- With iref fixed, the replica tracks Is over the corners: V_b moves by NF V_T ln(Is_typ / Is_corner) = -6.1 mV at bcs (vbic_is = 1.26) and +7.9 mV at wcs (0.74).
- designs/mixer.toml holds iref_a; `pickmixbias emit` writes it to cells/mixer.bench.spice as mixer_iref_a, which every bench reads, at every corner and sample.

## IF port
- R_IF = rppd 3 um x 3.4 um, 0.32 kOhm at typ; at 0.77 mA the collector sits at 1.08 - 0.25 = 0.83 V.
- C_LO = cap_cmim 14 um x 14 um, 0.30 pF: 26 Ohm at 21 GHz, so the LO fundamental of about 1.5 mA leaves about 40 mV at the collector.
- Headroom: the collector stays above V_b + A_L - 0.4 V = 0.47 V with 0.3 V to spare.

## Check by simulation
| Corner | gm_c schematic (mS) | gm_c extracted (mS) | DC current schematic / extracted (mA) | V_b extracted (mV) |
|---|---|---|---|---|
| typ | 15.65 | 15.45 | 0.740 / 0.724 | 559.3 |
| bcs | 18.27 | 18.05 | 0.826 / 0.810 | 553.6 |
| wcs | 13.63 | 13.44 | 0.666 / 0.651 | 566.5 |

Runs: `signoff sim signoff/mixer.toml conv --schematic` and `signoff run signoff/mixer.toml` (extracted), 2026-12-22.
The hand calculation put V_b at 0.522 V (ideal device) and 0.533 V (with RE at the peak); the runs settle at 0.559 V at typ: the estimate is 26 mV low, the part of the drive that high injection and the base resistance take.
Margins against the targets of the architecture, section 7: gm_c 13.44 mS at wcs against 10.5 mS (+28 %); DC current 0.810 mA at bcs against 2.5 mA.
The gm_c margin is larger than the targets ask; the DC current is far below them. The p1db bench (a later issue) decides whether the bias is lowered or kept for IP1dB.

Not run for this sizing: p1db, peak, trade and iip3 benches (later issues); the model of the paper (issue 3).
