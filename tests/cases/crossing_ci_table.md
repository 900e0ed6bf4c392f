| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output distance from either rail | at least 200 | 280.17 | mV | ff_hot | 280.17 | 1540.9 | met |
| Loop phase margin | at least 15 | 50.25 | deg | ff_cold | 50.25 | 90.586 | met |
| Start-up time | at most 50 | 4.45 | ms | tt | 0.9496 | 4.45 | met |
| Supply current, typical | at most 1000 | 39.002 | nA | tt | 39.002 | 39.002 | met |
| Transient gain at 1 nA | at least 0.5, at most 1.5 | 1.0579 | V/dec | tt | 0.95555 | 1.0579 | met |
| Fine figure | at most 10 | 8 | mV | tt | 2 | 8 | met |
| Edge figure | at most 10 | 9 | mV | ff_hot | 3 | 9 | met |
