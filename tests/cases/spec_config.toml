include = "tests/cases/spec_limits.toml"

[[bench]]
name = "trip"
deck = "benches/trip.sp"

[[spec]]
name = "supply_low_trip"
figure = "trip.trip_v"
max = 1.45
min = 1.0
unit = "V"
