# Trimmed configuration of ermdutysynth for the datasheet tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold_high"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[bench]]
name = "vco"
deck = "benches/vco.sp"

[[bench]]
name = "dcc"
deck = "benches/dcc.sp"

[[bench]]
name = "loop"
command = "python3 benches/model.py --loop"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "the logic bench runs the SystemVerilog against the model with a recorded parameter set"

[[spec]]
name = "band_high_edge"
figure = "vco.f_high_mhz"
min = 1200
unit = "MHz"
about = "highest band at the highest control voltage"

[[spec]]
name = "duty_correction"
figure = "dcc.duty_error_pct"
max = 1.5
unit = "%"
samples = 2
corners = ["tt", "ss_hot_low", "ff_cold_high"]
about = "largest output duty error from 50% for input duty of 40 to 60%, at 600 and 1200 MHz"

[[spec]]
name = "lock"
figure = "loop.phase_error_ps"
max = 50
unit = "ps"
about = "largest phase error over the last ten reference cycles"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
unit = "mW"
corners = ["tt"]
reason = "the specification states power at the typical corner only"
about = "supply power of the whole IP in lock at 1200 MHz"

[[spec]]
name = "dcc_drift"
figure = "dcc.drift_pct"
max = 0.1
unit = "%"
samples = 2
about = "largest change of the output duty over the last 20 ns of each dcc case and mismatch sample, so that no case passes before its duty loop has settled"

[[spec]]
name = "dcc_disabled_clock_low"
figure = "dcc.off_duty_pct"
min = 25
unit = "%"
about = "output duty with correction disabled, started from vcp and vcn 100 mV apart; the output must still toggle"

[[spec]]
name = "dcc_disabled_clock_high"
figure = "dcc.off_duty_pct"
max = 75
unit = "%"
about = "output duty with correction disabled, started from vcp and vcn 100 mV apart; the output must still toggle"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the logic bench runs against the model and simulates no transistor corner"
about = "failed checks of the self-checking logic and bring-up bench"

[[spec]]
name = "logic_route"
figure = "flow.violations"
max = 0
corners = ["tt"]
reason = "the flow checks its routed database once and simulates no transistor corner"
about = "routing and antenna violations after detailed routing"

[[spec]]
name = "jitter_stretch"
figure = "loop.jitter_ps"
max = 9
unit = "ps"
stretch = true
about = "integrated rms jitter at 1200 MHz, stretch goal"
