loop: step response of the mixer block's bias loop with the LO on
* rfin is driven from an ideal LO source through an ideal DC block of csrc, the source
* capacitance that the loop must be stable for (1 pF to 10 pF; signoff sets csrc by the row's at).
* The run starts from the LO-off operating point; the LO amplitude ramps from 0 over t_ramp,
* the loop settles, and iref steps up by 5 % at t_step. V_b and the iref port from 10 ns before
* the step to the end go to loop.raw at 1 ps; pickmixbias.benchpost reads them and gives the
* overshoot, the settling time and the envelope time constant of V_b. The time step is held at
* 2 ps, enough for V_b averaged over whole LO cycles.
.param al_src_v = 0.305   ; as in the conv bench
.param t_ramp = 40n       ; LO turn-on ramp, slow enough for 10 pF
.param t_step = 150n
.param step_frac = 0.05
xdut rfin ifout iref vdd 0 mixer
vdd vdd 0 {vdd}
iref vdd iref pwl(0 {mixer_iref_a} {t_step} {mixer_iref_a} {t_step + 0.1n} {mixer_iref_a * (1 + step_frac)})
cblock src rfin {csrc}
blo src 0 v = {al_src_v} * min(time / {t_ramp}, 1) * sin(2 * pi * 21e9 * time)
cif ifout 0 20f
.save v(rfin) v(iref) @iref[current]
.control
set num_threads=1
tran 1p 230n 140n 2p
linearize
set filetype=ascii
write loop.raw
echo pickmixbias: analyses done
.endc
.end
