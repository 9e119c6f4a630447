# made up for the datasheet tests
kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 120

[[spec]]
name = "function"
figure = "function.gain_db"
min = 12
unit = "dB"
about = "Tone gain"

[[spec]]
name = "gain"
figure = "sparams.gain_min_db"
min = 12
unit = "dB"
about = "Voltage gain"

[[spec]]
name = "noise_figure"
figure = "noise.nf_max_db"
max = 5.5
unit = "dB"
about = "Noise figure"

[[spec]]
name = "noise_figure_mismatch"
figure = "noise.nf_max_db"
max = 5.5
unit = "dB"
samples = 2
about = "Noise figure, mismatch samples"

[[spec]]
name = "zin_trimmed"
figure = "trim.zin_re_ohm"
min = 45
max = 55
unit = "ohm"
about = "Re(Zin) after trim"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 24
unit = "mW"
corners = ["tt"]
reason = "made up"
about = "Supply power"

[[spec]]
name = "rollett_k"
figure = "sparams.rollett_k_min"
min = 1
about = "Rollett K"

[[spec]]
name = "rollett_delta"
figure = "sparams.delta_max"
max = 1
about = "Rollett |delta|"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_db"
max = 1
unit = "dB"
about = "Model against transistors"

[[spec]]
name = "noise_figure_stretch"
figure = "noise.nf_max_db"
max = 4.5
unit = "dB"
stretch = true
about = "Noise figure, stretch"
