| pgood_threshold | falling VOUT at which PGOOD first decides low | every corner | 1.098 | 1.102 | 1.104 | V | at least 1.08, at most 1.128 | schematic | met | pgood, 3 runs |
| vout | VOUT after wake-up | 50 uA, every corner | 1.1984 | 1.1984 | 1.1987 | V | at least 1.164, at most 1.236 | schematic, ldo_ota extracted | met | regulation, 3 runs |
| vout | VOUT after wake-up | 5 mA, every corner | 1.1934 | 1.1947 | 1.1953 | V | at least 1.164, at most 1.236 | schematic, ldo_ota extracted | met | regulation, 3 runs |
| phase_margin | regulation loop phase margin | 50 uA, every corner | 51.851 | 52.171 | 54.413 | deg | at least 45 | schematic | met | stability, 3 runs |
| phase_margin | regulation loop phase margin | 5 mA, every corner | 83.631 | 84.862 | 84.862 | deg | at least 45 | schematic | met | stability, 3 runs |
| pgood_drop | from VOUT below 1.06 V to PGOOD low | every corner; no figure at ss_hot | 4.2001 | 4.4905 | 4.4905 | us | at most 5 | schematic | pending: 4.2 to 4.5 us, no figure at ss_hot | pgood, 2 runs |
| model_wakeup | model against the transistors on wake-up time | every corner | - | no figure | - | % | at most 15 | - | pending: the model is not built yet | not run |
| powerdown_current | VIN current with EN low | ff_cold | 51.079 | - | 51.079 | uA | at most 5 | schematic | missed (stretch row): 51.1 uA at ff_cold against 5 | powerdown, 1 run |
| vout_mismatch | VOUT for 2 mismatch seeds | 5 mA, ss_hot, 2 mismatch seeds | 1.1872 | 1.1947 | 1.2025 | V | at least 1.164, at most 1.236 | schematic, ldo_ota extracted | met | regulation, 2 runs |
| trip_sigma | spread of the trip point | tt, 2 mismatch seeds, their sigma | - | - | 0.0052193 | V | at most 0.008 | schematic | met | pgood, 2 runs |
| sequencer_bench | failed checks of the sequencer bench | once, no corner | 0 | 0 | 0 |  | at most 0 | RTL with the model, Icarus | met | logic, 1 run |
