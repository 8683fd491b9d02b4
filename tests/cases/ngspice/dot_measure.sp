* failed .meas: v(b) never reaches 2 V
V1 a 0 PULSE(0 1 1n 1n 1n 5n 20n)
R1 a b 1k
C1 b 0 1p
.tran 10p 10n
.meas tran cross when v(b)=2 rise=1
.end
