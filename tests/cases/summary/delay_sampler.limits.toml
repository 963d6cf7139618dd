# Small stand-in for the locked limits, for the results summary tests

kind = "models"
kit = "sky130"

[models]
no_liberty = "test case"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vddd = 1.8}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
params = {vddd = 1.62}

[[spec]]
name = "combining_gain"
figure = "combine.gain_db"
min = 5.0
unit = "dB"
about = "Combining gain over one input alone"

[[spec]]
name = "timing_error"
figure = "timing.error_ps"
max = 20
unit = "ps"
at = {code = [0, 12]}
about = "Inter-path timing error"

[[spec]]
name = "wake_up"
figure = "wake.wake_ns"
max = 200
unit = "ns"
about = "From wake request until the output is within 1 dB of final"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"
about = "Model against the transistors"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 20
unit = "dB"
stretch = true
about = "Noise figure | an estimate"
