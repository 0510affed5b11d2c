import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# the project root, so that a bare pytest finds the measure package
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.sine import (  # noqa: E402
    amplitude_error_db,
    cycle_amplitudes,
    fit_sine,
    quadrature_error,
    settle_time,
)

FIGURE = re.compile(r"^\s*\w+\s*=")

IRR_HEADER = ["time", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(xdut.vctrl)", "v(xdut.na_p)",
              "v(xdut.na_n)", "i(vdd)"]
SETTLE_HEADER = ["time", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(ready)"]


# SYNTHETIC RECORDS
# Every record is built in tmp_path. Time steps are uneven (fixed seed), like a simulator's, and
# each output is written differentially around a common-mode level.

def uneven_time(start, stop, low=5e-9, high=15e-9, seed=1):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(low, high, int((stop - start) / low) + 2)
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)


def write_wrdata(path, header, columns):
    table = np.column_stack(columns)
    with open(path, "w") as stream:
        stream.write("".join(f" {name:<17s}" for name in header) + "\n")
        for row in table:
            stream.write("".join(f" {value: .10e}" for value in row) + "\n")


def differential(v, common=0.95):
    return common + v / 2, common - v / 2


def irr_record(path, fin=1.0e6, amplitude=0.2, gain_error=0.01, phase_error_deg=0.5,
               start=110e-6, stop=150e-6, q_gain=None, rename=None, drop=()):
    """I = a sin(wt) and Q = a (1 + e) cos(wt + theta), with 2 % third harmonic and offsets.

    q_gain(t), when given, multiplies the Q amplitude. vctrl is 0.9 V with 0.5 mV at 2 fin,
    na_p - na_n is 40 mV at fin, and i(vdd) is -30 uA with 1 uA at fin. rename maps a column's
    name to the one written in the header, and drop leaves columns out.
    """
    t = uneven_time(start, stop)
    phase = 2 * math.pi * fin * t
    theta = math.radians(phase_error_deg)
    gain = (1 + gain_error) * (q_gain(t) if q_gain else 1.0)
    i = amplitude * (np.sin(phase) + 0.02 * np.sin(3 * phase)) + 0.003
    q = amplitude * gain * (np.cos(phase + theta) + 0.02 * np.cos(3 * (phase + theta))) - 0.002
    noise = np.random.default_rng(2).normal(0, 1e-5, (2, t.size))
    i_p, i_n = differential(i + noise[0])
    q_p, q_n = differential(q + noise[1])
    vctrl = 0.9 + 0.5e-3 * np.sin(2 * phase + 0.4)
    na_p, na_n = differential(0.04 * np.sin(phase - 0.2), 0.6)
    idd = -30e-6 - 1e-6 * np.sin(phase)
    columns = dict(zip(IRR_HEADER, [t, i_p, i_n, q_p, q_n, vctrl, na_p, na_n, idd]))
    kept = [name for name in IRR_HEADER if name not in drop]
    rename = rename or {}
    write_wrdata(path / "irr.dat", [rename.get(name, name) for name in kept],
                 [columns[name] for name in kept])


def run_post(module, folder, **environment):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_FIN", None)
    env.pop("SIGNOFF_VIN", None)
    env.update(environment)
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=env, capture_output=True,
                            text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return result, figures


def assert_fails(result, module):
    assert result.returncode != 0
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
    reason = result.stderr.strip().splitlines()
    assert len(reason) == 1 and reason[0].startswith(module.split(".")[-1] + ":"), result.stderr


def irr_post(folder, fin="1000000.0", vin="0.05"):
    return run_post("measure.irr_post", folder, SIGNOFF_FIN=fin, SIGNOFF_VIN=vin)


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


# IRR POST

def test_irr_post_known_pair(tmp_path):
    irr_record(tmp_path, fin=2.4e6, gain_error=0.01, phase_error_deg=-0.5)
    result, figures = irr_post(tmp_path, fin="2400000.0", vin="0.05")
    assert result.returncode == 0, result.stderr
    assert figures["irr_db"] == pytest.approx(formula_irr_db(0.01, -0.5), abs=0.01)
    assert figures["gain_error_pct"] == pytest.approx(1.0, abs=0.002)
    assert figures["phase_error_deg"] == pytest.approx(-0.5, abs=0.002)
    assert figures["idd_ua"] == pytest.approx(30.0, abs=0.01)
    assert figures["vctrl_v"] == pytest.approx(0.9, abs=1e-5)
    assert figures["vctrl_ripple_mv"] == pytest.approx(0.5, abs=0.005)
    assert figures["input_factor"] == pytest.approx(0.8, abs=0.001)
    assert figures["amp_ratio_pp_db"] < 0.01
    assert set(figures) == {"irr_db", "gain_error_pct", "phase_error_deg", "idd_ua", "vctrl_v",
                            "vctrl_ripple_mv", "input_factor", "amp_ratio_pp_db"}


def test_irr_post_swapped_outputs(tmp_path):
    irr_record(tmp_path, rename={"v(i_p)": "v(q_p)", "v(i_n)": "v(q_n)", "v(q_p)": "v(i_p)",
                                 "v(q_n)": "v(i_n)"})
    result, figures = irr_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["phase_error_deg"] == pytest.approx(179.5, abs=0.002)
    assert figures["irr_db"] == pytest.approx(-3.898, abs=0.01)


def test_irr_post_amplitude_wobble(tmp_path):
    # Q carries a 5 % wobble at 50 kHz, peaking at the centre of the window's first cycle. The cycle
    # fit sees it scaled by sin(x)/x with x = pi * 50 kHz / 1 MHz, and the 20 us fit averages it out.
    # With no static error the window halves err equally in opposite directions, so they agree.
    modulation = 0.05 * math.sin(math.pi * 0.05) / (math.pi * 0.05)
    irr_record(tmp_path, gain_error=0.0, phase_error_deg=0.0,
               q_gain=lambda t: 1 + 0.05 * np.cos(2 * math.pi * 50e3 * (t - 130.5e-6)))
    result, figures = irr_post(tmp_path)
    assert result.returncode == 0, result.stderr
    expected = 20 * math.log10((1 + modulation) / (1 - modulation))
    assert figures["amp_ratio_pp_db"] == pytest.approx(expected, rel=0.01)
    assert abs(figures["gain_error_pct"]) < 0.05


def test_irr_post_accepts_top_level_names(tmp_path):
    irr_record(tmp_path, rename={name: name.replace("xdut.", "") for name in IRR_HEADER})
    result, figures = irr_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["irr_db"] == pytest.approx(formula_irr_db(0.01, 0.5), abs=0.01)


def half_step(second_gain):
    return lambda t: np.where(t < 140e-6, 1.0, second_gain)


def test_irr_post_halves_agree_within_limit(tmp_path):
    # first half 1 % gain error, second 1.08 %: 0.67 dB apart
    irr_record(tmp_path, gain_error=0.01, phase_error_deg=0.0, q_gain=half_step(1.0108 / 1.01))
    result, figures = irr_post(tmp_path)
    assert result.returncode == 0, result.stderr


def test_irr_post_halves_disagree(tmp_path):
    # first half 1 % gain error, second 1.15 %: 1.21 dB apart
    irr_record(tmp_path, gain_error=0.01, phase_error_deg=0.0, q_gain=half_step(1.0115 / 1.01))
    result, _ = irr_post(tmp_path)
    assert_fails(result, "irr_post")
    assert "halves" in result.stderr


@pytest.mark.parametrize("start, stop", [(110e-6, 140e-6), (135e-6, 150e-6)])
def test_irr_post_truncated(tmp_path, start, stop):
    irr_record(tmp_path, start=start, stop=stop)
    result, _ = irr_post(tmp_path)
    assert_fails(result, "irr_post")


def test_irr_post_missing_file(tmp_path):
    result, _ = irr_post(tmp_path)
    assert_fails(result, "irr_post")


def test_irr_post_empty_file(tmp_path):
    (tmp_path / "irr.dat").write_text("")
    result, _ = irr_post(tmp_path)
    assert_fails(result, "irr_post")


@pytest.mark.parametrize("garble", ["letters", "short line", "nan", "header only"])
def test_irr_post_garbled_file(tmp_path, garble):
    irr_record(tmp_path)
    path = tmp_path / "irr.dat"
    lines = path.read_text().splitlines()
    if garble == "letters":
        lines[2000] = lines[2000].replace("e-", "x-", 1)
    elif garble == "short line":
        lines[2000] = lines[2000][:40]
    elif garble == "nan":
        fields = lines[2000].split()
        fields[3] = "nan"
        lines[2000] = " ".join(fields)
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    result, _ = irr_post(tmp_path)
    assert_fails(result, "irr_post")


def test_irr_post_missing_column(tmp_path):
    irr_record(tmp_path, drop=["v(q_n)"])
    result, _ = irr_post(tmp_path)
    assert_fails(result, "irr_post")
    assert "v(q_n)" in result.stderr


@pytest.mark.parametrize("missing", ["SIGNOFF_FIN", "SIGNOFF_VIN"])
def test_irr_post_missing_parameter(tmp_path, missing):
    irr_record(tmp_path)
    environment = {"SIGNOFF_FIN": "1000000.0", "SIGNOFF_VIN": "0.05"}
    del environment[missing]
    result, _ = run_post("measure.irr_post", tmp_path, **environment)
    assert_fails(result, "irr_post")
    assert missing in result.stderr


# SETTLE POST

SETTLE_TIMES = {"t_enable": 5e-6, "t_change": 150e-6, "t_stop": 300e-6, "f_start": 2.4e6,
                "f_end": 1.6e6}


def settle_error(times):
    """3 dB decaying with 10 us after enable, then -2 dB decaying with 40 us after the change."""
    enable, change = times["t_enable"], times["t_change"]
    return lambda t: np.where(t < change, 3 * np.exp(-(t - enable) / 10e-6),
                              -2 * np.exp(-(t - change) / 40e-6))


def settle_record(path, times=SETTLE_TIMES, ready_high=1.8, drop=(), stop=None):
    """Outputs with settle_error, and ready high from 100 us after enable until the change and
    from 100 us after the change on."""
    stop = times["t_stop"] if stop is None else stop
    enable, change = times["t_enable"], times["t_change"]
    t, i, q = amplitude_trace(settle_error(times), ((0.0, times["f_start"]), (change, times["f_end"])),
                              stop=stop)
    i_p, i_n = differential(i)
    q_p, q_n = differential(q)
    high = ((t >= enable + 100e-6) & (t < change)) | (t >= change + 100e-6)
    ready = np.where(high, ready_high, 0.0)
    columns = dict(zip(SETTLE_HEADER, [t, i_p, i_n, q_p, q_n, ready]))
    kept = [name for name in SETTLE_HEADER if name not in drop]
    write_wrdata(path / "settle.dat", kept, [columns[name] for name in kept])
    (path / "settle.par").write_text("".join(f"{name} {value:.6E}\n" for name, value in times.items()))


def test_settle_post(tmp_path):
    settle_record(tmp_path)
    result, figures = run_post("measure.settle_post", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["enable_us"] == pytest.approx(10 * math.log(15), abs=0.02)
    assert figures["range_us"] == pytest.approx(40 * math.log(10), abs=0.02)
    assert figures["ready_error_db"] == pytest.approx(2 * math.exp(-100 / 40), abs=1e-3)


def test_settle_post_not_settled_before_change(tmp_path):
    times = dict(SETTLE_TIMES, t_change=25e-6)
    settle_record(tmp_path, times)
    result, _ = run_post("measure.settle_post", tmp_path)
    assert_fails(result, "settle_post")
    assert "never settled" in result.stderr


def test_settle_post_ready_never_rises(tmp_path):
    settle_record(tmp_path, ready_high=0.0)
    result, _ = run_post("measure.settle_post", tmp_path)
    assert_fails(result, "settle_post")


def test_settle_post_truncated(tmp_path):
    settle_record(tmp_path, stop=280e-6)
    result, _ = run_post("measure.settle_post", tmp_path)
    assert_fails(result, "settle_post")


@pytest.mark.parametrize("damage", ["no par", "par lacks t_change", "par garbled", "no dat",
                                    "dat garbled", "no ready column"])
def test_settle_post_bad_input(tmp_path, damage):
    settle_record(tmp_path, drop=["v(ready)"] if damage == "no ready column" else [])
    par, dat = tmp_path / "settle.par", tmp_path / "settle.dat"
    if damage == "no par":
        par.unlink()
    elif damage == "par lacks t_change":
        par.write_text("".join(line + "\n" for line in par.read_text().splitlines()
                               if not line.startswith("t_change")))
    elif damage == "par garbled":
        par.write_text(par.read_text().replace("E-04", "E-0x", 1))
    elif damage == "no dat":
        dat.unlink()
    elif damage == "dat garbled":
        lines = dat.read_text().splitlines()
        lines[500] = lines[500][:30] + "?" + lines[500][31:]
        dat.write_text("\n".join(lines) + "\n")
    result, _ = run_post("measure.settle_post", tmp_path)
    assert_fails(result, "settle_post")
