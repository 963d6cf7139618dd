| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Combining gain over one input alone | at least 5.0 | 6.02 | dB | ss_cold | 6.02 | 6.11 | met on the schematic |
| Inter-path timing error | at most 20 | 31.2 | ps | ss_cold code=12 | 0.8 | 31.2 | missed on the schematic |
| From wake request until the output is within 1 dB of final | at most 200 | 23O | ns | tt | 130 | 230 | missed on the schematic |
| Model against the transistors | at most 0.5 |  | dB |  |  |  | not measured |
| Noise figure \| an estimate | at most 20 | 32.3 | dB | tt | 31.3 | 32.3 | missed on the schematic (stretch) |
| Smallest time from the ending phase to the next window change | at least 0 | 419 | ps | ss_cold | 419 | 464 | met on the schematic |
| Antenna and resample pulses out of their slots | at most 0 |  |  |  |  |  | not measured |
| Share of a branch's previous sample left on C_R, "after" one resample | at most 0.06 | 0.052 | | tt sample 2 | 0.051 | 0.052 | met on the schematic |
