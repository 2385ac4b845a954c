p1db: input-referred 1 dB compression of the mixer block at A_L = 0.3 V, through the bias loop
* rfin is driven as in conv: ideal sources through an ideal DC block, iref from an ideal source
* (the design's one value, mixer_iref_a), 20 fF on ifout. The RF amplitude steps upward inside one
* transient (vamp, written by pickmixbias.benches.benchrun into p1db_steps.spice from pickmixbias.benches.p1db):
* 2 mV until 40 ns, as conv's run settles, then a step every 20 ns, each ramped over 0.5 ns.
* The run starts near the loop's settled point, as conv does (pickmixbias.benches.start writes
* p1db_start.spice), the LO at full amplitude from t = 0.
* The replica sees the RF too, so the loop moves V_b at each step until the DC current is back.
* The last 3 windows of 1 ns at 0.5 ps before each step's end go to p1db_END.txt (END in ps), with the core's
* collector current summed (icore). pickmixbias.benches.p1db reads them and gives the figures.
.param al_src_v = 0.305   ; the post script fails unless A_L at rfin is 0.3 V within 1 %
.param c_block_f = 4p     ; ideal DC block
.param t_on = 50p         ; the start's iref and base current hand over
xdut rfin ifout iref vdd 0 mixer
vdd vdd 0 {vdd}
iref vdd iref pwl(0 {iref_start_a} {t_on} {mixer_iref_a})
cblock src rfin {c_block_f}
ibstart rfin 0 pwl(0 {ib_start_a} {t_on} 0)
blo lo 0 v = {al_src_v} * sin(2 * pi * 21e9 * time)
brf src lo v = v(amp) * sin(2 * pi * 26e9 * time)
cif ifout 0 20f
.save v(rfin) v(ifout) v(xdut.vbias) v(amp)
.include p1db_probes.spice
.include p1db_steps.spice
.include p1db_start.spice
.control
set num_threads=1
tran 0.5p $p1db_stop $p1db_keep 1p
let icore = $p1db_icore
linearize v(rfin) v(ifout) v(xdut.vbias) icore
set lin = $curplot

* each step's windows into a plot of their own
foreach t_end $p1db_ends
  setplot $lin
  let n_end = floor(($t_end * 1e-12 - time[0]) / 0.5e-12 + 0.5)
  let n_start = n_end - 6000
  let cut_t = time[n_start,n_end]
  let cut_rfin = v(rfin)[n_start,n_end]
  let cut_ifout = v(ifout)[n_start,n_end]
  let cut_vbias = v(xdut.vbias)[n_start,n_end]
  let cut_icore = icore[n_start,n_end]
  setplot new
  let t = {$lin}.cut_t
  let v(rfin) = {$lin}.cut_rfin
  let v(ifout) = {$lin}.cut_ifout
  let v(xdut.vbias) = {$lin}.cut_vbias
  let icore = {$lin}.cut_icore
  setscale t
  wrdata p1db_{$t_end}.txt v(rfin) v(ifout) v(xdut.vbias) icore
  destroy
end
echo pickmixbias: analyses done
.endc
.end
