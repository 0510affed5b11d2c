import math

import numpy as np

from measure.sine import time_mean, time_window
from measure.wrdata import RecordError, read_parameters, read_record, report, signoff_path

# COLUMNS
COLUMNS = {
    "time": ("time",),
    "vctrl": ("vctrl", "v(xdut.vctrl)"),
}

PARAMETERS = ("t_step", "t_stop", "f_before", "f_after")
LOCKED_SPAN = 5e-6  # before the step, the initial value
FINAL_SPAN = 10e-6  # at the end of the record, the final value
DRIFT_LIMIT = 0.05  # of the step, over each of those spans
MIN_STEP = 1e-3  # V
BAND = 0.1  # of the step, for the settling time


def half_period_means(t, v, freq, start, stop):
    """Centres and means of consecutive half IF periods from start, the last one ending by stop.

    A half period of the IF is one whole period of the detectors' 2f ripple, so the mean holds
    the loop's own motion alone.
    """
    width = 0.5 / freq
    count = int(math.floor((stop - start) / width * (1 + 1e-9)))
    if count < 1:
        raise RecordError(f"no whole half period between {start * 1e6:.6g} us and "
                          f"{stop * 1e6:.6g} us")
    ends = start + width * np.arange(1, count + 1)
    means = np.array([time_mean(*time_window(t, v, end - width, end)) for end in ends])
    return ends - width / 2, means


def drift(centres, means):
    """Change of a straight line fitted to the means over their span.

    A fit, not the spread, so that ripple which half-period means do not remove (a beat of the
    IF with anything else on vctrl) does not read as an unsettled loop.
    """
    slope = np.polyfit(centres, means, 1)[0]
    return float(slope * (centres[-1] - centres[0]))


def step_response(t, vctrl, t_step, f_before, f_after):
    """Initial value, final value and the normalised response after the step, with its times."""
    # before the step the windows end on the step itself
    width_before = 0.5 / f_before
    count_before = int(math.floor(LOCKED_SPAN / width_before * (1 + 1e-9)))
    centres_before, before = half_period_means(t, vctrl, f_before,
                                               t_step - count_before * width_before, t_step)
    centres, after = half_period_means(t, vctrl, f_after, t_step, t[-1])
    final_windows = centres > centres[-1] + 0.25 / f_after - FINAL_SPAN

    initial = float(np.mean(before))
    final = float(np.mean(after[final_windows]))
    step = final - initial
    if abs(step) < MIN_STEP:
        raise RecordError(f"vctrl steps by {step * 1e3:.3g} mV, too small to measure "
                          f"(at least {MIN_STEP * 1e3:g} mV)")
    moved = drift(centres_before, before)
    if abs(moved) > DRIFT_LIMIT * abs(step):
        raise RecordError(f"vctrl moves {moved * 1e3:.3g} mV in the "
                          f"{LOCKED_SPAN * 1e6:g} us before the step, not locked")
    moved = drift(centres[final_windows], after[final_windows])
    if abs(moved) > DRIFT_LIMIT * abs(step):
        raise RecordError(f"vctrl moves {moved * 1e3:.3g} mV in the last "
                          f"{FINAL_SPAN * 1e6:g} us, not settled")
    return initial, final, centres - t_step, (after - initial) / step


def settle_time(times, response):
    """Time until the response last leaves the band around 1, interpolated between windows."""
    outside = np.flatnonzero(np.abs(response - 1) > BAND)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == response.size - 1:
        raise RecordError("vctrl ends outside the settling band")
    before, after = abs(response[last] - 1), abs(response[last + 1] - 1)
    fraction = (before - BAND) / (before - after)
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def measure():
    parameters = read_parameters(signoff_path("loopstep.par"), PARAMETERS)
    record = read_record(signoff_path("loopstep.dat"), COLUMNS)
    t = record["time"]
    t_step, t_stop = parameters["t_step"], parameters["t_stop"]
    f_before, f_after = parameters["f_before"], parameters["f_after"]

    # CHECKS
    if f_before <= 0 or f_after <= 0:
        raise RecordError("f_before and f_after must be positive")
    if not t[0] <= t_step - LOCKED_SPAN < t_step + FINAL_SPAN < t_stop:
        raise RecordError(f"record from {t[0] * 1e6:.6g} us, step at {t_step * 1e6:.6g} us and "
                          f"stop at {t_stop * 1e6:.6g} us leave no room for the "
                          f"{LOCKED_SPAN * 1e6:g} us before and {FINAL_SPAN * 1e6:g} us after")
    if t[-1] < t_stop * (1 - 1e-6):
        raise RecordError(f"record ends at {t[-1] * 1e6:.6g} us, before t_stop {t_stop * 1e6:.6g} us")

    # RESPONSE
    initial, final, times, response = step_response(t, record["vctrl"], t_step, f_before, f_after)
    return {
        "overshoot_pct": 100 * max(float(np.max(response)) - 1, 0.0),
        "step_mv": 1e3 * (final - initial),
        "settle_us": 1e6 * settle_time(times, response),
        "vctrl_v": final,
    }


if __name__ == "__main__":
    report("loopstep_post", measure)
