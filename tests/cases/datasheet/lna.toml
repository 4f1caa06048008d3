include = "tests/cases/datasheet/lna.limits.toml"

[[spec]]
name = "nf_hg_500m_mismatch"
about = "Noise figure, high gain, 500 MHz, every mismatch sample"
figure = "noise.nf_hg_500m_db"
max = 5.0
unit = "dB"
samples = 2
