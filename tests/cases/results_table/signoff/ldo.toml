# results table test: the project's rows and goals
include = "signoff/ldo.limits.toml"

[[spec]]
name = "pgood_threshold_seeds"
figure = "pgood.trip_v"
min = 1.080
max = 1.128
unit = "V"
samples = 2
corners = ["tt"]
reason = "mismatch at the typical corner"
about = "PGOOD trip point for 2 mismatch seeds"

[[spec]]
name = "pgood_tap"
figure = "pgood.tap_v"
max = 0.6
unit = "V"
about = "divider tap at 1.2 V"

[[goal]]
figure = "spec.pgood_threshold"
max = 1.2

[[goal]]
figure = "spec.pgood_tap"
max = 0.6

[[goal]]
figure = "spec.pgood_drop_fast"
max = 1

[[goal]]
figure = "trip_margin"
value = "1.128 - spec.pgood_threshold"
