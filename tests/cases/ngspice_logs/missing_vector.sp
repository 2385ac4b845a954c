missing_vector: an operating point that asks for a node the circuit lacks
v1 in 0 dc 1
r1 in a 1k
r2 a 0 1k
.control
op
print v(a)
let gain = v(nosuch)/v(in)
echo pickmixbias: analyses done
.endc
.end
