Step control set while paused: an XSPICE gain block in an RC ladder

V1 a 0 SIN(0 1 200k)
R1 a b 1k
C1 b 0 1n
A1 b c amplifier
.model amplifier gain(gain=1)
R2 c d 1k
C2 d 0 1n

* the coarse setting; the test sets fine tolerances while the run is paused
.options xtrtol=3 chgtol=1e-13
.tran 10n 1m 0 1u
.end
