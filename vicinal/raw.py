from pathlib import Path

import numpy as np


def header(data, start):
    """Parse one plot's header from start, returning (fields, names, data start, format)."""
    fields = {}
    names = []
    position = start
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise ValueError("raw file ends inside a header")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            return fields, names, position, key
        if key == "variables":
            count = int(fields.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise ValueError("raw file ends inside the variable list")
                parts = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                    raise ValueError(f"garbled variable line {parts!r}")
                names.append(parts[1].lower())
            continue
        if not key or not colon:
            raise ValueError(f"garbled raw header line {line!r}")
        fields[key] = value.strip()


def plot_shape(fields, names):
    try:
        variables = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise ValueError("raw header lacks its variable or point count") from error
    flags = fields.get("flags", "").lower().split()
    if "unpadded" in flags:
        raise ValueError("unpadded raw files are not read")
    if variables < 1 or points < 1 or len(names) != variables:
        raise ValueError(f"raw header gives {variables} variables, {points} points and {len(names)} names")
    if len(set(names)) != len(names):
        raise ValueError("raw file repeats a vector name")
    return variables, points, "complex" in flags


def binary_values(data, position, variables, points, complex_data):
    width = 16 if complex_data else 8
    size = variables * points * width
    if len(data) - position < size:
        raise ValueError(f"raw file is truncated: {len(data) - position} data bytes of {size}")
    array = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if complex_data:
        array = array[0::2] + 1j * array[1::2]
    return array.reshape(points, variables), position + size


def ascii_values(data, position, variables, points, complex_data):
    lines = data[position:].decode("ascii", "replace").splitlines(keepends=True)
    table = np.empty((points, variables), dtype=complex if complex_data else float)
    row = 0
    column = variables
    used = 0
    for line in lines:
        if row == points and column == variables:
            break
        used += len(line)
        tokens = line.split()
        if not tokens:
            continue
        if column == variables:
            if len(tokens) != 2 or tokens[0] != str(row):
                raise ValueError(f"garbled raw value line {line.strip()!r} at point {row}")
            column = 0
            row += 1
            tokens = tokens[1:]
        if len(tokens) != 1:
            raise ValueError(f"garbled raw value line {line.strip()!r}")
        try:
            if complex_data:
                real, imaginary = tokens[0].split(",")
                table[row - 1, column] = complex(float(real), float(imaginary))
            else:
                table[row - 1, column] = float(tokens[0])
        except ValueError as error:
            raise ValueError(f"garbled raw value {tokens[0]!r}") from error
        column += 1
    if row != points or column != variables:
        raise ValueError(f"raw file is truncated at point {row} of {points}")
    return table, position + used


def read_plots(path):
    """Every plot in an ngspice raw file, as a list of (plot name, {name: array})."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise ValueError(f"cannot read raw file {path}: {error}") from error
    if not data.strip():
        raise ValueError(f"raw file {path} is empty")

    plots = []
    position = 0
    while position < len(data) and data[position:].strip():
        fields, names, position, kind = header(data, position)
        variables, points, complex_data = plot_shape(fields, names)
        reader = binary_values if kind == "binary" else ascii_values
        table, position = reader(data, position, variables, points, complex_data)
        if not np.all(np.isfinite(table)):
            raise ValueError(f"raw file {path} holds NaN or infinity")
        plots.append((fields.get("plotname", ""), {name: table[:, index].copy() for index, name in enumerate(names)}))
    return plots


def read_raw(path):
    """Vectors of the one plot in an ngspice raw file, by lower-case name."""
    plots = read_plots(path)
    if len(plots) != 1:
        raise ValueError(f"raw file {path} holds {len(plots)} plots; use read_plots")
    return plots[0][1]
