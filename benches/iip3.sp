iip3: input third-order intercept of the mixer block at A_L = 0.3 V, two RF tones, through the bias loop
* rfin is driven as in p1db: ideal sources through an ideal DC block, iref from an ideal source
* (the design's one value, mixer_iref_a), 20 fF on ifout. Two RF tones of equal amplitude at 26 and
* 27 GHz give IF at 5 and 6 GHz and IM3 at 25 and 28 GHz, so at 4 and 7 GHz; the 1 ns window holds
* whole cycles of each. The run starts near the loop's settled point as p1db does
* (pickmixbias.benches.start writes iip3_start.spice), the LO at full amplitude and the tones at
* their first amplitude from t = 0. Each tone's amplitude (vamp, written by
* pickmixbias.benches.benchrun into iip3_steps.spice from pickmixbias.benches.iip3) then steps up
* every 20 ns, ramped over 0.5 ns, so that the loop settles again at each step.
* The last 3 windows of 1 ns at 0.5 ps before each step's end go to iip3_END.txt (END in ps), with the
* core's collector current summed (icore). pickmixbias.benches.iip3 reads them and gives the figures.
.param al_src_v = 0.305   ; the post script fails unless A_L at rfin is 0.3 V within 1 %
.param c_block_f = 4p     ; ideal DC block
.param t_on = 50p         ; the start's iref and base current hand over
xdut rfin ifout iref vdd 0 mixer
vdd vdd 0 {vdd}
iref vdd iref pwl(0 {iref_start_a} {t_on} {mixer_iref_a})
cblock src rfin {c_block_f}
ibstart rfin 0 pwl(0 {ib_start_a} {t_on} 0)
blo lo 0 v = {al_src_v} * sin(2 * pi * 21e9 * time)
brf src lo v = v(amp) * (sin(2 * pi * 26e9 * time) + sin(2 * pi * 27e9 * time))
cif ifout 0 20f
.save v(rfin) v(ifout) v(xdut.vbias) v(amp)
.include iip3_probes.spice
.include iip3_steps.spice
.include iip3_start.spice
.control
set num_threads=1
tran 0.5p $iip3_stop $iip3_keep 1p
let icore = $iip3_icore
linearize v(rfin) v(ifout) v(xdut.vbias) icore
set lin = $curplot

* each step's windows into a plot of their own
foreach t_end $iip3_ends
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
  wrdata iip3_{$t_end}.txt v(rfin) v(ifout) v(xdut.vbias) icore
  destroy
end
echo pickmixbias: analyses done
.endc
.end
