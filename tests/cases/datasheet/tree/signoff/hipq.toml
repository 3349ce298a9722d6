# A made-up configuration for the datasheet's tests: the locked rows and
# three of the project's own.
include = "signoff/hipq.limits.toml"
name = "hipq"

[[spec]]
name = "rail_stalls"
figure = "ring.rail_stalls"
max = 0
about = "Bands that stall with the control at either rail (ring bench)"

[[spec]]
name = "ring_devices"
figure = "ring.devices"
max = 150
about = "Devices of hipq_ring as extracted (ring bench)"

[[spec]]
name = "pump_current"
figure = "pump.icp_ua"
min = 25.9
max = 31.6
unit = "uA"
corners = ["tt"]
reason = "the pump's trim decode is checked at typical"
about = "Up current a side at trim 2 (pump bench)"

[[spec]]
name = "kvco_low"
figure = "ring.kvco_min"
min = 0.08
unit = "1/V"
about = "Least Kvco/f at vctl = 0 over the bands (ring bench)"

[[spec]]
name = "kvco_high"
figure = "ring.kvco_max"
max = 0.12
unit = "1/V"
about = "Greatest Kvco/f at vctl = 0 over the bands (ring bench)"

[[spec]]
name = "kvco_slope_low"
figure = "ring.kvco_slope_min"
min = 0.08
unit = "1/V"
about = "Least local Kvco/f over the window (ring bench)"

[[spec]]
name = "kvco_slope_high"
figure = "ring.kvco_slope_max"
max = 0.12
unit = "1/V"
about = "Greatest local Kvco/f over the window (ring bench)"
