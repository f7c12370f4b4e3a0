# corners and rows for the datasheet reader tests
kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 70
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 70
res = "bcs"
cap = "bcs"

[[spec]]
name = "gain"
figure = "ac.gain_min_db"
min = 20
unit = "dB"
about = "Gain"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 5.5
unit = "dB"
about = "Noise figure"

[[spec]]
name = "offset"
figure = "reset.offset_mv"
max = 25
unit = "mV"
samples = 3
about = "Offset"

[[spec]]
name = "wake"
figure = "wake.ready_us"
max = 3
unit = "us"
at = {gain_lo = [0, 1]}
about = "Wake"

[[spec]]
name = "power"
figure = "function.power_uw"
max = 48
unit = "uW"
corners = ["tt"]
about = "Power"

[[spec]]
name = "input_capacitance"
figure = "ac.cin_ff"
max = 100
unit = "fF"
about = "Pad capacitance"

[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = -40
unit = "dBc"
about = "THD"

[[spec]]
name = "noise_figure_stretch"
figure = "noise.nf_db"
max = 4
unit = "dB"
stretch = true
corners = ["tt"]
about = "Stretch: noise figure"

[[spec]]
name = "stability_reset"
figure = "loop.pm_reset_deg"
min = 45
unit = "deg"
about = "Phase margin in reset"

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"
about = "Model gain error"

[[spec]]
name = "sequencer_bench"
figure = "sequencer.failures"
max = 0
corners = ["tt"]
about = "Sequencer failures"

[[spec]]
name = "flow_setup_slow"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "Setup slack, slow"

[[spec]]
name = "flow_hold_slow"
figure = "flow.hold_slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "Hold slack, slow"
