# Main bench: a looser step control moves SFDR

Two thirds of the whole-circuit transient's time points fall in the 25 ns after each clock
edge, most of them shorter than 0.1 ns. ngspice sets the truncation tolerance to 1 as soon
as an XSPICE device is in the deck (the sequencer's d_cosim is one), against 7 without, and
the charge tolerance's floor of 1e-14 C holds the step down on the small nodes of the
buffers and switches at each edge. Setting the truncation tolerance back to 3 (xtrtol) and
raising the floor to 1e-13 C (chgtol) took the trim run to about half the time of KLU with a
15 ns step. Against that setting the main bench at tt read DC, amplitude, supply current,
burst and body currents within 0.001 uA, 0.006%, 0.01 uA, 0.0001 uA and 0.0001 uA.

SFDR did not hold. The main bench at tt read 63.98 dB against 63.63 dB, and at the trim
point the study moved it by 0.12 dB at tt but 0.29 dB at ss_cold and 0.27 dB at ff_hot.
Either option alone moved it by up to 0.75 dB (xtrtol 3 at ff_hot) or 0.59 dB (chgtol at
ff_hot), against 0.2 dB allowed. The spurs are 64 dB below the carrier, about 30 nA, and
the charge that each edge puts into the arrays sets them, so the step control at the edges
is what the figure depends on.

Fix: a run steps coarse (xtrtol 3, chgtol 1e-13) and turns fine (trtol 1, chgtol 1e-14,
which is KLU alone) from half a period before each window that gives SFDR to the end of
that window. ngspice copies a `tran` command's options when the command starts, so an
option set while paused only holds in a run started with `run` from the deck's own `.tran`
card (`tests/test_ngspice.py` checks that it holds). The largest step stays 15 ns
throughout, because a run cannot change it. At tt the fine window then read SFDR 63.630 dB,
amplitude 50.4914 uA and DC 0.1291 uA, as a run that is fine all through (63.629 dB); with
the switch only 5 us before the window it read 0.04 dB lower. Against KLU alone, the main
bench at tt and at ss_cold read every figure of the nominal chain, and at ss_cold the trim
coverage figures of the first two samples, within 0.012 dB, 0.013% and 0.0017 uA, with the
same codes; the samples' SFDR was not compared, for want of a record per sample.

Looser coarse settings save little, because the coarse run is already near the floor that
the 15 ns step and the clock's breakpoints set (13000 to 13900 points in the study's trim
run against 13911). xtrtol 7 or chgtol 1e-12 in place of 3 and 1e-13 moved amplitude by up to
0.033% and 0.060% at ff_hot. Adding reltol 2e-3 read within 0.03% in the study, but in a
scratch corner run at tt the bias did not start: the first window failed its settling check
with the amplitude 17% off the period before.

The disabled-current bench, which reads a DC current only, steps coarse all through: at tt
it read 2.354 nA against 2.355 nA in 0.57 of the time.

Runs: `make solver-study` (doc/solver-study.md); the disabled-current bench at tt
(`signoff sim signoff/stivra.toml off --corner tt`) with both settings; the main bench
(`signoff sim signoff/stivra.toml main`) at tt with no samples, coarse all through and KLU
alone, and at tt and ss_cold with two samples, coarse and fine; scratch runs of the main
bench's corner run at tt for the switch time and the reltol trial, not kept. All on
2026-12-23, extracted core.
