kind = "models"
kit = "sky130"

[[spec]]
name = "current"
figure = "wake.idd_ua"
max = 4.0
unit = "uA"
corners = ["tt"]
about = "supply current in receive"

[[spec]]
name = "error"
figure = "trim.error_mv"
max = 4.0
unit = "mV"
samples = 3
about = "threshold error after trim"

[[spec]]
name = "reach"
figure = "range.reach_mv"
min = 170
unit = "mV"

[[spec]]
name = "missed"
figure = "model.missed_rate"
max = 0.001
about = "missed-bit rate"

[[spec]]
name = "offset"
figure = "trim.offset_mv"
unit = "mV"
stretch = true
about = "untrimmed offset, reported"

[[spec]]
name = "far"
figure = "wake50.bit_errors"
max = 0
unit = "bits"
stretch = true
about = "pattern at -50 dBm"
