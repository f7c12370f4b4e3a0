# The project's locked rows with its own rows and the model rows, for the datasheet's whole-document test
include = "signoff/lna.limits.toml"

[[spec]]
name = "i1_headroom"
figure = "headroom.i1_margin_mv"
min = 20
unit = "mV"
about = "I1 margin"

[[spec]]
name = "m1_headroom"
figure = "headroom.m1_margin_mv"
min = 20
unit = "mV"
about = "M1 margin"

[[spec]]
name = "it_headroom"
figure = "headroom.it_margin_mv"
min = 20
unit = "mV"
about = "It margin"

[[spec]]
name = "gain_lo_hold"
figure = "function.shunt_swing_mv"
max = 60
unit = "mV"
corners = ["tt"]
about = "Shunt line movement"

[[spec]]
name = "model_gain_high"
figure = "model.model_gain_db"
min = 20
unit = "dB"
corners = ["tt"]
about = "Model gain"

[[spec]]
name = "model_noise_figure"
figure = "model.nf_error_db"
max = 0.3
unit = "dB"
about = "Model noise figure error"

[[spec]]
name = "model_input_capacitance"
figure = "model.cin_error_ff"
max = 5
unit = "fF"
about = "Model pad capacitance error"

[[spec]]
name = "model_thd"
figure = "model.thd_error_db"
max = 1
unit = "dB"
about = "Model THD error"

[[spec]]
name = "model_hd3_phase"
figure = "model.hd3_phase_error_deg"
max = 45
unit = "deg"
about = "Model third harmonic's phase error"
