clean: a diode load on a divider, operating point and transient
v1 in 0 dc 1 sin(1 0.2 1g)
r1 in a 1k
r2 a 0 2k
d1 a 0 dmod
c1 a 0 1p
.model dmod d is=1e-14
.control
op
print v(a)
tran 10p 2n
echo pickmixbias: analyses done
.endc
.end
