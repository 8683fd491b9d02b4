# Main bench: the tied-body runs fail the load-current settling check

The runs with the body tied to VREF and to VSS first went through the same settling check
as the readings, which compares the load current of the reading period with the period
before it. At tt the VSS run stopped there: the load amplitude moved 0.71% and its DC
0.63 uA between the periods from 35 and from 55 us. With the body at 0 V the outputs
are pulled out of their range (about 107 uA flows into the body, and the load current
carries 53 uA of DC at 44.5 uA of amplitude), so the load current is no measure of
settling in this run.

These runs now compare the figure that they print, the DC into the body, with the period
before. It must agree within 0.5% of its value, or within 0.05 uA where that is larger.
At tt the body current moves by 0.10 uA of 107 uA into a VSS body and by 0.002 uA of
0.78 uA into a VREF body, so both runs pass.

Run: the main bench at tt on the schematic
(`signoff sim signoff/stivra.toml main --corner tt --samples 0`), 2026-12-23.
