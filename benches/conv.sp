conv: conversion transconductance of the mixer block at A_L = 0.3 V, A_R = 2 mV
* rfin is driven from ideal sources through an ideal DC block; iref from an ideal source
* (the design's one value, mixer_iref_a, from cells/mixer.bench.spice); 20 fF on ifout.
* LO 21 GHz, RF 26 GHz, IF 5 GHz; the window is 1 ns, a whole number of cycles of each tone.
* The run starts near the bias loop's settled point (pickmixbias.benches.start, which writes
* conv_start.spice): from the operating point with the LO off, iref at iref_start_a (the replica's
* LO-off current at the model's settled V_b) and the model's LO-on base current ib_start_a drawn
* from rfin, so that rfin, vbias and C_INT sit where the loop holds them with the LO on. The LO runs
* at full amplitude from t = 0, and over t_on iref rises to the design's value and ibstart falls to
* zero. The loop and the self-heating then settle until 36.9 ns (at wcs and 85 C, 0.11 mV of V_b
* was left there, extracted), and the last 3 windows of 1 ns at 0.5 ps go to conv.raw. The time step is held at 1 ps; against 0.5 ps it moved gm_c by
* 0.23 % (extracted, typ) at 60 % of the cost.
* pickmixbias.benches.benchpost reads it and gives the figures; it voids a run that has not settled.
* pickmixbias.benches.benchrun writes conv_probes.spice: a .save of each core device, found by its nets.
.param al_src_v = 0.305   ; source amplitude; the post script fails unless A_L at rfin is 0.3 V within 1 %
.param ar_src_v = 0.00202 ; RF source amplitude, A_R about 2 mV at rfin
.param c_block_f = 4p     ; ideal DC block
.param c_if_f = 20f       ; IF port load
.param t_on = 50p         ; the start's iref and base current hand over, about one LO period
xdut rfin ifout iref vdd 0 mixer
vdd vdd 0 {vdd}
iref vdd iref dc {mixer_iref_a} pwl(0 {iref_start_a} {t_on} {mixer_iref_a})
cblock src rfin {c_block_f}
ibstart rfin 0 pwl(0 {ib_start_a} {t_on} 0)
blo lo 0 v = {al_src_v} * sin(2 * pi * 21e9 * time)
vrf src lo sin(0 {ar_src_v} 26e9)
cif ifout 0 20f
.save v(rfin) v(ifout) v(xdut.vbias) v(iref) v(vdd) i(vdd)
.include conv_probes.spice
.include conv_start.spice
.control
set num_threads=1
op
wrdata conv_op.txt v(rfin) v(xdut.vbias)
tran 0.5p 40n 36.9n 1p
linearize
set filetype=ascii
write conv.raw
echo pickmixbias: analyses done
.endc
.end
