loop_uneven: step response of the mixer_diff pair's bias loop with unequal sources on the two bases
* As benches/mixer_diff/loop.sp, but rfp's source is csrc and rfn's is 11 pF less csrc, so that
* csrc = 1p and 10p give the two orders of 1 pF and 10 pF on the two bases. Each base has its own LO
* source, set for A_L = 0.3 V behind its own block. Run by make crossings, not in CI.
* The run starts near the loop's settled point as conv does (pickmixbias.benches.start writes
* loop_uneven_start.spice from the half circuit), the LO at full
* amplitude from t = 0. The loop settles, and iref steps up by 5 % at t_step, 80 ns. Both bases
* and the iref port from 10 ns before the step to the end go to loop.raw at ngspice's own time
* points (no linearize), at most 2 ps apart. pickmixbias.benches.pairpost reads V_b as the mean of
* (v(rfp) + v(rfn)) / 2 over each LO period and gives the mixer's loop figures.
* The source is set for A_L = 0.3 V at each base behind csrc: c_in_f, the base's input at 21 GHz
* as a capacitance, comes from loop_drive.spice, which pickmixbias.benches.pairpost writes from the
* netlist under test. The post script holds A_L at each base to 0.3 V within 1 %.
.include loop_drive.spice
.param csrc_n = {11p - csrc}
.param alp_src_v = {0.3 * (1 + c_in_f / csrc)}
.param aln_src_v = {0.3 * (1 + c_in_f / csrc_n)}
.param t_on = 50p
.param t_step = 80n
.param step_frac = 0.05
xdut rfp rfn ifp ifn iref vdd 0 mixer_diff
vdd vdd 0 {vdd}
iref vdd iref pwl(0 {iref_start_a} {t_on} {mixer_diff_iref_a} {t_step} {mixer_diff_iref_a} {t_step + 0.1n} {mixer_diff_iref_a * (1 + step_frac)})
cblockp srcp rfp {csrc}
cblockn srcn rfn {csrc_n}
ibstartp rfp 0 pwl(0 {ibp_start_a} {t_on} 0)
ibstartn rfn 0 pwl(0 {ibn_start_a} {t_on} 0)
blop srcp 0 v = {alp_src_v} * sin(2 * pi * 21e9 * time)
blon srcn 0 v = {aln_src_v} * sin(2 * pi * 21e9 * time)
cifp ifp 0 20f
cifn ifn 0 20f
.save v(rfp) v(rfn) v(iref) @iref[current]
.include loop_uneven_start.spice
.control
set num_threads=1
tran 1p 160n 70n 2p
set filetype=ascii
write loop.raw
echo pickmixbias: analyses done
.endc
.end
