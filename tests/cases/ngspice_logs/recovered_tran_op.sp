recovered_tran_op: a node held only by capacitors, solved by the transient operating point
v1 in 0 dc 1
r1 in a 1k
c1 a b 1p
c2 b 0 1p
d1 a 0 dmod
.model dmod d is=1e-14
.control
op
print v(a)
echo pickmixbias: analyses done
.endc
.end
