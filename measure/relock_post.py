import numpy as np

from measure.sine import cycle_amplitudes, time_mean, time_window
from measure.wrdata import (
    RecordError,
    environment_value,
    read_parameters,
    read_record,
    report,
    signoff_path,
)

# COLUMNS
COLUMNS = {
    "time": ("time",),
    "i_p": ("v(i_p)",),
    "i_n": ("v(i_n)",),
    "q_p": ("v(q_p)",),
    "q_n": ("v(q_n)",),
    "vctrl": ("vctrl", "v(xdut.vctrl)"),
}

PARAMETERS = ("t_off", "t_on", "t_stop", "fin")
LIMIT_DB = 0.2
FINAL_SPAN = 10e-6  # at the end of the record, the final ratio
FINAL_SPREAD_DB = 0.1  # peak to peak within that span
VCTRL_SPAN = 1e-6  # vctrl is averaged over this span before the gap and at its end
# The error amplifier's output stops near 0.15 V and near vdd, and the VCRs lock between 0.6 and
# 1.05 V, so vctrl within 0.3 V of a rail at the end is a loop held there.
RAIL_MARGIN = 0.3


def cycle_ratio_db(t, i, q, freq, start, stop):
    """Cycle centres and 20 log10(A_Q / A_I) of each whole cycle, infinite where I is dead."""
    ends, amplitude_i = cycle_amplitudes(t, i, freq, start, stop)
    _, amplitude_q = cycle_amplitudes(t, q, freq, start, stop)
    if ends.size == 0:
        raise RecordError(f"no whole cycle between {start * 1e6:.6g} us and {stop * 1e6:.6g} us")
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = 20 * np.log10(amplitude_q / amplitude_i)
    return ends - 0.5 / freq, np.where(np.isfinite(ratio), ratio, np.inf)


def relock_time(centres, ratio, start):
    """Final ratio, and the time from start until the ratio last leaves LIMIT_DB around it."""
    final_cycles = centres >= centres[-1] - FINAL_SPAN
    final_ratio = ratio[final_cycles]
    if not np.all(np.isfinite(final_ratio)):
        raise RecordError("an output is dead at the end of the record")
    if np.ptp(final_ratio) > FINAL_SPREAD_DB:
        raise RecordError(f"I/Q ratio moves {np.ptp(final_ratio):.3g} dB in the last "
                          f"{FINAL_SPAN * 1e6:g} us, not settled")
    final = float(np.mean(final_ratio))

    error = np.abs(ratio - final)
    outside = np.flatnonzero(error > LIMIT_DB)
    if outside.size == 0:
        return final, 0.0
    last = outside[-1]
    before, after = error[last], error[last + 1]
    fraction = (before - LIMIT_DB) / (before - after) if np.isfinite(before) else 0.5
    crossing = centres[last] + fraction * (centres[last + 1] - centres[last])
    return final, max(float(crossing) - start, 0.0)


def measure():
    vdd = environment_value("SIGNOFF_VDD")
    parameters = read_parameters(signoff_path("relock.par"), PARAMETERS)
    record = read_record(signoff_path("relock.dat"), COLUMNS)
    t = record["time"]
    t_off, t_on, t_stop, fin = (parameters[name] for name in PARAMETERS)

    # CHECKS
    if fin <= 0:
        raise RecordError("fin must be positive")
    if not t[0] <= t_off - VCTRL_SPAN < t_off < t_on < t_on + FINAL_SPAN < t_stop:
        raise RecordError(f"times out of order: record from {t[0] * 1e6:.6g} us, "
                          f"t_off {t_off * 1e6:.6g} us, t_on {t_on * 1e6:.6g} us, "
                          f"t_stop {t_stop * 1e6:.6g} us")
    if t[-1] < t_stop * (1 - 1e-6):
        raise RecordError(f"record ends at {t[-1] * 1e6:.6g} us, before t_stop {t_stop * 1e6:.6g} us")

    # RAIL
    # A loop held at a rail shows a steady ratio far from lock, which would read as relocked at once.
    vctrl = record["vctrl"]
    vctrl_end = time_mean(*time_window(t, vctrl, t[-1] - VCTRL_SPAN, t[-1]))
    if not RAIL_MARGIN < vctrl_end < vdd - RAIL_MARGIN:
        raise RecordError(f"vctrl ends at {vctrl_end:.3f} V, at a rail, and the loop never relocked")

    # RELOCK
    i = record["i_p"] - record["i_n"]
    q = record["q_p"] - record["q_n"]
    centres, ratio = cycle_ratio_db(t, i, q, fin, t_on, t[-1])
    final, relock = relock_time(centres, ratio, t_on)

    return {
        "relock_us": 1e6 * relock,
        "ratio_db": final,
        "vctrl_lock_v": time_mean(*time_window(t, vctrl, t_off - VCTRL_SPAN, t_off)),
        "vctrl_gap_v": time_mean(*time_window(t, vctrl, t_on - VCTRL_SPAN, t_on)),
        "vctrl_end_v": vctrl_end,
    }


if __name__ == "__main__":
    report("relock_post", measure)
