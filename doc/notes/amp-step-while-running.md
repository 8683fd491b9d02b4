# AMP code stepped while the generator runs

To save a start-up per chain, the main bench now takes the read-back at the trim point in
the same transient as the two offset readings: the run pauses, the trim procedure picks
the codes, and the OFS and AMP pins step before the run goes on. In the first try the
pins stepped 0.1 us after the pause, at an arbitrary step of the staircase. At tt the
read-back window 23 us later then read 0.95% of amplitude and 0.39 uA of DC away from the
period before it, and the bench stopped.

The integrator is reset only when the sequencer leaves IDLE. A new C_F inherits the charge
of the old one, so the staircase jumps by the ratio of the two capacitors and carries the
error into the filters and the driver, and the output takes more than two periods to lose
it. An OFS step alone settles within 3 us, as the second offset reading shows.

The pins now step in the middle of step 0 or step 16, where the arrays are idle and the
integrator holds no signal charge. Stepped there, the read-back matches a fresh run at the
same codes within 0.001% of amplitude and 0.0002 uA of DC from 10 us after the step. A
tester that changes AMP while EN is high sees the same tail, so the datasheet's trim
procedure asks for AMP to change with EN low.

Run: the main bench's trim run at tt on the extracted core, driven by hand in ngspice's
pipe mode with the step at 118.1 us, at 124.07 us (step 0) and at 134.07 us (step 16),
2026-12-23.
