# Core driver loop compensation

The first run of the stability bench's core deck (`benches/signoff/loops/core.sp`) showed both driver loops crossing over at 54 MHz with 26 degrees of phase margin, while the loop gain at 50 kHz was 47 dB.

The folded-cascode amplifiers were meant to be compensated by the gate capacitance of the output PMOS. That gate follows node A, because the output PMOS acts as a source follower into A, so its Cgs is bootstrapped and hardly loads the amplifier output.

A 0.8 pF MIM capacitor from each output PMOS gate to VSS now sets the crossover near 7.5 MHz with 80 degrees of margin at tt. The loop gain at 50 kHz is 42 dB, and the SFDR of the load current at tt is 72 dB (core_tran run).
