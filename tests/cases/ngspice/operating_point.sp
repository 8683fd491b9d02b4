* operating point with no solution: node a wants 1 V below 0.5 V and -1 V above it
R1 a 0 1k
B1 0 a I = v(a) < 0.5 ? 1m : -1m
.control
op
.endc
.end
