# Sizing of the mixer block

designs/mixer.toml holds the sizing of the proof block. It is a hand calculation on the kit's npn13G2 card and textbook large-signal algebra, checked by the simulations named below; `pickmixbias size` (part:size) will later write the file from the model. Every figure from a simulation names its run.

## 1. Targets
The binding rows and the design targets of the margins are these.

| Figure | Specification or own row | Design target |
|---|---|---|
| gm_c at A_L = 0.3 V | >= 10 mS, at 27 C and at -40 and 85 C | >= 10.5 mS at wcs and 85 C |
| collector DC current, LO on | <= 3 mA, at 27 C and at -40 and 85 C | <= 2.5 mA at bcs |
| yield on gm_c, 40 samples | >= 0.9 | mean gm_c several sigma above 10 mS |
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

gm_c at a held DC current falls as 1/V_T with temperature, so the DC current is set for 85 C at wcs. The ideal figure at 85 C is 36 x 300/358 = 30 mS per mA, and 0.59 of it is 17.8 mS per mA. The design target of 10.5 mS then needs 0.59 mA. The design holds 0.736 mA, 25 % above that, so that the extraction, the emitter wiring and the mismatch of the one replica unit keep gm_c above 10.5 mS. The p1db bench (a later issue) decides whether the current is lowered for IP1dB.

## 3. Bias loop
### 3.1 Why the replica sits on the LO-driven base
The first block's replica saw no LO, so the mirror held the LO-off current. The LO-on current then grew as I0(A_L/V_T), exponentially in 1/T. The conv bench measured gm_c of 30.35, 15.65, 5.12 and 2.17 mS at -40, 27, 85 and 125 C (schematic, typ, 2026-12-22), and 2.43 mA of DC current at -40 C.
The new replica, Q_rep, is one more unit npn13G2 whose base is rfin itself, so it carries exactly the LO, RF and bias of one core unit. The loop forces Q_rep's LO-on average collector current to equal iref, so the core carries iref times the mirror ratio (8) at every temperature, HBT corner and A_L.

### 3.2 Circuit
The loop is drawn in the docstring of pickmixbias.cell and listed in cells/mixer.spice. Its parts are in this table.

| Device | Kit cell and size | Role |
|---|---|---|
| Q_rep | npn13G2 Nx = 1, one unit | base on rfin, collector on nint (the iref port) |
| R_Z | rppd 0.5 um x 4 um, 2.2 kOhm | the integrator's zero |
| C_INT | cap_cmim 75 um x 75 um, 8.4 pF | the integrator, nint through R_Z to vss |
| M1 | sg13_lv_nmos 3 um / 1 um | gate on nint, sets the current of the mirror |
| M2, M3 | sg13_lv_pmos 20 um / 0.5 um, 4 fingers each | mirror; M3 pulls vbias up |
| M4 | sg13_lv_nmos 2 um / 0.5 um, gate on nd | pulls vbias down when M1's current falls |
| R_B | rppd 0.5 um x 1.8 um, 1.07 kOhm | vbias to rfin |

iref flows into nint and Q_rep's collector current flows out, so nint integrates their difference on C_INT. When Q_rep carries more than iref, nint falls, M1 and M3 carry less, nd rises, M4 pulls harder, and vbias and rfin fall. M3 and M4 form a push-pull output, so vbias can be pulled down as fast as up. That matters when the LO turns on, because V_b must then fall by about 230 mV.
The output is a current into the rfin node. The node's capacitance is mostly outside the block (the DC block or the LO driver), so the output stage integrates a second time, with a gain that falls as that capacitance grows. R_Z puts a zero into the first integrator, and the loop is stable for 1 pF to 10 pF at rfin, the range that the datasheet states. R_B carries only the LO-on base currents of core and replica (about 1 uA), and the loop removes their drop from V_b.

### 3.3 iref, an output of the sizing
iref is the LO-on DC current over the mirror ratio: 0.736 mA / 8 = 92 uA. It is one value at every corner, temperature and sample, and its temperature law is constant. designs/mixer.toml states both, the cell refuses an iref that is not i_dc_a over the ratio within 0.1 %, and `pickmixbias emit` writes it to cells/mixer.bench.spice, which every bench reads.

### 3.4 Headroom
nint sits at M1's gate-source voltage, 0.53 to 0.58 V with the LO on, whatever V_b is. The source that feeds iref from vdd = 1.08 V therefore keeps about 0.5 V. The first block's nmos follower put its gate at V_b plus a V_GS, 1.055 V at -40 C. Q_rep's collector at 0.55 V stays out of saturation at the LO peak (V_b + A_L = 0.93 V at the coldest point, a base-collector forward voltage of 0.38 V at which the junction carries nothing that matters).

### 3.5 LO turn-on and settling (design review R10)
Every bench starts from the LO-off operating point (no precharge, no uic), where the core already carries iref times the ratio. The benches ramp the LO amplitude from 0 over 20 ns (conv) or 40 ns (loop, for 10 pF), as an LO driver turns on, so that the loop can follow it instead of emptying C_INT at once. conv then settles until 96.9 ns and reads its three windows. Its post script voids a run whose V_b left to settle, its drift per ns times the loop_tau bound of 20 ns, exceeds 0.5 mV (bias_settled, design review R9). The loop bench measures that time constant as the envelope of V_b's settling, so that a settling which rings is not read at a zero crossing of its drift.

### 3.6 Emitter straps (design review R11)
The mirror matches currents near the LO peak, about 5 mA for 0.74 mA of DC current, so emitter resistance that the core has and the replica has not is magnified. Every unit, the replica included, has the same emitter strap: a Metal2 bar over its emitter with 33 Via2 to the Metal3 vss plane, 0.30 Ohm (9 Ohm / 33 + 0.025 Ohm of spreading, typical values of the kit's extraction file), and the plane's run to the vss pin is about 5 mOhm. The strap is 1 % of a unit's RE of 28.5 Ohm, so the sizing's RE is unchanged by it. tests/test_npn_wiring.py runs the estimate on the schematic at wcs and 85 C (2026-12-23): gm_c 13.18 mS without the wiring and 13.11 mS with it (0.05 Ohm taken for the shared part, ten times the estimate). With 1 Ohm of common return that the core has and the replica has not (the case of R11), gm_c is 11.99 mS and the DC current over iref 7.57 instead of 8.04. Magic extracts no resistance in this wiring, so the estimate stands in for it (pex:npn_wires in signoff/pending).

## 4. IF port
- R_IF = rppd 3 um x 3.4 um, 0.32 kOhm at typ; at 0.74 mA the collector sits at 1.08 - 0.24 = 0.84 V.
- C_LO = cap_cmim 14 um x 14 um, 0.30 pF: 26 Ohm at 21 GHz.
- Headroom: the collector stays above V_b + A_L - 0.4 V = 0.53 V at the coldest point, with 0.3 V to spare.

## 5. Valid range (design review R5)
The cell description refuses a design past each of these limits.

| Check | Value | Limit (source) |
|---|---|---|
| I_pk, highest point (bcs, -40 C) | 5.75 mA | 3 mA x Nx = 24 mA (card's valid range) |
| V_be' peak = V_b + A_L, highest V_b (wcs, -40 C) | 0.626 + 0.3 = 0.926 V | 0.65 to 0.96 V (card) |
| R_IF current, rated for the idc limit | 3 mA | 1.2 mA/um x 3 um = 3.6 mA (SG13G2 Process Specification, section 2.8) |

## 6. Check by simulation
### 6.1 Schematic
`signoff sim signoff/mixer.toml conv --schematic` and `signoff sim signoff/mixer.toml loop --schematic`, 2026-12-23 03:44 to 03:57, gave these conv figures.

| Corner | Temperature | gm_c (mS) | DC current (mA) | DC / iref | V_b (mV) | iref headroom (mV) | V_b left to settle (mV) |
|---|---|---|---|---|---|---|---|
| typ | -40 C | 17.82 | 0.745 | 8.09 | 615.6 | 550 | 0.14 |
| typ | 27 C | 15.70 | 0.743 | 8.08 | 560.1 | 528 | 0.18 |
| typ | 85 C | 14.04 | 0.742 | 8.07 | 508.3 | 503 | 0.23 |
| bcs | -40 C | 19.68 | 0.746 | 8.11 | 606.4 | 551 | 0.06 |
| bcs | 27 C | 17.00 | 0.745 | 8.10 | 550.0 | 530 | 0.08 |
| bcs | 85 C | 15.00 | 0.744 | 8.08 | 497.4 | 505 | 0.09 |
| wcs | -40 C | 16.32 | 0.743 | 8.07 | 626.2 | 549 | 0.23 |
| wcs | 27 C | 14.60 | 0.741 | 8.06 | 572.0 | 526 | 0.30 |
| wcs | 85 C | 13.18 | 0.740 | 8.04 | 521.5 | 499 | 0.39 |

The 40 mismatch samples at typ gave gm_c from 13.45 to 17.88 mS (sigma 1.06 mS), all passing; the DC current spread from 0.615 to 0.879 mA, because one replica unit carries the mirror's whole mismatch.
The loop bench gave these figures on the same run.

| Corner | Source capacitance | V_b step (mV) | Overshoot (%) | Settling to 5 % (ns) | Envelope time constant (ns) |
|---|---|---|---|---|---|
| typ | 1 pF | 2.11 | 18.8 | 3.2 | 2.9 |
| typ | 10 pF | 2.10 | 14.8 | 37.2 | 12.4 |
| bcs | 1 pF | 1.96 | 19.9 | 3.3 | 3.9 |
| bcs | 10 pF | 1.95 | 18.2 | 35.4 | 12.3 |
| wcs | 1 pF | 2.25 | 17.3 | 3.0 | 1.4 |
| wcs | 10 pF | 2.30 | 10.7 | 36.1 | 12.6 |

### 6.2 Extracted
`signoff run signoff/mixer.toml` of 2026-12-23 04:33 (Magic extraction with parasitics "rc") gave these conv figures on the extracted netlist.

| Corner | Temperature | gm_c (mS) | DC current (mA) | DC / iref | V_b (mV) | iref headroom (mV) | V_b left to settle (mV) |
|---|---|---|---|---|---|---|---|
| typ | -40 C | 17.84 | 0.741 | 8.06 | 615.3 | 548 | 0.15 |
| typ | 27 C | 15.71 | 0.740 | 8.04 | 559.7 | 527 | 0.20 |
| typ | 85 C | 14.05 | 0.739 | 8.03 | 507.9 | 501 | 0.24 |
| bcs | -40 C | 19.71 | 0.743 | 8.08 | 606.0 | 548 | 0.07 |
| bcs | 27 C | 17.02 | 0.742 | 8.07 | 549.6 | 528 | 0.08 |
| bcs | 85 C | 15.02 | 0.741 | 8.05 | 497.0 | 503 | 0.10 |
| wcs | -40 C | 16.34 | 0.739 | 8.03 | 625.8 | 546 | 0.24 |
| wcs | 27 C | 14.61 | 0.738 | 8.02 | 571.6 | 524 | 0.31 |
| wcs | 85 C | 13.19 | 0.736 | 8.00 | 521.1 | 497 | 0.40 |

The 40 mismatch samples at typ gave gm_c from 13.91 to 19.04 mS (mean 15.91, sigma 1.29 mS), so the yield row reads 1.0; the DC current spread from 0.616 to 0.969 mA.
Margins against the design targets: gm_c 13.19 mS at wcs and 85 C against 10.5 mS (+26 %); DC current 0.743 mA at its highest against 2.5 mA.
The loop bench gave these figures on the same run.

| Corner | Source capacitance | A_L at rfin (mV) | V_b step (mV) | Overshoot (%) | Settling to 5 % (ns) | Envelope time constant (ns) |
|---|---|---|---|---|---|---|
| typ | 1 pF | 283.8 | 2.10 | 21.1 | 3.1 | 1.6 |
| typ | 10 pF | 301.0 | 2.10 | 13.6 | 36.2 | 12.1 |
| bcs | 1 pF | 285.2 | 1.95 | 21.8 | 3.2 | 2.8 |
| bcs | 10 pF | 301.2 | 1.94 | 16.9 | 34.9 | 11.9 |
| wcs | 1 pF | 282.5 | 2.24 | 20.0 | 3.0 | 1.5 |
| wcs | 10 pF | 300.9 | 2.31 | 9.4 | 34.0 | 12.3 |

The loop bench drives rfin from the same source amplitude as conv through its own capacitance, so A_L at rfin is 5 % under 0.3 V at 1 pF. The bench measures the loop's dynamics and holds no row on A_L.
The worst overshoot is 21.8 % against the 25 % of loop_overshoot, and the slowest envelope 12.3 ns against the 20 ns of loop_tau.

## 7. Simulation budget (design review R8 and R10)
One extracted conv run of 100 ns at typ, alone on this machine with one thread and the time step at 0.5 ps (2026-12-23 03:58), took 126 s of CPU time and 20 MB of memory, before any count was fixed.
The counts of CI's runs are in this table. Each run's time was measured on one thread of this machine, with at most three other runs beside it (2026-12-23 04:28 to 04:32).

| Runs | Count | Simulated time each | CPU time each | CPU time |
|---|---|---|---|---|
| conv, extracted: 3 corners at 27 C, 3 corners at -40 and 85 C, 40 samples at typ | 49 | 100 ns | 81 s | 66 min |
| conv, extracted, in the fault emitter_multiplier_halved (spec:gmc, 3 corners) | 3 | 100 ns | 81 s | 4 min |
| loop, extracted: 3 corners at 1 pF and 10 pF | 6 | 230 ns | 100 s | 10 min |
| conv, loop and conv_up on the schematic in pytest (tests/test_conv_bench.py, tests/test_loop_bench.py, tests/test_npn_wiring.py) | 9 | 35 to 230 ns | up to 60 s | about 7 min |

The conv transient holds its time step at 1 ps; at 0.5 ps the same run took 126 s and gave a gm_c 0.23 % lower (15.676 against 15.713 mS, typ, extracted). The signoff run of 2026-12-23 04:33 took 18 min of wall time on the 8 cores of this machine. On 2 cores the simulations above need about 44 min. `bash .ci/run` on a fresh clone of commit 2e9f204 (2026-12-23 04:58) took 14 min 35 s of wall time and 71.5 min of user CPU time on this machine, about 36 min on 2 cores, under the 60 minutes of the budget.
