import math
import re

import numpy as np
import pytest

from test_measure import (
    ROOT,
    check_outcome,
    differential,
    load_cases,
    run_post,
    uneven_time,
    write_wrdata,
)

from measure import loopstep_post, relock_post  # noqa: E402

LOOPSTEP_FIGURES = {"overshoot_pct", "step_mv", "settle_us", "vctrl_v"}
RELOCK_FIGURES = {"relock_us", "ratio_db", "vctrl_lock_v", "vctrl_gap_v", "vctrl_end_v"}


def write_parameters(path, parameters, case):
    # echo in ngspice prints as %G does
    text = "".join(f"{name} {value:G}\n" for name, value in parameters.items()
                   if name not in case.get("par_drop", []))
    if case.get("par_garble"):
        text = text.replace("E-05", "E-0x5", 1)
    if case.get("write_par", True):
        path.write_text(text)


# LOOP STEP RESPONSE

def second_order(zeta, freq):
    """Unit step response of a second-order system with damping zeta and natural frequency freq."""
    omega = 2 * math.pi * freq
    damped = omega * math.sqrt(1 - zeta ** 2)

    def response(t):
        tau = np.maximum(t, 0)
        decay = np.exp(-zeta * omega * tau)
        shape = 1 - decay * (np.cos(damped * tau) + zeta / math.sqrt(1 - zeta ** 2)
                             * np.sin(damped * tau))
        return np.where(t > 0, shape, 0.0)
    return response


def response_shape(shape):
    kind = shape["shape"]
    if kind == "second order":
        return second_order(shape["zeta"], shape["freq"])
    if kind == "undershoot":
        # 1 - 2 exp(-t/5us) + exp(-t/1us) dips below zero, then rises to 1 without passing it
        return lambda t: np.where(t > 0, 1 - 2 * np.exp(-np.maximum(t, 0) / 5e-6)
                                  + np.exp(-np.maximum(t, 0) / 1e-6), 0.0)
    if kind == "exponential":
        return lambda t: np.where(t > 0, 1 - np.exp(-np.maximum(t, 0) / shape["tau"]), 0.0)
    if kind == "bumps":
        def response(t):
            value = np.where(t > 0, 1 - np.exp(-np.maximum(t, 0) / 2e-6), 0.0)
            for centre, height in shape["bumps"]:
                value = value + height * np.clip(1 - np.abs(t - centre) / 5e-6, 0, None)
            return value
        return response
    raise ValueError(f"unknown shape {kind}")


def loopstep_record(folder, case):
    parameters = {"t_step": 50e-6, "t_stop": 100e-6, "f_before": case.get("f_before", 0.8e6)}
    parameters["f_after"] = 1.05 * parameters["f_before"]
    parameters |= case.get("par", {})
    t_step, f_before, f_after = (parameters[name] for name in ("t_step", "f_before", "f_after"))
    t = uneven_time(case.get("start", 30e-6), case.get("stop", parameters["t_stop"]))

    # IF phase, continuous at the step; the ripple is at twice the IF
    phase = 2 * math.pi * np.where(t < t_step, f_before * t,
                                   f_before * t_step + f_after * (t - t_step))
    step = case.get("step_mv", 7.0) * 1e-3
    vctrl = (0.62 + step * response_shape(case["response"])(t - t_step)
             + case.get("ripple_mv", 3.0) * 1e-3 * np.sin(2 * phase + 0.3)
             + case.get("drift_mv_per_us", 0.0) * 1e-3 * (t - t_step) * 1e6 * (t < t_step))
    if "beat" in case:
        vctrl = vctrl + case["beat"]["mv"] * 1e-3 * np.sin(2 * math.pi * case["beat"]["freq"] * t)

    columns = {"time": t, "v(i_p)": 0.9 + 0 * t, "v(i_n)": 0.9 + 0 * t, "v(q_p)": 0.9 + 0 * t,
               "v(q_n)": 0.9 + 0 * t, "vctrl": vctrl}
    if case.get("write_dat", True):
        write_wrdata(folder / "loopstep.dat", columns, case)
    write_parameters(folder / "loopstep.par", parameters, case)


@pytest.mark.parametrize("case", load_cases("loopstep.toml"))
def test_loopstep_post(tmp_path, case):
    loopstep_record(tmp_path, case)
    result, figures = run_post("measure.loopstep_post", tmp_path)
    check_outcome(result, figures, case, "loopstep_post", LOOPSTEP_FIGURES)


def test_second_order_overshoot_is_the_textbook_one():
    zeta = 0.4
    t = np.linspace(0, 100e-6, 200001)
    peak = np.max(second_order(zeta, 50e3)(t)) - 1
    assert peak == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=1e-4)


# RELOCK

def relock_record(folder, case):
    parameters = {"t_off": 40e-6, "t_on": 140e-6, "t_stop": 250e-6, "fin": case.get("fin", 2e6)}
    parameters |= case.get("par", {})
    t_off, t_on, fin = parameters["t_off"], parameters["t_on"], parameters["fin"]
    t = uneven_time(35e-6, case.get("stop", parameters["t_stop"]))

    # Q over I in dB after the IF returns: the final ratio plus decays and triangles
    ratio = np.full_like(t, case.get("final_db", 0.0))
    for shape in case.get("error", []):
        if shape["shape"] == "decay":
            ratio += np.where(t >= t_on, shape["db"] * np.exp(-(t - t_on) / shape["tau"]), 0.0)
        else:
            ratio += shape["db"] * np.clip(1 - np.abs(t - shape["centre"]) / shape["half_width"],
                                           0, None)

    gate = np.where((t >= t_off) & (t < t_on), 0.0, 1.0)
    phase = 2 * math.pi * fin * t
    i = 0.01 * gate * np.sin(phase)
    q = 0.01 * gate * 10 ** (ratio / 20) * np.cos(phase) * (0.0 if case.get("q_dead") else 1.0)
    i_p, i_n = differential(i)
    q_p, q_n = differential(q)

    # vctrl sits at 0.8 V when locked and runs down to 0.3 V in the gap
    end = case.get("vctrl_end", 0.8)
    vctrl = np.where(t < t_off, 0.8, np.where(t < t_on, 0.8 - 0.5 * (t - t_off) / (t_on - t_off),
                                              end - (end - 0.3) * np.exp(-(t - t_on) / 5e-6)))
    columns = {"time": t, "v(i_p)": i_p, "v(i_n)": i_n, "v(q_p)": q_p, "v(q_n)": q_n,
               "vctrl": vctrl}
    if case.get("write_dat", True):
        write_wrdata(folder / "relock.dat", columns, case)
    write_parameters(folder / "relock.par", parameters, case)


@pytest.mark.parametrize("case", load_cases("relock.toml"))
def test_relock_post(tmp_path, case):
    relock_record(tmp_path, case)
    environment = {"SIGNOFF_VDD": "1.8"} | case.get("environment", {})
    result, figures = run_post("measure.relock_post", tmp_path, environment)
    check_outcome(result, figures, case, "relock_post", RELOCK_FIGURES)


# DECKS AGAINST POST SCRIPTS

@pytest.mark.parametrize("deck, record, module", [
    ("loopstep.sp", "loopstep", loopstep_post),
    ("relock.sp", "relock", relock_post),
])
def test_deck_writes_what_its_post_reads(deck, record, module):
    text = (ROOT / "benches" / deck).read_text()
    line = re.search(rf"(?im)^\s*wrdata\s+{record}\.dat\s+(.*)$", text)
    assert line, f"{deck} writes no {record}.dat"
    names = ["time"] + line[1].lower().split()
    for alternatives in module.COLUMNS.values():
        assert any(name in names for name in alternatives), f"{deck} writes none of {alternatives}"

    echoed = re.findall(rf"(?im)^\s*echo\s+(\w+)\s+\$&(\w+)\s*>>?\s*{record}\.par\s*$", text)
    assert [name for name, _ in echoed] == list(module.PARAMETERS)
    assert all(name == vector for name, vector in echoed)


# ERROR AMPLIFIER LOAD
# erramp_ac loads the amplifier with the top level's tuning map and the network's VCR gates, so the
# two must not drift apart.

def vcr_gates(text):
    """Units on vctrl's gate with their sizes, the channel nodes left out."""
    return sorted(re.findall(r"(?im)^X\w+\s+\S+\s+vctrl\s+\S+\s+\S+\s+(sky130_fd_pr__nfet_01v8_lvt\s+w=\S+\s+l=\S+)",
                             text))


def test_erramp_ac_load_is_the_top_level_map():
    top = (ROOT / "circuit" / "leiden_iq.spice").read_text()
    network = (ROOT / "circuit" / "rccr.spice").read_text()
    bench = (ROOT / "benches" / "erramp_ac.sp").read_text()
    # the map hangs on the amplifier's output in both
    assert re.search(r"(?im)^Xmap\s+vint\s+vctrl\s+.*\btunemap\s*$", top)
    assert re.search(r"(?im)^Xmap\s+out\s+vctrl\s+.*\btunemap\s*$", bench)
    assert re.search(r"(?im)^Xerr\s+\S+\s+\S+\s+vint\s", top)
    # and vctrl carries the network's VCR gates, unit for unit
    assert len(vcr_gates(network)) == 8
    assert vcr_gates(bench) == vcr_gates(network)
