import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

# the project root, so that a bare pytest finds the measure package
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import irr_post, settle_post  # noqa: E402
from measure.sine import (  # noqa: E402
    amplitude_error_db,
    cycle_amplitudes,
    fit_sine,
    quadrature_error,
    settle_time,
)

CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*\w+\s*=")
IRR_FIGURES = {"irr_db", "gain_error_pct", "phase_error_deg", "idd_ua", "vctrl_v", "vctrl_ripple_mv",
               "r_ripple_pct", "ripple_error_pct", "tau_us", "input_factor", "amp_ratio_pp_db"}
SETTLE_FIGURES = {"enable_us", "range_us", "range_down_us", "range_up_us", "ready_error_db"}


def load_cases(name):
    with open(CASES / name, "rb") as stream:
        cases = tomllib.load(stream)
    return [pytest.param(case, id=key) for key, case in cases.items()]


def uneven_time(start, stop, low=5e-9, high=15e-9, seed=1):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(low, high, int((stop - start) / low) + 2)
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)


def formula_irr_db(gain_error, phase_error_deg):
    return 10 * math.log10(4 / (gain_error ** 2 + math.radians(phase_error_deg) ** 2))


# SINE FIT

def test_fit_sine_amplitude_phase_offset():
    t = uneven_time(0, 5e-6)
    fit = fit_sine(t, 0.3 * np.sin(2 * math.pi * 1.2e6 * t + 0.7) - 0.1, 1.2e6)
    assert fit.amplitude == pytest.approx(0.3, rel=1e-6)
    assert fit.phase == pytest.approx(0.7, abs=1e-6)
    assert fit.offset == pytest.approx(-0.1, abs=1e-6)
    assert fit.rms_residual < 1e-6


def test_fit_sine_phase_refers_to_time_zero():
    t = uneven_time(100e-6, 105e-6)
    fit = fit_sine(t, np.cos(2 * math.pi * 1e6 * t), 1e6)
    assert fit.phase == pytest.approx(math.pi / 2, abs=1e-6)


@pytest.mark.parametrize("case", ["short", "nan", "lengths", "backwards"])
def test_fit_sine_rejects_bad_input(case):
    t = uneven_time(0, 3e-6)
    v = np.sin(2 * math.pi * 1e6 * t)
    if case == "short":
        t, v = t[t < 1.9e-6], v[t < 1.9e-6]
    elif case == "nan":
        v[100] = math.nan
    elif case == "lengths":
        v = v[:-1]
    else:
        t[[100, 101]] = t[[101, 100]]
    with pytest.raises(ValueError):
        fit_sine(t, v, 1e6)


# QUADRATURE ERROR

def quadrature_pair(gain_error, phase_error_deg, fin=1e6):
    t = uneven_time(0, 20e-6)
    phase = 2 * math.pi * fin * t
    i = 0.1 * np.sin(phase) + 0.01
    q = 0.1 * (1 + gain_error) * np.cos(phase + math.radians(phase_error_deg))
    return t, i, q


@pytest.mark.parametrize("gain_error, phase_error_deg", [(0.01, 0.5), (-0.01, 0.5), (0.01, -0.5)])
def test_known_quadrature_pair(gain_error, phase_error_deg):
    t, i, q = quadrature_pair(gain_error, phase_error_deg)
    error = quadrature_error(t, i, q, 1e6)
    assert error.gain_error == pytest.approx(gain_error, abs=1e-6)
    assert error.phase_error_deg == pytest.approx(phase_error_deg, abs=1e-4)
    assert error.irr_db == pytest.approx(formula_irr_db(gain_error, phase_error_deg), abs=0.01)
    assert error.irr_db == pytest.approx(43.5617, abs=0.01)


def test_swapped_i_and_q():
    # The specification's formula is a small-error one, so swapped outputs read
    # 10 log10(4 / (e^2 + pi^2)), about -3.9 dB, not a large negative figure.
    t, i, q = quadrature_pair(0.01, 0.5)
    error = quadrature_error(t, q, i, 1e6)
    assert error.phase_error_deg == pytest.approx(179.5, abs=1e-4)
    assert error.gain_error == pytest.approx(1 / 1.01 - 1, abs=1e-6)
    assert error.irr_db == pytest.approx(-3.898, abs=0.01)

    t, i, q = quadrature_pair(0.0, 0.0)
    error = quadrature_error(t, q, i, 1e6)
    assert abs(error.phase_error_deg) == pytest.approx(180, abs=1e-6)
    assert error.irr_db == pytest.approx(10 * math.log10(4 / math.pi ** 2), abs=1e-6)
    assert error.irr_db < -3.9


def test_doubled_amplitude():
    t, i, q = quadrature_pair(1.0, 0.0)
    error = quadrature_error(t, i, q, 1e6)
    assert error.gain_error == pytest.approx(1.0, abs=1e-6)
    assert error.phase_error_deg == pytest.approx(0, abs=1e-4)
    assert error.irr_db == pytest.approx(6.0206, abs=1e-3)

    error = quadrature_error(t, 2 * i, q / 2, 1e6)
    assert error.gain_error == pytest.approx(-0.5, abs=1e-6)
    assert error.irr_db == pytest.approx(12.0412, abs=1e-3)


# CYCLE AMPLITUDES AND SETTLING

def amplitude_trace(error_db, steps=((0.0, 1e6),), stop=100e-6, amplitude=0.1):
    """I and Q with Q above I by error_db(t) dB; the frequency steps with a continuous phase."""
    t = uneven_time(0, stop, 2e-9, 6e-9)
    phase = np.zeros_like(t)
    for k, (begin, freq) in enumerate(steps):
        end = steps[k + 1][0] if k + 1 < len(steps) else math.inf
        phase += 2 * math.pi * freq * np.clip(t - begin, 0, end - begin)
    i = amplitude * np.sin(phase)
    q = amplitude * 10 ** (error_db(t) / 20) * np.cos(phase)
    return t, i, q


def triangle(centre, half_width, peak):
    return lambda t: peak * np.clip(1 - np.abs(t - centre) / half_width, 0, None)


def test_cycle_amplitudes_steps():
    t = uneven_time(0, 10e-6)
    v = np.where(t < 4e-6, 1.0, 2.0) * np.sin(2 * math.pi * 1e6 * t)
    ends, amplitudes = cycle_amplitudes(t, v, 1e6)
    assert ends == pytest.approx(np.arange(1, 11) * 1e-6)
    assert amplitudes == pytest.approx(np.where(ends <= 4e-6, 1.0, 2.0), rel=1e-3)


@pytest.mark.parametrize("first, second, expected_us", [
    (triangle(20e-6, 8e-6, 2.0), triangle(60e-6, 10e-6, -0.5), 66.0),
    (triangle(20e-6, 10e-6, -0.5), triangle(60e-6, 8e-6, 2.0), 67.2),
])
def test_settle_time_finds_last_crossing(first, second, expected_us):
    t, i, q = amplitude_trace(lambda t: first(t) + second(t))
    assert settle_time(t, i, q, 1e6, 0.0) * 1e6 == pytest.approx(expected_us, abs=0.02)
    assert settle_time(t, i, q, 1e6, 5e-6) * 1e6 == pytest.approx(expected_us - 5, abs=0.02)


def test_settle_time_across_frequency_step():
    steps = ((0.0, 2.4e6), (40e-6, 1.6e6))
    t, i, q = amplitude_trace(lambda t: np.where(t > 40e-6, 3 * np.exp(-(t - 40e-6) / 10e-6), 0.0),
                              steps)
    assert settle_time(t, i, q, steps, 0.0) * 1e6 == pytest.approx(40 + 10 * math.log(15), abs=0.02)
    assert settle_time(t, i, q, 1.6e6, 40e-6) * 1e6 == pytest.approx(10 * math.log(15), abs=0.02)
    assert settle_time(t, i, q, 2.4e6, 0.0, t_stop=40e-6) == 0.0


def test_settle_time_never_settled():
    t, i, q = amplitude_trace(lambda t: 1.0 - t / 200e-6)
    with pytest.raises(ValueError):
        settle_time(t, i, q, 1e6, 0.0)


def test_amplitude_error_of_dead_output_is_infinite():
    t, i, q = amplitude_trace(lambda t: np.zeros_like(t))
    i[t < 10e-6] = 0.0
    centres, errors = amplitude_error_db(t, i, q, 1e6, 0.0)
    assert np.all(np.isinf(errors[centres < 9e-6]))
    assert errors[9] > 20
    assert 9.5e-6 <= settle_time(t, i, q, 1e6, 0.0) <= 10.5e-6


# RECORDS

IRR_NAMES = ["time", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "vctrl", "na_p", "na_n", "idd",
             "iprobe"]
IRR_TIMES = {"t_pd": 2e-6, "t_hold": 12e-6, "t_window": 20e-6, "t_stop": 180e-6}
SETTLE_NAMES = ["time", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(ready)", "vctrl"]
SETTLE_TIMES = {"t_enable": 1e-6, "t_change1": 73e-6, "t_change2": 145e-6, "t_stop": 217e-6}


def differential(v, common=0.9):
    return common + v / 2, common - v / 2


def write_wrdata(path, columns, case):
    """Write columns {name: values} as wrdata does, then apply the case's damage."""
    columns = dict(columns)
    for name in case.get("negate", []):
        columns[name] = -columns[name]
    names = [name for name in columns if name not in case.get("drop", [])]
    rename = case.get("rename", {})
    header = "".join(f" {rename.get(name, name):<17s}" for name in names)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="% .10e",
               header=header, comments="")

    garble = case.get("garble")
    if garble is None:
        return
    lines = path.read_text().splitlines()
    if garble == "empty":
        lines = []
    elif garble == "header only":
        lines = lines[:1]
    elif garble == "no header":
        lines = lines[1:]
    elif garble == "letters":
        lines[2000] = lines[2000].replace("e-", "x-", 1)
    elif garble == "short line":
        lines[2000] = lines[2000][:40]
    elif garble == "nan":
        fields = lines[2000].split()
        fields[3] = "nan"
        lines[2000] = " ".join(fields)
    elif garble == "backwards":
        lines[2000], lines[2001] = lines[2001], lines[2000]
    else:
        raise ValueError(f"unknown garble {garble}")
    path.write_text("".join(line + "\n" for line in lines))


def write_par(path, parameters, case):
    # echo in ngspice prints as %G does
    text = "".join(f"{name} {value:G}\n" for name, value in parameters.items()
                   if name not in case.get("par_drop", []))
    if case.get("par_garble"):
        text = text.replace("E-06", "E-0x6", 1)
    if case.get("write_par", True):
        path.write_text(text)


def loop_error(decay, t, t_hold):
    """ln(A_Q / A_I) after hold, less its final value: an exponential decay from size at hold,
    which may start with the other sign (lead) and may ring (ring, ring_period)."""
    since = np.clip(t - t_hold, 0, None)
    error = np.exp(-since / decay["tau"])
    if "lead" in decay:
        error -= (1 + decay["lead"]) * np.exp(-since / decay["turn"])
    if "ring" in decay:
        error *= 1 + decay["ring"] * np.sin(2 * math.pi * since / decay["ring_period"])
    return decay["size"] * error


def irr_record(folder, case):
    fin = case.get("fin", 1e6)
    times = IRR_TIMES | case.get("par", {})
    t = uneven_time(case.get("start", 0.0), case.get("stop", IRR_TIMES["t_stop"]))
    phase = 2 * math.pi * fin * t
    theta = math.radians(case.get("phase_error_deg", 0.0))
    decay = {"size": 0.3, "tau": 8e-6} | case.get("decay", {})
    gain = (1 + case.get("gain_error", 0.0)) * np.exp(loop_error(decay, t, IRR_TIMES["t_hold"]))
    if "oscillation" in case:
        wobble = case["oscillation"]
        gain *= 10 ** (wobble["db_pp"] / 40 * np.sin(2 * math.pi * wobble["freq"] * t
                                                     + math.radians(wobble.get("phase_deg", 0.0)))
                       * (t >= wobble.get("from", 0.0)))
    if "step" in case:
        gain *= np.where(t < case["step"]["time"], 1.0, case["step"]["gain"])

    amplitude = 0.2
    i = amplitude * (np.sin(phase) + 0.02 * np.sin(3 * phase)) + 0.003
    q = amplitude * gain * (np.cos(phase + theta) + 0.02 * np.cos(3 * (phase + theta))) - 0.002
    noise = np.random.default_rng(2).normal(0, 1e-5, (2, t.size))
    if case.get("swap"):
        i, q = q, i
    i_p, i_n = differential(i + noise[0])
    q_p, q_n = differential(q + noise[1])
    na_p, na_n = differential(0.04 * np.sin(phase - 0.2), 0.0)
    probe = {"pct": 0.1, "harmonic": 2} | case.get("probe", {})
    iprobe = 0.1e-6 * (1 + probe["pct"] / 100 * np.sin(probe["harmonic"] * phase + 0.7))
    columns = dict(zip(IRR_NAMES, [t, i_p, i_n, q_p, q_n, 0.9 + 0.5e-3 * np.sin(2 * phase + 0.4),
                                   na_p, na_n, 30e-6 + 1e-6 * np.sin(phase), iprobe]))
    if case.get("write", True):
        write_wrdata(folder / "irr.dat", columns, case)
    write_par(folder / "irr.par", times, case)
    return fin


def error_shape(shape, t):
    if shape["shape"] == "decay":
        return np.where(t >= shape["at"], shape["db"] * np.exp(-(t - shape["at"]) / shape["tau"]), 0.0)
    if shape["shape"] == "triangle":
        return shape["db"] * np.clip(1 - np.abs(t - shape["centre"]) / shape["half_width"], 0, None)
    raise ValueError(f"unknown shape {shape['shape']}")


def settle_record(folder, case):
    times = dict(SETTLE_TIMES)
    events = [times["t_enable"], times["t_change1"], times["t_change2"]]
    f_start, f_mid = case.get("f_start", 1.2e6), case.get("f_mid", 1.6e6)
    stop = case.get("stop", times["t_stop"])
    t = np.arange(round(stop / 10e-9) + 1) * 10e-9

    # IF with a continuous phase
    steps = [(0.0, f_start), (events[1], f_mid), (events[2], f_start)]
    phase = np.zeros_like(t)
    for k, (begin, freq) in enumerate(steps):
        end = steps[k + 1][0] if k + 1 < len(steps) else math.inf
        phase += 2 * math.pi * freq * np.clip(t - begin, 0, end - begin)

    error = sum((error_shape(shape, t) for shape in case.get("error", [])), np.zeros_like(t))
    i = 0.01 * np.sin(phase)
    q = 0.01 * 10 ** (error / 20) * np.cos(phase) * (0.0 if case.get("q_dead") else 1.0)
    i_p, i_n = differential(i)
    q_p, q_n = differential(q)

    ready = np.zeros_like(t)
    ends = events[1:] + [math.inf]
    for k in case.get("ready_edges", [0, 1, 2]):
        ready[(t >= events[k] + 64.06e-6) & (t < ends[k] + 20e-9)] = 1.8

    columns = dict(zip(SETTLE_NAMES, [t, i_p, i_n, q_p, q_n, ready, 0.8 + 0 * t]))
    if case.get("write_dat", True):
        write_wrdata(folder / "settle.dat", columns, case)

    parameters = dict(times, f_start=f_start, f_mid=f_mid) | case.get("par", {})
    write_par(folder / "settle.par", parameters, case)


# POST SCRIPTS

def run_post(module, folder, environment=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    for key, value in (environment or {}).items():
        if value == "":
            env.pop(key, None)
        else:
            env[key] = value
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=env, capture_output=True,
                            text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return result, figures


def check_outcome(result, figures, case, script, names):
    if "fails" in case:
        assert result.returncode != 0, result.stdout
        assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
        reason = result.stderr.strip().splitlines()
        assert len(reason) == 1 and reason[0].startswith(f"{script}:"), result.stderr
        assert case["fails"] in reason[0]
        return
    assert result.returncode == 0, result.stderr
    assert set(figures) == names
    for name, (low, high) in case.get("expect", {}).items():
        assert low <= figures[name] <= high, f"{name} = {figures[name]}, expected {low} to {high}"


@pytest.mark.parametrize("case", load_cases("irr.toml"))
def test_irr_post(tmp_path, case):
    fin = irr_record(tmp_path, case)
    environment = {"SIGNOFF_FIN": repr(fin), "SIGNOFF_VIN": "0.05"} | case.get("environment", {})
    result, figures = run_post("measure.irr_post", tmp_path, environment)
    check_outcome(result, figures, case, "irr_post", IRR_FIGURES)
    if case.get("formula"):
        expected = formula_irr_db(case.get("gain_error", 0.0), case.get("phase_error_deg", 0.0))
        assert figures["irr_db"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("case", load_cases("settle.toml"))
def test_settle_post(tmp_path, case):
    settle_record(tmp_path, case)
    result, figures = run_post("measure.settle_post", tmp_path)
    check_outcome(result, figures, case, "settle_post", SETTLE_FIGURES)


# NGSPICE RECORD
# The ideal network runs in ngspice and writes its record as the irr bench does, so the reader
# meets the header that ngspice really writes. A missing ngspice fails the test.

def test_irr_post_reads_ngspice_record(tmp_path):
    deck = tmp_path / "ideal_rccr.sp"
    shutil.copy(CASES / "ideal_rccr.sp", deck)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert (tmp_path / "irr.dat").read_text().split("\n", 1)[0].split() == IRR_NAMES

    result, figures = run_post("measure.irr_post", tmp_path,
                               {"SIGNOFF_FIN": "800000.0", "SIGNOFF_VIN": "0.05"})
    assert result.returncode == 0, result.stderr
    assert figures["irr_db"] == pytest.approx(formula_irr_db(0.01, 0.0), abs=0.1)
    assert figures["gain_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(30.0, abs=0.01)
    assert figures["vctrl_v"] == pytest.approx(0.9, abs=1e-4)
    assert figures["vctrl_ripple_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["r_ripple_pct"] == pytest.approx(100 / 0.9 * 1e-3, abs=0.001)
    assert figures["ripple_error_pct"] == pytest.approx(50 / 0.9 * 1e-3, abs=0.0005)
    assert figures["tau_us"] == pytest.approx(10.0, rel=0.03)
    assert figures["input_factor"] == pytest.approx(0.8, abs=0.001)
    assert figures["amp_ratio_pp_db"] < 0.001


# DECKS AGAINST POST SCRIPTS

def written_names(deck, record):
    text = (ROOT / "benches" / deck).read_text()
    line = re.search(rf"(?im)^\s*wrdata\s+{re.escape(record)}\s+(.*)$", text)
    assert line, f"{deck} writes no {record}"
    return ["time"] + line[1].lower().split()


@pytest.mark.parametrize("deck, record, columns", [
    ("irr.sp", "irr.dat", irr_post.COLUMNS),
    ("settle.sp", "settle.dat", settle_post.COLUMNS),
])
def test_deck_writes_the_columns_its_post_reads(deck, record, columns):
    names = written_names(deck, record)
    for key, alternatives in columns.items():
        found = [name for name in alternatives if isinstance(name, str) and name in names]
        assert found, f"{deck} writes none of {alternatives}"


@pytest.mark.parametrize("deck, record, parameters", [
    ("irr.sp", "irr.par", irr_post.PARAMETERS),
    ("settle.sp", "settle.par", settle_post.PARAMETERS),
])
def test_deck_writes_the_parameters_its_post_reads(deck, record, parameters):
    text = (ROOT / "benches" / deck).read_text()
    echoed = re.findall(rf"(?im)^\s*echo\s+(\w+)\s+\$&(\w+)\s*>>?\s*{re.escape(record)}\s*$",
                        text)
    assert [name for name, _ in echoed] == list(parameters)
    assert all(name == vector for name, vector in echoed)
    assert re.search(rf"(?im)^\s*echo\s+\w+\s+\$&\w+\s*>\s*{re.escape(record)}\s*$", text)


def test_irr_deck_stops_after_hold_lock_and_window():
    text = (ROOT / "benches" / "irr.sp").read_text()
    assert re.search(r"(?im)^\s*let\s+t_stop\s*=\s*t_hold\s*\+\s*t_lock_scale\s*\*\s*t_lock\s*\+"
                     r"\s*t_window\s*$", text)
    assert re.search(r"(?im)^\s*tran\s+\$&t_step\s+\$&t_stop\s+0\s+\$&t_step\s*$", text)
    assert not re.search(r"(?im)^\.tran\b", text)
