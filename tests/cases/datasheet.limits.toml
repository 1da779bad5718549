# Corners and rows of a small configuration for tests/test_datasheet.py

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 85

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "lo_cover_high"
figure = "osc.lo_max_mhz"
min = 2483.5
unit = "MHz"
about = "highest LO"

[[spec]]
name = "ref_spur"
figure = "pump.ref_spur_dbc"
max = -45
unit = "dBc"
about = "reference spur"

[[spec]]
name = "iq_phase_mismatch"
figure = "iq.phase_err_best_deg"
max = 1.5
unit = "deg"
samples = 3
about = "I/Q error | mismatch"

[[spec]]
name = "power"
figure = "cycles.power_mw"
max = 24
unit = "mW"
corners = ["tt"]
reason = "typical only"
about = "power"

[[spec]]
name = "logic_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own corners"
about = "setup slack"
