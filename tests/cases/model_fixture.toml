# Own parameter fixture of the model tests, until the fitter lands. Not a fit and never used for sizing.
# Round values near the kit's npn13G2 card at Nx = 8 and 27 C, typ: Is, NF, IKF, ITF, CJE, CJC, TF,
# XTF, VTF, RE, RB, RC (RCX) and the epi (RCI, GAMM, VO, HRCF) scaled by the card's own Nx formulas,
# then rounded. BF, BR, NR, VAR, VAF, IKR, the waveform shape (m, f, knee fraction) and the held V_CE
# are chosen for the tests, not derived.
about = "model test fixture, npn13G2-like, Nx = 8"
source = "tests/cases/model_fixture.toml (own fixture, not a fit)"

[device]         # one device of Nx = 8, for the card's range
nx       = 8
units    = 1
dtemp_k  = 0
idc_a    = 0.74e-3

[conditions]
temp_c = 27.0
vce_v  = 0.8

[gp]
is_a   = 1.0e-16
nf     = 1.02
nr     = 1.0
var_v  = 5.0
vaf_v  = 200.0
ikf_a  = 0.02
ikr_a  = 0.02
bf     = 500.0
br     = 300.0
cje_f  = 18e-15
vje_v  = 0.9
mje    = 0.12
cjc_f  = 8e-15
vjc_v  = 0.56
mjc    = 0.12
fc     = 0.8
tf_s   = 0.2e-12
xtf    = 10.0
vtf_v  = 20.0
itf_a  = 1.2
tr_s   = 0.4e-12
rb_ohm = 15.0
re_ohm = 3.5
rc_ohm = 6.5
rci_ohm = 6.5
gamm   = 2.5e-14
vo_v   = 0.8
hrcf   = 1000.0

[waveform]
m_per_v       = -2.0
f             = 2.2
knee_fraction = 0.05
