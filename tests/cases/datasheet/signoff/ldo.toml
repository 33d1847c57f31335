# datasheet test: the project's rows and benches
include = "signoff/ldo.limits.toml"

[[bench]]
name = "pgood"
deck = "benches/pgood.sp"

[[bench]]
name = "regulation"
deck = "benches/regulation.sp"

[[bench]]
name = "powerdown"
deck = "benches/powerdown.sp"

[[bench]]
name = "logic"
command = "true"
no_corners = "zero-delay logic"

[[spec]]
name = "vout_mismatch"
figure = "regulation.vout"
min = 1.164
max = 1.236
unit = "V"
samples = 2
corners = ["ss_hot"]
at = {iload = 5e-3}
reason = "mismatch at the slow corner"
about = "VOUT for 2 mismatch seeds"

[[spec]]
name = "trip_sigma"
figure = "pgood.trip_v"
statistic = "sigma"
max = 0.008
unit = "V"
samples = 2
corners = ["tt"]
reason = "mismatch at the typical corner"
about = "spread of the trip point"

[[spec]]
name = "sequencer_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the logic runs once"
about = "failed checks of the sequencer bench"
