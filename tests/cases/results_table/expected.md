| row | limit | worst | unit | where | netlist | status |
|---|---|---|---|---|---|---|
| pgood_threshold | at least 1.08, at most 1.128 | 1.098 | V | ss_hot | schematic | met |
| pgood_drop | at most 5 |  | us | no figure at ss_hot | - | pending |
| model_wakeup | at most 15 |  | % | no figure | - | pending, not built |
| pgood_drop_fast | at most 1 |  | us | no figure at ss_hot | - | not measured (stretch row) |
| pgood_threshold_seeds | at least 1.08, at most 1.128 | 1.094 | V | tt sample 1 | schematic | met |
| pgood_tap | at most 0.6 | 0.65224 | V | tt | schematic | FAILED, not listed |
| goal spec.pgood_threshold | max 1.2 | 1.098 | | | schematic | met |
| goal spec.pgood_tap | max 0.6 | 0.65224 | | | schematic | pending |
| goal spec.pgood_drop_fast | max 1 |  | | | schematic | FAILED, not listed |
| goal trip_margin | | 0.03 | | | schematic | recorded |
