import cmath
import math
import subprocess

import numpy as np
import pytest

from test_measure import ROOT

from measure import model  # noqa: E402
from measure.wrdata import RecordError  # noqa: E402

OMEGA = 2 * math.pi * 2e6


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
    params.update(det_pole1_hz=4e5, det_pole2_hz=4.5e5, ea_a0=23000, ea_fu_hz=68e3, ea_fz_hz=-480e3, ea_fp2_hz=1.6e6,
                  ea_vos=0.0, ea_vlock=0.79, ea_vmin=0.05, ea_vmax=1.7, ea_preset=0.8,
                  filter_hz=290e3)
    params.update(changes)
    return params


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
    amplitudes = np.array([0.009, 0.0099, 0.045, 0.0495])
    u = np.log(amplitudes / model.A_REF)
    outputs = 0.76 - 0.105 * u - 0.012 * u ** 2
    assert model.fit_detector(amplitudes, outputs) == pytest.approx((0.76, 0.105, 0.012), rel=1e-9)


def test_detector_law_is_exact_at_the_row_amplitude():
    # a law that is not quadratic in u over the span still passes through the row's points
    amplitudes = np.array([0.009, 0.0099, 0.045, 0.0495])
    outputs = 0.76 - 0.044 * np.log(amplitudes / 0.009) - 0.02 * np.log(amplitudes / 0.009) ** 3
    pedestal, d1, d2 = model.fit_detector(amplitudes, outputs)
    u = np.log(amplitudes[:2] / model.A_REF)
    assert pedestal - d1 * u - d2 * u ** 2 == pytest.approx(outputs[:2], abs=1e-12)


def test_erramp_fit_returns_known_gain_and_zero():
    f = np.logspace(-3, 7, 201)
    h = model.erramp_response(f, 23000, 68e3, -480e3, 1.6e6)
    filtered = 1 / (1 + 1j * f / 290e3)
    table = np.column_stack([f, h.real, h.imag, filtered.real, filtered.imag])
    a0, fu, fz, fp2, filter_hz = model.fit_erramp(table)
    assert (a0, fu, fz, fp2) == pytest.approx((23000, 68e3, -480e3, 1.6e6), rel=1e-4)
    assert filter_hz == pytest.approx(290e3, rel=1e-6)


# GARBLED SIMULATOR OUTPUT

AC_ROW = "vctrl {v}\nlp_re = 0.9\nlp_im = -0.3\nhp_re = 0.1\nhp_im = 0.3\nratio = {r}\n"


def ac_output():
    return "".join(AC_ROW.format(v=v, r=2 - v) for v in model.VCTRL_GRID)


def test_ac_sweep_reads_every_row():
    assert len(model.parse_ac_sweep(ac_output())) == len(model.VCTRL_GRID)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("hp_im = 0.3", "hp_im = 0.3.1", 1),
    lambda text: text.replace("ratio = ", "ratio = nan", 1),
    lambda text: text.rsplit("vctrl", 1)[0],
    lambda text: text.replace("lp_re = 0.9\n", "", 1),
], ids=["bad number", "nan", "last row missing", "value missing"])
def test_garbled_ac_sweep_fails(garble):
    with pytest.raises(RecordError):
        model.parse_ac_sweep(garble(ac_output()))


def test_garbled_erramp_table_fails(tmp_path):
    rows = "".join(f" {1e3 * (k + 1)} 100 -5 1 0\n" for k in range(30))
    path = tmp_path / "erramp_ac.txt"
    path.write_text("frequency h_re h_im f_re f_im\n" + rows.replace(" 100 ", " 1O0 ", 1))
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
                               t_hold=1)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in values}
    assert abs(figures["phase_error_deg"]) < 0.005


def test_unequal_poles_read_their_phase_error(tmp_path):
    # an HP pole 1% above the LP pole puts HP about 0.28 degrees ahead at equal amplitude
    params = typical_parameters(hp_k_b=3.6e7 * 1.01)
    result, values = run_model(tmp_path, params, fin=2e6, vin=0.02, range=1)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in values}
    assert figures["phase_error_deg"] == pytest.approx(0.285, abs=0.03)
    assert abs(figures["gain_error_pct"]) < 0.02


def test_missing_parameter_stops_the_model(tmp_path):
    params = typical_parameters()
    del params["ea_fz_hz"]
    result, values = run_model(tmp_path, params, fin=2e6, vin=0.02, range=1)
    assert result.returncode != 0 or "FATAL" in result.stdout.upper()
    assert not any(name == "irr_db" for name, _ in values)
