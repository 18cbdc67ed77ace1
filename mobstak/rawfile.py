from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read_plots(path):
    """Every plot of an ngspice raw file, as a list of dicts of arrays by lower-case vector name."""
    data = Path(path).read_bytes()
    if not data.strip():
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        while position < len(data) and data[position:position + 1].isspace():
            position += 1
    return plots


def read(path, plot=0):
    """One plot of an ngspice raw file (binary or ASCII), the first unless told."""
    plots = read_plots(path)
    if not -len(plots) <= plot < len(plots):
        raise RawFileError(f"{path}: no plot {plot}, the file holds {len(plots)}")
    return plots[plot]


# HEADER

def _read_plot(data, position, path):
    fields = {}
    names = []
    in_variables = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data section")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1

        if line in ("Binary:", "Values:"):
            break
        if not line.strip():
            continue
        if in_variables and line[:1] in ("\t", " ") and line.strip():
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise RawFileError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            continue

        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        in_variables = key == "Variables"
        fields[key] = value.strip()

    if "Title" not in fields:
        raise RawFileError(f"{path}: no Title line, not an ngspice raw file")
    try:
        variable_count = int(fields["No. Variables"])
        point_count = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: missing or garbled variable or point count") from None
    if variable_count < 1 or point_count < 0 or len(names) != variable_count:
        raise RawFileError(f"{path}: header lists {len(names)} variables, expected {variable_count}")
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: repeated vector name")

    complex_values = "complex" in fields.get("Flags", "").lower().split()
    if line == "Binary:":
        table, position = _binary_values(data, position, variable_count, point_count, complex_values, path)
    else:
        table, position = _ascii_values(data, position, variable_count, point_count, complex_values, path)

    plot = {}
    for index, name in enumerate(names):
        column = table[:, index]
        if complex_values and index == 0 and not np.any(column.imag):
            column = column.real
        plot[name] = np.ascontiguousarray(column)
    return plot, position


# DATA

def _binary_values(data, position, variable_count, point_count, complex_values, path):
    dtype = np.dtype("<c16") if complex_values else np.dtype("<f8")
    size = point_count * variable_count * dtype.itemsize
    if len(data) - position < size:
        raise RawFileError(f"{path}: truncated binary data, {len(data) - position} of {size} bytes")
    table = np.frombuffer(data, dtype=dtype, count=point_count * variable_count, offset=position)
    table = table.reshape(point_count, variable_count)
    position += size
    _check_next_plot(data, position, path)
    return table, position


def _ascii_values(data, position, variable_count, point_count, complex_values, path):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    section = data[position:end]
    if not section.endswith(b"\n"):
        raise RawFileError(f"{path}: ASCII data ends inside a line, the file is truncated")
    tokens = section.decode("ascii", errors="replace").split()
    per_point = variable_count + 1
    if len(tokens) != point_count * per_point:
        raise RawFileError(f"{path}: ASCII data holds {len(tokens)} fields, expected {point_count * per_point}")

    rows = np.array(tokens, dtype=object).reshape(point_count, per_point)
    if point_count and not np.array_equal(rows[:, 0].astype(str), np.arange(point_count).astype(str)):
        raise RawFileError(f"{path}: point numbers out of sequence")
    try:
        if complex_values:
            pairs = [field.split(",") for field in rows[:, 1:].ravel()]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError
            parts = np.array(pairs, dtype=float)
            table = (parts[:, 0] + 1j * parts[:, 1]).reshape(point_count, variable_count)
        else:
            table = rows[:, 1:].astype(float)
    except ValueError:
        raise RawFileError(f"{path}: garbled number in ASCII data") from None
    return table, end


def _check_next_plot(data, position, path):
    rest = data[position:].lstrip()
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(f"{path}: {len(data) - position} bytes after the data are not a plot")
