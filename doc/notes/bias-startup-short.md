# Bias start-up held the loop at a false point

The first start-up device ran from pbias to nbias. At ss_cold (1.62 V, -20 C) the
operating point of the bias alone settled with 0.32 uA out of each bias pin instead of about 7 uA: the
start-up device stayed on, shorted pbias to nbias, and the stack of one PMOS diode and
one NMOS diode left nbias at 0.59 V, too low to turn the sense pull-down on.

The start-up device now pulls pbias towards VSS only, and the sense pull-down is twice
as wide, so the loop leaves the zero state through its own PMOS mirror and the sense
node falls once nbias rises. The same run then gives 9.8 uA at tt, 7.1 uA at ss_cold and
14.2 uA at ff_hot, with the sense node below 20 mV at every corner.
