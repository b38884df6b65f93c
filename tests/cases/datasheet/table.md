| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain of a 10 MHz tone | at least -1, at most 1 | 0.6 | dB | slow_cold | -0.2 | 0.6 | met on the schematic |
| cutoff at both ends of the tune input | at least 120 | 125 | MHz | slow_cold vtune=0.25 | 125 | 400 | met on the schematic |
| passband error | at most 1 | 1.2 | dB | tt sample 2 | 0.3 | 1.2 | missed on the schematic |
| model cutoff against the transistors | at most 5 |  | % |  |  |  | not measured |
| one-sigma spread of the residual | at most 1.5 | 0.8 | % of g | tt, sigma of 3 samples | 0.8 | 0.8 | met on the schematic |
