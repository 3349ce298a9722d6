# A made-up run's copy of the locked limits: three quadrature samples, not 30.
# HIPQ: quadrature receive-clock PLL, SKY130, 1.8 V.
# The specification's corners and every binding row, locked. Benches, cells and
# pending rows belong to the project's own configuration, signoff/hipq.toml.
kind = "models"
kit = "sky130"

[models]
no_liberty = "the IP is judged by its own benches and behavioural model, not by Liberty tables"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

# The rows go in the order in which their benches should start: signoff
# starts one bench a core in row order, so the longest runs come first.
[[spec]]
name = "lock_typical"
figure = "loop.lock_err_ps"
max = 30
unit = "ps"
corners = ["tt"]
reason = "the first closed loop is held at typical alone; lock_corners holds every corner"
about = "Lock at typical: output edges against an ideal N x fref clock over the last 20 reference cycles of the transistor loop (or, past 30 minutes a corner, of the specification's settling run)"

[[spec]]
name = "lock_corners"
figure = "loop.lock_err_ps"
max = 30
unit = "ps"
about = "Lock at every corner: output edges against an ideal N x fref clock over the last 20 reference cycles of the transistor loop (or, past 30 minutes a corner, of the specification's settling run)"

[[spec]]
name = "ref_spur"
figure = "loop.ref_spur_dbc"
max = -32
unit = "dBc"
about = "Reference spur at 800 MHz, last 40 reference cycles of the transistor loop started near lock (or, past 30 minutes a corner, of the ten reference cycles on transistors alone, started in lock)"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
unit = "mW"
corners = ["tt"]
reason = "the specification sets power at typical and 800 MHz"
about = "Supply power of the analog blocks in lock at 800 MHz with all four lane loads (transistor loop, or, past 30 minutes a corner, the ten reference cycles on transistors alone)"

[[spec]]
name = "model_agreement"
figure = "loop.agree_err_pct"
max = 20
unit = "%"
about = "Largest difference of the model's and the transistor loop's phase-step responses, as a share of the step"

[[spec]]
name = "slack_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow script times the slow and fast corners itself, with a 5% derate"
about = "Worst setup slack of the routed logic at the slow and fast corners, 5% derate (OpenROAD)"

[[spec]]
name = "slack_hold"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow script times the slow and fast corners itself, with a 5% derate"
about = "Worst hold slack of the routed logic at the slow and fast corners, 5% derate (OpenROAD)"

[[spec]]
name = "route_violations"
figure = "flow.violations"
max = 0
corners = ["tt"]
reason = "the flow script reports the routed design once"
about = "Violations left after detailed routing (OpenROAD)"

[[spec]]
name = "logic_power"
figure = "flow.power_mw"
unit = "mW"
corners = ["tt"]
stretch = true
reason = "the flow script reports the routed logic's power once, at typical"
about = "Power of the routed logic at 50 MHz (OpenROAD, typical Liberty), reported beside the analog power"

[[spec]]
name = "jitter"
figure = "jitter.rj_ps"
max = 12
unit = "ps"
corners = ["ss_hot"]
reason = "the specification sets random jitter at the slow corner and 800 MHz"
about = "Integrated random jitter, 10 kHz to 25 MHz, 800 MHz (model estimate from simulated sensitivities and device noise)"

[[spec]]
name = "jitter_stretch"
figure = "jitter.rj_ps"
max = 9
unit = "ps"
corners = ["ss_hot"]
stretch = true
reason = "the specification sets random jitter at the slow corner and 800 MHz"
about = "Integrated random jitter, stretch (model estimate)"

[[spec]]
name = "cold_start"
figure = "model.coldstart_us"
max = 20
unit = "us"
about = "Cold-start lock, bias and band search included, worst over N = 10 to 16 (model)"

[[spec]]
name = "relock"
figure = "model.relock_us"
max = 4
unit = "us"
about = "Relock to 30 ps after a 10 us reference loss with codes held, worst over return phase and N (model)"

[[spec]]
name = "relock_stretch"
figure = "model.relock_us"
max = 2.5
unit = "us"
stretch = true
about = "Relock, stretch (model)"

[[spec]]
name = "bandwidth_min"
figure = "model.bw_min_mhz"
min = 1.2
unit = "MHz"
about = "Least closed-loop -3 dB bandwidth over every band and N that calibration can choose (model)"

[[spec]]
name = "bandwidth_max"
figure = "model.bw_max_mhz"
max = 3
unit = "MHz"
about = "Greatest closed-loop -3 dB bandwidth over every band and N that calibration can choose (model)"

[[spec]]
name = "peaking"
figure = "model.peaking_db"
max = 2
unit = "dB"
about = "Greatest closed-loop peaking over every band and N that calibration can choose (model)"

[[spec]]
name = "range_low"
figure = "ring.fmin_mhz"
max = 500
unit = "MHz"
about = "Lowest frequency of the band bank, band 0 at the low end of the control window (ring bench)"

[[spec]]
name = "range_high"
figure = "ring.fmax_mhz"
min = 800
unit = "MHz"
about = "Highest frequency of the band bank, band 31 at the high end of the control window (ring bench)"

[[spec]]
name = "band_overlap"
figure = "ring.overlap_pct"
min = 5
unit = "%"
about = "Least overlap of adjacent bands, as a share of the upper band's lowest frequency (ring bench)"

[[spec]]
name = "quadrature"
figure = "quad.err_deg"
max = 5
unit = "deg"
samples = 3
statistic = "3sigma"
about = "Largest deviation from 90 degrees of the four phase spacings at the lane loads, mean + 3 sigma of mismatch, untrimmed (ring and buffer bench)"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the logic's bench has no corners: it closes its loops around the model fitted at typical"
about = "Failed checks of the logic's self-checking bench around the model, a failing calibration among its cases"

[[spec]]
name = "logic_reset"
figure = "logic.reset_unknowns"
max = 0
corners = ["tt"]
reason = "a functional reset test in Icarus has no corners"
about = "Outputs of the logic that are unknown after reset (Icarus)"

[[goal]]
figure = "total_power_mw"
value = "spec.power + spec.logic_power"
max = 20
