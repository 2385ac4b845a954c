conv: conversion transconductance of the mixer block at A_L = 0.3 V, A_R = 2 mV
* rfin is driven from ideal sources through an ideal DC block; iref from an ideal source
* (the design's one value, mixer_iref_a, from cells/mixer.bench.spice); 20 fF on ifout.
* LO 21 GHz, RF 26 GHz, IF 5 GHz; the window is 1 ns, a whole number of cycles of each tone.
* Settle 30 ns from the LO-off operating point (no precharge, no uic), then save 3 windows
* of 1 ns at 0.5 ps to conv.raw; pickmixbias.benchpost reads it and gives the figures.
* pickmixbias.benchrun writes conv_probes.spice: a .save of each core device, found by its nets.
.param al_src_v = 0.303   ; source amplitude; the post script fails unless A_L at rfin is 0.3 V within 1 %
.param ar_src_v = 0.00202 ; RF source amplitude, A_R about 2 mV at rfin
.param c_block_f = 4p     ; ideal DC block
.param c_if_f = 20f       ; IF port load
xdut rfin ifout iref vdd 0 mixer
vdd vdd 0 {vdd}
iref vdd iref {mixer_iref_a}
cblock src rfin {c_block_f}
vlo lo 0 sin(0 {al_src_v} 21e9)
vrf src lo sin(0 {ar_src_v} 26e9)
cif ifout 0 {c_if_f}
.save v(rfin) v(ifout) v(xdut.vbias) i(vdd)
.include conv_probes.spice
.control
set num_threads=1
op
wrdata conv_op.txt v(rfin) v(xdut.vbias)
tran 0.5p 33n 29.9n
linearize
set filetype=ascii
write conv.raw
.endc
.end
