| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Share of a branch's previous sample left on C_R after one resample | at most 0.06 | 0.049732 |  | ff_hot | 0.047783 | 0.049732 | met |
| Mixer time constant, 50 ohm source and one switch onto C_H | at most 150 | 145.8 | ps | ss_cold | 94.78 | 145.8 | met |
