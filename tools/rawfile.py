#!/usr/bin/env python3
# ============================================================================
# rawfile.py  --  ngspice raw files and name = number logs
# ============================================================================

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    def __init__(self, path, problem):
        self.path = str(path)
        self.problem = problem
        super().__init__(f"{self.path}: {problem}")


class LogError(Exception):
    def __init__(self, source, problem):
        self.source = str(source)
        self.problem = problem
        super().__init__(f"{self.source}: {problem}")


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    variables: list
    data: dict = field(default_factory=dict)

    @property
    def scale_name(self):
        return self.variables[0]

    @property
    def scale(self):
        """Time or frequency; the real part for AC, where ngspice stores it complex."""
        values = self.data[self.scale_name]
        return values.real if np.iscomplexobj(values) else values

    def __getitem__(self, name):
        if name in self.data:
            return self.data[name]
        lowered = {key.lower(): key for key in self.data}
        if name.lower() in lowered:
            return self.data[lowered[name.lower()]]
        raise KeyError(f"{name} is not in plot {self.name!r} (has {', '.join(self.variables)})")

    def __contains__(self, name):
        return name.lower() in (key.lower() for key in self.data)


# ----------------------------------------------------------------------------
# raw files
# ----------------------------------------------------------------------------

def read_all(path):
    """Every plot in an ngspice raw file, binary or ascii."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(path, "file is missing") from None
    except OSError as error:
        raise RawFileError(path, f"cannot be read ({error.strerror})") from None
    if not content.strip():
        raise RawFileError(path, "file is empty")

    plots = []
    position = 0
    while position < len(content):
        if not content[position:].strip():
            break
        plot, position = _read_plot(path, content, position)
        plots.append(plot)
    return plots


def read(path, plot=0):
    """One plot (by index or plot name) as a Plot of numpy arrays."""
    plots = read_all(path)
    if isinstance(plot, int):
        if not -len(plots) <= plot < len(plots):
            raise RawFileError(path, f"has {len(plots)} plot(s), not plot {plot}")
        return plots[plot]
    for candidate in plots:
        if candidate.name.lower() == plot.lower():
            return candidate
    raise RawFileError(path, f"has no plot named {plot!r}")


def _read_plot(path, content, position):
    header = {}
    variables = []
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawFileError(path, "header ends before its data section")
        line = content[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if not line.strip() and not header:
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            mode = key
            break
        if key == "variables":
            count = _header_int(path, header, "no. variables")
            for index in range(count):
                end = content.find(b"\n", position)
                if end < 0:
                    raise RawFileError(path, "variable list is cut short")
                fields = content[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(path, f"variable line {index} is garbled")
                variables.append(fields[1])
            continue
        if not colon:
            raise RawFileError(path, f"header line {line[:40]!r} is not 'key: value'")
        header[key] = value.strip()

    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise RawFileError(path, f"header has no '{required}' line")
    count = _header_int(path, header, "no. variables")
    points = _header_int(path, header, "no. points")
    if len(variables) != count or count < 1:
        raise RawFileError(path, "variable list does not match 'No. Variables'")
    if points < 1:
        raise RawFileError(path, "plot holds no points")
    is_complex = "complex" in header["flags"].lower().split()

    if mode == "binary":
        width = 16 if is_complex else 8
        size = width * count * points
        block = content[position:position + size]
        if len(block) < size:
            raise RawFileError(path, f"binary data truncated ({len(block)} of {size} bytes)")
        values = np.frombuffer(block, dtype="<f8").copy()
        position += size
        if is_complex:
            values = values[0::2] + 1j * values[1::2]
        table = values.reshape(points, count)
    else:
        table, position = _read_ascii(path, content, position, count, points, is_complex)

    if not np.all(np.isfinite(table)):
        raise RawFileError(path, "data holds NaN or infinite values")
    data = {name: table[:, column] for column, name in enumerate(variables)}
    scale = data[variables[0]].real
    if points > 1 and not (np.all(np.diff(scale) > 0) or np.all(np.diff(scale) < 0)):
        raise RawFileError(path, f"scale {variables[0]} is not monotonic")
    plot = Plot(title=header.get("title", ""), name=header["plotname"], complex=is_complex,
                variables=variables, data=data)
    return plot, position


def _header_int(path, header, key):
    if key not in header:
        raise RawFileError(path, f"header has no '{key}' line")
    try:
        return int(header[key])
    except ValueError:
        raise RawFileError(path, f"'{key}' is not a whole number: {header[key]!r}") from None


def _read_ascii(path, content, position, count, points, is_complex):
    dtype = complex if is_complex else float
    table = np.zeros((points, count), dtype=dtype)
    lines = content[position:].decode("latin-1").split("\n")
    line_index = 0

    def next_field():
        nonlocal line_index
        while line_index < len(lines):
            text = lines[line_index].strip()
            line_index += 1
            if text:
                return text
        raise RawFileError(path, "ascii data truncated")

    for point in range(points):
        first = next_field().split()
        if len(first) != 2 or first[0] != str(point):
            raise RawFileError(path, f"ascii point {point} is garbled")
        table[point, 0] = _ascii_value(path, first[1], is_complex, point)
        for column in range(1, count):
            table[point, column] = _ascii_value(path, next_field(), is_complex, point)

    consumed = sum(len(line) + 1 for line in lines[:line_index])
    return table, position + consumed


def _ascii_value(path, text, is_complex, point):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(path, f"ascii point {point} holds {text[:40]!r}, not a number") from None


# ----------------------------------------------------------------------------
# logs
# ----------------------------------------------------------------------------

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def parse_log(source, names, text=None):
    """Values of the given names from 'name = number' lines.

    source is a path, or a label when the text is passed in. A name that is
    missing, printed twice with different values, or not followed by a
    number raises LogError.
    """
    if text is None:
        try:
            text = Path(source).read_text(errors="replace")
        except FileNotFoundError:
            raise LogError(source, "log is missing") from None
    found = {}
    wanted = {name.lower(): name for name in names}
    for line in text.splitlines():
        key, equals, rest = line.partition("=")
        if not equals:
            continue
        key = key.strip().lower()
        if key not in wanted:
            continue
        fields = rest.split()
        token = fields[0] if fields else ""
        if not NUMBER.match(token):
            raise LogError(source, f"{wanted[key]} = {token!r} is not a number")
        value = float(token)
        if not math.isfinite(value):
            raise LogError(source, f"{wanted[key]} is not finite")
        if key in found and found[key] != value:
            raise LogError(source, f"{wanted[key]} is printed twice ({found[key]} and {value})")
        found[key] = value
    missing = [wanted[key] for key in wanted if key not in found]
    if missing:
        raise LogError(source, f"no value for {', '.join(missing)}")
    return {wanted[key]: found[key] for key in wanted}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: rawfile.py FILE.raw", file=sys.stderr)
        return 2
    for plot in read_all(argv[0]):
        print(f"{plot.name}: {len(plot.scale)} points, {', '.join(plot.variables)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
