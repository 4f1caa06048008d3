# LIMITS

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

# worst at ss_hot, then at tt
[[spec]]
name = "gain_hg"
about = "High-gain gain at 500 MHz"
figure = "ac.gain_hg_db"
min = 14
unit = "dB"

[[spec]]
name = "gain_lg"
about = "Low-gain gain at 500 MHz"
figure = "ac.gain_lg_db"
min = 8
unit = "dB"

# worst at tt, then at ss_hot
[[spec]]
name = "nf_hg_500m"
about = "Noise figure, high gain, 500 MHz"
figure = "noise.nf_hg_500m_db"
max = 5.0
unit = "dB"

[[spec]]
name = "nf_lg_500m"
about = "Noise figure, low gain, 500 MHz"
figure = "noise.nf_lg_500m_db"
max = 6.5
unit = "dB"

# nearer its min at ss_hot, nearer its max at tt
[[spec]]
name = "lg_step"
about = "High-gain gain less low-gain gain at 500 MHz"
figure = "ac.step_db"
min = 5
max = 7
unit = "dB"

[[spec]]
name = "s11_hg"
about = "S11, worst over 0.1 to 1 GHz, high gain"
figure = "ac.s11_hg_db"
max = -10
unit = "dB"

[[spec]]
name = "nf_hg_500m_stretch"
about = "Noise figure, high gain, 500 MHz, stretch goal"
figure = "noise.nf_hg_500m_db"
max = 3.8
unit = "dB"
stretch = true
corners = ["tt"]
reason = "the stretch goal is set at typical only"

[[spec]]
name = "model_gain_hg"
about = "Model against extracted transistors, gain at 500 MHz, high gain"
figure = "model.gain_err_hg_db"
max = 0.5
unit = "dB"

[[spec]]
name = "idd_hg"
about = "Supply current, high gain, from a transient"
figure = "supply.idd_hg_ma"
max = 12
unit = "mA"
corners = ["tt"]
reason = "the specification bounds the supply current at typical only"

[[spec]]
name = "bias_settle"
about = "Time from enable until every bias current stays within 2% of its final value"
figure = "enable.settle_us"
max = 1.0
unit = "us"

[[spec]]
name = "stability_in"
about = "Input reflection, worst over 10 MHz to 10 GHz, both ranges"
figure = "stability.s11_peak_db"
max = 0
unit = "dB"
