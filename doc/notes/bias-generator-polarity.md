# Generator ran at a sixth of its amplitude in the whole circuit

The first whole-circuit transient at tt gave 49 mV of differential peak at the generator
output, against 287 mV in the generator's own testbench, and 8.5 uA at the load. The
sequencer lines were correct. The generator's OTA takes its bias into an NMOS diode, so it
needs a current sourced into its IB pin, while every bias output was an NMOS sink. The
pin sat near VSS and the OTA ran starved.

The bias block's generator output is now a PMOS mirror of pbias that sources 10 uA; the
other three outputs still sink. The same transient then gave 0.286 V at the generator,
49.5 uA at the load and 64.5 dB SFDR once settled.
