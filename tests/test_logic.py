import os
import subprocess
import sys

import pytest

from test_measure import FIGURE, ROOT

from measure import logic  # noqa: E402
from measure.wrdata import RecordError  # noqa: E402

GOOD = "ready rose at 65.094 us (enable)\nfailures = 0\nunknown_outputs = 0\n"


# SUMMARY LINES

def test_summary_reads_both_counts():
    text = "hold is 1 where the sequence gives 0\nfailures = 3\nunknown_outputs = 12\n"
    assert logic.summary(text) == {"failures": 3, "unknown_outputs": 12}


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\n",
    "unknown_outputs = 0\n",
    "failures = 0\nunknown_outputs = \n",
    "failures = x\nunknown_outputs = 0\n",
    "failures = -1\nunknown_outputs = 0\n",
    "failures = 1.5\nunknown_outputs = 0\n",
    "failures: 0\nunknown_outputs = 0\n",
    "failures = 0\nunknown_outputs = 0 0\n",
    "failures = 0\nfailures = 0\nunknown_outputs = 0\n",
], ids=["empty", "no_unknown_line", "no_failures_line", "empty_count", "word", "negative",
        "fraction", "colon", "two_numbers", "twice"])
def test_garbled_or_missing_summary_fails(text):
    with pytest.raises(RecordError):
        logic.summary(text)


# BENCH RUNS

def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "SOURCES", logic.SOURCES + [tmp_path / "absent.sv"])
    with pytest.raises(RecordError):
        logic.measure()


def test_broken_testbench_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb;\n    initial $display(\"failures = 0\")\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "SOURCES", logic.SOURCES[:2] + [broken])
    with pytest.raises(RecordError):
        logic.measure()


def test_model_stop_fails(tmp_path, monkeypatch):
    # the model stops on $fatal at time 0 for a parameter it does not know
    garbled = tmp_path / "garbled.params"
    garbled.write_text((ROOT / "tests" / "cases" / "model_tt.params").read_text() + "ea_gain 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "PARAMETERS", garbled)
    with pytest.raises(RecordError):
        logic.measure()


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "measure.logic"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=600)
    return result


def test_clean_bench_runs_and_prints_both_counts(clean_run):
    assert clean_run.returncode == 0, clean_run.stderr[-2000:]
    lines = [line for line in clean_run.stdout.splitlines() if FIGURE.match(line)]
    assert lines == [line for line in clean_run.stdout.splitlines() if line.strip()]
    assert logic.summary(clean_run.stdout)["unknown_outputs"] == 0


def test_clean_bench_passes(clean_run):
    assert clean_run.returncode == 0, clean_run.stderr[-2000:]
    assert logic.summary(clean_run.stdout)["failures"] == 0
