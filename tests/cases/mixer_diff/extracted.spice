* mixer_diff in the form Magic extracts it with "rc", cut down for the tests of benchrun's device search:
* renumbered instances, net pieces named NET__*, a continuation line, wiring R and C.
.subckt mixer_diff rfp rfn ifp ifn iref vdd vss
X4 ifp__label2xt0 rfp__label0xt1 vss vss npn13g2 nx=1
X5 ifp rfp vss vss npn13g2 nx=1
X6 ifn__label3xt0 rfn__label1xt2 vss vss
+ npn13g2 nx=1
X7 ifn rfn vss vss npn13g2 nx=1
X11 iref__label4xt6 rfp__label0xt3 vss vss npn13g2 nx=1
X12 iref rfn__label1xt4 vss vss npn13g2 nx=1
X20 vbias rfp__label0xt1 vss rppd l=1.8u w=0.5u b=0 postsim=1
X21 vbias rfn__label1xt2 vss rppd l=1.8u w=0.5u b=0 postsim=1
Rw1 ifp ifp__label2xt0 0.41
Rw2 rfn rfn__label1xt2 0.52
C1 rfp__label0xt1 vss 6.5f
C2 rfp vss 1.5f
C3 rfn__label1xt4 vss 7f
C4 rfp rfn 2f
.ends
