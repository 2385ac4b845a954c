loop: step response of the mixer block's bias loop with the LO on
* rfin is driven from an ideal LO source through an ideal DC block of csrc, the source
* capacitance that the loop must be stable for (1 pF to 10 pF; signoff sets csrc by the row's at).
* The run starts near the loop's settled point as conv does (pickmixbias.benches.start writes
* loop_start.spice), the LO at full amplitude from t = 0. The loop settles, and iref steps up by 5 %
* at t_step, 80 ns, where the start leaves about 1 % of the step to settle at wcs and 85 C. V_b and
* the iref port from 10 ns before the step to the end go to loop.raw at ngspice's own time points
* (no linearize), at most 2 ps apart. pickmixbias.benches.benchpost reads V_b as the mean of
* v(rfin) over each LO period (design review R20) and gives the overshoot, the settling time and the envelope time constant of V_b;
* it voids a run whose per-period V_b scatters more than 2 % of the step before it. The 2 ps step
* against 1 and 0.5 ps: docs/sizing.md, section 6.1.
* The extracted block's input at 21 GHz acts as about 68 fF behind the DC block (0.305 V gave
* 287 mV at 1 pF, loop_worst), so the source is set for A_L = 0.3 V at rfin at each csrc; with it
* A_L is 298.3 to 301.5 mV at every corner at 1 and 10 pF. The post script holds A_L to 0.3 V
* within 1 %, as conv does. tests/test_loop_bench.py sets 38 fF for the schematic.
.param c_in_f = 68f
.param al_src_v = {0.3 * (1 + c_in_f / csrc)}
.param t_on = 50p
.param t_step = 80n
.param step_frac = 0.05
xdut rfin ifout iref vdd 0 mixer
vdd vdd 0 {vdd}
iref vdd iref pwl(0 {iref_start_a} {t_on} {mixer_iref_a} {t_step} {mixer_iref_a} {t_step + 0.1n} {mixer_iref_a * (1 + step_frac)})
cblock src rfin {csrc}
ibstart rfin 0 pwl(0 {ib_start_a} {t_on} 0)
blo src 0 v = {al_src_v} * sin(2 * pi * 21e9 * time)
cif ifout 0 20f
.save v(rfin) v(iref) @iref[current]
.include loop_start.spice
.control
set num_threads=1
tran 1p 160n 70n 2p
set filetype=ascii
write loop.raw
echo pickmixbias: analyses done
.endc
.end
