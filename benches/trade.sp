trade: peak conversion gain of the mixer block at A_L = 0.3 V and at 7 dB less LO, V_b forced at rfin
* The peak bench twice over: rfin is driven DC-coupled, V_b from vb, then the LO (21 GHz) and the
* RF (26 GHz, 2 mV) in series, 20 fF on ifout, and iref fed from a source with compliance as in
* benches/peak.sp, because the bias loop rails with V_b forced. Each LO amplitude has its own grid
* of V_b, from 100 mV under the model's headroom edge at that amplitude to the lower of 50 mV past
* it and 3 mA. pickmixbias.benches.benchrun writes both grids and both amplitudes into
* trade_grid.spice (pickmixbias.benches.trade), with the vectors to keep.
* Each point runs 26 ns from its own operating point with the LO on, so that the self-heating
* settles, and its last 1 ns at 0.5 ps goes to trade_high_VB.txt or trade_low_VB.txt.
* The LO starts at its trough (phase -90 degrees), so that each operating point is solved at
* V_b - A_L. At 7 dB less LO the grid reaches V_b of 0.8 V, and there the LO-off operating point at
* V_b failed (wcs, 0.788 V, extracted: gmin and source stepping and the transient op, signoff sim of
* 2026-12-24 00:49); at V_b - A_L it converges.
.param ar_v = 0.002
.param compliance_v = 0.05
xdut rfin ifout iref vdd 0 mixer
vdd vdd 0 {vdd}
biref vdd iref i = {mixer_iref_a} * (1 - exp(-max(v(vdd) - v(iref), 0) / {compliance_v}))
vb nb 0 dc 0.5
vlo nlo nb sin(0 0 21e9)
vrf rfin nlo sin(0 {ar_v} 26e9)
cif ifout 0 20f
.save v(rfin) v(ifout) v(iref) v(xdut.vbias)
.include trade_probes.spice
.include trade_grid.spice
.control
set num_threads=1

* A_L = 0.3 V
alter vlo sin = [ 0 $trade_al_high 21e9 0 0 -90 ]
foreach vb_point $trade_high
  alter vb dc = $vb_point
  tran 0.5p 26n 24.9n 1p
  linearize
  wrdata trade_high_{$vb_point}.txt v(rfin) v(ifout) $trade_vectors
  destroy all
end

* 7 dB less LO
alter vlo sin = [ 0 $trade_al_low 21e9 0 0 -90 ]
foreach vb_point $trade_low
  alter vb dc = $vb_point
  tran 0.5p 26n 24.9n 1p
  linearize
  wrdata trade_low_{$vb_point}.txt v(rfin) v(ifout) $trade_vectors
  destroy all
end
echo pickmixbias: analyses done
.endc
.end
