# Stivra

Stivra is a hard macro for a wearable bioimpedance chip, on SKY130 with 1.8 V devices.
It drives a 50 kHz differential sine current of 50 uA peak into skin electrodes, from a
clock at 32 times the output frequency. Odd harmonics fold to DC in the chopper
demodulator that follows it, and DC current left in tissue is a safety fault, so
linearity and offset matter most. Offset and amplitude are trimmed in production by a
procedure that comes with the macro.

```
CLK ─► seq (SV) ─ act/idle[P,N][7:0], rst, pd ─► scgen ─► lpf1 ─► lpf2 ─► core ─► OUTP/OUTN
EN ───┘      ▲ clk_lost                            │                       │  reference, driver,
VREF ─► bias (beta multiplier, start-up) ──────────┴── bias lines ─────────┘  R_S, trim DAC, CM loop
AMP[3:0] ─► scgen C_F trim                         OFS[4:0] ─► core trim DAC
```

A 32-phase sequencer steps two sine-weighted arrays of 64 MIM units into a fully
differential folded-cascode integrator, which gives a 32-step staircase. Two
first-order active-RC sections at 125 kHz take out most of the images at 31 and 33
times the output frequency. A closed-loop driver turns the filtered voltage into
current through a 5 kOhm sense resistor, and a differential-difference amplifier holds
the mean of the outputs at VREF. A 5-bit current DAC in the driver trims the offset and
four binary capacitors trim the integrator's feedback capacitor.

## Results

Every figure below comes from the `signoff run signoff/stivra.toml` that `.ci/run` made
on a clean clone on 2026-12-22 (SIGNOFF OPEN), on the schematic: no block is drawn yet,
so nothing is extracted. The whole circuit is on transistors and the sequencer is
co-simulated in Icarus. The main bench trims each corner and each of six
fixed-seed mismatch samples at 27 C and 1.8 V, then runs the corner with those codes.
Samples give the range over the six. No figure here comes from a model, because the
model is not built yet.

| Row | Limit | tt | ss_cold | ff_hot | Samples (18) |
|---|---|---|---|---|---|
| Output period (function, function_tt) | 31.99 to 32.01 clocks | 32.000 | 32.000 | 32.000 | |
| SFDR, harmonics 2 to 9 at 50 kHz (sfdr_50k) | at least 50 dB | 65.0 | 63.6 | 65.0 | 61.8 to 65.3 |
| DC output current after trim (dc_current, trim_coverage_dc) | at most 0.5 uA | 0.129 | 0.124 | 0.138 | 0.018 to 0.207 |
| Amplitude at 27 C and 1.8 V (amplitude_trim_point) | 49 to 51 uA | 49.43 | 49.50 | 50.38 | 49.27 to 50.54 |
| Amplitude at the corner (amplitude) | 46 to 54 uA | 49.43 | 51.06 | 48.42 | 48.25 to 51.15 |
| Chosen codes OFS / AMP | | 15 / 7 | 15 / 0 | 16 / 15 | OFS 11 to 18 |
| Output impedance of each side (output_impedance) | at least 1 MOhm | 3.37 | 3.98 | 2.50 | |
| Enable to amplitude within 2% (enable_time) | at most 100 us | 42.5 | 46.9 | 42.5 | |
| Supply current (supply_current) | at most 850 uA at tt | 563 | 439 | 755 | |
| Current out of an output with EN low (disabled_current) | at most 10 nA | 0.21 | 0.22 | 0.86 | |
| Phase margin, generator (stability_scgen) | at least 45 deg | 85.0 | 82.4 | 83.0 | |
| Phase margin, filters (stability_lpf) | at least 45 deg | 57.3 | 64.5 | 50.3 | |
| Phase margin, driver and reference (stability_driver) | at least 45 deg | 59.0 | 51.8 | 67.0 | |
| Phase margin, common-mode loop (stability_cm) | at least 45 deg | 74.7 | 71.0 | 76.3 | |
| Bias start-up (startup) | at most 10 us | 0.20 | 0.24 | 0.18 | |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | |
| Model agreement, SFDR at 10 kHz, THD 2 to 33 | | not built | | | |
| Sequencer routing and slack in the stock flow | | not built | | | |

The project adds three rows of its own:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Average current of a whole burst, enable to power-down (burst_charge) | at most 0.5 uA | 0.145 | 0.139 | 0.157 |
| Supply at which the power-on reset lets go, 1 ms ramp (power_on_reset) | 1.0 to 1.55 V | 1.21 | 1.34 | 1.05 |
| Clock-loss timeout (clock_monitor_timeout) | 3 to 8 us | 5.35 | 7.36 | 3.76 |

Note that the amplitude code sits at the end of its range at ss_cold (0) and at ff_hot
(15) for every sample, as the design review expected. The trim still lands within 0.8 uA
of 50 uA there, but a further shift of the resistor corners would leave the window.

The SFDR and output impedance rows ask for the extracted driver. The core is not drawn
yet, so both are met only on the schematic and stand in `signoff/pending`. The output
impedance is measured on the core alone. The enable time is taken from one-period
windows of the load current, so it includes one period (20 us) of window lag on top of
the 32-clock wait. The main bench also prints the DC current into a body tied to VREF
(about 1.3 uA at tt) and to VSS (about 87 uA at tt), which is why the body must float or
be AC-coupled. That CI run took 24 minutes on 8 cores, 22.6 of them in the benches. A
whole-circuit transient of 50 us at tt, run by hand outside CI, took 60 s of wall time
on one core of this machine with the other cores idle, about 24 s per 20 us.

Not run yet: the crossing runs of each block's shortest bench (slow and cold at 1.98 V,
fast and hot at 1.62 V, passives against transistors), which only the clock monitor has
had, and the model.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 1.6 MHz, 32 times the output frequency |
| EN | input | high runs the macro; low stops it at the end of the current period, drives the filter tail out for 32 clocks, then powers it down |
| VREF | input | 0.9 V from a source of up to 1 kOhm: array reference, output common mode and the driver's reference current |
| OFS[4:0] | input | offset code, offset binary, 0.256 uA a step at the load |
| AMP[3:0] | input | feedback capacitor code, 0.8 to 1.2 C_F0 in equal steps |
| OUTP, OUTN | output | differential current, common mode at VREF |

The body (the node where the two electrode loads meet) must float or be AC-coupled. The
common-mode loop holds the mean of the outputs at VREF, and a body tied to a fixed
voltage takes the loop's correction current.

## Trim

The tester reads the DC output current at two OFS codes and the amplitude at one AMP
code, at 27 C and 1.8 V, and `python3 -m stivra.trim` (with `python` on PYTHONPATH)
turns the readings into codes:

```
PYTHONPATH=python python3 -m stivra.trim --offset 8:-0.048 --offset 23:3.792 --amplitude 7:50.4
ofs = 8
amp = 7
```

It refuses readings that give a DAC step far from 0.256 uA (a swapped or garbled
reading) and codes beyond the ends of either DAC, rather than clipping them.

## Setting up and running

The machine needs ngspice, Icarus Verilog, the sky130A kit under `$PDK_ROOT` and the
sign-off command `signoff`, which the project uses as its sign-off and does not contain.
On a fresh machine:

```
python3 -m pip install -r requirements.txt && make     # gm/ID tables and the compiled sequencer
make test                                              # pytest, then signoff run on signoff/stivra.toml
```

`bash .ci/run` does both, after installing what it needs. Only `SIGNOFF PASS` on the
last line of `signoff run` is signed off. `SIGNOFF OPEN` means that every check that
failed stands in `signoff/pending`, which CI prints at its end.

While designing, one bench at one corner is run with
`signoff sim signoff/stivra.toml BENCH --corner tt --samples 0`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top netlist `stivra.spice` |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | sign-off benches (decks and command benches) and block testbenches |
| python/stivra/ | trim procedure and waveform measurements |
| tests/ | pytest tests, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| tools/ | the gm/ID table generator (`make gmid`) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and notes on design failures |
