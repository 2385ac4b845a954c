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
