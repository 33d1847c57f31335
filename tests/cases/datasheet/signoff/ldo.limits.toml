# datasheet test: three corners; rows met, by load, partly without figure, not built, stretch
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
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "pgood_threshold"
figure = "pgood.trip_v"
min = 1.080
max = 1.128
unit = "V"
about = "falling VOUT at which PGOOD first decides low"

[[spec]]
name = "vout"
figure = "regulation.vout"
min = 1.164
max = 1.236
unit = "V"
at = {iload = [5e-5, 5e-3]}
about = "VOUT after wake-up"

[[spec]]
name = "phase_margin"
figure = "stability.pm_deg"
min = 45
unit = "deg"
at = {iload = [5e-5, 5e-3]}
about = "regulation loop phase margin"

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
name = "powerdown_current"
figure = "powerdown.ipd_ua"
max = 5
unit = "uA"
stretch = true
corners = ["ff_cold"]
reason = "leakage at the fast corner"
about = "VIN current with EN low"
