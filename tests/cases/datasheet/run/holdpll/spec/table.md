| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest band reaches down to 0.6 GHz | at most 0.6 | 0.55 | GHz | ff_cold | 0.25 | 0.55 | met on the schematic |
| Loop bandwidth at each ratio | at least 2, at most 6 | 2.5 | MHz | ff_cold | 2.5 | 4.75 | met on the schematic |
| Output duty cycle | at least 47, at most 53 | 51.5 | % | ss_hot sample 2 | 48.5 | 51.5 | met on the schematic |
| Standby exit to lock flag | at most 1 | 0.3 | us | ss_hot temp=125 | 0.2 | 0.3 | met on the schematic |
| Supply power at 0.8 GHz in lock | at most 10 | 2.5 | mW | tt | 2.5 | 2.5 | met on the schematic |
| Every pump code within 10% | at most 10 | 3.5 | % | ss_hot | 1.5 | 3.5 | met on the schematic |
| Failing cases of the logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Lowest band, slow and cold | at most 0.6 | 0.245 | GHz | ss_hot temp=-40 | 0.245 | 0.245 | met on the schematic |
| Worst setup slack | at least 0 |  | ns |  |  |  | not measured |
