recovered_gmin: a node held by two cubic conductances, singular at the first iteration
v1 in 0 dc 1 sin(1 0.2 1g)
b1 in b i = 1e-3*(v(in)-v(b))^3
b2 b 0 i = 1e-3*v(b)^3
c1 b 0 1p
.control
op
print v(b)
tran 10p 2n
echo pickmixbias: analyses done
.endc
.end
