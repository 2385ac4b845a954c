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


### 2.3 A block sized for another request
A request other than the committed one was run whole through signoff, as a user would: on a clone of commit d5c895d, `pickmixbias size --gmc 12e-3`, `make views` and `signoff run signoff/mixer.toml` (2026-12-24 02:35 to 02:52, held to four cores of this machine, other jobs on the others). The run folder was not kept in the project.
The sizing asked 12.6 mS in the bench's terms at every fit (12 mS and the 5 % design margin) and, at typ and 27 C, 12 mS + 2.33 sigma. wcs at 85 C set the DC current at 0.7093 mA, so iref = 88.67 uA, against 0.5458 mA and 68.22 uA for 10 mS. At 25 mV of A_R the worst refined compression, DC held, was -0.476 dB and the least collector slack 256 mV, and the core stayed at eight units.
The verdict was SIGNOFF PASS: lef, lock, rebuilt, lvs, pex and drc passed, the spec check met all 25 of its items, and the faults check caught all five faults. The patch of emitter_multiplier_halved applied to this design (design review P22), and the planted block read gm_c of 7.28 to 9.76 mS at the gmc row's four corners, so spec:gmc failed as it must. The figures, all on the extracted block, are in the next table.

| Row | Limit | 12 mS request: worst (where) | 12 mS request: other corners |
|---|---|---|---|
| gmc | >= 10 mS | 14.34 mS (wcs) | 15.37 (typ), 16.60 (bcs), 19.23 mS (loop_worst) |
| gmc_temp (own) | >= 10 mS at -40 and 85 C | 12.94 mS (wcs, 85 C) | run only there (section 7.2) |
| idc, idc_temp (own) | <= 3 mA | 0.7181 mA (wcs); 0.7187 mA (wcs, -40 C) | 0.7174 to 0.7181 mA |
| yield, 40 samples at typ | >= 0.9 | 1.0 | gm_c 13.59 to 18.66 mS, mean 15.56, sigma 1.29 mS; DC 0.597 to 0.941 mA |
| ip1db, ip1db_temp | >= 20 mV | 37.5 mV (loop_worst); 37.4 mV (bcs, -40 C) | 41.8 to 48.8 mV |
| ip1db_model_error | <= 1 dB | 0.26 dB (loop_worst) | |
| peak_error, peak_error_temp | <= 2 dB | 0.13 dB (wcs); 0.30 dB (wcs, 85 C) | 0.03 to 0.06 dB |
| peak_vb_error (own) | <= 10 mV | 0.98 mV (bcs) | |
| loop_overshoot, loop_overshoot_temp (own) | <= 25 % | 13.6 % (loop_worst, 1 pF); 14.2 % (bcs, 10 pF, 85 C) | 3.1 to 13.0 % |
| loop_tau, loop_tau_temp (own) | <= 20 ns | 12.9 ns (typ, 10 pF); 14.1 ns (bcs, 10 pF, 85 C) | |
| bias_settled (own) | <= 0.5 mV | 0.105 mV (wcs) | |
| iref_headroom, iref_headroom_temp (own) | >= 200 mV | 551.2 mV (wcs); 522.7 mV (wcs, 85 C) | |
| mirror_ratio, mirror_ratio_temp (own) | within 10 % | 1.23 % (wcs); 1.31 % (wcs, -40 C) | |
| iip3 (stretch) | no limit | 201.5 mV (loop_worst), the least | 216.7 to 268.7 mV |
| lo_trade (stretch) | <= 1 dB | +0.01 dB (loop_worst) | -0.91 to -0.13 dB |

gm_c at wcs and 85 C read 12.94 mS, 7.8 % over the 12 mS asked and 2.7 % over the 12.6 mS of the sizing's target there, and every one of the 40 samples also met the 12 mS asked. The own rows that CI runs only at their worst case (section 7.2) were run only there, and `make crossings` was not run on this design.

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
In use, the LO should turn on over some tens of ns, so that the loop can follow it. An LO switched on at once from the LO-off operating point lifts Q_rep's current many times over iref, which empties C_INT in a few ns, and C_INT then refills at iref / C_INT for about 100 ns. Ramped over 20 ns from the LO-off operating point, the block settles within about 130 ns (the ramped run of tests/test_conv_bench.py).

The benches through the loop (conv, loop and p1db) start near the settled point instead (pickmixbias.benches.start). Their transient starts from an operating point with the LO off, in which iref is Q_rep's LO-off current at the model's settled V_b (section 2.1), and the model's LO-on base current of core and replica is drawn from rfin by a current source. That operating point holds rfin at the model's V_b, and vbias and C_INT where the loop holds them with the LO on. The LO then runs at full amplitude from t = 0, and within one LO period (t_on, 50 ps) iref rises to the design's 68.4 uA and the drawn base current falls to zero. The start current is iref over the model's ratio of LO-on to LO-off DC current at that V_b (about 5800 at typ and 27 C, 140,000 at bcs and -40 C, 970 at wcs and 85 C), so that a device whose current is off the model's by a factor, a mismatch sample for instance, still starts where its own LO-on current is iref. Without the drawn base current C_INT started about 5 mV under its settled level at wcs and 85 C (the R_B drop of 2 uA, seen through the buffer), and V_b crept back with R_Z C_INT, about 25 ns. With it, C_INT starts 0.86 to 0.92 mV over its settled level at every corner tried, which the LO ripple at M1's gate makes.

conv reads its three windows from 36.9 to 40 ns, p1db holds its first step until 40 ns, and the loop bench steps iref at 80 ns. The next table gives V_b left at the end of conv's windows, against the same start run on to 60 ns (100 ns for typ and wcs at their own temperature; extracted netlist of CI of efbc664, exploratory runs of 2026-12-24 00:38 to 00:45). The V_b left to settle that the post script estimates is given beside it.

| Corner | Temperature | Settled V_b (mV) | V_b at 40 ns, less the settled (mV) | V_b left to settle, estimated (mV) |
|---|---|---|---|---|
| typ | 27 C | 547.87 | +0.06 | 0.08 |
| wcs | 85 C | 507.46 | +0.11 | 0.11 |
| bcs | 85 C | 484.45 | +0.04 | 0.08 |
| bcs | -40 C | 596.41 | +0.03 | 0.06 |
| wcs | -40 C | 614.75 | +0.05 | 0.08 |
| loop_worst | -40 C | 596.39 | +0.03 | 0.06 |

At wcs and 85 C the slow part of the settling has a time constant of about 26 ns, over the 20 ns of the loop_tau bound with which bias_settled multiplies the drift, so there the estimate is the smaller (design review R9). With the LO ramped from the LO-off operating point, CI of efbc664 read 507.22 mV from its windows to 130 ns, 0.23 mV under the 507.45 mV that runs to 250 ns settle to, where the estimate gave 0.18 mV.
Every run is still judged by the rules of design review R7 and R9: it is void when its DC current or V_b moves more than 0.5 % between the last two windows, or when the V_b left to settle, its drift per ns times the loop_tau bound of 20 ns, exceeds 0.5 mV (bias_settled). The loop bench measures that time constant as the envelope of V_b's settling, so that a settling which rings is not read at a zero crossing of its drift.
A start off the model's V_b settles or is void. On the extracted netlist at typ and 27 C a start 20 mV over the model's V_b read 0.20 mV under the settled V_b at 40 ns (0.18 mV estimated), and one 20 mV under read 0.34 mV over it (0.35 mV estimated). tests/test_conv_bench.py runs conv on the schematic at typ and 27 C from the start, from starts 20 mV over and under it, and from the LO-off operating point with the 20 ns ramp to 130 ns. Each started run must be void as unsettled or agree with the ramped one within the bias_settled bound of V_b and 1.9 % of DC current and gm_c, the move that 0.5 mV makes at 27 C. A run cut at 10 ns must be refused.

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
The replica is one unit, so it carries the mirror's whole mismatch: the loop holds the replica's LO-on current at iref, and the core's DC current follows the ratio of the core's eight units to that one. The mirror_ratio rows are judged at the nominal corners only. `make mc400` (conv at typ, 400 fixed-seed mismatch samples on the extracted netlist, 2026-12-23 16:22 to 17:22 on the code of commit c50b1b9) gave the spread in the next table, on the block of an earlier sizing at 0.5475 mA. The same run on the block of 0.5458 mA (`signoff sim signoff/mixer.toml conv --corner typ --samples 400 -j 4`, 2026-12-24 02:55 to 03:28, on four workers) gave the figures of the last columns, with the same samples least and greatest.

| Figure | Mean | Sigma | Least (sample) | Greatest (sample) | Mean, 0.5458 mA | Sigma, 0.5458 mA | Least, 0.5458 mA | Greatest, 0.5458 mA |
|---|---|---|---|---|---|---|---|---|
| gm_c (mS) | 12.95 | 0.97 | 10.14 (185) | 16.52 (295) | 12.95 | 0.98 | 10.13 | 16.53 |
| DC current, LO on (mA) | 0.5590 | 0.0575 | 0.4156 (185) | 0.7882 (99) | 0.5593 | 0.0577 | 0.4156 | 0.7896 |
| DC over iref | 8.168 | 0.840 | 6.073 (185) | 11.518 (99) | 8.198 | 0.846 | 6.091 | 11.574 |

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
The block of designs/mixer.toml is now sized at 0.5458 mA on the repaired model (section 2.1). Its own run, CI of commit d5c895d held to two cores (section 7.1), met every row, with gm_c of 12.08 mS at wcs and 10.79 mS at wcs and 85 C; the README's figures come from that run. The tables of this section are those of the earlier sizing at 0.5475 mA and were not run again on every corner and temperature.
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
`make crossings` runs conv and the loop bench once at each crossing of the operating range on the extracted netlist (signoff/crossings.toml, which includes signoff/mixer.toml and through it the locked limits). It also runs conv, the loop bench, peak and p1db at typ, bcs, wcs and loop_worst at -40 and 85 C, the cases of the own temperature rows that CI leaves out (section 7). It is not part of CI, and it fails when a row of its benches is not met. The crossings are numbered as in this table.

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

Every row of signoff/mixer.toml but the yield is met at every crossing. `make crossings` on commit 5944d56 (2026-12-24 00:57 to 01:21, 24 min 9 s on 2 cores), with the benches started near the settled point (section 3.6), met every row but the yield again at every crossing and at every corner of CI at -40 and 85 C. The yield row is held at 27 C. At wcs and 85 C it fails. The next table gives each row's worst case in that run, for the crossings and for the corners of CI, where each own temperature row's worst case is the one that CI keeps.

| Row | Worst at a crossing | Worst at a corner of CI at -40 or 85 C |
|---|---|---|
| gmc, gmc_temp | 10.78 mS (7) | 10.81 mS (wcs, 85 C) |
| idc, idc_temp | 0.5549 mA (4) | 0.5548 mA (wcs, -40 C) |
| bias_settled | 0.128 mV (7) | 0.112 mV (wcs, 85 C) |
| iref_headroom, iref_headroom_temp | 525.6 mV (7) | 525.6 mV (wcs, 85 C) |
| mirror_ratio, mirror_ratio_temp | 1.36 % (4) | 1.33 % (wcs, -40 C) |
| loop_overshoot, loop_overshoot_temp | 15.9 % (3, 10 pF) | 15.9 % (bcs, 85 C, 10 pF) |
| loop_tau, loop_tau_temp | 17.1 ns (7, 10 pF) | 16.4 ns (bcs, 85 C, 10 pF) |
| peak_error, peak_error_temp | not run | 1.93 dB (loop_worst, 85 C) |
| ip1db, ip1db_temp | not run | 33.8 mV (bcs, -40 C) |
| ip1db_model_error, ip1db_model_error_temp | not run | 0.19 dB (loop_worst, -40 C) |

The first loop missed loop_overshoot at crossing 8, the loop's worst case: 33.4 % at 1 pF as the bench reads it (2026-12-23 07:11, section 3.3). The loop was re-compensated, and crossing 8 is kept in CI as the corner loop_worst of signoff/mixer.toml, so that every row runs there. With the first loop, conv met its rows at every crossing as well (2026-12-23 07:10 and 07:12), and the loop bench ran only at crossing 8. The other crossings are not kept in CI.

On the block of 0.5458 mA, `make crossings` of commit d7058a0 (2026-12-24 03:51 to 04:04, held to four cores) met every row but the yield at every crossing and at every corner of CI at -40 and 85 C. Its worst cases: gm_c 10.75 mS (crossing 7), loop overshoot 15.9 % (bcs and 85 C, 10 pF), envelope 17.1 ns (crossing 7, 10 pF), bias_settled 0.12 mV (crossing 7), iref headroom 525.6 mV (wcs and 85 C), mirror error 1.36 % (crossing 4), peak error 0.30 dB and the two peaks' V_b within 3.7 mV (every model peak inside its grid), IP1dB 33.8 mV (bcs and -40 C) and the refined IP1dB within 0.21 dB of the bench's. Each own temperature row was worst at the case where CI runs it (section 7.2). The run before it, of the same block on the code of 6242265 (2026-12-24 03:30 to 03:46), failed at the peak bench at loop_worst and 85 C, where the model found no periodic solution at one grid point; the model was mended (design review P27), and that run alone again gave a peak error of 0.02 dB there (`signoff sim signoff/crossings.toml peak --corner loop_worst --at temp=85 --samples 0`, 03:51 to 03:53).

### 6.3 Started against ramped
The benches now start near the settled point (section 3.6). The next table sets conv started that way against conv ramped from the LO-off operating point, on the same extracted block. The ramped figures come from CI of efbc664 (2026-12-23 23:32, held to 2 cores). The started ones come from CI of 2bb3249 (2026-12-24 01:27) at each corner's own temperature, and from `make crossings` of 5944d56 (2026-12-24 00:57, the same benches) at -40 and 85 C.

| Corner | Temperature | V_b, ramped (mV) | V_b, started (mV) | Started less ramped (mV) | gm_c, ramped (mS) | gm_c, started (mS) | V_b left to settle, ramped (mV) | V_b left to settle, started (mV) |
|---|---|---|---|---|---|---|---|---|
| typ | 27 C | 547.77 | 547.93 | +0.16 | 12.852 | 12.876 | 0.09 | 0.08 |
| bcs | 27 C | 538.44 | 538.51 | +0.07 | 13.764 | 13.768 | 0.04 | 0.06 |
| wcs | 27 C | 558.98 | 559.26 | +0.29 | 12.064 | 12.108 | 0.15 | 0.09 |
| loop_worst | -40 C | 596.31 | 596.42 | +0.11 | 16.190 | 16.196 | 0.06 | 0.06 |
| typ | -40 C | 604.78 | 604.91 | +0.14 | 14.848 | 14.862 | 0.07 | 0.07 |
| typ | 85 C | 494.67 | 494.86 | +0.20 | 11.358 | 11.384 | 0.11 | 0.10 |
| bcs | -40 C | 596.38 | 596.44 | +0.06 | 16.215 | 16.205 | 0.03 | 0.06 |
| bcs | 85 C | 484.40 | 484.49 | +0.08 | 12.018 | 12.024 | 0.04 | 0.08 |
| wcs | -40 C | 614.56 | 614.80 | +0.24 | 13.724 | 13.757 | 0.12 | 0.08 |
| wcs | 85 C | 507.22 | 507.57 | +0.35 | 10.763 | 10.812 | 0.18 | 0.11 |
| loop_worst | 85 C | 484.31 | 484.46 | +0.15 | 11.995 | 12.017 | 0.09 | 0.08 |

The started V_b stands 0.06 to 0.35 mV over the ramped one, within the 0.5 mV of bias_settled at every point. The ramped runs approach their end from below and the started ones from above, so the true settled V_b lies between them (507.45 mV at wcs and 85 C, section 3.6). gm_c moves by -0.06 to +0.46 %, and the least gm_c is now 10.81 mS at wcs and 85 C. The DC current over iref reads 0.1 to 0.7 % higher, so the mirror error reaches 1.33 % (wcs, -40 C) against 1.13 %. The 40 mismatch samples at typ gave gm_c of 11.30 to 15.77 mS started (11.28 to 15.74 ramped), with at most 0.14 mV of V_b left to settle. The model's settled V_b stands 1.0 to 2.2 mV under the started conv's (1.0 to 1.9 mV under the ramped one's, section 6.1), against the aim of 10 mV.

## 7. Simulation budget (design review R8 and R10)
CI must end within 60 minutes on a machine of 2 cores, and aims under 50 minutes when held to 2 cores, with room left for the next release's blocks. The budget is therefore counted in CPU-minutes. pickmixbias.benches.benchrun writes the CPU seconds of each ngspice run beside its log (NAME.cpu.txt), and `python3 -m pickmixbias.results.budget build/signoff/mixer` sums them by bench.

### 7.1 CI by part
`bash .ci/run` was run held to 2 cores (`taskset -c 2,3`) on a fresh clone with an empty HOME, once on commit efbc664, before the benches started near the settled point and before the temperature rows moved (2026-12-23 23:32 to 2026-12-24 00:34), and once on commit 2bb3249 (2026-12-24 01:27 to 01:48). Other jobs ran on this machine's other six cores. Both runs printed pytest's slowest tests (PYTEST_ADDOPTS=--durations=25), and nothing else was changed. The parts are given in the next table. Run time is the wall time of the runs summed, from the files of each run folder, with two runs at once and pytest beside them for the first 9 to 11 minutes, because efbc664 did not yet record CPU time. pytest alone was timed on each clone afterwards, held to the same 2 cores.

| Part | Runs, efbc664 | Simulated time a run, efbc664 | Run time, efbc664 (min) | Runs, 2bb3249 | Simulated time a run, 2bb3249 | Run time, 2bb3249 (min) | ngspice CPU time, 2bb3249 (min) |
|---|---|---|---|---|---|---|---|
| conv | 52 | 130 ns | 45.1 | 46 | 40 ns | 13.4 | 11.1 |
| loop | 24 | 230 ns | 20.9 | 10 | 160 ns | 5.1 | 4.8 |
| p1db | 12 | 270 ns | 28.6 | 5 | 180 ns | 9.5 | 6.2 |
| peak | 12 | 10 points of 26 ns | 22.3 | 5 | 10 points of 26 ns | 11.4 | 7.9 |
| spec check, wall | | | 58.7 | | | 20.2 | |
| faults check, wall | | | 2.8 | | | 0.9 | |
| pytest beside signoff, wall | | | 11.3 | | | 9.3 | |
| pytest alone, wall and CPU | | | 5.6 and 8.2 | | | 3.9 and 5.1 | |
| whole CI, wall | | | 61.6 | | | 21.2 | |
| whole CI, user and system CPU | | | 119.9 | | | 41.4 | |

The 40 mismatch samples of yield and idc_samples are 40 of the 46 conv runs (9.6 CPU-minutes). signoff's checks before the spec check (lvs, pex, drc, lef, rebuilt) take about 30 s. The 41.4 CPU-minutes of 2bb3249 hold 30.0 minutes of ngspice in the spec check, 5.1 minutes of pytest, and the Python of the benches (the model's start takes 1.9 s of CPU a run), the faults check, the install and signoff itself.
CI on 2bb3249 took 21 min 13 s held to 2 cores, against 61 min 36 s on efbc664 and the 50 minutes aimed at, so 28.8 minutes are left for the next release's blocks. It gates every row that efbc664 gated, the rows of signoff/mixer.limits.toml at all their corners and samples, each own temperature row at its worst case (section 7.2), and the five faults. The emitter_multiplier_halved fault was caught by spec:gmc with 6.14 to 8.20 mS, from runs that settled.

CI was timed once more on commit d5c895d, after the peak bench's grid grew to 12 points and the trade and iip3 benches joined CI (`taskset -c 0,1 bash .ci/run` on a fresh clone with an empty HOME, 2026-12-24 02:35 to 03:12, other jobs on this machine's other six cores). It took 36 min 17 s and 71.2 CPU-minutes, and ended in SIGNOFF PASS with pytest's 1142 tests passed. The spec check took 35.0 minutes of wall time, the faults check 1.2, and pytest beside them 14.0. The ngspice runs of the spec check, as `python3 -m pickmixbias.results.budget` summed them, are in the next table.

| Bench | Runs | Simulated time a run | CPU time a run (s) | CPU time (min) |
|---|---|---|---|---|
| conv | 46 | 40 ns | 13 to 17 | 11.1 |
| loop | 10 | 160 ns | 30 to 43 | 5.9 |
| p1db | 5 | 180 ns | 61 to 78 | 5.7 |
| peak | 5 | 12 points of 26 ns | 113 to 122 | 9.8 |
| trade | 4 | 24 points of 26 ns | 232 to 270 | 16.5 |
| iip3 | 4 | 170 ns | 58 to 81 | 4.4 |
| all | 74 | | | 53.3 |

The trade bench is the largest part, 16.5 of the 53.3 CPU-minutes, and half of it is the 0.3 V grid that the peak bench also runs (docs/study.md, section 4). The iip3 bench has started near the settled point since commit 26c6b79, 80 ns a run instead of 170 ns (1 min 12 s of wall time for its four corners on two cores, docs/study.md, section 5); CI was not timed again after it. With 36.3 of the 50 minutes used, 13.7 are left for the next release's blocks, less than the 28.8 of 2bb3249.

CI was timed again on commit 7baaa0c, once the differential pair's signoff had joined it (`taskset -c 0,1 bash .ci/run` on a fresh clone with an empty HOME, 2026-12-24 06:56 to 07:40, other jobs on this machine's other six cores). It took 43 min 58 s and ended with SIGNOFF PASS for the mixer and SIGNOFF OPEN for the pair (its compression and peak benches not built), with pytest's 1376 tests passed. The mixer's spec check took 31.3 minutes of wall time and its faults check 0.9, the pair's spec check 10.0 and its faults check 1.5, and pytest beside them 16.9. The ngspice runs of both spec checks, as `python3 -m pickmixbias.results.budget` summed them, are in the next table.

| Block | Bench | Runs | CPU time a run (s) | CPU time (min) |
|---|---|---|---|---|
| mixer | conv | 46 | 12 to 18 | 10.7 |
| mixer | loop | 10 | 24 to 31 | 4.5 |
| mixer | p1db | 5 | 63 to 71 | 5.7 |
| mixer | peak | 5 | 99 to 119 | 9.4 |
| mixer | trade | 4 | 190 to 206 | 13.0 |
| mixer | iip3 | 4 | 26 to 28 | 1.8 |
| mixer_diff | conv | 46 | 10 to 15 | 9.1 |
| mixer_diff | loop | 10 | 45 to 55 | 8.3 |
| both | all | 130 | | 62.5 |

The pair's conv runs at a 2 ps time step (docs/mixer_diff.md, section 6), which halved its cost, and its loop runs at 1 and 10 pF on both bases together; unequal sources and the temperature cases other than the worst run in `make crossings`. With 44.0 of the 50 minutes used, 6 are left, so the pair's compression, peak, trade and IIP3 benches and the LNA will not fit beside these without moving runs out of CI or making them cheaper, to be counted here before each is added.

### 7.2 Where each row runs
CI runs each own temperature row only at the corner and temperature where it was worst over every corner of CI at -40 and 85 C (make crossings of 5944d56, section 6.2). `make crossings` runs the rest, every bench at typ, bcs, wcs and loop_worst at -40 and 85 C, and took 24 min 9 s held to 2 cores (47.7 CPU-minutes, 2026-12-24 00:57 to 01:21). The rows of the specification keep every corner in CI. The runs of each row are given in the next table.

| Row | Bench | Runs in CI | Runs in `make crossings` |
|---|---|---|---|
| gmc, idc, iref_headroom, mirror_ratio, bias_settled | conv | typ, bcs, wcs, loop_worst at their own temperature | the crossings, and typ, bcs, wcs, loop_worst at -40 and 85 C |
| yield, idc_samples | conv | 40 mismatch samples at typ | none |
| gmc_temp, iref_headroom_temp | conv | wcs at 85 C | the crossings, and typ, bcs, wcs, loop_worst at -40 and 85 C |
| idc_temp, mirror_ratio_temp | conv | wcs at -40 C | the same |
| loop_overshoot, loop_tau | loop | typ, bcs, wcs, loop_worst at 1 and 10 pF | the crossings, and typ, bcs, wcs, loop_worst at -40 and 85 C, at 1 and 10 pF |
| loop_overshoot_temp, loop_tau_temp | loop | bcs at 85 C, at 1 and 10 pF | the same |
| peak_error, peak_error_target, peak_inside, peak_vb_error | peak | typ, bcs, wcs, loop_worst | typ, bcs, wcs, loop_worst at -40 and 85 C |
| peak_error_temp | peak | wcs at 85 C | the same |
| lo_trade (stretch) | trade | typ, bcs, wcs, loop_worst | none |
| iip3 (stretch) | iip3 | typ, bcs, wcs, loop_worst | none |
| ip1db, ip1db_model_error | p1db | typ, bcs, wcs, loop_worst | typ, bcs, wcs, loop_worst at -40 and 85 C |
| ip1db_temp | p1db | bcs at -40 C | the same |
| ip1db_model_error_temp | p1db | loop_worst, at its own -40 C (the run of ip1db there) | the same |

The fault emitter_multiplier_halved runs conv at typ, bcs, wcs and loop_worst for spec:gmc (4 runs). Before this count, CI was timed on 8 cores only, 24 min 11 s on commit 5d92e56 (2026-12-23, this machine, otherwise idle).
