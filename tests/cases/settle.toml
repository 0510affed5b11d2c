# Synthetic records of the settle bench, built by tests/test_measure.py in a temporary folder.
# The record follows the deck: enable at 1 us, changes at 73 and 145 us, stop at 217 us, a sample
# every 10 ns, the IF at f_start, f_mid and f_start again with a continuous phase. I is 10 mV peak
# and Q carries the amplitude error in dB, the sum of the shapes in error: a decay of db with tau
# from at, or a triangle of height db and half_width around centre. ready rises 64.06 us after
# enable and after each change, and falls 20 ns after each change.
# A case either gives each expected figure as [min, max] or names a word of the failure message.
# A one-cycle fit places a changing amplitude up to T / (4 pi) early or late, 0.1 us at 0.8 MHz,
# so settling times are expected within 0.15 us.

# range 1 start; the down change falls through the limit and has a later excursion, the up change
# has an excursion and a later fall through the limit, whose tail is 3 exp(-45.06 / 8) = 0.0107 dB
# at the third ready edge
[nominal]
f_start = 2.4e6
f_mid = 0.8e6
error = [
    { shape = "decay", at = 1e-6, db = 3.0, tau = 10e-6 },
    { shape = "decay", at = 73e-6, db = -2.0, tau = 6e-6 },
    { shape = "triangle", centre = 123e-6, half_width = 5e-6, db = 0.5 },
    { shape = "triangle", centre = 150e-6, half_width = 3e-6, db = 0.5 },
    { shape = "decay", at = 164e-6, db = 3.0, tau = 8e-6 },
]
expect.enable_us = [26.93, 27.23]
expect.range_down_us = [52.85, 53.15]
expect.range_up_us = [40.51, 40.81]
expect.range_us = [52.85, 53.15]
expect.ready_error_db = [0.0102, 0.0113]

# both orders within one segment, range 0 start
[fall_then_excursion]
f_start = 1.2e6
f_mid = 1.6e6
error = [
    { shape = "decay", at = 73e-6, db = 2.0, tau = 5e-6 },
    { shape = "triangle", centre = 132e-6, half_width = 6e-6, db = -0.4 },
]
expect.enable_us = [0.0, 0.0]
expect.range_down_us = [61.85, 62.15]
expect.range_up_us = [0.0, 0.0]
expect.range_us = [61.85, 62.15]

[excursion_then_fall]
f_start = 1.2e6
f_mid = 1.6e6
error = [
    { shape = "triangle", centre = 87e-6, half_width = 6e-6, db = -0.4 },
    { shape = "decay", at = 112e-6, db = 2.0, tau = 10e-6 },
]
expect.range_down_us = [61.88, 62.18]
expect.range_us = [61.88, 62.18]

# 0.15 dB around the third ready edge, inside the limit
[error_at_ready]
f_start = 1.2e6
f_mid = 1.6e6
error = [{ shape = "triangle", centre = 209.06e-6, half_width = 10e-6, db = 0.15 }]
expect.ready_error_db = [0.14, 0.151]
expect.range_up_us = [0.0, 0.0]

[unsettled_at_stop]
f_start = 1.2e6
f_mid = 1.6e6
error = [{ shape = "decay", at = 145e-6, db = 3.0, tau = 60e-6 }]
fails = "up segment"

[unsettled_at_change]
f_start = 1.2e6
f_mid = 1.6e6
error = [{ shape = "decay", at = 1e-6, db = 3.0, tau = 60e-6 }]
fails = "enable segment"

[dead_output]
q_dead = true
fails = "never settled"

[truncated]
stop = 200e-6
fails = "before t_stop"

[ready_stuck_low]
ready_edges = []
fails = "swings"

[ready_missing_edge]
ready_edges = [0, 1]
fails = "does not rise"

[times_out_of_order]
par = { t_change2 = 60e-6 }
fails = "out of order"

[par_lacks_time]
par_drop = ["t_change2"]
fails = "lacks t_change2"

[par_missing]
write_par = false
fails = "cannot read"

[par_garbled]
par_garble = true
fails = "parse"

[dat_missing]
write_dat = false
fails = "cannot read"

[dat_garbled]
garble = "letters"
fails = "parse"

[dat_short_line]
garble = "short line"
fails = "fields"

[ready_column_missing]
drop = ["v(ready)"]
fails = "v(ready)"
