* time step too small: node a has no solution after 5 ns
R1 a 0 1k
R2 a b 1k
C1 b 0 1p
B1 0 a I = time > 5n ? (v(a) < 0.5 ? 1m : -1m) : 0
.control
tran 10p 10n
.endc
.end
