[[spec]]
name = "supply_low_trip"
figure = "trip.trip_v"
min = 1.45
max = 1.0
unit = "V"
