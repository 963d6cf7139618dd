kind = "analog"
kit = "sky130"

[[spec]]
name = "sampler_memory"
figure = "sampler.memory"
max = 0.06
about = "Share of a branch's previous sample left on C_R after one resample"

[[spec]]
name = "sampler_mixer_tau"
figure = "sampler.mixer_tau_ps"
max = 150
unit = "ps"
about = "Mixer time constant, 50 ohm source and one switch onto C_H"
