# Transistor SFDR at ff_hot moved between two builds of the same commit

The clean-clone CI runs at commit a5fa1df and commit 532485f (which changed only the
README) read the model bench's transistor SFDR at ff_hot as 63.09 dB and 63.15 dB. The
bench is a fixed deck with a fixed seed, and every other figure of both runs was the
same as far as the README prints them.

Cause: Magic writes the extracted wire capacitors in an order that changes from one
extraction to the next. Three `make layout` builds of the same GDS gave the same 140
devices and the same 808 capacitors, with the same nodes and values, but with the
capacitors in a different order each time. The order of a netlist's elements sets
ngspice's matrix order, and over a long transient that moves the last digits. With the
work tree's build, `signoff sim signoff/stivra.toml model --corner ff_hot` read
63.087 dB. With the CI clone's `build/layout/stivra_core.spice` copied in, the same
command read 63.146 dB. At tt both builds read 63.970 dB, and the stability bench at tt
read the same margins with either build.

Fix: `layout/stivra_core_extract.tcl` sorts the capacitor lines and numbers them again
before it writes `build/layout/stivra_core.spice`. Two builds then differed in one
printed digit of one capacitor (73.99805f against 73.99804f), because Magic's sums
still vary now and then. The clean-clone CI run at commit 4340905, the first after this fix,
read 63.089 dB at ff_hot, as did the model bench at ff_hot on a sorted build in the work
tree; the CI figures in the README, the model document and the
datasheet come from that run.
