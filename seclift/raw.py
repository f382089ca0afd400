#==============================================================================
# raw.py -- ngspice raw file reader
#==============================================================================

import numpy as np


class RawError(ValueError):
    pass


#------------------------------------------------------------------------------
# Reader
#------------------------------------------------------------------------------

def read(path):
    """Return a list of plots, each a dict of name -> numpy array."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def last(path):
    return read(path)[-1]


def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header["no. variables"])
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 2:
                    raise RawError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks counts") from error
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} names for {count} variables")
    is_complex = "complex" in header.get("flags", "").lower()

    if key == "binary":
        width = 16 if is_complex else 8
        size = points * count * width
        if position + size > len(data):
            raise RawError(f"{path}: data cut short")
        values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
        position += size
        if is_complex:
            values = values.reshape(points, count, 2)
            values = values[:, :, 0] + 1j * values[:, :, 1]
        else:
            values = values.reshape(points, count)
    else:
        values, position = _read_ascii(data, position, points, count, is_complex, path)

    plot = {name: values[:, index].copy() for index, name in enumerate(names)}
    if is_complex and names and names[0] == "frequency":
        plot["frequency"] = plot["frequency"].real
    return plot, position


def _read_ascii(data, position, points, count, is_complex, path):
    dtype = complex if is_complex else float
    values = np.zeros((points, count), dtype=dtype)
    text = data[position:].decode("latin-1").split("\n")
    row = 0
    column = 0
    used = 0
    for line in text:
        used += len(line) + 1
        fields = line.split()
        if not fields:
            if row == points:
                break
            continue
        if column == 0:
            fields = fields[1:]
        for field in fields:
            if is_complex:
                real, _, imaginary = field.partition(",")
                values[row, column] = complex(float(real), float(imaginary or 0.0))
            else:
                values[row, column] = float(field)
            column += 1
        if column == count:
            column = 0
            row += 1
            if row == points:
                break
    if row != points:
        raise RawError(f"{path}: {row} of {points} points")
    return values, position + used


def vector(plot, name):
    """One vector by name. ngspice writes a saved device current such as
    @m1[id] as i(@m1[id]) in some raw files, so a device parameter is also
    looked up under that name."""
    key = name.lower()
    if key in plot:
        return plot[key]
    if key.startswith("@") and f"i({key})" in plot:
        return plot[f"i({key})"]
    raise RawError(f"vector {name} is not in the raw file")
