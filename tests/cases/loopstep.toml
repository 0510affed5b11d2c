# Synthetic records of the loopstep bench, built by tests/test_loop.py in a temporary folder.
# vctrl sits at 0.62 V and steps by step_mv (7 mV unless given) at t_step = 50 us along the shape
# of response, with ripple_mv (3 mV unless given) at twice the IF, which steps from f_before
# (0.8 MHz unless given) to 1.05 f_before with a continuous phase. The record runs from 30 us to
# 100 us on an uneven time step of 5 to 15 ns, with I and Q constant.
# A case either gives each expected figure as [min, max] or names a word of the failure message.
# Settling times are those of the continuous response, within one half period of the IF. A ring
# still decaying in the final 10 us biases the final value, by up to 0.3 % of the step here.

# overshoot exp(-pi zeta / sqrt(1 - zeta^2)): 25.38 % at zeta 0.4
[second_order]
response = { shape = "second order", zeta = 0.4, freq = 50e3 }
expect.overshoot_pct = [24.8, 26.0]
expect.step_mv = [6.95, 7.05]
expect.settle_us = [15.05, 15.75]
expect.vctrl_v = [0.6269, 0.6271]

# 9.48 % at zeta 0.6, range B
[second_order_range_b]
f_before = 1.6e6
ripple_mv = 1.0
response = { shape = "second order", zeta = 0.6, freq = 80e3 }
expect.overshoot_pct = [9.2, 9.8]
expect.settle_us = [4.4, 5.0]

[negative_step]
step_mv = -7.0
response = { shape = "second order", zeta = 0.4, freq = 50e3 }
expect.overshoot_pct = [24.8, 26.0]
expect.step_mv = [-7.05, -6.95]
expect.settle_us = [15.05, 15.75]
expect.vctrl_v = [0.6129, 0.6131]

# dips to -27 % of the step first, then rises to the final value without passing it
[undershoot_only]
response = { shape = "undershoot" }
expect.overshoot_pct = [0.0, 0.05]
expect.settle_us = [14.65, 15.3]

[undershoot_only_negative_step]
step_mv = -7.0
response = { shape = "undershoot" }
expect.overshoot_pct = [0.0, 0.05]
expect.step_mv = [-7.01, -6.99]

# two bumps of 15 % and 30 % of the step after a fast rise, in both orders; the later bump sets
# the settling time
[bumps_small_first]
response = { shape = "bumps", bumps = [[15e-6, 0.15], [30e-6, 0.3]] }
expect.overshoot_pct = [28.5, 30.0]
expect.settle_us = [33.0, 33.65]

[bumps_large_first]
response = { shape = "bumps", bumps = [[15e-6, 0.3], [30e-6, 0.15]] }
expect.overshoot_pct = [28.5, 30.0]
expect.settle_us = [31.35, 32.0]

# the deck's own name for vctrl in place of its let vector
[node_name]
rename = { "vctrl" = "v(xdut.vctrl)" }
response = { shape = "second order", zeta = 0.4, freq = 50e3 }
expect.overshoot_pct = [24.8, 26.0]

# a settled loop with 0.35 mV of ripple at 0.59 MHz, which half-period means at 1.68 MHz keep
[settled_with_beat]
f_before = 1.6e6
ripple_mv = 1.0
beat = { mv = 0.35, freq = 0.59e6 }
response = { shape = "second order", zeta = 0.6, freq = 80e3 }
expect.overshoot_pct = [8.0, 15.5]
expect.step_mv = [6.9, 7.1]

[step_too_small]
step_mv = 0.5
response = { shape = "exponential", tau = 2e-6 }
fails = "too small"

# 0.2 mV/us before the step, 1 mV in the 5 us before it
[not_locked]
drift_mv_per_us = 0.2
response = { shape = "exponential", tau = 2e-6 }
fails = "not locked"

# a 30 us tail still moves 0.5 mV in the last 10 us
[not_settled]
response = { shape = "exponential", tau = 30e-6 }
fails = "not settled"

[truncated]
stop = 90e-6
response = { shape = "exponential", tau = 2e-6 }
fails = "before t_stop"

[late_start]
start = 47e-6
response = { shape = "exponential", tau = 2e-6 }
fails = "no room"

[dat_missing]
write_dat = false
response = { shape = "exponential", tau = 2e-6 }
fails = "cannot read"

[dat_letters]
garble = "letters"
response = { shape = "exponential", tau = 2e-6 }
fails = "parse"

[dat_short_line]
garble = "short line"
response = { shape = "exponential", tau = 2e-6 }
fails = "fields"

[dat_empty]
garble = "empty"
response = { shape = "exponential", tau = 2e-6 }
fails = "empty"

[dat_no_header]
garble = "no header"
response = { shape = "exponential", tau = 2e-6 }
fails = "header"

[time_backwards]
garble = "backwards"
response = { shape = "exponential", tau = 2e-6 }
fails = "increasing"

[vctrl_missing]
drop = ["vctrl"]
response = { shape = "exponential", tau = 2e-6 }
fails = "vctrl"

[par_missing]
write_par = false
response = { shape = "exponential", tau = 2e-6 }
fails = "cannot read"

[par_lacks_step]
par_drop = ["t_step"]
response = { shape = "exponential", tau = 2e-6 }
fails = "lacks t_step"

[par_garbled]
par_garble = true
response = { shape = "exponential", tau = 2e-6 }
fails = "parse"
