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

RESULTS_TABLE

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
