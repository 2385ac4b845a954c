# Sizing of the mixer block

designs/mixer.toml holds the sizing of the proof block. `pickmixbias size` (make size) writes it from the refined model at the nine fits of the core (typ, bcs and wcs at -40, 27 and 85 C) and from designs/mixer.size.toml, which states the targets, the margins and the sizes that the sizing keeps: the bias loop and its passives, R_IF and C_LO, whose reasons are given below. Every figure from a simulation names its run.

## 1. Targets
The binding rows and the design targets of the margins are these.

| Figure | Specification or own row | Design target |
|---|---|---|
| gm_c at A_L = 0.3 V | >= 10 mS, at 27 C and at -40 and 85 C | >= 10.5 mS at wcs and 85 C |
| collector DC current, LO on | <= 3 mA, at 27 C and at -40 and 85 C | <= 2.5 mA at bcs |
| yield on gm_c, 40 samples | >= 0.9 | gm_c >= 10 mS + 2.33 sigma at typ and 27 C (12.37 mS) |
| iref headroom, LO on | >= 200 mV at every corner and temperature | |
| DC current over iref | within 10 % of the drawn ratio | |
| loop overshoot after an iref step | <= 25 % at 1 pF and 10 pF at rfin | |
| loop envelope time constant | <= 20 ns (the bound that bias_settled uses) | |

## 2. Core
The core is eight unit npn13G2 of Nx = 1 in parallel (core Nx = 8), so that the replica can be one more such unit.
Kit card (sg13g2_hbt_mod.lib): Is = 4.81e-17 A x (Nx/4), NF = 1.018; at 27 C, NF V_T = 26.33 mV.
With v_be = V_b + A_L cos(theta) and x = A_L / (NF V_T) = 11.39, an exponential device gives:
- DC: I_dc = Is e^(V_b/NF V_T) I0(x), with I0(11.39) = 10611.
- gm_c, half the LO fundamental of dI_c/dv_be: Is e^(V_b/NF V_T) I1(x) / (NF V_T), with I1(11.39) = 10134.
- So gm_c = 0.955 I_dc / (NF V_T): 36 mS per mA of LO-on DC current at 27 C.

At the LO peak the emitter resistance takes part of the drive. RE is 28.5 Ohm a unit of Nx = 1 (card), 3.57 Ohm for the eight in parallel, the same as the first block's two units of Nx = 4. The first block's runs measured 15.65 mS at 0.740 mA (schematic, typ), 21 mS per mA, about 0.59 of the ideal figure.

gm_c at a held DC current falls as 1/V_T with temperature, so the DC current is set for 85 C at wcs. The ideal figure at 85 C is 36 x 300/358 = 30 mS per mA, and 0.59 of it is 17.8 mS per mA. The design target of 10.5 mS then needs 0.59 mA by this estimate, against the 0.5458 mA that the model sets below. The hand sizing held 0.736 mA.

### 2.1 Sizing by the model
For every fit, the sizing finds the LO-on DC current at which the refined gm_c meets that fit's target, and the largest of these is the design's, because the loop holds one DC current everywhere. The target is given in the bench's terms and raised into the model's by two measured figures (design review R16):
- the refined model's excess over the extracted conv at equal DC current, 0.11 to 0.18 dB over the nine fits, measured by `python3 -m pickmixbias.sizing.excess` on `signoff sim signoff/mixer.toml conv --corner typ,bcs,wcs --samples 0` (2026-12-23 23:54, the extracted block at 0.5475 mA);
- the gm_c that the npn13G2 wiring takes, which the extraction leaves out (pex:npn_wires in signoff/pending), 0.169 dB at wcs and 85 C with the high-end wiring estimate (tests/test_npn_wiring.py, 2026-12-23 10:01).

In the bench's terms the target is 10.5 mS at every fit, and at typ and 27 C the largest of 11.5 mS and the yield margin 10 mS + 2.33 sigma, sigma 8.23 % of the mean from the 40 samples of the same CI run: 12.37 mS (R19).
The table gives each fit as `make size` prints it (2026-12-24 00:02, the code of commit ae3b9b9). Every fit is solved with its collector on its own IF load, in the scans as at the settled V_b (design review P21). Each fit's settled V_b is where the model carries the design's DC current, the loop's operating point; gm_c, G_c and the paper's IP1dB and IIP3 are taken there. The two columns on the IP1dB target are taken with the loop's DC current held as A_R rises (section 2.2).

| Fit | gm_c target, bench (mS) | gm_c target, refined (mS) | V_b at target, refined (mV) | DC at target, refined (mA) | settled V_b, refined (mV) | gm_c, refined (mS) | G_c, refined (dB) | peak I_C of one unit, refined (mA) | G_c at the IP1dB target, refined, DC held (dB) | collector slack at the IP1dB target (mV) | IP1dB, paper (mV) | IIP3, paper (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ_m40c | 10.500 | 10.868 | 588.7 | 0.3410 | 603.7 | 14.95 | 1.82 | 0.515 | -0.476 | 353 | 75.3 | 228.4 |
| typ_27c | 12.373 | 12.834 | 546.0 | 0.5375 | 546.6 | 12.97 | 0.58 | 0.477 | -0.389 | 414 | 76.6 | 232.2 |
| typ_85c | 10.500 | 10.912 | 490.6 | 0.5093 | 493.6 | 11.49 | -0.48 | 0.448 | -0.322 | 470 | 77.3 | 234.4 |
| bcs_m40c | 10.500 | 10.884 | 579.3 | 0.3118 | 595.7 | 16.32 | 3.23 | 0.535 | -0.580 | 371 | 74.1 | 224.7 |
| bcs_27c | 10.500 | 10.917 | 526.4 | 0.3976 | 537.6 | 13.90 | 1.82 | 0.491 | -0.452 | 434 | 75.9 | 230.2 |
| bcs_85c | 10.500 | 10.924 | 478.1 | 0.4766 | 483.7 | 12.15 | 0.65 | 0.459 | -0.362 | 491 | 76.7 | 232.6 |
| wcs_m40c | 10.500 | 10.845 | 600.1 | 0.3737 | 613.2 | 13.82 | 0.52 | 0.497 | -0.398 | 333 | 76.4 | 231.6 |
| wcs_27c | 10.500 | 10.869 | 550.8 | 0.4626 | 557.5 | 12.17 | -0.59 | 0.464 | -0.339 | 391 | 78.1 | 236.8 |
| wcs_85c (sets DC) | 10.500 | 10.904 | 505.9 | 0.5458 | 505.9 | 10.90 | -1.56 | 0.438 | -0.289 | 445 | 78.6 | 238.4 |

The wcs fit at 85 C sets 0.5458 mA, so iref = 0.5458 / 8 = 68.2 uA, 0.3 % under the 0.5475 mA of the model before its collector node. typ at 27 C needs 0.5375 mA and binds next. The peak collector current of one unit is at most 0.535 mA against the card's 3 mA, so the core stays at eight units. `make size` regenerates designs/mixer.toml byte for byte (tests/test_size.py), and the whole sizing takes 9.7 s on one core (`make bench-size`, 2026-12-24 00:14), against the aim of under a second (miss:model_speed).

### 2.2 IP1dB target
The paper's IP1dB holds V_b fixed, where the core expands slightly, and reads 74 to 79 mV, about 1.7 times the block's (design review R17). The bias loop holds the LO-on DC current instead, so it lowers V_b as the RF grows. The refined IP1dB (pickmixbias.model.linearity) does the same: at each A_R it solves V_b so that the LO-on DC current with the RF on is the design's, adding the RF to the periodic solution's drive quasi-statically and averaging over the LO and RF phases. It stands within 0.4 dB of the p1db bench at every corner and temperature of CI (docs/study.md, section 3), so the sizing uses it.
The design target is 25 mV, over the ip1db row's 20 mV. At the design's DC current every fit must compress by less than 1 dB at A_R = 25 mV, and the collector's low point, with that A_R's IF swing on top of the LO's, must stay above V_b + A_L - 0.4 V, the peak bench's headroom edge. Either failing stops the sizing and names the fit. At 0.5458 mA the worst compression is -0.580 dB (bcs at -40 C) and the least slack 333 mV (wcs at -40 C), so neither bound is near. The IF-swing bound is the one that would bind as the DC current rises: near 3 mA R_IF takes the collector under the base (tests/test_size.py).


## 3. Bias loop
### 3.1 Why the replica sits on the LO-driven base
The first block's replica saw no LO, so the mirror held the LO-off current. The LO-on current then grew as I0(A_L/V_T), exponentially in 1/T. The conv bench measured gm_c of 30.35, 15.65, 5.12 and 2.17 mS at -40, 27, 85 and 125 C (schematic, typ, 2026-12-22), and 2.43 mA of DC current at -40 C.
The new replica, Q_rep, is one more unit npn13G2 whose base is rfin itself, so it carries exactly the LO, RF and bias of one core unit. The loop forces Q_rep's LO-on average collector current to equal iref, so the core carries iref times the mirror ratio (8) at every temperature, HBT corner and A_L.

### 3.2 Circuit
The loop is drawn in the docstring of pickmixbias.cell and listed in cells/mixer.spice. Its parts are in this table.

| Device | Kit cell and size | Role |
|---|---|---|
| Q_rep | npn13G2 Nx = 1, one unit | base on rfin, collector on nint (the iref port) |
| R_Z | rppd 0.5 um x 5 um, 2.7 kOhm | the integrator's zero |
| C_INT | cap_cmim 75 um x 75 um, 8.4 pF | the integrator, nint through R_Z to vss |
| M1 | sg13_lv_nmos 3 um / 1 um | gate on nint, sets the current of the mirror |
| M2, M3 | sg13_lv_pmos 5 um / 0.13 um, 4 fingers each | mirror; M3 pulls vbias up |
| M4 | sg13_lv_nmos 2 um / 0.5 um, gate on nd | pulls vbias down when M1's current falls |
| R_B | rppd 0.5 um x 1.8 um, 1.05 kOhm | vbias to rfin |

iref flows into nint and Q_rep's collector current flows out, so nint integrates their difference on C_INT. When Q_rep carries more than iref, nint falls, M1 and M3 carry less, nd rises, M4 pulls harder, and vbias and rfin fall. M3 and M4 form a push-pull output, so vbias can be pulled down as fast as up. That matters when the LO turns on, because V_b must then fall by about 230 mV.
The output is a current into the rfin node. The node's capacitance is mostly outside the block (the DC block or the LO driver), so the output stage integrates a second time, with a gain that falls as that capacitance grows. R_Z puts a zero into the first integrator, and the loop is stable for 1 pF to 10 pF at rfin, the range that the datasheet states. R_B carries only the LO-on base currents of core and replica (about 1 uA), and the loop removes their drop from V_b.

### 3.3 Compensation
The loop gain has two integrations (C_INT, and the rfin node fed by a current), the zero of R_Z and C_INT near 7 MHz, and two poles of its own: the mirror's at nd (gm of M2 over the gate capacitance of M2, M3 and M4) and R_B against the capacitance at vbias. At 1 pF the crossover lies near 0.5 to 0.6 GHz, so the mirror's pole must sit well above it. The first loop had M2 and M3 of 20 um / 0.5 um with 4 fingers each, which put that pole near 0.6 GHz (0.56 mS of M2 over about 150 fF at nd, LO-off operating point of the worst crossing), and it overshot 33.4 % at 1 pF at the loop's worst crossing (hbt bcs, res wcs, cap bcs, -40 C), as the loop bench read it on the extracted netlist (`signoff sim signoff/crossings.toml loop --corner loop_worst --at temp=-40`, 2026-12-23 07:11). M2 and M3 are now 5 um / 0.13 um with 4 fingers. Their gate area is a quarter of the first ones', so at the same current the pole moves about four times higher, and the large-signal pull of M4, which sets how fast V_b falls as the LO turns on, is unchanged. R_Z went from 2.2 to 2.7 kOhm to give the 10 pF end more phase.
An LO-off loop-gain analysis (the loop broken at M1's gate, on the schematic, an exploratory deck not kept in the project, 2026-12-23 07:14 to 07:22) gave these phase margins before and after the change. Halving M3 and M4 instead gave 61 degrees at the worst crossing, but at 10 pF the loop then no longer settled from the LO turn-on by the loop bench's step at 150 ns.

| Corner | Source capacitance | Crossover, first loop / now (MHz) | Phase margin, first loop / now (degrees) |
|---|---|---|---|
| loop_worst (-40 C) | 1 pF | 473 / 596 | 35.5 / 70.7 |
| loop_worst (-40 C) | 10 pF | 75 / 71 | 73.6 / 82.5 |
| typ (27 C) | 1 pF | 335 / 398 | 46.4 / 76.7 |
| typ (27 C) | 10 pF | 47 / 47 | 74.0 / 81.4 |
| bcs (27 C) | 10 pF | 45 / 45 | 71.2 / 78.8 |
| wcs (85 C) | 1 pF | 266 / 316 | 53.7 / 80.1 |

### 3.4 iref, an output of the sizing
iref is the LO-on DC current over the mirror ratio: 0.5458 mA / 8 = 68.2 uA (section 2.1; the hand sizing had 0.736 mA and 92 uA). It is one value at every corner, temperature and sample, and its temperature law is constant. designs/mixer.toml states both, the cell refuses an iref that is not i_dc_a over the ratio within 0.1 %, and `pickmixbias emit` writes it to cells/mixer.bench.spice, which every bench reads.

### 3.5 Headroom
nint sits at M1's gate-source voltage, 0.50 to 0.56 V with the LO on at 1.08 V, whatever V_b is. The source that feeds iref from vdd = 1.08 V therefore keeps about 0.5 V. The first block's nmos follower put its gate at V_b plus a V_GS, 1.055 V at -40 C. Q_rep's collector at 0.55 V stays out of saturation at the LO peak (V_b + A_L = 0.93 V at the coldest point, a base-collector forward voltage of 0.38 V at which the junction carries nothing that matters).

### 3.6 LO turn-on and settling (design review R10)
Every bench starts from the LO-off operating point (no precharge, no uic), where the core already carries iref times the ratio. The benches ramp the LO amplitude from 0 over 20 ns (conv) or 40 ns (loop, for 10 pF), as an LO driver turns on, so that the loop can follow it instead of emptying C_INT at once. conv then settles until 126.9 ns and reads its three windows. It settled until 96.9 ns before the sizing lowered iref from 92 to 68.4 uA: C_INT then refills more slowly after the LO turns on, and at wcs and 85 C the run to 100 ns left 0.59 mV of V_b to settle (void), where the run to 130 ns leaves 0.18 mV. Its post script voids a run whose V_b left to settle, its drift per ns times the loop_tau bound of 20 ns, exceeds 0.5 mV (bias_settled, design review R9). The loop bench measures that time constant as the envelope of V_b's settling, so that a settling which rings is not read at a zero crossing of its drift.

### 3.7 Wiring of the unit devices (design review R11)
The mirror matches currents near the LO peak, about 4 mA for 0.55 mA of DC current, so emitter resistance that the core has and the replica has not is magnified. Every unit, the replica included, has the same emitter strap: a Metal2 bar over its emitter with 33 Via2 up to the Metal3 vss plane, which runs straight down to the vss pin along the block's bottom edge.
Magic extracts no resistance in the wires to an npn13G2 (pex:npn_wires in signoff/pending), so pickmixbias.emit.wiring estimates it from the drawn layout with the sheet and via resistances of the kit's Magic extraction file. The estimate covers each unit's emitter (Via2 array, the strap's spread, and the plane in one column of the unit's pitch), its base and collector straps (the Via1 array on each of the PCell's Metal1 bars), and the Metal2 rfin, ifout and iref buses between units. The PCell's own Metal1, contacts and emitter Via1 are not in it, and neither is the Metal4 plate on the vss plane, which makes the plane's share pessimistic.
The estimate's values are in the next table, typical and high-end sections of the extraction file. Each is held to a hand calculation from the drawn geometry in tests/test_npn_wiring.py.

| Part | Typical (Ohm) | High-end (Ohm) |
|---|---|---|
| Emitter: 33 Via2, strap spread and plane column | 0.328 | 0.671 |
| Base: 4 Via1 on the 1.95 um bar | 2.25 | 5.00 |
| Collector: 4 Via1 on the 1.85 um bar | 2.25 | 5.00 |
| rfin bus, between neighbouring units (6.70 um of a 1.48 um bus) | 0.398 | 0.466 |
| ifout bus, last core unit to the ifout island (16.32 um) | 0.970 | 1.136 |

The conv bench runs on the schematic at wcs and 85 C with the high-end values inserted, without them, and in the case of design review R11 (1 Ohm of common return that the core has and the replica has not). The run of 2026-12-23 10:03 on the sized block (tests/test_npn_wiring.py) gave these figures.

| Netlist | gm_c (mS) | DC current (mA) | DC over iref |
|---|---|---|---|
| Bare | 10.779 | 0.5522 | 8.069 |
| Whole wiring estimate, high-end | 10.570 | 0.5482 | 8.010 |
| 1 Ohm of core-only return (R11) | 9.920 | 0.5244 | 7.663 |

The wiring costs 1.9 % of gm_c, most of it in the base path, and moves DC over iref by 0.7 %. The replica sits nearest the rfin pin on the base bus, so the core units see slightly more of the LO drop along it. The 4 Via1 on each of the PCell's 0.24 um base and collector bars are the largest part, 5 Ohm a unit at high-end values against 0.67 Ohm for the emitter. The sizing's target holds this share (section 2.1): on the hand design at 0.736 mA the same runs gave 13.17 and 12.89 mS (2.1 %, 2026-12-23 07:47).

### 3.8 The mirror's mismatch
The replica is one unit, so it carries the mirror's whole mismatch: the loop holds the replica's LO-on current at iref, and the core's DC current follows the ratio of the core's eight units to that one. The mirror_ratio rows are judged at the nominal corners only. `make mc400` (conv at typ, 400 fixed-seed mismatch samples on the extracted netlist, 2026-12-23 16:22 to 17:22 on the code of commit c50b1b9) gave the spread in the next table.

| Figure | Mean | Sigma | Least (sample) | Greatest (sample) |
|---|---|---|---|---|
| gm_c (mS) | 12.95 | 0.97 | 10.14 (185) | 16.52 (295) |
| DC current, LO on (mA) | 0.5590 | 0.0575 | 0.4156 (185) | 0.7882 (99) |
| DC over iref | 8.168 | 0.840 | 6.073 (185) | 11.518 (99) |

All 400 samples meet gm_c >= 10 mS, and the own row idc_samples holds the DC current of each of CI's 40 samples under the specification's 3 mA. DC over iref spreads by 10.3 % (sigma over mean), and the least gm_c (10.14 mS) comes with the least DC current, so the replica's mismatch, not the core's, sets the tail. The replica stays at one unit, because the sizing's margin already holds this spread: the yield margin takes sigma as 8.23 % of the mean (the 40 samples of CI), and the 400 samples give 7.52 %, so their mean, 12.95 mS, stands 3.0 sigma over 10 mS (a yield near 99.9 % for a normal spread). A replica of two units would halve the ratio's variance at 1/8 more bias current. The least sample's 1.4 % over the limit is thin, so a design that loses margin elsewhere should build the replica from more units first.

## 4. IF port
- R_IF = rppd 3 um x 3.4 um, 0.32 kOhm at typ; at 0.55 mA the collector sits at 1.08 - 0.17 = 0.91 V.
- C_LO = cap_cmim 14 um x 14 um, 0.30 pF: 26 Ohm at 21 GHz.
- Headroom: the collector stays above V_b + A_L - 0.4 V = 0.53 V at the coldest point, with 0.3 V to spare.

## 5. Valid range (design review R5)
The cell description refuses a design past each of these limits. The values are those of the extracted run of section 6.1.

| Check | Value | Limit (source) |
|---|---|---|
| I_pk, highest corner (bcs, -40 C) | 5.68 mA (6.35 mA in the highest of the 40 mismatch samples) | 3 mA x Nx = 24 mA (card's valid range) |
| V_be' peak = V_b + A_L, highest V_b (wcs, -40 C) | 0.626 + 0.3 = 0.926 V | 0.65 to 0.96 V (card) |
| R_IF current, rated for the idc limit | 3 mA | 1.2 mA/um x 3 um = 3.6 mA (SG13G2 Process Specification, section 2.8) |

## 6. Check by simulation
### 6.1 Extracted, at the corners of CI
The figures below come from `signoff run signoff/mixer.toml` as `bash .ci/run` ran it on a fresh clone of commit 6dd5c9f (2026-12-23 10:19 to 10:34, Magic extraction with parasitics "rc"), on the block that `pickmixbias size` wrote (0.5475 mA). Every row of the specification and every own row was met there, and ip1db and peak_error were open (their benches are not built). That run's faults check stopped on a planted fault whose patch still held the hand design's lines; the patch was mended in the next commit, which changes no figure below. The conv bench gave these figures. loop_worst is the loop's worst crossing (hbt bcs, res wcs, cap bcs), which CI runs as a corner of its own at -40 C and, for the temperature rows, at 85 C.

| Corner | Temperature | gm_c (mS) | DC current (mA) | DC / iref | G_c (dB) | V_b (mV) | LO-on base current (uA) | iref headroom (mV) | V_b left to settle (mV) |
|---|---|---|---|---|---|---|---|---|---|
| typ | -40 C | 14.85 | 0.553 | 8.08 | 1.86 | 604.8 | 0.43 | 579 | 0.07 |
| typ | 27 C | 12.85 | 0.552 | 8.06 | 0.61 | 547.8 | 0.80 | 556 | 0.09 |
| typ | 85 C | 11.36 | 0.551 | 8.05 | -0.47 | 494.7 | 1.14 | 529 | 0.11 |
| bcs | -40 C | 16.21 | 0.554 | 8.09 | 3.27 | 596.4 | 0.23 | 580 | 0.03 |
| bcs | 27 C | 13.76 | 0.553 | 8.08 | 1.85 | 538.4 | 0.43 | 557 | 0.04 |
| bcs | 85 C | 12.02 | 0.552 | 8.07 | 0.66 | 484.4 | 0.61 | 532 | 0.04 |
| wcs | -40 C | 13.72 | 0.551 | 8.06 | 0.55 | 614.6 | 0.75 | 578 | 0.12 |
| wcs | 27 C | 12.06 | 0.551 | 8.05 | -0.57 | 559.0 | 1.42 | 553 | 0.15 |
| wcs | 85 C | 10.76 | 0.550 | 8.03 | -1.57 | 507.2 | 2.02 | 525 | 0.18 |
| loop_worst | -40 C | 16.19 | 0.553 | 8.07 | 3.38 | 596.3 | 0.23 | 580 | 0.06 |
| loop_worst | 85 C | 12.00 | 0.551 | 8.05 | 0.77 | 484.3 | 0.61 | 532 | 0.09 |

The 40 mismatch samples at typ gave gm_c from 11.28 to 15.74 mS (mean 13.02, sigma 1.129 mS, 8.67 % of the mean), so the yield row reads 1.0. 10 mS + 2.33 sigma is 12.63 mS, under the typ figure of 12.85 mS. The DC current spread from 0.459 to 0.724 mA, because one replica unit carries the mirror's whole mismatch.
Margins against the design targets are 10.76 mS at wcs and 85 C against 10.5 mS (+2.5 %, 10.57 mS with the wiring estimate), and 0.554 mA of DC current at its highest against 2.5 mA. The V_b left to settle is at most 0.18 mV.
The model's settled V_b (section 2.1) stands 1.0 to 1.9 mV under conv's at each of the nine corners and temperatures, against the aim of 10 mV, as the next table gives.

| Corner | V_b at -40 C, model / conv (mV) | V_b at 27 C, model / conv (mV) | V_b at 85 C, model / conv (mV) |
|---|---|---|---|
| typ | 603.4 / 604.8 | 546.3 / 547.8 | 493.3 / 494.7 |
| bcs | 595.4 / 596.4 | 537.3 / 538.4 | 483.4 / 484.4 |
| wcs | 612.8 / 614.6 | 557.1 / 559.0 | 505.4 / 507.2 |

The loop bench, read per LO period (design review R20), gave these figures on the same run. The last column is the scatter of V_b per LO period over the 8 ns before the step, which the post script holds under 2 % of the step.

| Corner | Temperature | Source capacitance | A_L at rfin (mV) | V_b step (mV) | Overshoot (%) | Settling to 5 % (ns) | Envelope time constant (ns) | Scatter (% of step) |
|---|---|---|---|---|---|---|---|---|
| typ | -40 C | 1 pF | 300.1 | 1.69 | 3.9 | 0.9 | 0.5 | 0.74 |
| typ | -40 C | 10 pF | 300.0 | 1.75 | 8.8 | 33.3 | 12.3 | 0.63 |
| typ | 27 C | 1 pF | 300.0 | 1.94 | 1.1 | 1.2 | 0.6 | 0.63 |
| typ | 27 C | 10 pF | 300.0 | 1.97 | 10.3 | 40.0 | 13.7 | 0.57 |
| typ | 85 C | 1 pF | 300.0 | 2.17 | 0.2 | 1.6 | 0.8 | 0.54 |
| typ | 85 C | 10 pF | 300.0 | 2.13 | 12.4 | 47.3 | 15.8 | 0.52 |
| bcs | -40 C | 1 pF | 301.5 | 1.56 | 4.2 | 0.9 | 1.7 | 0.81 |
| bcs | -40 C | 10 pF | 300.2 | 1.54 | 13.0 | 35.5 | 12.1 | 0.72 |
| bcs | 27 C | 1 pF | 301.4 | 1.82 | 2.2 | 1.2 | 1.0 | 0.74 |
| bcs | 27 C | 10 pF | 300.1 | 1.78 | 14.6 | 41.3 | 13.9 | 0.63 |
| bcs | 85 C | 1 pF | 301.4 | 2.06 | 1.5 | 1.7 | 0.8 | 0.56 |
| bcs | 85 C | 10 pF | 300.1 | 1.97 | 16.1 | 47.8 | 16.5 | 0.83 |
| wcs | -40 C | 1 pF | 298.7 | 1.81 | 3.9 | 0.9 | 0.5 | 0.73 |
| wcs | -40 C | 10 pF | 299.9 | 2.05 | 3.0 | 10.9 | 9.0 | 0.54 |
| wcs | 27 C | 1 pF | 298.6 | 2.04 | 0.5 | 1.2 | 0.6 | 0.61 |
| wcs | 27 C | 10 pF | 299.9 | 2.31 | 3.9 | 12.7 | 11.4 | 0.48 |
| wcs | 85 C | 1 pF | 298.6 | 2.26 | 0.1 | 1.6 | 0.7 | 0.50 |
| wcs | 85 C | 10 pF | 299.9 | 2.55 | 5.0 | 30.8 | 13.5 | 0.43 |
| loop_worst | -40 C | 1 pF | 301.6 | 1.56 | 8.6 | 1.5 | 0.5 | 0.82 |
| loop_worst | -40 C | 10 pF | 300.2 | 1.61 | 7.9 | 28.3 | 11.1 | 0.69 |
| loop_worst | 85 C | 1 pF | 301.5 | 2.06 | 1.2 | 1.3 | 0.7 | 0.56 |
| loop_worst | 85 C | 10 pF | 300.2 | 2.07 | 11.6 | 43.1 | 14.5 | 0.53 |

The worst overshoot is 16.1 % (bcs, 10 pF, 85 C) against the 25 % of loop_overshoot, and the slowest envelope 16.5 ns at the same point against the 20 ns of loop_tau. The lower iref of the sized block slows the loop: the same point read 14.0 % and 13.8 ns at 92 uA (`signoff sim signoff/mixer.toml loop --samples 0`, 2026-12-23 09:02, on the hand design).
The deck sets its LO source for A_L = 0.3 V at rfin at each csrc: the block's input acts as about 68 fF behind the DC block (0.305 V gave 287 mV at 1 pF at loop_worst on the hand design, read by the least-squares fit). A_L stays within 0.6 % of 0.3 V at every point above.
At the loop's worst crossing at 1 pF on the hand design, the step run with the time step held at 2, 1 and 0.5 ps (source then at 0.305 V, A_L 287 mV; exploratory runs of 2026-12-23 08:58 on the extracted netlist) read 13.49, 13.61 and 13.56 %, with a per-period scatter before the step of 0.65, 0.35 and 0.15 % of the step. tests/test_loop_bench.py holds the deck's 2 ps against 1 ps at bcs and 1 pF on the schematic. Read as a 1 ns moving mean, as the bench did before R20, the hand design's extracted run of 72ea704 gave 7.9 % at that point where the per-period reading gives 13.5 %.

### 6.2 Crossings of the operating range
`make crossings` runs conv and the loop bench once at each crossing of the operating range on the extracted netlist (signoff/crossings.toml, which includes signoff/mixer.toml and through it the locked limits). It is not part of CI. The crossings are numbered as in this table.

| # | HBT | RES | CAP | Temperature | Supply |
|---|---|---|---|---|---|
| 1 | wcs | wcs | wcs | -40 C | 1.08 V |
| 2 | wcs | wcs | wcs | -40 C | 1.2 V |
| 3 | bcs | bcs | bcs | 85 C | 1.08 V |
| 4 | bcs | wcs | wcs | -40 C | 1.08 V |
| 5 | bcs | wcs | wcs | 85 C | 1.08 V |
| 6 | wcs | bcs | bcs | -40 C | 1.08 V |
| 7 | wcs | bcs | bcs | 85 C | 1.08 V |
| 8 | bcs | wcs | bcs | -40 C | 1.08 V |

The run of 2026-12-23 10:40 to 10:47, on the sized block (0.5475 mA) with the loop bench of design review R20 and conv settling to 126.9 ns, gave every figure that conv prints at each crossing, as below.

| Figure | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| gmc_ms | 13.72 | 13.75 | 12.02 | 16.21 | 12 | 13.72 | 10.76 | 16.19 |
| gmc_supply_ms | 13.87 | 13.9 | 12.14 | 16.35 | 12.1 | 13.89 | 10.89 | 16.35 |
| c_ifout_ff | 404 | 403.6 | 340.4 | 399.4 | 399.2 | 345.1 | 344.9 | 340.6 |
| loop_if_ua | 0.9158 | 1.305 | 0.7484 | 1.081 | 0.7507 | 0.9155 | 0.6758 | 1.089 |
| icc_ma | 0.5514 | 0.5527 | 0.5521 | 0.5519 | 0.5498 | 0.553 | 0.5519 | 0.5526 |
| gc_db | 0.5533 | 0.5782 | 0.6643 | 2.078 | -0.5401 | 1.727 | -0.3831 | 3.38 |
| gmc_pass | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| al_mv | 299.1 | 299.1 | 299.8 | 299.8 | 299.8 | 299.1 | 299 | 299.8 |
| ar_mv | 1.978 | 1.978 | 1.983 | 1.983 | 1.983 | 1.978 | 1.978 | 1.983 |
| ipk_ma | 4.094 | 4.103 | 3.771 | 4.434 | 3.762 | 4.096 | 3.568 | 4.432 |
| vb_mv | 614.6 | 614.5 | 484.4 | 596.2 | 484.2 | 614.7 | 507.4 | 596.3 |
| ib_ua | 0.7503 | 0.7519 | 0.6143 | 0.2299 | 0.6121 | 0.7522 | 2.031 | 0.2301 |
| vb_shift_mv | 237.3 | 237.3 | 226.6 | 243.6 | 226.8 | 237.1 | 221.5 | 243.5 |
| vb_residual_mv | 0.1213 | 0.07465 | 0.04268 | 0.09579 | 0.166 | 0.0359 | 0.04979 | 0.06013 |
| drift_pct | 0.0167 | 0.01031 | 0.005284 | 0.01537 | 0.02015 | 0.005103 | 0.005565 | 0.009827 |
| iref_headroom_mv | 577.8 | 627.9 | 532.2 | 580.5 | 532 | 577.8 | 525.6 | 580.5 |
| dc_over_iref | 8.058 | 8.076 | 8.067 | 8.064 | 8.034 | 8.081 | 8.065 | 8.074 |
| ratio_error_pct | 0.7202 | 0.952 | 0.8366 | 0.802 | 0.4221 | 1.01 | 0.8087 | 0.9286 |

The loop bench, reading V_b per LO period, gave these figures on the same run. The last column is the scatter of V_b per LO period before the step, in % of the step.

| Crossing | Source capacitance | V_b step (mV) | Overshoot (%) | Settling to 5 % (ns) | Envelope time constant (ns) | A_L at rfin (mV) | Scatter (%) |
|---|---|---|---|---|---|---|---|
| 1 | 1 pF | 1.81 | 3.9 | 0.9 | 0.5 | 298.7 | 0.73 |
| 1 | 10 pF | 2.05 | 3.0 | 10.9 | 9.0 | 299.9 | 0.54 |
| 2 | 1 pF | 1.80 | 9.4 | 1.3 | 0.5 | 298.8 | 0.74 |
| 2 | 10 pF | 1.99 | 1.3 | 8.5 | 3.2 | 299.9 | 0.55 |
| 3 | 1 pF | 2.06 | 1.5 | 1.7 | 0.8 | 301.4 | 0.56 |
| 3 | 10 pF | 1.97 | 16.1 | 47.8 | 16.5 | 300.1 | 0.83 |
| 4 | 1 pF | 1.56 | 8.2 | 1.5 | 0.5 | 301.6 | 0.82 |
| 4 | 10 pF | 1.77 | 2.0 | 9.9 | 5.7 | 300.2 | 0.63 |
| 5 | 1 pF | 2.06 | 1.0 | 1.3 | 0.7 | 301.5 | 0.56 |
| 5 | 10 pF | 2.31 | 5.5 | 32.8 | 13.2 | 300.2 | 0.47 |
| 6 | 1 pF | 1.81 | 2.2 | 1.1 | 0.6 | 298.6 | 0.71 |
| 6 | 10 pF | 1.79 | 13.6 | 38.8 | 13.0 | 299.9 | 0.62 |
| 7 | 1 pF | 2.27 | 0.1 | 2.2 | 0.9 | 298.5 | 0.50 |
| 7 | 10 pF | 2.14 | 15.4 | 49.8 | 17.2 | 299.8 | 0.84 |
| 8 | 1 pF | 1.56 | 8.6 | 1.5 | 0.5 | 301.6 | 0.82 |
| 8 | 10 pF | 1.61 | 7.9 | 28.3 | 11.1 | 300.2 | 0.69 |

The worst overshoot is 16.1 % (crossing 3 at 10 pF) and the slowest envelope 17.2 ns (crossing 7 at 10 pF), against 14.0 % and 14.5 ns on the hand design at 92 uA (run of 09:12 to 09:17). gm_c is at least 10.76 mS (crossing 7).

Every row of signoff/mixer.toml is met at every crossing. The first loop missed loop_overshoot at crossing 8, the loop's worst case: 33.4 % at 1 pF as the bench reads it (2026-12-23 07:11, section 3.3). The loop was re-compensated, and crossing 8 is kept in CI as the corner loop_worst of signoff/mixer.toml, so that every row runs there. With the first loop, conv met its rows at every crossing as well (2026-12-23 07:10 and 07:12), and the loop bench ran only at crossing 8. The other crossings are not kept in CI.

## 7. Simulation budget (design review R8 and R10)
One extracted conv run of 100 ns at typ, alone on this machine with one thread and the time step at 0.5 ps (2026-12-23 03:58), took 126 s of CPU time and 20 MB of memory, before any count was fixed. The bench now holds the step at 1 ps, and at 0.5 ps the same run gave a gm_c 0.23 % lower (15.676 against 15.713 mS, typ, extracted, first loop).
The counts of CI's runs are in the next table. The CPU time of each run was measured on the re-compensated block with two runs alone on this machine (extracted conv of 100 ns at typ and loop at bcs, 10 pF, 2026-12-23 08:06); the conv figure for 130 ns is scaled from it. Beside seven other runs, as in CI, a run takes longer.

| Runs | Count | Simulated time each | CPU time each | CPU time |
|---|---|---|---|---|
| conv, extracted: 4 corners at their own temperature, the same 4 at -40 and 85 C (loop_worst at -40 C twice), 40 samples at typ | 52 | 130 ns | about 57 s | 49 min |
| conv, extracted, in the fault emitter_multiplier_halved (spec:gmc, 4 corners) | 4 | 130 ns | about 57 s | 4 min |
| peak, extracted: 4 corners at their own temperature and at -40 and 85 C (loop_worst at -40 C twice), 10 points of 26 ns each | 12 | 260 ns | about 110 s (one point 10.8 s alone, 2026-12-23 11:56) | 22 min |
| p1db, extracted: 4 corners at their own temperature and at -40 and 85 C (loop_worst at -40 C twice), one transient of 8 steps each | 12 | 270 ns | about 160 s beside seven other runs (1924 s for the 12 in CI of 14f68c8); 177 s for 370 ns alone (2026-12-23 14:29) | 32 min |
| loop, extracted: 4 corners at 1 pF and 10 pF, at their own temperature and at -40 and 85 C (loop_worst at -40 C twice) | 24 | 230 ns | 48 s | 19 min |
| conv, loop, loop at half the time step and conv_up on the schematic in pytest (tests/test_conv_bench.py, tests/test_loop_bench.py, tests/test_npn_wiring.py) | 11 | 35 to 230 ns | up to 100 s | about 9 min |
| p1db to its sixth step and conv at that step's A_R, on the schematic in pytest (tests/test_p1db_bench.py), side by side | 2 | 230 and 130 ns | about 60 s of wall time for both | about 2 min |
| the IF load's AC run and three 5 ns transients of the lone core, a 14-run fit at -40 C and the lone-core comparisons at -40 and 85 C, in pytest (tests/test_if_load_ngspice.py, tests/test_fit_ngspice.py) | about 60 | short | under 5 s | about 3 min |

`bash .ci/run` on a fresh clone of commit 5d92e56 with an empty HOME (2026-12-23 15:57 to 16:21), with the p1db bench and pytest beside signoff, took 24 min 11 s of wall time on the 8 cores of this machine, otherwise idle: pytest 10 min 56 s, signoff's spec check 1241 s and its faults 199 s. The same CI on commit 14f68c8, pytest before signoff, took 32 min 1 s (pytest 7 min 39 s, spec 1211 s, faults 240 s), over the 30 minutes that CI aims at, which is why `make test` now runs pytest beside signoff. Its spec check ran 100 runs whose wall times add up to 9345 s, about 156 CPU-minutes (conv 3767 s, peak 1953 s, p1db 1924 s, loop 1701 s), packed within 3 % of that over 8 workers, so the spec check is bound by CPU and not by its order. Earlier, `bash .ci/run` on a fresh clone of commit 184b0ca with an empty HOME (2026-12-23 12:11 to 12:35), the sized block with the peak bench, took 23 min 35 s of wall time and 121 min of user CPU time on the 8 cores of this machine, otherwise idle, of which pytest took 5 min 56 s. Its peak figures equal the runs of docs/study.md, section 2. The run of 6dd5c9f (no peak bench, its faults check cut short) took 15 min 17 s and 85 min, the run of 45f6517 (the hand design) 17 min 56 s and 84 min with two other jobs on the machine, and the run of 72ea704, alone with 8 loop runs, 12 min 33 s and 61 min. All are under the 30 minutes that CI aims at and the 60 minutes of the budget; the last left about 6 minutes of the 30 before the p1db bench. `make crossings` (8 conv and 16 loop runs) took 5 min of wall time (2026-12-23 09:12 to 09:17) and is not part of CI.
