# Synthetic records of the irr bench, built by tests/test_measure.py in a temporary folder.
# I = a sin(wt) and Q = a (1 + gain_error) exp(e) cos(wt + phase_error), each with 2 % third
# harmonic, an offset and 10 uV of noise, on an uneven time step from start to stop (0 to 180 us
# unless given). e is the loop's decay after hold, size exp(-(t - t_hold) / tau), 0.3 and 8 us
# unless decay gives others; lead starts it at -lead size with a turn of its own time constant, and
# ring multiplies it by 1 + ring sin(2 pi (t - t_hold) / ring_period). vctrl is 0.9 V with 0.5 mV
# at 2 fin, na_p - na_n is 40 mV at fin, idd is 30 uA, and iprobe is 0.1 uA with pct % at harmonic
# times fin (0.1 % at 2 fin unless probe gives others). irr.par gives t_pd 2 us, t_hold 12 us and
# t_stop 180 us, or the case's par.
# A case either gives each expected figure as [min, max] or names a word of the failure message.
# SIGNOFF_VIN is 0.05 and SIGNOFF_FIN is fin (1 MHz unless given).

[known_pair]
fin = 2.4e6
gain_error = 0.01
phase_error_deg = -0.5
formula = true
expect.gain_error_pct = [0.998, 1.002]
expect.phase_error_deg = [-0.502, -0.498]
expect.idd_ua = [29.99, 30.01]
expect.vctrl_v = [0.89999, 0.90001]
expect.vctrl_ripple_mv = [0.495, 0.505]
expect.input_factor = [0.799, 0.801]
expect.amp_ratio_pp_db = [0.0, 0.01]
expect.r_ripple_pct = [0.099, 0.101]
expect.ripple_error_pct = [0.0495, 0.0505]
expect.tau_us = [7.4, 8.6]

[known_pair_range_a]
fin = 0.8e6
gain_error = -0.02
phase_error_deg = 1.0
formula = true
expect.gain_error_pct = [-2.002, -1.998]
expect.phase_error_deg = [0.998, 1.002]

# I and Q swapped: the small-error formula gives 10 log10(4 / (e^2 + pi^2)), far below any limit
[swapped]
gain_error = 0.01
phase_error_deg = 0.5
swap = true
expect.phase_error_deg = [179.498, 179.502]
expect.gain_error_pct = [-0.992, -0.988]
expect.irr_db = [-3.91, -3.89]

# Q at twice the amplitude of I
[doubled]
gain_error = 1.0
expect.gain_error_pct = [99.99, 100.01]
expect.irr_db = [6.01, 6.03]

# 0.4 dB peak to peak at 190 kHz on Q from 140 us, after the decay: the 20 us fit averages it away,
# the cycle-by-cycle ratio sees it through the sin(x)/x of a one-cycle window, 0.94 at 1 MHz
[ratio_oscillation]
gain_error = 0.005
phase_error_deg = 0.3
oscillation = { db_pp = 0.4, freq = 190e3, from = 140e-6 }
expect.amp_ratio_pp_db = [0.34, 0.40]
expect.irr_db = [47.0, 51.0]

# Q gain steps at 170 us, the middle of the window: 1 % then 1.08 % (error vectors 0.08 % apart),
# or 1 % then 1.15 % (0.15 % apart)
[halves_agree]
gain_error = 0.01
step = { time = 170e-6, gain = 1.000792 }
expect.gain_error_pct = [1.02, 1.06]

[halves_disagree]
gain_error = 0.01
step = { time = 170e-6, gain = 1.001485 }
fails = "halves"

# 0.1 % then 0.113 %: the halves are 66.0 and 65.0 dB, over 1 dB apart in IRR, yet only 0.013 %
# apart in error vector
[halves_agree_high_irr]
gain_error = 0.001
step = { time = 170e-6, gain = 1.00013 }
expect.gain_error_pct = [0.103, 0.110]
expect.irr_db = [65.2, 65.8]

# the deck's own names for the inner nodes, in place of its let vectors
[node_names]
gain_error = 0.01
phase_error_deg = 0.5
formula = true
rename = { "vctrl" = "v(xdut.vctrl)", "na_p" = "v(xdut.xrccr.na_p)", "na_n" = "v(xdut.xrccr.na_n)" }
expect.vctrl_v = [0.89999, 0.90001]

# the supply current as ngspice names it, with its own sign
[supply_branch]
gain_error = 0.01
rename = { "idd" = "i(vdd)" }
negate = ["idd"]
expect.idd_ua = [29.99, 30.01]

[truncated]
stop = 170e-6
fails = "before t_stop"

# the record's end comes from irr.par
[longer_record]
stop = 200e-6
par = { t_stop = 200e-6 }
expect.tau_us = [7.4, 8.6]

[stop_beyond_record]
par = { t_stop = 190e-6 }
fails = "before t_stop"

[late_start]
start = 165e-6
fails = "shorter"

[missing_file]
write = false
fails = "cannot read"

[empty_file]
garble = "empty"
fails = "empty"

[header_only]
garble = "header only"
fails = "data lines"

[no_header]
garble = "no header"
fails = "header"

[letters]
garble = "letters"
fails = "parse"

[short_line]
garble = "short line"
fails = "fields"

[not_a_number]
garble = "nan"
fails = "non-finite"

[time_backwards]
garble = "backwards"
fails = "increasing"

[missing_column]
drop = ["v(q_n)"]
fails = "v(q_n)"

[repeated_column]
rename = { "v(i_n)" = "v(i_p)" }
fails = "columns named"

[missing_fin]
environment = { SIGNOFF_FIN = "" }
fails = "SIGNOFF_FIN"

[missing_vin]
environment = { SIGNOFF_VIN = "" }
fails = "SIGNOFF_VIN"

# IRR.PAR

[par_missing]
write_par = false
fails = "cannot read"

[par_garbled]
par_garble = true
fails = "parse"

[par_lacks_stop]
par_drop = ["t_stop"]
fails = "lacks t_stop"

[window_longer_than_record]
par = { t_window = 200e-6 }
fails = "does not fit"

[times_out_of_order]
par = { t_pd = 20e-6 }
fails = "out of order"

# LOOP TIME CONSTANT
# ln(A_Q / A_I) decays from hold with a known time constant, Q above or below I. The one-cycle
# windows on the uneven time step scatter by about 1e-4, so the figure is expected within 8 %.

[tau_5us_q_high]
gain_error = 0.01
decay = { size = 0.2, tau = 5e-6 }
expect.tau_us = [4.6, 5.4]
expect.gain_error_pct = [0.998, 1.002]

[tau_5us_q_low]
gain_error = 0.01
decay = { size = -0.2, tau = 5e-6 }
expect.tau_us = [4.6, 5.4]

[tau_12us_q_high]
fin = 2.4e6
decay = { size = 0.1, tau = 12e-6 }
expect.tau_us = [11.0, 13.0]

[tau_12us_q_low]
fin = 2.4e6
decay = { size = -0.1, tau = 12e-6 }
expect.tau_us = [11.0, 13.0]

# the error leaves hold at 20 % of the decay's size with the other sign and turns within about
# 3 us, so the fit must start after the decay's own peak
[tau_after_overshoot]
gain_error = 0.01
decay = { size = 0.2, tau = 12e-6, lead = 0.2, turn = 1e-6 }
expect.tau_us = [11.0, 13.0]

# the ratio stays where it was at hold, as with the loop held
[ratio_never_decays]
gain_error = 0.03
decay = { size = 0.0 }
fails = "scatter"

# the ratio keeps its error at hold and steps to 1 % as the window begins
[ratio_held_until_window]
gain_error = 0.04
decay = { size = 0.0 }
step = { time = 160e-6, gain = 0.971154 }
fails = "does not fall"

# 1 % to 0.1 % takes under half a cycle, fewer than four quarter-cycle windows
[decay_too_fast]
decay = { size = 0.2, tau = 0.15e-6 }
fails = "fewer than 4"

# the strongest loop, about 1.5 us at 0.8 MHz: 1 % to 0.1 % in under three cycles
[tau_fast_loop]
fin = 0.8e6
decay = { size = -0.7, tau = 1.5e-6 }
expect.tau_us = [1.45, 1.55]

# an error that rings as it decays is timed by its envelope
[decay_with_ringing]
decay = { size = 0.2, tau = 12e-6, ring = 0.8, ring_period = 6e-6 }
expect.tau_us = [10.8, 13.2]

# an error that rings about the lock and does not decay has no time constant, and the window
# halves disagree
[ringing_without_decay]
decay = { size = 0.02, tau = 1e-3, ring = 0.8, ring_period = 6e-6 }
fails = "halves"

[hold_after_record]
par = { t_hold = 200e-6 }
fails = "after hold"

[record_starts_after_hold]
start = 13e-6
fails = "starts at"

# R PROBE

[ripple_2f]
probe = { pct = 0.4 }
expect.r_ripple_pct = [0.39, 0.41]
expect.ripple_error_pct = [0.195, 0.205]
expect.vctrl_ripple_mv = [0.495, 0.505]

[ripple_at_fin]
probe = { pct = 0.4, harmonic = 1 }
expect.r_ripple_pct = [0.0, 0.01]
expect.ripple_error_pct = [0.0, 0.005]

# the probe current as ngspice names it, with its own sign
[probe_branch]
rename = { "iprobe" = "i(vprobe)" }
negate = ["iprobe"]
expect.r_ripple_pct = [0.099, 0.101]

[probe_missing]
drop = ["iprobe"]
fails = "iprobe"
