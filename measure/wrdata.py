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
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) else "not text"
        raise RecordError(f"cannot read {path}: {reason}") from None
    if not text.strip():
        raise RecordError(f"{path} is empty")
    return text


def _alternatives(names):
    # an entry is a header name, or (name, scale) for a column stored with the opposite sign
    return [(name, 1.0) if isinstance(name, str) else (name[0], float(name[1])) for name in names]


def read_record(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    columns maps each wanted key to the header names it may appear under, first match wins.
    Names compare without case, since ngspice lowers them.
    """
    file_name = os.path.basename(path)
    lines = _read_text(path).rstrip().split("\n")
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise RecordError(f"{file_name} does not start with a header naming time first "
                          f"(wr_vecnames not set?)")

    positions = {}
    for key, names in columns.items():
        found = None
        for name, scale in _alternatives(names):
            count = header.count(name.lower())
            if count > 1:
                raise RecordError(f"{file_name} has {count} columns named {name} "
                                  f"(wr_singlescale not set?)")
            if count == 1:
                found = (header.index(name.lower()), scale)
                break
        if found is None:
            wanted = " or ".join(name for name, _ in _alternatives(names))
            raise RecordError(f"{file_name} has no column {wanted}")
        positions[key] = found

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise RecordError(f"line {number} of {file_name} has {len(fields)} fields, "
                              f"the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"line {number} of {file_name} does not parse") from None
    if len(rows) < 2:
        raise RecordError(f"{file_name} holds {len(rows)} data lines")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{file_name} holds a non-finite value")
    record = {key: scale * data[:, position] for key, (position, scale) in positions.items()}
    if np.any(np.diff(record["time"]) <= 0):
        raise RecordError(f"time in {file_name} is not strictly increasing")
    return record


def read_parameters(path, names):
    """Values of 'name value' lines, as the deck's echo writes them."""
    file_name = os.path.basename(path)
    values = {}
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise RecordError(f"line {number} of {file_name} is not 'name value'")
        try:
            value = float(fields[1])
        except ValueError:
            raise RecordError(f"line {number} of {file_name} does not parse") from None
        if not math.isfinite(value):
            raise RecordError(f"{fields[0]} in {file_name} is not finite")
        if fields[0] in values:
            raise RecordError(f"{fields[0]} appears twice in {file_name}")
        values[fields[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordError(f"{file_name} lacks {', '.join(missing)}")
    return values


def report(name, measure):
    """Print the figures of measure(), or exit non-zero with a one-line reason and no figure."""
    try:
        figures = measure()
    except (RecordError, ValueError, ArithmeticError) as error:
        reason = " ".join(str(error).split())
        sys.exit(f"{name}: {reason}")
    for key, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"{name}: {key} is not finite")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
