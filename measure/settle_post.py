import numpy as np

from measure.sine import amplitude_error_db, settle_time
from measure.wrdata import RecordError, read_parameters, read_record, report, signoff_path

# COLUMNS
COLUMNS = {
    "time": ("time",),
    "i_p": ("v(i_p)",),
    "i_n": ("v(i_n)",),
    "q_p": ("v(q_p)",),
    "q_n": ("v(q_n)",),
    "ready": ("v(ready)",),
}

PARAMETERS = ("t_enable", "t_change", "t_stop", "f_start", "f_end")
LIMIT_DB = 0.2
MIN_READY_SWING = 0.5  # V, below this ready never switched


def rising_edge(t, v, threshold, after):
    later = np.flatnonzero((t[1:] > after) & (v[:-1] < threshold) & (v[1:] >= threshold))
    if later.size == 0:
        raise RecordError(f"ready does not rise after {after * 1e6:.6g} us")
    k = later[0]
    return t[k] + (threshold - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


def measure():
    parameters = read_parameters(signoff_path("settle.par"), PARAMETERS)
    record = read_record(signoff_path("settle.dat"), COLUMNS)
    t = record["time"]
    t_enable, t_change, t_stop = (parameters[name] for name in ("t_enable", "t_change", "t_stop"))
    f_start, f_end = parameters["f_start"], parameters["f_end"]

    # CHECKS
    if not t[0] <= t_enable < t_change < t_stop:
        raise RecordError(f"times out of order: record from {t[0]:g} s, t_enable {t_enable:g} s, "
                          f"t_change {t_change:g} s, t_stop {t_stop:g} s")
    if t[-1] < t_stop * (1 - 1e-6):
        raise RecordError(f"record ends at {t[-1] * 1e6:.6g} us, before t_stop {t_stop * 1e6:.6g} us")
    if f_start <= 0 or f_end <= 0:
        raise RecordError("f_start and f_end must be positive")

    i = record["i_p"] - record["i_n"]
    q = record["q_p"] - record["q_n"]

    # SETTLING
    enable = settle_time(t, i, q, f_start, t_enable, LIMIT_DB, t_stop=t_change)
    change = settle_time(t, i, q, f_end, t_change, LIMIT_DB)

    # READY EDGE
    # ready comes from a dac_bridge at the supply, so half the record's own maximum is its threshold.
    ready = record["ready"]
    if np.ptp(ready) < MIN_READY_SWING:
        raise RecordError(f"ready swings only {np.ptp(ready):.3g} V")
    edge = rising_edge(t, ready, np.max(ready) / 2, t_change)
    centres, errors = amplitude_error_db(t, i, q, f_end, t_change)
    if not centres[0] <= edge <= centres[-1]:
        raise RecordError(f"ready rises at {edge * 1e6:.6g} us, outside the measured cycles")
    ready_error = float(np.interp(edge, centres, errors))

    return {
        "enable_us": 1e6 * enable,
        "range_us": 1e6 * change,
        "ready_error_db": ready_error,
    }


if __name__ == "__main__":
    report("settle_post", measure)
