# Tied-body runs: a return that lost its starting state

Each body-tied burst of the main bench is followed by a run in which the application
circuit's capacitors give back the burst's charge through the 470 kOhm resistors. That run
was first a whole-circuit deck with EN low and the clock stopped, starting from the burst's
last node voltages through `.ic`. ngspice's operating point starts with the sequencer's
outputs low, so the macro is enabled there, and at ss_cold gmin and source stepping failed
and the fallback did not hold the `.ic` values: the outputs started at 0.677 V instead of
0.902 V. The capacitors then discharged 0.23 V of common mode through the body, the return
read +50 nC instead of about -0.12 nC, and body_tied_dc read 0.193 uA at ss_cold in the
clean-clone CI run of commit 9f8ed5f, where tt and ff_hot read 0.34 and 0.50 nA.

Once the sequencer has powered the macro down, each output carries at most the disabled
current, which the off bench reads near 1 nA at ff_hot, so the return now runs on the
application circuit alone (VREF through its 1 kOhm, the resistors, the capacitors with their
insulation, the bench load and the tie), with Gear integration and a 200 us step. It has no
operating point to lose, and it takes a fraction of a second.
