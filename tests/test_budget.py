import math
import pathlib

import pytest

from measure import budget
from measure.wrdata import RecordError

CELL = (pathlib.Path(__file__).parent / "cases" / "budget_cell.spice").read_text()


def test_devices_carry_the_kit_sigma():
    body = budget.subcircuit(CELL, "leveldet")
    found = {name: (kind, sigma) for name, kind, sigma in budget.devices(body)}
    # 3.356 mV um over 2 um, and 2.06 % um over sqrt(350) um
    assert found["XMg1a"][0] == "mos"
    assert found["XMg1a"][1] == pytest.approx(1.678, abs=1e-3)
    assert found["XRo"][0] == "res"
    assert found["XRo"][1] == pytest.approx(2.06 / math.sqrt(350), rel=1e-6)
    assert "XMsf" not in found


def test_gate_shift_is_a_source_in_series_with_the_gate():
    body = budget.subcircuit(CELL, "leveldet")
    text = budget.perturbed(body, "XMg1a", "mos")
    assert text.startswith(".subckt leveldet_shifted ")
    assert "XMg1a g1_n in_p_shifted s1 vss" in text
    assert "Vshift in_p_shifted in_p 1.0m" in text
    assert "XRo vdd out vss sky130_fd_pr__res_high_po w=0.35 l=1000" in text


def test_resistor_stretch_is_one_percent():
    body = budget.subcircuit(CELL, "leveldet")
    text = budget.perturbed(body, "XRo", "res")
    assert "l=1010" in text
    assert "XMg1a g1_n in_p s1 vss" in text


def test_missing_subcircuit_fails():
    with pytest.raises(RecordError, match="no subcircuit"):
        budget.subcircuit(CELL, "erramp")


@pytest.mark.parametrize("q1, expected", [(0.501, 1.0), (0.499, -1.0)])
def test_error_sign_follows_q_against_i(q1, expected):
    run = {"i1": 0.500, "q1": q1, "i2": 0.0, "q2": 0.0}
    assert budget.error_pct(run, 0.1) == pytest.approx(expected)
