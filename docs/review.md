# Review table

Each finding of the design review of the architecture (R1 to R8, one round, 2026-12-22) and of the second review of the plan (issue 6), with the test or run that covers it in the project, or the part that will.

## Design review R1 to R8
| # | Finding | Covered by | State |
|---|---|---|---|
| R1 | The paper's gm_c can't meet gmc and idc together; the default prediction is the refined g1/2 | not built yet: the model (issue 3) and the lone-device comparison (issue 4) | open: part:model, part:fitter |
| R2 | The V_b inverse on a peaking gm_c(V_b) | not built yet: bias.py (issue 3) | open: part:model |
| R3 | "Mirror ratio doubled" must fail lvs; "emitter multiplier halved" must fail spec:gmc | not built yet: the planted patches (tests/faults/) | open: fault:mirror_ratio_doubled, fault:emitter_multiplier_halved |
| R4 | "C0k for C1k" needs a mixer.py test | not built yet (issue 3) | open: fault:c0k_for_c1k |
| R5 | Devices leave their valid range at the LO peak | cell.py refuses a cell past 3 mA x Nx peak current, a peak V_be' outside 0.65 to 0.96 V, an rppd over 1.2 mA/um, Nx outside 1 to 10, and kit minimum sizes; tests/test_cell.py has a case on each side of each limit. Values at the corners in docs/sizing.md, "Valid range". The model's I_pk against an ngspice peak comes with issue 4. | built for the cell; the model part open |
| R6 | The LO-on base current starves the replica | The replica is buffered (docs/sizing.md, "Bias"): the follower supplies every base current, so the shift is I_B R_B alone. conv prints ib_ua (LO-on base DC current) and vb_shift_mv (LO-off minus LO-on V_b at rfin). Schematic run: 0.44 to 1.42 mV over the corners, 0.69 to 0.92 mV over 40 samples (limit 5 mV). | built; the model's replica-node solution comes with issue 3 |
| R7 | Transients read mid-settling | conv settles 30 ns from the LO-off operating point, then reads 1 ns windows at 0.5 ps. The post script voids a run whose DC current or V_b moves > 0.5 % between the last two windows (tests/test_benchpost.py: 0.49 % passes, 0.51 % fails, both signs). The fitter's self-heating rule comes with issue 4. | built for conv |
| R8 | The simulation budget was never counted | See "Budget" below. | measured for conv |

## Second review of the plan (issue 6)
| Case | What was run | Result | State |
|---|---|---|---|
| 1. The settling check passes runs whose V_b the mirror has not set | The bench uses no precharge: it starts from the LO-off operating point of the netlist under test, so the mirror sets V_b. The post script also voids a run whose V_b drift per ns x 10 ns (the bias time constant bound) exceeds 0.5 mV. tests/test_conv_bench.py (schematic, typ): a run precharged 20 mV above the operating point is refused at the bench's window; with 60 ns of settling the two starts agree in V_b within 0.5 mV and in gm_c within 1 %; the bench's 30 ns window agrees with the 60 ns run. | The 10 ns bound: the plain run's V_b decays by a factor of about 0.36 each 5 ns after 25 ns (a 5 ns time constant), at typ; a 20 mV precharge rings for about 50 ns. | fixed |
| 2. iref is neither an output nor fixed across corners | iref is an output of the sizing (designs/mixer.toml, [bias] iref_a = 0.30 uA), written to cells/mixer.bench.spice as mixer_iref_a; conv reads that one value at every corner and sample. | Schematic run: V_b 553.5 / 559.3 / 566.6 mV at bcs / typ / wcs with the one iref. | fixed |

## Budget (R8)
| Run | Transients | CPU time | Wall time |
|---|---|---|---|
| conv on the schematic, 3 corners + 40 samples (`signoff sim signoff/mixer.toml conv --schematic`, 8 cores) | 43 | 7 min 55 s | 1 min 9 s |
| one conv transient on the schematic, typ (tests/test_conv_bench.py) | 1 | about 10 s | |
| one conv transient on the extracted netlist | 1 | not measured yet | |
