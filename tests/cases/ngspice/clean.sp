* clean divider with a table
V1 a 0 PULSE(0 1 1n 1n 1n 5n 20n)
R1 a b 1k
R2 b 0 1k
.control
tran 0.5n 10n
meas tran peak max v(b)
set wr_singlescale
set wr_vecnames
wrdata clean.dat v(a) v(b)
.endc
.end
