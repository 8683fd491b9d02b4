| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SFDR over harmonics 2 to 9 at 50 kHz | at least 50 | 55.5 | dB | ss_cold | 55.5 | 64 | met on the schematic |
| DC output current after trim, every mismatch sample | at most 0.5 | 0.3 | uA | ss_cold sample 1 | 0.05 | 0.3 | met on the schematic |
| amplitude after trim, at the corner | at least 46, at most 54 | 47 | uA | ff_hot | 47 | 53 | met on the schematic |
| model against transistors, SFDR at 50 kHz | at most 3 |  | dB |  |  |  | not measured |
