import math
import os
import sys

import numpy as np


class RecordError(Exception):
    pass


def signoff_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def environment_value(name):
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise RecordError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{name} = {text!r} is not finite")
    return value


def _read_text(path):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise RecordError(f"{path} is empty")
    return text


def read_record(path, columns):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as arrays.

    columns maps each wanted key to the header names that it may appear under.
    """
    lines = _read_text(path).rstrip().split("\n")
    header = lines[0].split()
    positions = {}
    for key, names in columns.items():
        found = [header.index(name) for name in names if name in header]
        if not found:
            raise RecordError(f"{os.path.basename(path)} has no column {' or '.join(names)}")
        positions[key] = found[0]

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise RecordError(f"line {number} of {os.path.basename(path)} has {len(fields)} fields, "
                              f"the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"line {number} of {os.path.basename(path)} does not parse") from None
    if len(rows) < 2:
        raise RecordError(f"{os.path.basename(path)} holds {len(rows)} data lines")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{os.path.basename(path)} holds a non-finite value")
    record = {key: data[:, position] for key, position in positions.items()}
    if np.any(np.diff(record["time"]) <= 0):
        raise RecordError(f"time in {os.path.basename(path)} is not strictly increasing")
    return record


def read_parameters(path, names):
    values = {}
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise RecordError(f"line {number} of {os.path.basename(path)} is not 'name value'")
        try:
            value = float(fields[1])
        except ValueError:
            raise RecordError(f"line {number} of {os.path.basename(path)} does not parse") from None
        if fields[0] in values:
            raise RecordError(f"{fields[0]} appears twice in {os.path.basename(path)}")
        values[fields[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordError(f"{os.path.basename(path)} lacks {', '.join(missing)}")
    return values


def report(name, measure):
    """Print the figures of measure(), or exit non-zero with a one-line reason and no figure."""
    try:
        figures = measure()
    except (RecordError, ValueError) as error:
        reason = " ".join(str(error).split())
        sys.exit(f"{name}: {reason}")
    for key, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"{name}: {key} is not finite")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
