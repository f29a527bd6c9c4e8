"""Reader for ngspice raw files, binary or ASCII, with any number of plots."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    scale: str
    vectors: dict[str, np.ndarray] = field(default_factory=dict)

    def get(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            present = ", ".join(self.vectors) or "none"
            raise RawError(
                f"plot '{self.name}' has no vector '{name}' (present: {present})"
            ) from None


def read(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not data.strip():
        raise RawError(f"{path}: raw file is empty")

    found = []
    position = 0
    while True:
        position = _skip_blank_lines(data, position)
        if position >= len(data):
            return found
        item, position = _read_plot(data, position, path)
        found.append(item)


def plots(path, name_contains):
    text = name_contains.lower()
    return [item for item in read(path) if text in item.name.lower()]


def plot(path, name_contains):
    every = read(path)
    matches = [item for item in every if name_contains.lower() in item.name.lower()]
    if len(matches) != 1:
        names = ", ".join(repr(item.name) for item in every)
        raise RawError(
            f"{path}: {len(matches)} plots match '{name_contains}', "
            f"expected one (plots: {names})"
        )
    return matches[0]


# Header

def _next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    line = data[position:end].decode("latin-1").rstrip("\r")
    return line, end + 1


def _skip_blank_lines(data, position):
    while position < len(data):
        line, after = _next_line(data, position)
        if line.strip():
            break
        position = after
    return position


def _count(header, key, path):
    if key.lower() not in header:
        raise RawError(f"{path}: plot header has no '{key}' line")
    text = header[key.lower()]
    try:
        number = int(text)
    except ValueError:
        raise RawError(f"{path}: cannot parse '{key}: {text}'") from None
    if number < 0:
        raise RawError(f"{path}: negative count in '{key}: {text}'")
    return number


def _read_variables(data, position, first, path):
    lines = [first] if first.strip() else []
    while position < len(data):
        line, after = _next_line(data, position)
        if not line[:1].isspace() or not line.strip():
            break
        lines.append(line)
        position = after

    names = []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"{path}: cannot parse variable line {line.strip()!r}")
        name = fields[1].lower()
        if name in names:
            raise RawError(f"{path}: variable '{name}' is listed twice")
        names.append(name)
    return names, position


def _read_plot(data, position, path):
    header = {}
    names = None
    while True:
        if position >= len(data):
            raise RawError(f"{path}: plot header ends without a 'Binary:' or 'Values:' line")
        line, position = _next_line(data, position)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or not key:
            raise RawError(f"{path}: cannot parse header line {line[:60]!r}")
        if key == "variables":
            names, position = _read_variables(data, position, value, path)
        elif key in ("binary", "values"):
            break
        else:
            header[key] = value.strip()

    variable_count = _count(header, "No. Variables", path)
    point_count = _count(header, "No. Points", path)
    if names is None:
        raise RawError(f"{path}: plot header has no 'Variables:' section")
    if len(names) != variable_count:
        raise RawError(
            f"{path}: header gives {variable_count} variables but {len(names)} are listed"
        )
    if variable_count == 0:
        raise RawError(f"{path}: plot has no variables")

    flags = header.get("flags", "").lower().split()
    if not flags or flags[0] not in ("real", "complex"):
        raise RawError(f"{path}: unsupported flags '{header.get('flags', '')}'")
    complex_data = flags[0] == "complex"
    title = header.get("title", "")
    plotname = header.get("plotname", "")

    if key == "binary":
        values, position = _binary_values(data, position, point_count, variable_count, complex_data, path)
    else:
        values, position = _ascii_values(data, position, point_count, variable_count, complex_data, path)

    # NaN check
    bad = np.isnan(values)
    if complex_data:
        bad = bad.any(axis=2)
    if bad.any():
        point, column = np.argwhere(bad)[0]
        raise RawError(
            f"{path}: NaN in '{names[column]}' at point {point} of plot '{plotname}'"
        )

    vectors = {}
    for column, name in enumerate(names):
        if complex_data:
            vector = values[:, column, 0] + 1j * values[:, column, 1]
            vectors[name] = vector.real.copy() if column == 0 else vector
        else:
            vectors[name] = values[:, column].copy()

    return Plot(title, plotname, flags[0], names[0], vectors), position


# Data

def _binary_values(data, position, point_count, variable_count, complex_data, path):
    width = 2 if complex_data else 1
    count = point_count * variable_count * width
    available = (len(data) - position) // 8
    if available < count:
        raise RawError(
            f"{path}: binary data is truncated ({available} of {count} numbers present)"
        )
    values = np.frombuffer(data, dtype="<f8", count=count, offset=position)
    values = values.reshape(point_count, variable_count, width)
    if not complex_data:
        values = values[:, :, 0]
    return values, position + count * 8


def _ascii_values(data, position, point_count, variable_count, complex_data, path):
    wanted = point_count * (variable_count + 1)
    tokens = []
    while len(tokens) < wanted and position < len(data):
        line, after = _next_line(data, position)
        if ":" in line:
            break
        tokens.extend(line.split())
        position = after
    if len(tokens) < wanted:
        raise RawError(
            f"{path}: ASCII data is truncated "
            f"({len(tokens) // (variable_count + 1)} of {point_count} points present)"
        )
    if len(tokens) > wanted:
        raise RawError(f"{path}: ASCII data has more values than the header gives")

    width = 2 if complex_data else 1
    values = np.empty((point_count, variable_count, width))
    for point in range(point_count):
        row = tokens[point * (variable_count + 1):(point + 1) * (variable_count + 1)]
        if row[0] != str(point):
            raise RawError(f"{path}: expected point index {point}, found {row[0]!r}")
        for column, token in enumerate(row[1:]):
            parts = token.split(",")
            try:
                if len(parts) != width:
                    raise ValueError
                values[point, column] = [float(part) for part in parts]
            except ValueError:
                raise RawError(
                    f"{path}: cannot parse value {token!r} at point {point}"
                ) from None
    if not complex_data:
        values = values[:, :, 0]
    return values, position
