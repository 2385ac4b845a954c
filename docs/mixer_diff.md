# The differential pair (mixer_diff)

The pair is two halves of the mixer's core on one bias loop. Each half is eight unit npn13G2 (Nx = 1) with its own IF load (rppd R_IF) and LO bypass (cap_cmim C_LO). The loop is the mixer's, with one replica unit on each base whose collectors meet at the integrating node, and vbias feeds each base through its own rppd R_B. The LO drives both bases in phase and the RF in antiphase, so the IF is differential and the LO is common mode at the IF ports.

## 1. Ports and bias

The ports are given in the next table.

| Port | Direction | Function |
|---|---|---|
| rfp, rfn | in | bases of half p and half n; LO in phase, RF in antiphase, each AC-coupled |
| ifp, ifn | out | collectors of half p and half n, the differential IF |
| iref | in | the bias reference, 136.3 uA into the integrating node |
| vdd | supply | 1.08 V |
| vss | ground | emitters and substrate |

At balance each replica unit carries iref / 2, so each half carries 8 x iref / 2 and the pair 8 x iref with the LO on. The drawn mirror ratio is 8, as in the mixer. The source that feeds iref needs 0.5 V across it.

## 2. Sizing as the half circuit

One half driven at A_Rd / 2 is the mixer's core driven at A_R, so the pair's gm_c, |I_cp - I_cn| at f_IF over A_Rd, is one half's gm_c. `make size-diff` (`pickmixbias size --inputs designs/mixer_diff.size.toml`) therefore runs the mixer's sizing steps on one half and writes designs/mixer_diff.toml. The targets, margins, the model's excess and the wiring's share are the mixer's. The DC cap is the pair's, 5 mA for both halves, so the half circuit is held to 2.5 mA. The yield margin takes sigma as 5.33 % of the mean: the mixer's 7.54 % (its 400 samples at 0.5458 mA) scaled to two replica units and sixteen core units. The half circuit's IF node carries the pair's drawn wiring at ifp or ifn, the larger (about 66 fF against the mixer's 33 fF).

The sizing gives 8 units a half at 0.5452 mA, set by wcs at 85 C, and iref = 136.3 uA. The table of every fit is the mixer's to within the IF node's wiring (build/size/table_diff.md, docs/sizing.md section 2.1).

## 3. Bias loop

The loop's parts are the mixer's (R_Z of 2.7 kOhm, one C_INT of 8.4 pF, M1 to M4). Two replica units double the loop's transconductance, and the buffer drives both bases, each through its own R_B, so the crossover stays near the mixer's. A C_INT doubled with R_Z halved was tried first, to keep the loop's gain and zero exactly the mixer's. It settled too slowly at 10 pF on the schematic (envelope 22.8 ns at typ and 25.8 ns at bcs against the 20 ns bound). With the mixer's parts the schematic gave 14.3 ns at typ and 16.9 ns at bcs and 85 C (`signoff sim signoff/mixer_diff.toml loop --schematic --corner typ,bcs,loop_worst --at csrc=1p,10p`, 2026-12-24 05:26).

The loop bench puts csrc (1 pF or 10 pF) on both bases together. Unequal sources on the two bases (1 pF on one base and 10 pF on the other, both orders) run in `make crossings` as loop_uneven, not in CI (design review R24).

## 4. Mismatch between the halves (design review R21)

The halves share V_b, so their LO-on DC currents differ by the mean mismatch of eight units on each side. With a unit's sigma of 9.73 % (the mixer's 400 samples: DC over iref 10.32 % with one replica unit and eight core units), the sizing states a sigma of 4.87 % for the halves' difference. Each half's LO current and IF-port voltages follow its DC current, which gives the estimates of the next table. The run is `signoff run signoff/mixer_diff.toml --only lock,rebuilt,lef,lvs,pex,drc,spec` on commit 2773b7d (extracted, 2026-12-24 06:02 to 06:07), whose 40 samples are kept in tests/cases/mixer_diff/samples_40.csv.

| Figure | Stated by the sizing | 40 samples (RMS or count) | Limit |
|---|---|---|---|
| Halves' DC difference, sigma | 4.87 % | 5.20 % | none |
| if_offset, sigma | 8.40 mV | 9.54 mV (least 0.20, greatest 27.7) | 30 mV at every sample |
| lo_leak, sigma | 1.06 mV | 1.13 mV (greatest 3.09) | 10 mV at every sample |
| lo_rejection under 20 dB | 4.0 % of samples | 3 of 40 (least 18.2 dB) | yield at least 0.9 |

The offset's RMS also holds R_IF's own mismatch, which the estimate leaves out. tests/test_pair.py holds each stated sigma within 25 % of the samples' and the count of lo_rejection failures to a likely one at the stated fraction. The greatest offset, 27.7 mV at sample 23, comes with a 13.2 % difference in the halves' DC currents (2.7 sigma), so the if_offset row is met with 2.3 mV to spare on this seed.

## 5. Layout

The halves are placed common-centroid in one row (p n n p p n n p, the two replica units at the centre, then the mirror image), so a linear gradient lands as common mode. R_B, R_IF and C_LO are mirrored pairs about the centre line, and the rf and if tracks of the two halves are mirror images of one length and width. The layout is 162.7 um by 76.2 um. The extracted wiring at ifp and ifn is 65.9 fF and 65.2 fF.

The first layout fed R_IF_p and R_IF_n from a vdd strap that ran to a pin at the right edge. The extraction then gave 14.9 Ohm of vdd wiring to R_IF_p and 4.7 Ohm to R_IF_n, and the IF ports sat 6.0 mV apart without any mismatch (conv at typ on the extracted netlist). Both IF loads are now fed from one strap tapped on the centre line, from a vdd pin at the top edge, and each sees 3.83 Ohm (tests/fixtures/mixer_diff_vdd_extracted.spice, held by tests/test_layout_diff.py). The offset without mismatch is now 0.02 to 0.06 mV.

C_INT's Metal5 plate is joined to the vss plane by two rows of Via4 over the top vss strip. Over the whole overlap, the array extracted as a dense mesh that the extracted netlist kept for some unit counts (5910 vss resistors with 8 and 4 units, and a conv run ten times as slow), design review P30.

Magic extracts no resistance in the wires to an npn13G2, as for the mixer (the pex:npn_wires row). The wiring estimate of pickmixbias.emit.wiring covers both halves, but its effect on the pair's gm_c was not simulated.

## 6. Benches

conv drives each base from ideal sources through its own 4 pF DC block, as a centre-tapped balun would, and loads each IF port with 20 fF. The sources are set for A_L = 0.3 V and 2 mV of RF at each base from the base's input capacitance behind the block: the devices' share at the run's HBT corner (37, 42 and 47 fF at bcs, typ and wcs) and the netlist's own capacitors on the base, leaving out those to the other base, which carry no LO. The run starts near the settled point from the half circuit's V_b, as the mixer's does, and is read over its last three windows of 1 ns.

The time step is held at 2 ps, against the mixer's 1 ps, which halves the cost of the 40 samples. On the extracted pair, 2 ps against 1 ps moved gm_c by +0.62 % at typ and +0.64 % at loop_worst, A_L by -0.43 %, and if_offset, lo_leak and lo_rejection by less than 1 % (two runs of 2026-12-24 05:45).

Two figures are held to a second calculation by tests/test_diff_bench.py, on the schematic at typ. The pair's gm_c agrees with the mixer's conv bench run on the half circuit at half of iref and A_R = A_Rd / 2 within 2 % (12.995 against 12.874 mS at 1 ps). For a pair with half n one unit short, if_offset, lo_leak and lo_rejection computed from the probes' device currents and the IF node's impedance agree with the figures read at the ports within 10 % (0.01 %, 4.7 % and 0.01 dB).

## 7. Results

The figures of the run of section 4 are given in the next table, at 1.08 V and the corners' own temperature unless given.

| Corner | gm_c (mS) | DC, both halves (mA) | DC / iref | G_c (dB) | V_b, conv / model (mV) | if_offset (mV) | lo_leak (mV) | lo_rejection (dB) | iref headroom (mV) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 13.03 | 1.112 | 8.16 | -0.14 | 548.0 / 546.2 | 0.034 | 0.159 | 43.3 | 555 |
| bcs | 13.94 | 1.110 | 8.15 | 1.04 | 538.9 / 537.2 | 0.032 | 0.174 | 43.0 | 558 |
| wcs | 12.26 | 1.113 | 8.17 | -1.24 | 559.0 / 557.1 | 0.031 | 0.147 | 43.6 | 551 |
| wcs at -40 C | 13.94 | 1.115 | 8.18 | -0.12 | 614.6 / 612.8 | 0.050 | 0.147 | 43.6 | 578 |
| wcs at 85 C | 10.94 | 1.111 | 8.15 | -2.24 | 507.3 / 505.4 | 0.023 | 0.147 | 43.5 | 521 |
| loop_worst, -40 C | 16.42 | 1.112 | 8.16 | 2.57 | 596.8 / 595.3 | 0.063 | 0.174 | 43.1 | 582 |

The 40 samples at typ give gm_c from 11.51 to 14.89 mS (mean 13.28, sigma 0.76) and a yield of 1.0. The yield is held at 27 C. At wcs and 85 C it fails. Over the samples, the DC current of both halves spans 0.95 to 1.34 mA. The loop's envelope is at most 14.2 ns (typ, 10 pF) and 16.6 ns at bcs and 85 C, and its overshoot at most 15.2 % (bcs, 10 pF) and 16.7 % at bcs and 85 C. The pair's compression and peak benches are not built yet (mixer_diff:spec:ip1db and mixer_diff:spec:peak_error in signoff/pending), nor are its trade and IIP3 benches (stretch rows).

## 8. Crossings of the operating range

`make crossings` runs the pair's conv and loop benches at the mixer's seven crossings (signoff/crossings_diff.toml), at typ, bcs, wcs and loop_worst at -40 and 85 C, and loop_uneven (1 pF on one base and 10 pF on the other, both orders) at the four corners of CI. The run of 2026-12-24 06:56 to 07:05 on commit 7baaa0c (the pair's groups alone, six cores, 42.0 CPU-minutes of ngspice) met every row but the yield. Its extremes are given in the next table.

| Figure | Worst | Where |
|---|---|---|
| gm_c | 10.91 mS | hbt wcs, res and cap bcs, 85 C |
| DC, both halves | 1.115 mA | wcs at -40 C |
| DC / iref off the drawn ratio | 2.25 % | wcs at -40 C |
| iref headroom | 520.7 mV | wcs at 85 C |
| loop overshoot | 16.7 % | bcs at 85 C, 10 pF |
| loop envelope | 17.4 ns | hbt wcs, res and cap bcs, 85 C, 10 pF |
| loop_uneven overshoot | 5.5 % | bcs, 10 pF on rfp |
| loop_uneven envelope | 11.8 ns | bcs, 1 pF on rfp |

Among the corners of CI, each own temperature row is worst where CI runs it, as for the mixer. Unequal sources settled faster than 10 pF on both bases; the cause was not studied.
