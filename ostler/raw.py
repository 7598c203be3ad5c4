"""Reader for ngspice raw files (binary or ASCII, real transient data)."""

import numpy as np


class RawError(Exception):
    pass


def _normal(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read(path):
    """Return a dict of name -> array for the first plot of a raw file."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 2:
                    raise RawError(f"{path}: bad variable line {fields}")
                names.append(_normal(fields[1]))
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    flags = header.get("flags", "real").lower()
    if "complex" in flags:
        raise RawError(f"{path}: complex data is not transient data")
    count = _count(header, path)
    points = _points(header, path)
    if len(names) != count or count == 0:
        raise RawError(f"{path}: {len(names)} names for {count} variables")

    if key == "binary":
        expected = points * count * 8
        block = data[position:position + expected]
        if len(block) != expected:
            raise RawError(f"{path}: {len(block)} bytes of data, {expected} expected")
        table = np.frombuffer(block, dtype="<f8").reshape(points, count)
    else:
        table = _ascii_values(data[position:].decode("latin-1"), points, count, path)

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds nan or inf")
    columns = {name: table[:, index].copy() for index, name in enumerate(names)}
    if "time" not in columns:
        raise RawError(f"{path}: no time vector")
    if np.any(np.diff(columns["time"]) < 0):
        raise RawError(f"{path}: time is not monotonic")
    return columns


def _count(header, path):
    try:
        return int(header["no. variables"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: no variable count") from error


def _points(header, path):
    try:
        return int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: no point count") from error


def _ascii_values(text, points, count, path):
    tokens = text.split()
    table = np.empty((points, count))
    index = 0
    try:
        for point in range(points):
            if int(tokens[index]) != point:
                raise RawError(f"{path}: point {point} is out of order")
            index += 1
            for column in range(count):
                table[point, column] = float(tokens[index])
                index += 1
    except (IndexError, ValueError) as error:
        raise RawError(f"{path}: garbled values near point {point}") from error
    return table
