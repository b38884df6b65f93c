from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    name: str  # Plotname, lower case (e.g. "ac analysis")
    title: str
    flags: tuple
    vectors: dict = field(default_factory=dict)

    @property
    def complex(self):
        return "complex" in self.flags

    def __contains__(self, vector):
        return vector.lower() in self.vectors

    def __getitem__(self, vector):
        try:
            return self.vectors[vector.lower()]
        except KeyError:
            raise RawFileError(
                f"no vector {vector!r} in plot {self.name!r} (has {', '.join(self.vectors)})"
            ) from None


@dataclass
class RawFile:
    path: Path
    plots: list

    def plot(self, name):
        matches = [plot for plot in self.plots if plot.name == name.lower()]
        if len(matches) != 1:
            found = ", ".join(repr(plot.name) for plot in self.plots)
            raise RawFileError(f"{self.path}: {len(matches)} plots named {name!r} (has {found})")
        return matches[0]

    def __contains__(self, vector):
        return any(vector in plot for plot in self.plots)

    def __getitem__(self, vector):
        holders = [plot for plot in self.plots if vector in plot]
        if not holders:
            found = "; ".join(f"{plot.name}: {', '.join(plot.vectors)}" for plot in self.plots)
            raise RawFileError(f"{self.path}: no vector {vector!r} ({found})")
        if len(holders) > 1:
            raise RawFileError(
                f"{self.path}: vector {vector!r} is in {len(holders)} plots, select one with plot()"
            )
        return holders[0][vector]


def read_raw(path, require=()):
    """Reads every plot of an ngspice raw file, binary or ascii.

    Names in `require` must each be found in exactly one plot, so a bench
    fails before it measures anything when a saved vector is missing.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error.strerror}") from error
    if not data:
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)

    raw = RawFile(path, plots)
    for vector in require:
        raw[vector]
    return raw


# HEADER

_REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points")
_KNOWN = _REQUIRED + ("date", "command", "option", "dimensions")


def _read_plot(data, position, path):
    header = {}
    variables = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends at byte {position} without Binary: or Values:")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if line.strip() in ("Binary:", "Values:"):
            kind = line.strip()[:-1].lower()
            break

        if line.startswith((" ", "\t")):
            if "variables" not in header:
                raise RawFileError(f"{path}: indented header line before Variables: {line!r}")
            variables.append(_parse_variable(line, len(variables), path))
            continue

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in _KNOWN + ("variables",):
            raise RawFileError(f"{path}: unexpected header line {line!r}")
        if key in header:
            raise RawFileError(f"{path}: header field {key!r} given twice in one plot")
        header[key] = value.strip()

    missing = [key for key in _REQUIRED + ("variables",) if key not in header]
    if missing:
        raise RawFileError(f"{path}: header lacks {', '.join(missing)}")

    count = _parse_count(header["no. variables"], "No. Variables", path)
    points = _parse_count(header["no. points"], "No. Points", path)
    if count < 1 or points < 1:
        raise RawFileError(f"{path}: plot {header['plotname']!r} has {count} variables and {points} points")
    if len(variables) != count:
        raise RawFileError(f"{path}: No. Variables says {count}, header lists {len(variables)}")
    names = [name for name, _ in variables]
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: repeated vector name in plot {header['plotname']!r}")

    flags = tuple(header["flags"].lower().split())
    is_complex = "complex" in flags
    if is_complex == ("real" in flags):
        raise RawFileError(f"{path}: flags {header['flags']!r} say neither real nor complex")

    if kind == "binary":
        table, position = _binary_values(data, position, points, count, is_complex, path)
    else:
        table, position = _ascii_values(data, position, points, count, is_complex, path)

    plot = Plot(header["plotname"].lower(), header["title"], flags)
    for column, (name, kind_of_vector) in enumerate(variables):
        values = table[:, column]
        # The sweep variable of an AC plot is returned real, because ngspice
        # writes it as complex with a zero imaginary part.
        if is_complex and kind_of_vector in ("frequency", "time") and not np.any(values.imag):
            values = values.real.copy()
        plot.vectors[name] = values
    return plot, position


def _parse_variable(line, index, path):
    parts = line.split()
    if len(parts) < 3 or parts[0] != str(index):
        raise RawFileError(f"{path}: variable line {index} is garbled: {line!r}")
    return parts[1].lower(), parts[2].lower()


def _parse_count(text, label, path):
    try:
        return int(text)
    except ValueError:
        raise RawFileError(f"{path}: {label} is not a count: {text!r}") from None


# VALUES

def _binary_values(data, position, points, count, is_complex, path):
    width = 16 if is_complex else 8
    size = points * count * width
    if position + size > len(data):
        raise RawFileError(
            f"{path}: binary data holds {len(data) - position} bytes, header needs {size}"
            " (truncated file or wrong count)"
        )
    values = np.frombuffer(data, dtype="<c16" if is_complex else "<f8", count=points * count, offset=position)
    position += size
    _expect_next_plot(data, position, path)
    return values.reshape(points, count).copy(), position


def _ascii_values(data, position, points, count, is_complex, path):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    tokens = data[position:end].decode("latin-1").split()
    expected = points * (count + 1)
    if len(tokens) != expected:
        raise RawFileError(
            f"{path}: ascii data holds {len(tokens)} fields, header needs {expected}"
            " (truncated file or wrong count)"
        )

    table = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{path}: ascii point {point} is labelled {row[0]!r}")
        try:
            for column, text in enumerate(row[1:]):
                if is_complex:
                    real, comma, imaginary = text.partition(",")
                    if not comma:
                        raise ValueError(text)
                    table[point, column] = complex(float(real), float(imaginary))
                else:
                    table[point, column] = float(text)
        except ValueError:
            raise RawFileError(f"{path}: ascii point {point} has a garbled value {text!r}") from None
    return table, end


def _expect_next_plot(data, position, path):
    if position < len(data) and not data.startswith(b"Title:", position):
        raise RawFileError(
            f"{path}: {len(data) - position} bytes after the binary data are not a new plot"
            " (wrong count or corrupt file)"
        )
