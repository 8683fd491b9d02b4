* rc for a paused run: the source steps down at 6 us once the pause has altered it
V1 a 0 PWL(0 0 1u 0 1.002u 1)
R1 a b 1k
C1 b 0 1n
.end
