conv: conversion transconductance of the mixer block at A_L = 0.3 V, A_R = 2 mV
* rfin is driven from ideal sources through an ideal DC block; iref from an ideal source
* (the design's one value, mixer_iref_a, from cells/mixer.bench.spice); 20 fF on ifout.
* LO 21 GHz, RF 26 GHz, IF 5 GHz; the window is 1 ns, a whole number of cycles of each tone.
* The run starts from the LO-off operating point (no precharge, no uic). The LO amplitude
* ramps from 0 over t_ramp, as an LO driver turns on, so that the bias loop tracks it; then
* the loop settles until 126.9 ns (the sized block's lower iref refills C_INT more slowly: at wcs
* and 85 C a run to 100 ns left 0.59 mV of V_b to settle), and the last 3 windows of 1 ns at 0.5 ps
* go to conv.raw. The time step is
* held at 1 ps; against 0.5 ps it moved gm_c by 0.23 % (extracted, typ) at 60 % of the cost.
* pickmixbias.benches.benchpost reads it and gives the figures.
* pickmixbias.benches.benchrun writes conv_probes.spice: a .save of each core device, found by its nets.
.param al_src_v = 0.305   ; source amplitude; the post script fails unless A_L at rfin is 0.3 V within 1 %
.param ar_src_v = 0.00202 ; RF source amplitude, A_R about 2 mV at rfin
.param c_block_f = 4p     ; ideal DC block
.param c_if_f = 20f       ; IF port load
.param t_ramp = 20n       ; LO turn-on ramp
xdut rfin ifout iref vdd 0 mixer
vdd vdd 0 {vdd}
iref vdd iref {mixer_iref_a}
cblock src rfin {c_block_f}
blo lo 0 v = {al_src_v} * min(time / {t_ramp}, 1) * sin(2 * pi * 21e9 * time)
vrf src lo sin(0 {ar_src_v} 26e9)
cif ifout 0 20f
.save v(rfin) v(ifout) v(xdut.vbias) v(iref) v(vdd) i(vdd)
.include conv_probes.spice
.control
set num_threads=1
op
wrdata conv_op.txt v(rfin) v(xdut.vbias)
tran 0.5p 130n 126.9n 1p
linearize
set filetype=ascii
write conv.raw
echo pickmixbias: analyses done
.endc
.end
