failed_op: a diode against a current source that grows faster with its voltage
b1 0 a i = 1e-3*exp(v(a)/0.02)
d1 a 0 dmod
.model dmod d is=1e-14
.control
op
print v(a)
echo pickmixbias: analyses done
.endc
.end
