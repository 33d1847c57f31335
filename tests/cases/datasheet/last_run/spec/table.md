| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| falling VOUT at which PGOOD first decides low | at least 1.08, at most 1.128 | 1.098 | V | ss_hot | 1.098 | 1.104 | met on the schematic |
| VOUT after wake-up | at least 1.164, at most 1.236 | 1.1934 | V | ss_hot iload=0.005 | 1.1934 | 1.1987 | met on the schematic |
| regulation loop phase margin | at least 45 | 51.851 | deg | ss_hot iload=5e-05 | 51.851 | 84.862 | met on the schematic |
| from VOUT below 1.06 V to PGOOD low | at most 5 |  | us |  |  |  | not measured |
| model against the transistors on wake-up time | at most 15 |  | % |  |  |  | not measured |
| VIN current with EN low | at most 5 | 51.079 | uA | ff_cold | 51.079 | 51.079 | missed on the schematic (stretch) |
| VOUT for 2 mismatch seeds | at least 1.164, at most 1.236 | 1.1872 | V | ss_hot iload=0.005 sample 1 | 1.1872 | 1.2025 | met on the schematic |
| spread of the trip point | at most 0.008 | 0.0052193 | V | tt, sigma of 2 samples | 0.0052193 | 0.0052193 | met on the schematic |
| failed checks of the sequencer bench | at most 0 | 0 |  | tt | 0 | 0 | met |
