# Power-on reset let go too early on a slow supply ramp

The clock monitor's timer starts empty, which reads as a lost clock, so it gives a reset
after a fast supply ramp. On a 1 ms ramp with CLK running, the charge pumps start to
fill the timer as soon as their PMOS switches conduct, and CLK_LOST fell for good at
0.72 V (tt). It had never been higher than 0.75 V, too low for the sequencer's flops,
whose PMOS devices barely conduct there, so their state after the ramp was left to
chance.

A supply detector now holds the timer empty until VDD passes about two NMOS
thresholds: a divider puts 0.44 VDD on an NMOS whose drain, pulled up by a resistor,
drives a second NMOS across the timer. It lets go at 1.27 V (tt), 1.40 V (ss_cold) and
1.12 V (ff_hot) in a DC sweep, and on the 1 ms ramp CLK_LOST falls at 1.21 V, 1.34 V and
1.05 V. The detector takes about 1.2 uA from VDD at all times, also in power-down.
