# Output noise

Stivra's output noise near 50 kHz is an estimate. ngspice has no periodic noise analysis
and its devices are silent in transient, so we run `.noise` on everything that is
continuous in time (bias, both filter sections, the drawn core and the bench load) and
add the generator's sampled kT/C noise by hand. Every figure is the load current
(i(OUTP) - i(OUTN))/2, which with the body floating is the current of either side.

## Method

`benches/signoff/noise.sp` is the sign-off bench `noise` of `signoff/stivra.toml`, so it runs at
every corner with the extracted core. It wires stivra_bias, two stivra_lpf sections and
stivra_core as the top netlist does, with the top netlist's wire loads, OFS at 15 and
VREF from a 1 kOhm source. Each side carries the bench load (200 Ohm in series with
1 kOhm parallel 10 nF), and the body floats through 1 GOhm. A 0 V source in series with
each load feeds a current-controlled voltage source of 1e6 V/A, so `.noise` on that
voltage reads directly in pA/sqrt(Hz) (1 uV/sqrt(Hz) is 1 pA/sqrt(Hz)).

The generator is replaced by a DC source at VREF behind its own output impedance, 1347 Ohm
a side. That value comes from `benches/design/scgen_zout.sp`, an AC check of the generator in
its hold state (rst low, every line static, AMP code 7), which reads 1347 Ohm at tt,
1664 Ohm at ss_cold and 1133 Ohm at ff_hot, nearly resistive. Against lpf1's 1 MOhm input
resistors the spread changes nothing, so the tt value stands at every corner. The two
resistors are kept out of `.noise`, because the generator's noise is the kT/C figure.

We checked first that the kit's res_high_po makes thermal noise in `.noise`, because the
filter resistors turned out to carry most of the noise. `benches/design/res_noise.sp` reads one
1 um by 786.6 um segment of the filter resistor and an ideal resistor of the same value
against 4kT/R at the run's temperature. Both give a ratio of 1.000 at all three corners
(255.9, 282.1 and 228.0 kOhm at tt, ss_cold and ff_hot), as recorded in "Thermal noise of
res_high_po in .noise against 4kT/R" (`signoff sim benches/design/design.toml res_noise`,
2026-12-23).

`.noise` runs from 49 to 51 kHz in 10 Hz steps. in_density_pa is the density at 50 kHz,
and in_band_na is the rms over 49.0 to 49.99 kHz and 50.01 to 51.0 kHz, integrated by the
trapezoidal rule. At tt the eight 1 MOhm filter resistors give about 66 pA/sqrt(Hz) of the
72 pA/sqrt(Hz), split evenly between lpf1 and lpf2 (a one-off run of the same deck with
ngspice's per-device summary, schematic core). A hand check agrees: each resistor gives
sqrt(4kTR) = 129 nV/sqrt(Hz) times the section's 0.928 at 50 kHz, two of them a side,
which is about 0.33 uV/sqrt(Hz) differential after both sections, or 66 pA/sqrt(Hz)
through 1/R_S. The MOSFETs of the op-amps and the core make up the remaining 26
pA/sqrt(Hz) in root-sum-square.

## Generator kT/C

C_u is read at each corner from one 3 um by 3 um cap_mim_m3_1 in the deck. The array is
64 units a side and C_F0 is 203.75 units. Two terms are counted on each side.

The array term assumes that each half clock the whole array freezes a charge of variance
kT C_array, which reaches the output through C_F. That is pessimistic, because at most 13
units change in a step, and a unit that keeps its plate connected is not sampled. Two
samples a clock fold into 0 to 800 kHz.

The reset term is kT/C_F, sampled when the reset across C_F opens at steps 0 and 16 and
held for half a period. A sample held for 10 us has a sinc of the hold of 0.637 at
50 kHz.

The two sides are independent, so the differential density is twice that of a side. The
filters' gain at 50 kHz, read from an AC run of the same deck, and 1/R_S with R_S = 5 kOhm
then give the load current. The numbers at tt:

| Step | Value at tt |
|---|---|
| C_u, C_array = 64 C_u, C_F = 203.75 C_u | 19.85 fF, 1.270 pF, 4.043 pF |
| kT at 300.15 K | 4.144e-21 J |
| array, one sample a side: kT C_array / C_F^2 | 3.22e-10 V^2 (17.9 uV rms) |
| array density a side: 2 samples / 800 kHz | 8.05e-16 V^2/Hz (28.4 nV/sqrt(Hz)) |
| reset, one sample a side: kT/C_F | 1.025e-9 V^2 (32.0 uV rms) |
| reset density a side: 2 / 100 kHz x 0.637^2 | 8.31e-15 V^2/Hz (91.1 nV/sqrt(Hz)) |
| differential: 2 x (array + reset) | 1.82e-14 V^2/Hz (135 nV/sqrt(Hz)) |
| load current: x (0.8606 / 5 kOhm)^2 | 5.40e-22 A^2/Hz (23.2 pA/sqrt(Hz)) |
| band: x 1980 Hz | 1.03 nA rms |

## Results

Run: `signoff sim signoff/stivra.toml noise --corner tt,ss_cold,ff_hot -j 2`, 2026-12-23,
extracted core, the other blocks as schematics. The last row is the ratio of 50 uA peak
(35.4 uA rms) to total_band_na.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| in_density_pa, .noise at 50 kHz (pA/sqrt(Hz)) | 71.7 | 60.0 | 86.0 |
| in_band_na, .noise over the band (nA rms) | 3.19 | 2.67 | 3.83 |
| ktc_density_pa, by hand (pA/sqrt(Hz)) | 23.2 | 18.3 | 29.3 |
| ktc_band_na, by hand (nA rms) | 1.03 | 0.81 | 1.30 |
| total_band_na, root-sum-square (nA rms) | 3.35 | 2.79 | 4.04 |
| filters' gain at 50 kHz | 0.861 | 0.802 | 0.908 |
| driver transconductance (uS) | 201 | 182 | 227 |
| C_u (fF) | 19.85 | 23.48 | 16.61 |
| signal to noise over the band (dB) | 80.5 | 82.0 | 78.8 |

The density is highest at ff_hot, where the temperature and the driver's higher
transconductance outweigh the lower resistor values.

## What the estimate leaves out

- The generator's OTA and switch noise. A `.noise` of the generator in its hold state
  (scgen_zout) reads 43.1, 41.7 and 45.8 nV/sqrt(Hz) differential at 50 kHz at tt, ss_cold
  and ff_hot. At tt that is 7.4 pA/sqrt(Hz) at the load and 0.33 nA in the band, which
  would lift total_band_na from 3.35 to 3.37 nA. It stays out of the total, because the
  sampling also folds the OTA's wideband noise into the band, and that part was not
  estimated.
- The reset's kT/C_F leaves out the OTA's own noise while the reset is closed.
- The filters and the core are analysed at rest, at OFS 15 and with no signal, so noise
  that the 50 uA swing modulates is not counted.
- Flicker noise below the band, and its upconversion by the switching, is not counted,
  because `.noise` covers only 49 to 51 kHz.
- The clock's jitter, which adds phase noise to the staircase, is not estimated.
- The kT/C path uses R_S = 5 kOhm and C_F0 at every corner, while the deck reads 182 to
  227 uS for the driver and the trim moves C_F by up to 20%, so the kT/C figures can be
  off by up to about 20% at ss_cold and ff_hot.
- Mismatch samples are not run.
