| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| falling VOUT at which PGOOD first decides low | at least 1.08, at most 1.128 | 1.098 | V | ss_hot | 1.098 | 1.104 | met on the schematic |
| from VOUT below 1.06 V to PGOOD low | at most 5 |  | us |  |  |  | not measured |
| model against the transistors on wake-up time | at most 15 |  | % |  |  |  | not measured |
| from VOUT below 1.06 V to PGOOD low, stretch | at most 1 |  | us |  |  |  | not measured (stretch) |
| PGOOD trip point for 2 mismatch seeds | at least 1.08, at most 1.128 | 1.094 | V | tt sample 1 | 1.094 | 1.114 | met on the schematic |
| divider tap at 1.2 V | at most 0.6 | 0.65224 | V | tt | 0.65217 | 0.65224 | missed on the schematic |
