peak: conversion gain of the mixer block with V_b forced at rfin, over a fixed grid of V_b
* rfin is driven DC-coupled: V_b from vb, then the LO (21 GHz, 0.3 V) and the RF (26 GHz, 2 mV)
* in series, so that the model and ngspice see the same V_b at each point. The grid comes from
* the model (pickmixbias.benches.peak, written by pickmixbias.benches.benchrun into peak_grid.spice with the
* vectors to keep); 20 fF on ifout.
* With V_b forced, the bias loop rails: M4 or M3 takes vbias to a rail and the replica's
* collector leaves its range. iref is fed from a source with compliance, within 2 % of the
* design's current while the port sits 0.2 V or more under vdd and folding to zero as it reaches
* vdd, so that a replica carrying less than iref leaves a solvable circuit. The core sees only rfin.
* Each point starts from its own operating point with the LO on and runs 26 ns, so that the
* self-heating (about 5 ns) settles; the last 1 ns at 0.5 ps goes to peak_VB.txt.
.param al_v = 0.3
.param ar_v = 0.002
.param compliance_v = 0.05
xdut rfin ifout iref vdd 0 mixer
vdd vdd 0 {vdd}
biref vdd iref i = {mixer_iref_a} * (1 - exp(-max(v(vdd) - v(iref), 0) / {compliance_v}))
vb nb 0 dc 0.5
vlo nlo nb sin(0 {al_v} 21e9)
vrf rfin nlo sin(0 {ar_v} 26e9)
cif ifout 0 20f
.save v(rfin) v(ifout) v(iref) v(xdut.vbias)
.include peak_probes.spice
.include peak_grid.spice
.control
set num_threads=1
foreach vb_point $peak_grid
  alter vb dc = $vb_point
  tran 0.5p 26n 24.9n 1p
  linearize
  wrdata peak_{$vb_point}.txt v(rfin) v(ifout) $peak_vectors
  destroy all
end
echo pickmixbias: analyses done
.endc
.end
