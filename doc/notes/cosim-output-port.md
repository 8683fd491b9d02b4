# Sequencer co-simulation stalled in ngspice

The first co-simulation wrapper gave the sequencer one 34-bit output vector. ngspice
never left the initial transient solution. Trials with a 4-bit counter showed that
ivlng runs with up to 32 output bits and stalls at 33. Splitting the sequencer into two
d_cosim instances does not work either, because libvvp can be started only once in one
ngspice process ("This VVP simulation has already run and can not be reused").

The wrapper now has one input vector and two output ports, 32 lines and 2 controls, in
one d_cosim instance. d_cosim maps each port's nodes from the most significant bit
down, so the wrapper reverses the line order to match the netlist (ACTP0 first). One
consequence for benches: a deck can hold only one copy of the whole circuit, so cases
that need two copies run one after the other in the same transient.
