# Guard: a PMOS bin with a negative Pclm at ss

The guard's gain-stage load was first a PMOS of w = 1 and l = 8. Run with ngspice's model
checks on, the guard at ss_cold stopped at the first op: `Fatal: Pclm = -0.00876203 is not
positive` for that device's bin (pshort_model.25). signoff's start-up file sets
`ng_nomodcheck`, so the guard bench ran through it and printed figures with a channel-length
modulation of the wrong sign in that device.

The load is now w = 2 and l = 8, the size of the guard's other PMOS current sources, which
moved no trip point and no supply current (the load carries no current while the fault
line is low). With the model checks on, the guard bench's
deck (extracted core, bias block and guard) runs with no fatal message at tt, ss_cold and
ff_hot, and reads the same figures as under signoff. We check new device sizes this way,
because signoff's runs will not report such a bin.
