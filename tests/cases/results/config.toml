# A made-up configuration for the results table's tests
[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[spec]]
name = "ripple"
about = "Ripple"
figure = "half.ripple_mv"
max = 50
unit = "mV"

[[spec]]
name = "trip"
about = "Trip error"
figure = "trim.trip_error_mv"
max = 10
unit = "mV"

[[spec]]
name = "vout"
about = "Mean output"
figure = "half.vout_mean_v"
min = 0.7
max = 0.86
unit = "V"
corners = ["tt"]

[[spec]]
name = "efficiency"
about = "Efficiency"
figure = "half.efficiency_pct"
min = 68
unit = "%"
stretch = true
