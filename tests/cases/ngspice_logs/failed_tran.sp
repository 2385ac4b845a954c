failed_tran: a diode against a current source that switches on at 1 ns and grows faster with its voltage
b1 0 a i = 1e-3*exp(v(a)/0.02)*(time > 1n)
d1 a 0 dmod
.model dmod d is=1e-14
.control
tran 0.1n 5n
echo pickmixbias: analyses done
.endc
.end
