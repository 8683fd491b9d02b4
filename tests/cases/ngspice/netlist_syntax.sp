* netlist syntax error: R2 has no value and is dropped
V1 a 0 1
R1 a b 1k
R2 b 0
.control
op
print v(b)
.endc
.end
