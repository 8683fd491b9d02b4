# Guard: operating points that never converged

The first clean-clone CI run with the output guard in the top netlist lost the main bench's
corner run at ss_cold, the trim runs of three mismatch samples, the corner runs of five
ss_cold samples, the model bench's transistor run at ss_cold and two crossing runs. Each one
stopped at its first operating point with `Too many analog/event-driven solution
alternations` and then `Too many iterations without convergence`. The decks that ran through
to the end read the same figures as before the guard.

The guard's fault line goes through an adc_bridge into the co-simulated sequencer. The
operating point of these decks needs gmin and source stepping, and at each step the
comparators' outputs moved, so the bridge handed the sequencer a new input and ngspice
counted one more alternation between the analog and the event-driven solutions. With the
bridge's input tied to VSS instead, the same ss_cold deck converged. Raising ngspice's limit
on alternations (maxopalter=200) did not help, and the run was stopped after ten minutes.

The guard now passes its fault on only while EN is high (a NAND and an inverter after the
comparators). Every deck starts with EN low, so the line holds still during the operating
point. Only a running macro is judged anyway, and the sequencer already ignores the line
outside RUN. Runs of the failing decks' first 0.3 us with the gated guard converged in all
eight cases (2026-12-24), and the guard bench read the same trip points and margins at tt,
ss_cold and ff_hot (`signoff sim signoff/stivra.toml guard --corner tt,ss_cold,ff_hot`).
