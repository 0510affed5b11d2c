import math

import numpy as np

from measure.sine import cycle_amplitudes, fit_sine, quadrature_error, time_mean, time_window
from measure.wrdata import RecordError, environment_value, read_record, report, signoff_path

# COLUMNS
# The bench writes the DUT's inner nodes and the supply current as let vectors, idd being -i(vdd).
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
}

RECORD_END = 180e-6  # stop time of the irr bench
WINDOW = 20e-6
# The halves are compared by their error vectors (gain error, phase error in radians), not by IRR in
# dB: near 60 dB a few hundredths of a percent of wobble is a dB apart, while near the 35 dB rows
# 1 dB is 0.43 %.
HALVES_LIMIT = 0.001


def amplitude_ratio_pp_db(t, i, q, freq, start, stop):
    _, amplitude_i = cycle_amplitudes(t, i, freq, start, stop)
    _, amplitude_q = cycle_amplitudes(t, q, freq, start, stop)
    if np.any(amplitude_i <= 0) or np.any(amplitude_q <= 0):
        raise ValueError("an output has a cycle of zero amplitude")
    ratio = 20 * np.log10(amplitude_q / amplitude_i)
    return float(np.ptp(ratio))


def measure():
    fin = environment_value("SIGNOFF_FIN")
    vin = environment_value("SIGNOFF_VIN")
    if fin <= 0 or vin <= 0:
        raise RecordError(f"SIGNOFF_FIN = {fin:g} and SIGNOFF_VIN = {vin:g} must be positive")
    record = read_record(signoff_path("irr.dat"), COLUMNS)
    t = record["time"]

    # WINDOW
    # The window is the last whole number of input cycles in WINDOW, so harmonics fall out of the fit.
    if t[-1] < RECORD_END * (1 - 1e-6):
        raise RecordError(f"record ends at {t[-1] * 1e6:.6g} us, before {RECORD_END * 1e6:.6g} us")
    cycles = math.floor(WINDOW * fin * (1 + 1e-9))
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

    # SUPPLY AND CONTROL
    idd = time_mean(*cut(record["idd"]))
    vctrl = time_mean(*cut(record["vctrl"]))
    ripple = fit_sine(*cut(record["vctrl"]), 2 * fin).amplitude
    input_amplitude = fit_sine(*cut(record["na_p"] - record["na_n"]), fin).amplitude

    return {
        "irr_db": error.irr_db,
        "gain_error_pct": 100 * error.gain_error,
        "phase_error_deg": error.phase_error_deg,
        "idd_ua": 1e6 * idd,
        "vctrl_v": vctrl,
        "vctrl_ripple_mv": 1e3 * ripple,
        "input_factor": input_amplitude / vin,
        "amp_ratio_pp_db": amplitude_ratio_pp_db(t, i, q, fin, start, stop),
    }


if __name__ == "__main__":
    report("irr_post", measure)
