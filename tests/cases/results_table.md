| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transient gain at 1 nA | at least 0.5, at most 1.5 | 1.0579 | V/dec | tt | 0.95555 | 1.0579 | met |
| Bandwidth at 100 pA | at least 500 | 527.59 | Hz | ss_hot | 527.59 | 725.19 | met |
| Overshoot on a +20 % step | at most 25 | 16.705 | % | ff_cold | 0.989 | 16.705 | met |
| Output distance from either rail | at least 200 | 280.17 | mV | ff_hot | 280.17 | 1540.9 | met |
| Loop phase margin | at least 15 | 50.25 | deg | ff_cold | 50.25 | 90.586 | met |
| Model bandwidth against the transistors | at least -20, at most 20 | 0.138 | % | ss_hot | -0.042136 | 0.138 | met |
