# ==============================================================================
# raw.py    Reader for ngspice raw files
# ==============================================================================

import numpy as np


class RawFileError(Exception):
    pass


class Plot:
    def __init__(self, title, plotname, flags, vectors):
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.vectors = vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name]
        except KeyError:
            raise RawFileError(f"vector {name!r} is not in plot {self.plotname!r}; "
                               f"it has {', '.join(self.vectors)}") from None


def _header(data, position, path):
    fields = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(fields.get("No. Variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                parts = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(parts) < 2:
                    raise RawFileError(f"{path}: unreadable variable line {parts}")
                names.append(parts[1])
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            return fields, names, line.split(":")[0], position
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
        elif line.strip():
            raise RawFileError(f"{path}: unexpected header line {line!r}")


def _binary(data, position, count, points, complex_values, path):
    width = 2 if complex_values else 1
    size = 8 * width * count * points
    if len(data) - position < size:
        raise RawFileError(f"{path}: {points} points announced, "
                           f"data holds only {(len(data) - position) // (8 * width * count)}")
    values = np.frombuffer(data, dtype="<f8", count=width * count * points, offset=position)
    values = values.reshape(points, count, width)
    if complex_values:
        table = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        table = values[:, :, 0]
    return table, position + size


def _ascii(data, position, count, points, complex_values, path):
    table = np.zeros((points, count), dtype=complex if complex_values else float)
    lines = iter(data[position:].split(b"\n"))
    consumed = 0
    for point in range(points):
        for variable in range(count):
            line = b""
            while not line.strip():
                try:
                    line = next(lines)
                except StopIteration:
                    raise RawFileError(f"{path}: values end at point {point} of {points}") from None
                consumed += len(line) + 1
            parts = line.split()
            if len(parts) != (2 if variable == 0 else 1):
                raise RawFileError(f"{path}: unreadable value line {line!r} at point {point}")
            token = parts[-1].decode("ascii", "replace")
            try:
                if complex_values:
                    real, imaginary = token.split(",")
                    table[point, variable] = complex(float(real), float(imaginary))
                else:
                    table[point, variable] = float(token)
            except ValueError:
                raise RawFileError(f"{path}: unreadable value {token!r} at point {point}") from None
    return table, position + consumed


def read_plots(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None
    plots = []
    position = 0
    while position < len(data) and data[position:].strip():
        fields, names, kind, position = _header(data, position, path)
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise RawFileError(f"{path}: header lacks the variable or point count") from None
        if count != len(names) or count == 0:
            raise RawFileError(f"{path}: {count} variables announced, {len(names)} listed")
        complex_values = "complex" in fields.get("Flags", "")
        reader = _binary if kind == "Binary" else _ascii
        table, position = reader(data, position, count, points, complex_values, path)
        vectors = {name: table[:, column] for column, name in enumerate(names)}
        plots.append(Plot(fields.get("Title", ""), fields.get("Plotname", ""),
                          fields.get("Flags", ""), vectors))
    if not plots:
        raise RawFileError(f"{path}: no plot in the file")
    return plots


def read(path):
    return read_plots(path)[-1]
