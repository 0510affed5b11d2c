# Synthetic records of the relock bench, built by tests/test_loop.py in a temporary folder.
# The IF (fin, 2 MHz unless given) is gated off from t_off = 40 us to t_on = 140 us, and the record
# runs from 35 us to t_stop = 250 us on an uneven time step of 5 to 15 ns. I is 10 mV peak. Q over
# I is final_db (0 unless given) plus the shapes in error: a decay of db with tau from t_on, or a
# triangle of height db and half_width around centre. vctrl is 0.8 V before the gap, falls
# linearly to 0.3 V at its end, and goes to vctrl_end (0.8 V unless given) with a 5 us time
# constant. SIGNOFF_VDD is 1.8.
# A case either gives each expected figure as [min, max] or names a word of the failure message.

# 10 us ln(3 / 0.2) = 27.08 us
[decay]
error = [{ shape = "decay", db = 3.0, tau = 10e-6 }]
expect.relock_us = [26.9, 27.25]
expect.ratio_db = [-0.001, 0.001]
expect.vctrl_lock_v = [0.7999, 0.8001]
expect.vctrl_gap_v = [0.3020, 0.3030]
expect.vctrl_end_v = [0.7999, 0.8001]

[decay_range_a]
fin = 0.8e6
error = [{ shape = "decay", db = 3.0, tau = 10e-6 }]
expect.relock_us = [26.8, 27.35]

# a sample that locks 3.5 dB off is judged against its own final ratio: 8 us ln(2 / 0.2) = 18.42 us
[locked_off]
final_db = 3.5
error = [{ shape = "decay", db = -2.0, tau = 8e-6 }]
expect.relock_us = [18.25, 18.6]
expect.ratio_db = [3.499, 3.501]

[no_error]
expect.relock_us = [0.0, 0.0]

# a large early error and a small late excursion, and the other way round; the later one counts
# large first: the 0.5 dB triangle at 200 us leaves the band at 203 us
[large_then_small]
error = [
    { shape = "decay", db = 2.0, tau = 5e-6 },
    { shape = "triangle", centre = 200e-6, half_width = 5e-6, db = 0.5 },
]
expect.relock_us = [62.85, 63.15]

# small first: the 3 dB triangle at 180 us leaves the band at 198.67 us
[small_then_large]
error = [
    { shape = "triangle", centre = 145e-6, half_width = 5e-6, db = -0.5 },
    { shape = "triangle", centre = 180e-6, half_width = 20e-6, db = 3.0 },
]
expect.relock_us = [58.5, 58.85]

# 8 dB with a 40 us tail still moves 0.15 dB in the last 10 us
[not_settled]
error = [{ shape = "decay", db = 8.0, tau = 40e-6 }]
fails = "not settled"

[q_dead]
q_dead = true
fails = "dead"

# a loop held at a rail reads a steady ratio, far from lock
[upper_rail]
final_db = -13.6
vctrl_end = 1.75
fails = "rail"

# the output stage stops near 0.17 V
[lower_rail]
final_db = 20.0
vctrl_end = 0.17
fails = "rail"

# 1.6 V is a rail at 1.8 V and none at 1.98 V
[near_upper_rail_at_high_supply]
final_db = -2.0
vctrl_end = 1.6
environment = { SIGNOFF_VDD = "1.98" }
expect.relock_us = [0.0, 0.0]
expect.vctrl_end_v = [1.5999, 1.6001]

[near_upper_rail]
final_db = -2.0
vctrl_end = 1.6
fails = "rail"

[vdd_missing]
environment = { SIGNOFF_VDD = "" }
fails = "SIGNOFF_VDD"

[truncated]
stop = 240e-6
fails = "before t_stop"

[times_out_of_order]
par = { t_on = 30e-6 }
fails = "out of order"

[dat_missing]
write_dat = false
fails = "cannot read"

[dat_empty]
garble = "empty"
fails = "empty"

[dat_letters]
garble = "letters"
fails = "parse"

[dat_short_line]
garble = "short line"
fails = "fields"

[dat_not_a_number]
garble = "nan"
fails = "non-finite"

[q_n_missing]
drop = ["v(q_n)"]
fails = "v(q_n)"

[par_missing]
write_par = false
fails = "cannot read"

[par_lacks_fin]
par_drop = ["fin"]
fails = "lacks fin"

[par_garbled]
par_garble = true
fails = "parse"
