conv: differential conversion transconductance of the mixer_diff pair at A_L = 0.3 V, A_Rd = 4 mV
* Each base is driven through its own ideal DC block, as a centre-tapped balun would drive it: the
* LO in phase on both bases, the RF in antiphase (2 mV at each base, A_Rd = 4 mV between them).
* iref comes from an ideal source (the design's one value, mixer_diff_iref_a, from
* cells/mixer_diff.bench.spice), and each IF port is loaded with 20 fF. LO 21 GHz, RF 26 GHz,
* IF 5 GHz; the window is 1 ns, a whole number of cycles of each tone.
* The run starts near the bias loop's settled point as the mixer's conv does (conv_start.spice,
* written by pickmixbias.benches.start from the half circuit): iref at iref_start_a, and each base
* drawing its own half's LO-on base current, ibp_start_a and ibn_start_a. Over t_on iref rises
* to the design's value and the drawn currents fall to zero. The last 3 windows of 1 ns at 0.5 ps
* go to conv.raw. pickmixbias.benches.pairpost reads them and voids a run that has not settled.
* The time step is held at 2 ps, not the mixer's 1 ps, to halve the cost of the 40 mismatch samples:
* on the extracted pair against 1 ps it moved gm_c by +0.62 % at typ and +0.64 % at loop_worst, A_L
* by -0.43 %, and if_offset, lo_leak and lo_rejection by under 1 % (docs/mixer_diff.md, section 6).
* The sources are set for A_L = 0.3 V and 2 mV at each base behind the 4 pF blocks: c_in_f, the
* base's input at 21 GHz as a capacitance, comes from conv_drive.spice, which pickmixbias.benches.pairpost
* writes from the netlist under test.
* pickmixbias.benches.benchrun writes conv_probes.spice: a .save of each unit device of both
* halves and of both replica units, found by their nets.
.include conv_drive.spice
.param c_block_f = 4p     ; ideal DC block, one a base
.param al_src_v = {0.3 * (1 + c_in_f / c_block_f)}  ; the post script fails unless A_L at each base is 0.3 V within 1 %
.param ar_src_v = {0.002 * (1 + c_in_f / c_block_f)} ; RF source amplitude, 2 mV at each base
.param c_if_f = 20f       ; load of each IF port
.param t_on = 50p
xdut rfp rfn ifp ifn iref vdd 0 mixer_diff
vdd vdd 0 {vdd}
iref vdd iref dc {mixer_diff_iref_a} pwl(0 {iref_start_a} {t_on} {mixer_diff_iref_a})
cblockp srcp rfp {c_block_f}
cblockn srcn rfn {c_block_f}
ibstartp rfp 0 pwl(0 {ibp_start_a} {t_on} 0)
ibstartn rfn 0 pwl(0 {ibn_start_a} {t_on} 0)
blo lo 0 v = {al_src_v} * sin(2 * pi * 21e9 * time)
vrfp srcp lo sin(0 {ar_src_v} 26e9)
vrfn lo srcn sin(0 {ar_src_v} 26e9)
cifp ifp 0 {c_if_f}
cifn ifn 0 {c_if_f}
.save v(rfp) v(rfn) v(ifp) v(ifn) v(iref) v(vdd)
.include conv_probes.spice
.include conv_start.spice
.control
set num_threads=1
tran 0.5p 40n 36.9n 2p
linearize
set filetype=ascii
write conv.raw
echo pickmixbias: analyses done
.endc
.end
