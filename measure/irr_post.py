import math

import numpy as np

from measure.sine import cycle_amplitudes, fit_sine, quadrature_error, time_mean, time_window
from measure.wrdata import (
    RecordError,
    environment_value,
    read_parameters,
    read_record,
    report,
    signoff_path,
)

# COLUMNS
# The bench writes the DUT's inner nodes and the supply and probe currents as let vectors, idd
# being -i(vdd) and iprobe -i(vprobe).
COLUMNS = {
    "time": ("time",),
    "i_p": ("v(i_p)",),
    "i_n": ("v(i_n)",),
    "q_p": ("v(q_p)",),
    "q_n": ("v(q_n)",),
    "vctrl": ("vctrl", "v(xdut.vctrl)"),
    "na_p": ("na_p", "v(xdut.xrccr.na_p)"),
    "na_n": ("na_n", "v(xdut.xrccr.na_n)"),
    "idd": ("idd", ("i(vdd)", -1)),
    "iprobe": ("iprobe", ("i(vprobe)", -1)),
}

PARAMETERS = ("t_pd", "t_hold", "t_window", "t_stop")
# The halves are compared by their error vectors (gain error, phase error in radians), not by IRR in
# dB: near 60 dB a few hundredths of a percent of wobble is a dB apart, while near the 35 dB rows
# 1 dB is 0.43 %.
HALVES_LIMIT = 0.001

# LOOP TIME CONSTANT
# The decay is timed from the last time |e| stands at START_LEVEL (or half its peak, if that is
# lower) to the last time it stands at END_RATIO times less, between interleaved one-cycle
# windows; both levels rise above SCATTER_FLOOR times the windows' scatter in the fit window. Timing the last crossings follows the envelope of a loop that rings as well as the
# decay of one that does not, and the window of the figure's settling is the last 3 time constants.
START_LEVEL = 0.01  # of ln(A_Q / A_I), 1 %
END_RATIO = 10
SCATTER_FLOOR = 4
MIN_LEVEL_RATIO = 2
MIN_FIT_WINDOWS = 4

def log_ratio(t, i, q, freq, start, stop):
    """Cycle centres and ln(A_Q / A_I) of each whole cycle from start."""
    ends, amplitude_i = cycle_amplitudes(t, i, freq, start, stop)
    _, amplitude_q = cycle_amplitudes(t, q, freq, start, stop)
    if np.any(amplitude_i <= 0) or np.any(amplitude_q <= 0):
        raise ValueError("an output has a cycle of zero amplitude")
    return ends - 0.5 / freq, np.log(amplitude_q / amplitude_i)


def interleaved_log_ratio(t, i, q, freq, start, stop):
    """ln(A_Q / A_I) of one-cycle windows that start every quarter cycle, in time order.

    The strongest loops fall from 1% to 0.1% of error within three or four cycles of the IF, too
    few whole cycles to time. A one-cycle window scales an exponential by the same factor wherever
    it sits, so the time between two levels is unbiased.
    """
    parts = [log_ratio(t, i, q, freq, start + quarter / (4 * freq), stop) for quarter in range(4)]
    centres = np.concatenate([centre for centre, _ in parts])
    ratio = np.concatenate([value for _, value in parts])
    order = np.argsort(centres)
    return centres[order], ratio[order]


def last_crossing(centres, magnitude, level):
    """Time at which |e| last falls through level, interpolated on ln|e|."""
    above = np.flatnonzero(magnitude >= level)
    k = int(above[-1])
    if k == magnitude.size - 1:
        raise RecordError(f"the I/Q amplitude error does not fall below {100 * level:.3g} % "
                          f"before the fit window")
    fraction = math.log(magnitude[k] / level) / math.log(magnitude[k] / magnitude[k + 1])
    return centres[k] + fraction * (centres[k + 1] - centres[k])


def loop_time_constant(centres, error, floor, freq):
    """Time constant of the decay of |error|, from the time it takes to fall between two levels."""
    # a mean over one cycle of interleaved windows takes out their scatter
    magnitude = np.abs(np.convolve(error, np.full(4, 0.25), mode="same"))
    peak = float(np.max(magnitude))
    start_level = min(0.5 * peak, max(START_LEVEL, END_RATIO * floor))
    end_level = max(start_level / END_RATIO, floor)
    if not start_level >= MIN_LEVEL_RATIO * end_level:
        raise RecordError(f"the I/Q amplitude error after hold peaks at {100 * peak:.3g} %, "
                          f"too close to {SCATTER_FLOOR} times the fit window's scatter "
                          f"({100 * floor:.3g} %) for a decay to be timed")
    start = last_crossing(centres, magnitude, start_level)
    end = last_crossing(centres, magnitude, end_level)
    span = end - start
    if span * 4 * freq < MIN_FIT_WINDOWS:
        raise RecordError(f"the I/Q amplitude error falls from {100 * start_level:.3g} % to "
                          f"{100 * end_level:.3g} % in {span * 1e6:.3g} us, fewer than "
                          f"{MIN_FIT_WINDOWS} quarter-cycle windows for the time constant")
    return 1e6 * span / math.log(start_level / end_level)

def measure():
    fin = environment_value("SIGNOFF_FIN")
    vin = environment_value("SIGNOFF_VIN")
    if fin <= 0 or vin <= 0:
        raise RecordError(f"SIGNOFF_FIN = {fin:g} and SIGNOFF_VIN = {vin:g} must be positive")
    parameters = read_parameters(signoff_path("irr.par"), PARAMETERS)
    t_pd, t_hold, window, t_stop = (parameters[name] for name in PARAMETERS)
    record = read_record(signoff_path("irr.dat"), COLUMNS)
    t = record["time"]

    # CHECKS
    if not (0 <= t_pd < t_hold and t_stop > 0):
        raise RecordError(f"times out of order: t_pd {t_pd * 1e6:.6g} us, t_hold "
                          f"{t_hold * 1e6:.6g} us, t_stop {t_stop * 1e6:.6g} us")
    # the linearized record ends on its last whole sample, up to one sample before t_stop
    if t.size < 2 or t[-1] < t_stop - 1.01 * (t[-1] - t[-2]):
        raise RecordError(f"record ends at {t[-1] * 1e6:.6g} us, "
                          f"before t_stop {t_stop * 1e6:.6g} us")

    # WINDOW
    # The window is the last whole number of input cycles in t_window, so harmonics fall out of the
    # fit.
    if not 0 < window < t_stop:
        raise RecordError(f"t_window {window * 1e6:.6g} us does not fit in the record of "
                          f"{t_stop * 1e6:.6g} us")
    cycles = math.floor(window * fin * (1 + 1e-9))
    start = t[-1] - cycles / fin
    if t[0] > start:
        raise RecordError(f"record spans {(t[-1] - t[0]) * 1e6:.6g} us, shorter than the window")
    stop = t[-1]

    i = record["i_p"] - record["i_n"]
    q = record["q_p"] - record["q_n"]

    def cut(v, begin=start, end=stop):
        return time_window(t, v, begin, end)

    def quadrature(begin, end):
        t_window, i_window = cut(i, begin, end)
        return quadrature_error(t_window, i_window, cut(q, begin, end)[1], fin)

    # QUADRATURE
    error = quadrature(start, stop)
    half = cycles // 2
    first = quadrature(start, start + half / fin)
    second = quadrature(stop - half / fin, stop)
    difference = math.hypot(first.gain_error - second.gain_error,
                            first.phase_error - second.phase_error)
    if difference > HALVES_LIMIT:
        raise RecordError(f"error vectors of the window halves differ by {100 * difference:.3f} % "
                          f"(IRR {first.irr_db:.3f} dB, {second.irr_db:.3f} dB), not settled")

    # LOOP TIME CONSTANT
    # The error e is ln(A_Q / A_I) of each cycle from hold, less its value in the window.
    if t[-1] - t_hold < 1 / fin:
        raise RecordError(f"the record has no whole cycle after hold at {t_hold * 1e6:.6g} us "
                          f"(it ends at {t[-1] * 1e6:.6g} us)")
    if t[0] > t_hold:
        raise RecordError(f"the record starts at {t[0] * 1e6:.6g} us, after hold at "
                          f"{t_hold * 1e6:.6g} us")
    _, window_ratio = log_ratio(t, i, q, fin, start, stop)
    _, interleaved = interleaved_log_ratio(t, i, q, fin, start, stop)
    floor = SCATTER_FLOOR * float(np.std(np.convolve(interleaved, np.full(4, 0.25), mode="valid")))
    centres, ratio = interleaved_log_ratio(t, i, q, fin, t_hold, start)
    if centres.size == 0:
        raise RecordError(f"no whole cycle between hold at {t_hold * 1e6:.6g} us and the fit window")
    tau = loop_time_constant(centres, ratio - float(np.mean(interleaved)), floor, fin)

    # SUPPLY, CONTROL AND R
    idd = time_mean(*cut(record["idd"]))
    vctrl = time_mean(*cut(record["vctrl"]))
    ripple = fit_sine(*cut(record["vctrl"]), 2 * fin).amplitude
    input_amplitude = fit_sine(*cut(record["na_p"] - record["na_n"]), fin).amplitude
    probe = time_mean(*cut(record["iprobe"]))
    if not probe > 0:
        raise RecordError(f"the R probe carries {probe:.3g} A in the window")
    r_ripple = fit_sine(*cut(record["iprobe"]), 2 * fin).amplitude / probe

    return {
        "irr_db": error.irr_db,
        "gain_error_pct": 100 * error.gain_error,
        "phase_error_deg": error.phase_error_deg,
        "idd_ua": 1e6 * idd,
        "vctrl_v": vctrl,
        "vctrl_ripple_mv": 1e3 * ripple,
        "r_ripple_pct": 100 * r_ripple,
        # R modulated by m at twice the IF costs m / 2 of amplitude error
        "ripple_error_pct": 50 * r_ripple,
        "tau_us": tau,
        "input_factor": input_amplitude / vin,
        "amp_ratio_pp_db": 20 / math.log(10) * float(np.ptp(window_ratio)),
    }


if __name__ == "__main__":
    report("irr_post", measure)
