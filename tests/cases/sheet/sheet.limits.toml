kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "edge"
figure = "tune_ac.f3db_mhz"
min = 3.68
max = 4.32
unit = "MHz"
about = "-3 dB edge after power-up tuning"

[[spec]]
name = "edge_mismatch"
figure = "tune_ac.f3db_mhz"
min = 3.68
max = 4.32
unit = "MHz"
about = "-3 dB edge, mean and 3 sigma of fixed-seed mismatch samples"
samples = 20
statistic = "3sigma"

[[spec]]
name = "noise"
figure = "noise.inoise_uvrms"
max = 200
unit = "uV"
about = "input-referred noise, 10 kHz to 4 MHz, rms"

[[spec]]
name = "settle"
figure = "settle.settle_us"
max = 100
unit = "us"
about = "vctrl settling from either rail"
at = {start_level = [0, 1]}

[[spec]]
name = "cmfb_stability"
figure = "cmfb_loop.phase_margin_deg"
min = 45
unit = "deg"
about = "phase margin of the common-mode feedback loop"

[[spec]]
name = "model_agreement"
figure = "model.edge_error_pct"
max = 2
unit = "%"
about = "magnitude of the model edge error"

[[spec]]
name = "dynamic_range"
figure = "model.dr_db"
min = 60
unit = "dB"
about = "dynamic range from the model"
stretch = true

[[spec]]
name = "cmrr"
figure = "tune_ac.cmrr_db"
min = 40
unit = "dB"
about = "common-mode rejection at the edge, every sample"
samples = 3
stretch = true
