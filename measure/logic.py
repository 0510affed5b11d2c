import re
import subprocess
import sys
from pathlib import Path

from measure.wrdata import RecordError, report, signoff_path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "ctrl.sv", ROOT / "model" / "leiden_iq.sv",
           ROOT / "tests" / "logic" / "ctrl_tb.sv"]
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.params"
COUNTS = ("failures", "unknown_outputs")
TIMEOUT_S = 600
COUNT_LINE = re.compile(r"^(\w+) = (\d+)$")


def summary(text):
    """The testbench's counts, each from exactly one line 'name = N'."""
    counts = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in COUNTS:
            continue
        match = COUNT_LINE.match(line.strip())
        if not match:
            raise RecordError(f"garbled summary line {line.strip()!r}")
        name = match.group(1)
        if name in counts:
            raise RecordError(f"{name} is printed twice")
        counts[name] = int(match.group(2))
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise RecordError(f"the testbench printed no {' or '.join(missing)} line")
    return counts


def run(name, command, timeout):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise RecordError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise RecordError(f"{name} took over {timeout} s") from None


def measure():
    binary = signoff_path("ctrl_tb.vvp")
    log = signoff_path("ctrl_tb.log")
    for path in SOURCES + [PARAMETERS]:
        if not path.is_file():
            raise RecordError(f"{path} is missing")

    # BUILD
    result = run("iverilog", ["iverilog", "-g2012", "-o", binary] + [str(path) for path in SOURCES],
                 TIMEOUT_S)
    if result.returncode != 0:
        raise RecordError(f"iverilog failed: {(result.stdout + result.stderr).strip()[-500:]}")

    # SIMULATION
    result = run("vvp", ["vvp", "-n", binary, f"+model_params={PARAMETERS}"], TIMEOUT_S)
    text = result.stdout + result.stderr
    with open(log, "w") as stream:
        stream.write(text)
    # the testbench's own lines go to the run log, the figures alone to stdout
    for line in result.stdout.splitlines():
        words = line.split()
        if not (words and words[0] in COUNTS):
            print(line, file=sys.stderr)
    if result.returncode != 0:
        raise RecordError(f"vvp failed (exit {result.returncode}): {text.strip()[-500:]}")
    if "FATAL" in text.upper():
        raise RecordError(f"vvp stopped on $fatal: {text.strip()[-500:]}")
    return summary(result.stdout)


if __name__ == "__main__":
    report("logic", measure)
