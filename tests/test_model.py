import cmath
import math
import subprocess

import numpy as np
import pytest

from test_measure import ROOT

from measure import model  # noqa: E402
from measure.wrdata import RecordError  # noqa: E402

OMEGA = 2 * math.pi * 2e6

# a map near the typical corner: vctrl 0.79 V at vint 0.43 V
MAP = {"map_i0": 3.2e-12, "map_n_ut": 0.04, "map_ispec": 1.37e-8, "map_vt": 0.45,
       "map_nr_ut": 0.0368, "map_c": 1e-12}


def typical_parameters(**changes):
    """A parameter set near the typical corner, range B locking near 0.79 V."""
    params = {}
    for suffix, k in (("a", 1.8e7), ("b", 3.6e7)):
        params.update({
            f"k_in_{suffix}": 0.72, f"lp_k_{suffix}": k, f"lp_vt_{suffix}": 0.4,
            f"lp_theta_{suffix}": 0.3, f"hp_k_{suffix}": k, f"hp_vt_{suffix}": 0.4,
            f"hp_theta_{suffix}": 0.3, f"lp_g0_{suffix}": 1.0, f"lp_g1_{suffix}": 0.0,
            f"hp_g0_{suffix}": 0.96, f"hp_g1_{suffix}": 0.0, f"follower_i_{suffix}": 0.9,
            f"follower_q_{suffix}": 0.9, f"det_pedestal_{suffix}": 0.76,
            f"det_offset_{suffix}": 0.0, f"det_i_d1_{suffix}": 0.1, f"det_i_d2_{suffix}": 0.0,
            f"det_q_d1_{suffix}": 0.1, f"det_q_d2_{suffix}": 0.0})
        for name in ("lp_pole", "hp_pole", "lp_gain", "hp_gain"):
            params[f"{name}_c0_{suffix}"] = 0.0
            params[f"{name}_c2_{suffix}"] = 0.0
    params.update(det_pole1_hz=3e5, det_pole2_hz=3e5, ea_a0=20000, ea_fu_hz=21e3, ea_fz_hz=-280e3,
                  ea_fp2_hz=1e8, ea_fa_hz=2e6, ea_vos=0.0, ea_vlock=0.43, ea_vmin=0.05, ea_vmax=1.8,
                  map_preset=0.431, map_vint_low=0.39, map_vint_high=0.46, **MAP)
    params.update(changes)
    return params


def map_vctrl(vint):
    current = model.replica_current(vint, MAP["map_i0"], MAP["map_n_ut"])
    return float(model.replica_vctrl(current, MAP["map_ispec"], MAP["map_vt"], MAP["map_nr_ut"]))


# SECTION FITS

@pytest.mark.parametrize("pole, gain", [(1.2e7, 0.998), (4e6, 0.95), (3e7, 1.02)])
def test_sections_return_a_known_pole(pole, gain):
    x = OMEGA / pole
    lowpass = gain / (1 + 1j * x)
    highpass = gain * 1j * x / (1 + 1j * x)
    assert model.lowpass_section(lowpass, OMEGA) == pytest.approx((pole, gain), rel=1e-12)
    assert model.highpass_section(highpass, OMEGA) == pytest.approx((pole, gain), rel=1e-12)


def test_sections_refuse_a_response_of_the_wrong_sign():
    with pytest.raises(RecordError):
        model.lowpass_section(cmath.rect(1, 0.1), OMEGA)
    with pytest.raises(RecordError):
        model.highpass_section(cmath.rect(1, -0.1), OMEGA)


def test_vcr_law_returns_known_constants():
    vctrl = np.linspace(0.6, 1.0, 9)
    poles = model.vcr_pole(vctrl, 3.6e7, 0.42, 0.35)
    assert model.fit_vcr_law(vctrl, poles) == pytest.approx([3.6e7, 0.42, 0.35], rel=1e-5)


def test_detector_fit_returns_a_known_slope():
    amplitudes = np.array([0.009, 0.0099, 0.045])
    u = np.log(amplitudes / model.A_REF)
    outputs = 0.76 - 0.105 * u - 0.012 * u ** 2
    assert model.fit_detector(amplitudes, outputs) == pytest.approx((0.76, 0.105, 0.012), rel=1e-9)


def test_detector_law_is_exact_at_the_row_amplitude():
    # a law that is not quadratic in u over the span still passes through the row's points
    amplitudes = np.array([0.009, 0.009 / 1.1, 0.045])
    outputs = 0.76 - 0.044 * np.log(amplitudes / 0.009) - 0.02 * np.log(amplitudes / 0.009) ** 3
    pedestal, d1, d2 = model.fit_detector(amplitudes, outputs)
    u = np.log(amplitudes / model.A_REF)
    assert pedestal - d1 * u - d2 * u ** 2 == pytest.approx(outputs, abs=1e-12)


def test_detector_law_from_two_points_is_a_line():
    amplitudes = np.array([0.009, 0.009 / 1.1])
    outputs = np.array([0.76, 0.7695])
    pedestal, d1, d2 = model.fit_detector(amplitudes, outputs)
    assert d2 == 0
    assert d1 == pytest.approx(0.0095 / math.log(1.1), rel=1e-12)
    assert pedestal - d1 * math.log(0.9) == pytest.approx(0.76, abs=1e-12)


def test_erramp_fit_returns_known_gain_and_zero():
    f = np.logspace(-3, 7, 101)
    h = model.erramp_response(f, 20000, 21e3, -280e3, 1.6e6)
    table = np.column_stack([f, h.real, h.imag])
    assert model.fit_erramp(table) == pytest.approx((20000, 21e3, -280e3, 1.6e6), rel=1e-3)


def excess_tables(fa):
    f = np.logspace(-3, 7, 101)
    fit = (20000, 21e3, -280e3, 1.6e6)
    h = model.erramp_response(f, *fit) * model.allpass_response(f, fa)
    fm = np.logspace(4, 7, 31)
    m = 4.2 / (1 + 1j * fm / 270e3) * model.allpass_response(fm, fa)
    return (np.column_stack([f, h.real, h.imag]), np.column_stack([fm, m.real, m.imag]), fit)


def test_excess_phase_returns_a_known_corner():
    # an all-pass on each block is two sections on the path
    erramp, mapped, fit = excess_tables(2e6)
    assert model.fit_excess_phase(erramp, mapped, fit, 270e3) == pytest.approx(2e6, rel=0.01)


def test_excess_phase_that_no_all_pass_follows_fails():
    erramp, mapped, fit = excess_tables(2e6)
    f = erramp[:, 0]
    h = (erramp[:, 1] + 1j * erramp[:, 2]) * np.exp(-2j * np.pi * f * 0.3e-6)
    erramp = np.column_stack([f, h.real, h.imag])
    with pytest.raises(RecordError):
        model.fit_excess_phase(erramp, mapped, fit, 270e3)


# SETTLING

def test_settled_response_extrapolates_one_exponential():
    final = np.array([0.7 - 0.3j, 0.9 + 0.05j])
    drift = np.array([2e-3 + 1e-3j, -5e-4j])
    windows = [final + drift * 0.75 ** k for k in range(3)]
    assert model.settled_response(*windows) == pytest.approx(final, abs=1e-12)


def test_settled_response_keeps_a_settled_window():
    final = np.array([0.7 - 0.3j])
    assert model.settled_response(final, final, final) == pytest.approx(final)


@pytest.mark.parametrize("ratio", [1.2, -0.5, 0.95], ids=["growing", "ringing", "too slow"])
def test_settled_response_refuses_what_is_not_one_decay(ratio):
    final = np.array([0.7 - 0.3j])
    windows = [final + 1e-3 * ratio ** k for k in range(3)]
    with pytest.raises(RecordError):
        model.settled_response(*windows)


def test_detector_pole_returns_a_known_double_pole():
    t = np.arange(0, 16.5e-6, 5e-9)
    response = np.zeros_like(t)
    after = t >= model.STEP_S
    response[after] = model.ramp_response(3e5, t[after] - model.STEP_S)
    ripple = 2e-4 * np.sin(2 * math.pi * 4e6 * t)
    record = {"time": t, "deti": 0.78 - 0.01 * response + ripple,
              "detq": 0.78 - 0.01 * response - ripple}
    last = (14.5e-6, 16.5e-6)
    pole = model.detector_pole(record, 2e6, model.STEP_S, last[0], model.BEFORE_S, last)
    assert pole == pytest.approx(3e5, rel=0.02)


# TUNING MAP

def synthetic_sweep(vint):
    current = model.replica_current(vint, MAP["map_i0"], MAP["map_n_ut"])
    return vint, model.replica_vctrl(current, MAP["map_ispec"], MAP["map_vt"], MAP["map_nr_ut"]), current


def test_map_law_returns_a_known_exponential_and_square_law():
    # in strong inversion the replica's law is a square law, whose slope and threshold return
    law = model.fit_map_law(*synthetic_sweep(np.arange(0.39, 0.46, 0.005)))
    for name in ("map_i0", "map_n_ut", "map_vt"):
        assert law[name] == pytest.approx(MAP[name], rel=0.01)
    slope = math.sqrt(law["map_ispec"]) / (2 * law["map_nr_ut"])
    assert slope == pytest.approx(math.sqrt(MAP["map_ispec"]) / (2 * MAP["map_nr_ut"]), rel=0.01)


def test_map_law_returns_a_known_ekv_law():
    # down to moderate inversion every constant of the EKV law returns
    law = model.fit_map_law(*synthetic_sweep(np.arange(0.25, 0.40, 0.005)))
    for name in ("map_i0", "map_n_ut", "map_ispec", "map_vt", "map_nr_ut"):
        assert law[name] == pytest.approx(MAP[name], rel=0.01)


def test_replica_gm_is_the_slope_of_its_law():
    current = np.array([1e-8, 3e-7])
    step = 1e-4 * current
    slope = step / (model.replica_vctrl(current + step / 2, MAP["map_ispec"], MAP["map_vt"],
                                        MAP["map_nr_ut"])
                    - model.replica_vctrl(current - step / 2, MAP["map_ispec"], MAP["map_vt"],
                                          MAP["map_nr_ut"]))
    gm = model.replica_gm(current, MAP["map_ispec"], MAP["map_nr_ut"])
    assert gm == pytest.approx(slope, rel=1e-6)


def test_map_law_refuses_a_sweep_that_is_not_monotonic():
    vint, vctrl, current = synthetic_sweep(np.arange(0.39, 0.46, 0.005))
    vctrl[6], vctrl[7] = vctrl[7], vctrl[6]
    with pytest.raises(RecordError):
        model.fit_map_law(vint, vctrl, current)


def test_map_law_refuses_a_current_off_the_law():
    vint, vctrl, current = synthetic_sweep(np.arange(0.39, 0.46, 0.005))
    current = current * (1 + 40 * (vint - 0.425) ** 2)  # 5% high at both ends
    with pytest.raises(RecordError):
        model.fit_map_law(vint, vctrl, current)


def map_sweep_text():
    vint, vctrl, current = synthetic_sweep(np.arange(0.3, 0.55, 0.005))
    rows = "".join(f" {a:.6e} {b:.9e} {c:.9e}\n" for a, b, c in zip(vint, vctrl, current))
    return " v-sweep vctrl replica\n" + rows


def test_map_sweep_reads_every_row(tmp_path):
    path = tmp_path / "map_dc.txt"
    path.write_text(map_sweep_text())
    sweep = model.read_map_sweep(path)
    inside, low, high = model.map_window(sweep, 0.7, 0.9)
    assert map_vctrl(low) == pytest.approx(0.7, abs=2e-3)
    assert map_vctrl(high) == pytest.approx(0.9, abs=2e-3)
    assert np.all((inside[:, 1] >= 0.7) & (inside[:, 1] <= 0.9))


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("e-07", "e-O7", 1),
    lambda text: text.replace(" replica", "", 1),
    lambda text: text.replace("\n", " nan\n", 3),
    lambda text: "\n".join(text.splitlines()[:5]),
], ids=["bad number", "column missing", "extra field", "short"])
def test_garbled_map_sweep_fails(tmp_path, garble):
    path = tmp_path / "map_dc.txt"
    path.write_text(garble(map_sweep_text()))
    with pytest.raises(RecordError):
        model.read_map_sweep(path)


def test_map_window_outside_the_sweep_fails(tmp_path):
    path = tmp_path / "map_dc.txt"
    path.write_text(map_sweep_text())
    with pytest.raises(RecordError):
        model.map_window(model.read_map_sweep(path), 0.4, 0.9)


# IRR DECK TIME STEP

@pytest.mark.parametrize("line, fin, step", [
    (".tran 5n {t_stop} 0 5n", 1e6, 5e-9),
    (".tran 10n 200u", 1e6, 10e-9),
    (".param t_step=2.5n\n.tran {t_step} {t_stop} 0 {t_step}", 1e6, 2.5e-9),
    (".param t_step={min(10n, 1/(80*fin))}\n.tran {t_step} {t_stop} 0 {t_step}", 2.4e6,
     1 / (80 * 2.4e6)),
    (".param t_step={min(10n, 1/(80*fin))}\n.tran {t_step} 100u", 0.8e6, 10e-9),
    (".param t_step={MC_MM_SWITCH > 0.5 ? 1/(50*fin) : min(10n, 1/(80*fin))}\n.tran {t_step} 100u",
     2e6, 1 / (80 * 2e6)),
])
def test_irr_time_step(line, fin, step):
    found, method = model.irr_time_step(f"title\n.param t_stop=180u\n{line}\n.end\n", fin)
    assert found == pytest.approx(step)
    assert method == "trap"


def test_irr_time_step_reads_the_method():
    text = "title\n.option num_threads=1 method=gear\n.tran 5n 100u\n.end\n"
    assert model.irr_time_step(text, 1e6) == (pytest.approx(5e-9), "gear")


@pytest.mark.parametrize("line", [".tran {200*t_step} 100u", ".tran 1u 100u", "",
                                  ".tran {t_step*import} 100u", ".tran {unknown} 100u",
                                  ".option method=euler\n.tran 5n 100u"],
                         ids=["coarse expression", "coarse", "missing", "not a number", "unknown name",
                              "method"])
def test_irr_time_step_that_cannot_be_read_fails(line):
    with pytest.raises(RecordError):
        model.irr_time_step(f"title\n.param t_step=5n\n{line}\n.end\n", 1e6)


def test_irr_deck_time_step_reads():
    for fin in (0.8e6, 2.4e6):
        step, method = model.irr_time_step(model.IRR_DECK.read_text(), fin)
        assert 0 < step <= 10e-9 and method in ("gear", "trap")


# GARBLED SIMULATOR OUTPUT

AC_ROW = ("range 1 vctrl {v}\nlp_re = 0.9\nlp_im = -0.3\nhp_re = 0.1\nhp_im = 0.3\nratio = {r}\n"
          "k_in = 0.73\nfollower_i = 0.95\nfollower_q = 0.95\n")


def ac_output():
    return "".join(AC_ROW.format(v=v, r=2 - v) for v in model.FINE_GRID)


def test_ac_sweep_reads_every_row():
    assert len(model.parse_ac_sweep(ac_output(), 1, model.FINE_GRID)) == len(model.FINE_GRID)


def test_ac_sweep_of_the_other_range_is_missing():
    with pytest.raises(RecordError):
        model.parse_ac_sweep(ac_output(), 0, model.COARSE_GRID)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("hp_im = 0.3", "hp_im = 0.3.1", 1),
    lambda text: text.replace("ratio = ", "ratio = nan", 1),
    lambda text: text.rsplit("range", 1)[0],
    lambda text: text.replace("lp_re = 0.9\n", "", 1),
    lambda text: text.replace("follower_q = 0.95\n", "", 1),
], ids=["bad number", "nan", "last row missing", "value missing", "follower missing"])
def test_garbled_ac_sweep_fails(garble):
    with pytest.raises(RecordError):
        model.parse_ac_sweep(garble(ac_output()), 1, model.FINE_GRID)


def test_garbled_erramp_table_fails(tmp_path):
    rows = "".join(f" {1e3 * (k + 1)} 100 -5\n" for k in range(30))
    path = tmp_path / "erramp_ac.txt"
    path.write_text("frequency h_re h_im\n" + rows.replace(" 100 ", " 1O0 ", 1))
    with pytest.raises(RecordError):
        model.read_ac_table(path)


def test_missing_figure_fails():
    with pytest.raises(RecordError):
        model.figures("vos = 1e-5\n", ("vos", "vos_high"))


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(RecordError):
        model.simulate(tmp_path, "broken", "broken deck\nR1 a 0\n.op\n.end\n")


# THE MODEL'S OWN QUADRATURE

def run_model(tmp_path, params, **plusargs):
    path = tmp_path / "model.params"
    model.write_parameters(path, params, "test")
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(p) for p in model.MODEL_SOURCES],
                   check=True)
    command = ["vvp", "-n", str(binary), f"+model_params={path}"]
    command += [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path)
    return result, model.FIGURE.findall(result.stdout)


def test_equal_poles_give_quadrature(tmp_path):
    # hold stays high, so vctrl sits at the preset and both sections share one fixed pole
    result, values = run_model(tmp_path, typical_parameters(), fin=2e6, vin=0.02, range=1,
                               t_hold=1, t_stop=60e-6)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in values}
    assert abs(figures["phase_error_deg"]) < 0.005


def test_hold_puts_vctrl_on_the_map_at_its_preset(tmp_path):
    result, values = run_model(tmp_path, typical_parameters(), fin=2e6, vin=0.02, range=1,
                               t_hold=1, t_stop=30e-6)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in values}
    assert figures["vctrl_v"] == pytest.approx(map_vctrl(0.431), abs=1e-6)


def test_power_down_holds_vctrl_at_zero(tmp_path):
    result, values = run_model(tmp_path, typical_parameters(), fin=2e6, vin=0.02, range=1,
                               t_pd=1, t_hold=2, t_stop=30e-6)
    figures = {name: value for name, value in values}
    assert float(figures["vctrl_v"]) == 0


def test_unequal_poles_read_their_phase_error(tmp_path):
    # an HP pole 1% above the LP pole puts HP about 0.28 degrees ahead at equal amplitude
    params = typical_parameters(hp_k_b=3.6e7 * 1.01)
    result, values = run_model(tmp_path, params, fin=2e6, vin=0.02, range=1, t_stop=100e-6)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in values}
    assert figures["phase_error_deg"] == pytest.approx(0.285, abs=0.03)
    assert abs(figures["gain_error_pct"]) < 0.02


@pytest.mark.parametrize("name", ["ea_fz_hz", "ea_fa_hz", "map_c", "map_vint_high"])
def test_missing_parameter_stops_the_model(tmp_path, name):
    params = typical_parameters()
    del params[name]
    result, values = run_model(tmp_path, params, fin=2e6, vin=0.02, range=1)
    assert result.returncode != 0 or "FATAL" in result.stdout.upper()
    assert not any(name == "irr_db" for name, _ in values)
