# Model: the driver's third harmonic is dynamic

A first model of the driver used only its DC transfer, a polynomial fitted to a DC sweep of the extracted core. It put the driver's HD3 at -79 dBc for 50 uA, while a transient of the extracted core alone, driven by a clean 50 kHz sine of 0.25 V differential at tt, gave -69.8 dBc. That transient was a one-off deck, not kept.

The cause is the loop of each driver amplifier. Its gain at 50 kHz is only a few hundred, because its single stage drives the 0.8 pF on the output PMOS gate, so node A lags its input by the gate's swing divided by that gain. The gate must swing 0.17 V with a strong square-law bend to carry 30 to 130 uA, and the lag carries that bend into the voltage across R_S. The error grows with frequency, so a DC sweep cannot see it.

The model now subtracts loop_ns times the rate of the gate drive (the difference of the two gate voltages, each a polynomial from the same DC sweep) from lpf2's output before the DC transfer. loop_ns comes from an AC run at 150 kHz, as the quadrature part of the input error over the gate drive (22.3 ns at tt). With it the driver alone reads -71.2 dBc against the transient's -69.8, and the whole model agrees with the whole-circuit transient within 0.7 dB at tt and ss_cold (model bench). The small-signal ratio varies by 5% at most across +/-0.3 V of input, so one point at rest is used.
