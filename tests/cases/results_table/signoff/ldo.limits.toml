# results table test: three corners, rows met, pending, unlisted, stretch and not built
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40

[[spec]]
name = "pgood_threshold"
figure = "pgood.trip_v"
min = 1.080
max = 1.128
unit = "V"
about = "falling VOUT at which PGOOD first decides low"

[[spec]]
name = "pgood_drop"
figure = "pgood.t_low_us"
max = 5
unit = "us"
about = "from VOUT below 1.06 V to PGOOD low"

[[spec]]
name = "model_wakeup"
figure = "model.wakeup_error_pct"
max = 15
unit = "%"
about = "model against the transistors on wake-up time"

[[spec]]
name = "pgood_drop_fast"
figure = "pgood.t_low_us"
max = 1
unit = "us"
stretch = true
about = "from VOUT below 1.06 V to PGOOD low, stretch"
