# Two rows for the tests of doc/rows.py

[[spec]]
name   = "range_low"
figure = "ring.fmin_mhz"
max    = 400
unit   = "MHz"

[[spec]]
name   = "spacing_800"
figure = "phases.spacing_800_deg"
max    = 3
unit   = "deg"
