include = "tests/cases/summary/delay_sampler.limits.toml"

[[bench]]
name = "lo"
deck = "benches/lo.sp"
post = "tclsh measure/lo_post.tcl $SIGNOFF_DIR 0,12 6,11"  # two code pairs

[[spec]]
name = "lo_window_order"
figure = "lo.order_ps"
min = 0
unit = "ps"
about = "Smallest time from the ending phase to the next window change"

[[spec]]
name = "lo_slots"
figure = "lo.slot_errors"
max = 0
about = "Antenna and resample pulses out of their slots"

[[spec]]
name = "sampler_memory"
figure = "sampler.memory"
max = 0.06
cell = "sampler_array"
samples = 3
about = "Share of a branch's previous sample left on C_R, \"after\" one resample"
