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

PARAMETERS = ("t_enable", "t_change1", "t_change2", "t_stop", "f_start", "f_mid")
LIMIT_DB = 0.2
MIN_READY_SWING = 0.5  # V, below this ready never switched


def rising_edge(t, v, threshold, after, before):
    crossings = np.flatnonzero((t[1:] > after) & (t[:-1] < before)
                               & (v[:-1] < threshold) & (v[1:] >= threshold))
    if crossings.size == 0:
        raise RecordError(f"ready does not rise between {after * 1e6:.6g} us and {before * 1e6:.6g} us")
    k = crossings[0]
    return t[k] + (threshold - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


def measure():
    parameters = read_parameters(signoff_path("settle.par"), PARAMETERS)
    record = read_record(signoff_path("settle.dat"), COLUMNS)
    t = record["time"]
    t_enable, t_change1, t_change2, t_stop = (
        parameters[name] for name in ("t_enable", "t_change1", "t_change2", "t_stop"))
    f_start, f_mid = parameters["f_start"], parameters["f_mid"]

    # CHECKS
    if not t[0] <= t_enable < t_change1 < t_change2 < t_stop:
        raise RecordError(f"times out of order: record from {t[0]:g} s, t_enable {t_enable:g} s, "
                          f"t_change1 {t_change1:g} s, t_change2 {t_change2:g} s, "
                          f"t_stop {t_stop:g} s")
    if t[-1] < t_stop * (1 - 1e-6):
        raise RecordError(f"record ends at {t[-1] * 1e6:.6g} us, before t_stop {t_stop * 1e6:.6g} us")
    if f_start <= 0 or f_mid <= 0:
        raise RecordError("f_start and f_mid must be positive")

    i = record["i_p"] - record["i_n"]
    q = record["q_p"] - record["q_n"]
    ready = record["ready"]
    if np.ptp(ready) < MIN_READY_SWING:
        raise RecordError(f"ready swings only {np.ptp(ready):.3g} V")

    # SEGMENTS
    # The first change moves the IF from a top edge to the bottom edge of the other range (down),
    # the second moves it back to the top edge it started from (up).
    segments = {
        "enable": (t_enable, t_change1, f_start),
        "down": (t_change1, t_change2, f_mid),
        "up": (t_change2, t_stop, f_start),
    }
    settling = {}
    ready_errors = []
    for name, (begin, end, freq) in segments.items():
        try:
            settling[name] = settle_time(t, i, q, freq, begin, LIMIT_DB, t_stop=end)
        except ValueError as error:
            raise RecordError(f"{name} segment: {error}") from None

        # ready comes from a dac_bridge at the supply, so half the record's maximum is its threshold
        edge = rising_edge(t, ready, np.max(ready) / 2, begin, end)
        centres, errors = amplitude_error_db(t, i, q, freq, begin, end)
        if not centres[0] <= edge <= centres[-1]:
            raise RecordError(f"ready rises at {edge * 1e6:.6g} us, outside the measured cycles "
                              f"of the {name} segment")
        ready_errors.append(float(np.interp(edge, centres, errors)))

    return {
        "enable_us": 1e6 * settling["enable"],
        "range_us": 1e6 * max(settling["down"], settling["up"]),
        "range_down_us": 1e6 * settling["down"],
        "range_up_us": 1e6 * settling["up"],
        "ready_error_db": max(ready_errors),
    }


if __name__ == "__main__":
    report("settle_post", measure)
