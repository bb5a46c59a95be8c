kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.0
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.9
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 2.1
temp = -20

[[spec]]
name = "hg_gain"
figure = "sp.hg_gain_db"
min = 12
unit = "dB"
about = "High-gain S21 at 60 GHz"

[[spec]]
name = "hg_nf"
figure = "nf.hg_nf_db"
max = 7.5
unit = "dB"
about = "High-gain noise figure at 60 GHz"

[[spec]]
name = "gain_step"
figure = "sp.gain_step_db"
min = 8
max = 14
unit = "dB"
about = "Gain step between modes at 60 GHz"

[[spec]]
name = "hg_delta"
figure = "sp.hg_delta_max"
max = 1
about = "High-gain |Delta|, greatest from 1 to 110 GHz"

[[spec]]
name = "hg_power"
figure = "bias.hg_power_mw"
max = 26
corners = ["tt"]
unit = "mW"
about = "Supply power in high-gain mode"

[[spec]]
name = "hg_power_mismatch"
figure = "bias.hg_power_mw"
max = 26
samples = 2
unit = "mW"
about = "Supply power in high-gain mode over bias mismatch"

[[spec]]
name = "hg_nf_mismatch"
figure = "nf.hg_nf_db"
max = 7.5
samples = 2
corners = ["tt", "ss_hot", "ff_cold"]
unit = "dB"
about = "High-gain noise figure at 60 GHz over bias mismatch"

[[spec]]
name = "model_hg_gain"
figure = "model.hg_gain_error_db"
max = 1
unit = "dB"
about = "Verilog-A model against transistors, high-gain S21 at 60 GHz"

[[spec]]
name = "hg_nf_typical"
figure = "nf.hg_nf_db"
max = 6
corners = ["tt"]
stretch = true
unit = "dB"
about = "High-gain noise figure at 60 GHz, typical"

[[spec]]
name = "lg_p1db"
figure = "model.lg_p1db_dbm"
min = -12
stretch = true
unit = "dBm"
about = "Low-gain input P1dB at 60 GHz, from the model"
