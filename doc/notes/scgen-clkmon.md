# scgen: clock monitor as power-on reset

The monitor has to read a discharged timer as a lost clock, so the timer is charged by the clock and discharged by a resistor.
Two 0.66 pF pump capacitors charge to VDD on alternate clock phases and share their charge with the 1.94 pF timer, one on each edge, and a res_high_po resistor of about 3.6 MOhm discharges it.
A Schmitt trigger with LVT PMOS switches at 51 to 58% of VDD on the way down and 63 to 66% on the way up. A standard PMOS put the falling threshold at 31 to 42% of VDD, which moved the timeout too much over the corners.

Each edge adds only about a quarter of the remaining swing, so the timer needs a few clock cycles to pass the upper threshold after power-up, and CLK_LOST is still high when a 1 us supply ramp ends.
The monitor draws no bias. Its resistor takes about 0.45 uA while the clock runs and nothing once the timer has run down.

| Case (clkmon) | t_lost_us | t_por_us |
|---|---|---|
| tt | 5.34 | 0.90 |
| ss_cold | 7.35 | 1.51 |
| ff_hot | 3.76 | 0.88 |
| ff_hot at 1.62 V | 3.50 | 0.90 |
| ss_cold at 1.98 V | 7.55 | 1.20 |

The window is 3 to 8 us, so the margin is about 0.5 us at each end. The PD-low run gives the same figures.
