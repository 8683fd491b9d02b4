# Guard bench: sweeps and resets on the whole core

The guard bench holds the extracted core, its bias and the guard, and reads the guard's trip
points from two more guard copies whose inputs are swept. Its first version swept those
inputs with `dc` from 0 V to VDD in 2 mV steps and took each body case after `alterparam`
and `reset`. At tt `signoff sim signoff/stivra.toml guard --corner tt --samples 0` took
485 s of CPU (2026-12-24, core extracted). Narrowing the sweeps to 20 mV steps over the two
ranges where the trip points can lie still cost about 19 s a corner under signoff's start-up
file, because every DC point failed Newton from the last one and went through gmin stepping
(45,305 iterations for 25 points), and a reset before each body case cost about 2 s more.

The trip points now come from one transient in which the probes' input ramps from 0.2 to
0.46 V and from 1.3 to 1.76 V, each in 200 us, with the core at rest. Ramps of 100 us and
of 400 us read the trip points within 4 mV of each other at tt. The body cases change the tie with `alter`,
so that each op starts from the last one. ngspice now takes 3.6 to 4.1 s of CPU a corner on
the bench's deck. A trip point outside the ramps finds no crossing and fails the bench.

Two traps of ngspice's control language cost a run each. In `let flag = v(fault) > half`
the `>` redirects the output to a file named `half`, so the comparison must be written `gt`.
Each analysis makes a new plot and hides the vectors made in the last one, so figures that
one analysis hands to the next (the supply, the trip points, the running worst cases) are
kept with `set` as variables.
