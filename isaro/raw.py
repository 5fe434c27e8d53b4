"""Strict reader of ngspice raw files (real transient, binary or ascii)."""

from pathlib import Path

import numpy as np


class RawFileError(Exception):
    """A raw file is truncated, garbled or lacks a requested vector."""


def _parse_header(lines, path):
    fields = {}
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Variables:"):
            break
        key, sep, value = line.partition(":")
        if not sep:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        fields[key.strip()] = value.strip()
    else:
        raise RawFileError(f"{path}: header has no Variables section")

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks a valid variable or point count") from error
    if count < 1 or points < 1:
        raise RawFileError(f"{path}: header gives {count} variables and {points} points")

    flags = fields.get("Flags", "").split()
    if "complex" in flags or "real" not in flags:
        raise RawFileError(f"{path}: only real data is read, flags are {flags}")

    for k in range(count):
        if index + k >= len(lines):
            raise RawFileError(f"{path}: variable list is cut short")
        parts = lines[index + k].split()
        if len(parts) < 3 or parts[0] != str(k):
            raise RawFileError(f"{path}: garbled variable line {lines[index + k]!r}")
        names.append(parts[1].lower())
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: repeated vector names")
    return names, points, fields.get("Plotname", "")


def read_raw(path, wanted=None):
    """Return {name: array} for the vectors of a raw file, names in lower case."""
    path = Path(path)
    data = path.read_bytes()

    # header split
    binary_mark = data.find(b"Binary:\n")
    values_mark = data.find(b"Values:\n")
    marks = [m for m in (binary_mark, values_mark) if m >= 0]
    if not marks:
        raise RawFileError(f"{path}: no Binary or Values section")
    mark = min(marks)
    try:
        header = data[:mark].decode("ascii")
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: header is not text") from error
    names, points, plotname = _parse_header(header.splitlines(), path)
    if not plotname.lower().startswith("transient"):
        raise RawFileError(f"{path}: plot is {plotname!r}, not a transient")

    # body
    count = len(names)
    if mark == binary_mark:
        body = data[mark + len(b"Binary:\n"):]
        expected = points * count * 8
        if len(body) != expected:
            raise RawFileError(
                f"{path}: binary body holds {len(body)} bytes, header promises {expected}")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        table = _read_ascii(data[mark + len(b"Values:\n"):], points, count, path)

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds non-finite values")
    if names[0] != "time" or np.any(np.diff(table[:, 0]) <= 0):
        raise RawFileError(f"{path}: first vector is not a rising time axis")

    vectors = {name: table[:, k].copy() for k, name in enumerate(names)}
    if wanted is None:
        return vectors
    missing = [name for name in wanted if name.lower() not in vectors]
    if missing:
        raise RawFileError(f"{path}: missing vectors {missing}, file holds {names}")
    return {name: vectors[name.lower()] for name in wanted}


def _read_ascii(body, points, count, path):
    tokens = body.decode("ascii", errors="replace").split()
    if len(tokens) != points * (count + 1):
        raise RawFileError(
            f"{path}: ascii body holds {len(tokens)} tokens, header promises {points * (count + 1)}")
    rows = np.array(tokens, dtype=object).reshape(points, count + 1)
    if any(rows[k, 0] != str(k) for k in range(points)):
        raise RawFileError(f"{path}: ascii point numbers out of order")
    try:
        return rows[:, 1:].astype(float)
    except ValueError as error:
        raise RawFileError(f"{path}: ascii value is not a number") from error
