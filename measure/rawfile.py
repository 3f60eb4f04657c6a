from dataclasses import dataclass
from pathlib import Path

import numpy as np

HEADER_KEYS = {
    "Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points",
    "Dimensions", "Command", "Option", "Variables", "Binary", "Values",
}
REQUIRED_KEYS = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")
FLAG_WORDS = {"real", "complex", "padded", "unpadded"}


class RawfileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    scale: str
    vectors: dict

    def vector(self, name):
        """Return a vector by its exact name, or else by its name in any case."""
        if name in self.vectors:
            return self.vectors[name]
        matches = [key for key in self.vectors if key.lower() == name.lower()]
        if len(matches) == 1:
            return self.vectors[matches[0]]
        raise KeyError(f"plot {self.name!r} has no vector {name!r} "
                       f"(it has {', '.join(self.vectors)})")

    __getitem__ = vector


class _Cursor:
    def __init__(self, path, data):
        self.path = path
        self.data = data
        self.position = 0
        self.line_number = 0
        self.cut = False

    def fail(self, message):
        raise RawfileError(f"{self.path}: {message}")

    def at_end(self):
        while self.position < len(self.data) and self.data[self.position] in b" \t\r\n":
            if self.data[self.position] == ord("\n"):
                self.line_number += 1
            self.position += 1
        return self.position >= len(self.data)

    def line(self):
        if self.position >= len(self.data):
            return None
        end = self.data.find(b"\n", self.position)
        self.cut = end < 0
        if self.cut:
            end = len(self.data)
        text = self.data[self.position:end].decode("latin-1").rstrip("\r")
        self.position = end + 1
        self.line_number += 1
        return text

    def skip(self, size):
        self.line_number += self.data.count(b"\n", self.position, self.position + size)
        self.position += size


def read(path):
    """Read every plot of an ngspice rawfile, binary or ASCII."""
    path = Path(path)
    data = path.read_bytes()
    if not data.strip():
        raise RawfileError(f"{path}: file is empty")

    cursor = _Cursor(path, data)
    plots = []
    while not cursor.at_end():
        plots.append(_read_plot(cursor, plots[-1].name if plots else None))
    return plots


def read_one(path):
    """Read a rawfile that must hold exactly one plot."""
    plots = read(path)
    if len(plots) != 1:
        raise RawfileError(f"{path}: expected one plot, found {len(plots)} "
                           f"({', '.join(plot.name for plot in plots)})")
    return plots[0]


def _read_plot(cursor, previous):
    header, names, mode = _read_header(cursor, previous)
    flags = set(header["Flags"].lower().split())
    if not flags <= FLAG_WORDS or ("real" in flags) == ("complex" in flags):
        cursor.fail(f"bad Flags: {header['Flags']!r} in plot {header['Plotname']!r}")
    is_complex = "complex" in flags
    points = header["No. Points"]

    if mode == "Binary":
        values = _binary_values(cursor, header["Plotname"], points, len(names), is_complex)
    else:
        values = _ascii_values(cursor, header["Plotname"], points, len(names), is_complex)

    vectors = {name: values[:, index] for index, name in enumerate(names)}

    # ngspice keeps the ac frequency as a complex vector with a zero imaginary part
    scale = vectors[names[0]]
    if is_complex and not np.any(scale.imag):
        vectors[names[0]] = scale.real.copy()

    return Plot(header["Title"], header["Plotname"], names[0], vectors)


def _read_header(cursor, previous):
    header = {}
    names = None
    while True:
        line = cursor.line()
        if line is None or cursor.cut:
            cursor.fail(f"truncated in the header at line {cursor.line_number}")
        key, colon, value = line.partition(":")
        key = key.strip()
        if not colon or key not in HEADER_KEYS or (not header and key != "Title"):
            if not header and previous is not None:
                cursor.fail(f"unexpected data after plot {previous!r} at line "
                            f"{cursor.line_number} (wrong No. Points or No. Variables?)")
            cursor.fail(f"bad header line {cursor.line_number}: {line[:60]!r}")

        if key in ("No. Variables", "No. Points"):
            header[key] = _count(cursor, key, value)
        elif key == "Variables":
            if "No. Variables" not in header:
                cursor.fail(f"Variables: comes before No. Variables: at line {cursor.line_number}")
            names = _read_variables(cursor, header["No. Variables"])
        elif key in ("Binary", "Values"):
            mode = key
            break
        elif key not in ("Command", "Option"):
            header[key] = value.strip()

    for key in REQUIRED_KEYS:
        if key not in header:
            cursor.fail(f"header lacks {key}: before line {cursor.line_number}")
    if names is None:
        cursor.fail(f"header lacks Variables: before line {cursor.line_number}")
    if not names:
        cursor.fail(f"plot {header['Plotname']!r} has no variables")
    return header, names, mode


def _count(cursor, key, value):
    try:
        count = int(value)
    except ValueError:
        count = -1
    if count < 0:
        cursor.fail(f"bad {key}: {value.strip()!r} at line {cursor.line_number}")
    return count


def _read_variables(cursor, count):
    names = []
    for index in range(count):
        line = cursor.line()
        if line is None or cursor.cut:
            cursor.fail(f"truncated in the variable list at line {cursor.line_number}")
        fields = line.split()
        if fields and fields[0] in ("Binary:", "Values:"):
            cursor.fail(f"No. Variables: says {count} but {index} are listed")
        if len(fields) < 3 or fields[0] != str(index):
            cursor.fail(f"bad variable line {cursor.line_number}: {line[:60]!r}")
        names.append(fields[1])
    return names


def _binary_values(cursor, plot, points, variables, is_complex):
    width = 2 if is_complex else 1
    row_size = variables * width * 8
    size = points * row_size
    available = len(cursor.data) - cursor.position
    if available < size:
        cursor.fail(f"plot {plot!r} is truncated after {available // row_size} "
                    f"of {points} points")
    if cursor.data.find(b"Title:", cursor.position, cursor.position + size) >= 0:
        cursor.fail(f"data of plot {plot!r} runs into the next header (wrong No. Points?)")

    values = np.frombuffer(cursor.data, "<f8", points * variables * width, cursor.position)
    cursor.skip(size)
    values = values.reshape(points, variables, width)
    if is_complex:
        return values[:, :, 0] + 1j * values[:, :, 1]
    return values[:, :, 0].copy()


def _ascii_values(cursor, plot, points, variables, is_complex):
    def truncated(point):
        cursor.fail(f"plot {plot!r} is truncated after {point} of {points} points")

    values = np.empty((points, variables), complex if is_complex else float)
    for point in range(points):
        for variable in range(variables):
            line = cursor.line()
            while variable == 0 and line is not None and not line.strip():
                line = cursor.line()
            if line is None:
                truncated(point)

            fields = line.split()
            if variable == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    if cursor.cut:
                        truncated(point)
                    cursor.fail(f"expected point {point} of plot {plot!r} at line "
                                f"{cursor.line_number}, found {line[:60]!r}")
                fields = fields[1:]
            if len(fields) != 1:
                cursor.fail(f"bad value line {cursor.line_number}: {line[:60]!r}")

            # a line without its newline was cut, even where what is left still reads
            # as a shorter number
            if cursor.cut:
                truncated(point)
            try:
                values[point, variable] = _number(fields[0], is_complex)
            except ValueError:
                cursor.fail(f"bad value {fields[0]!r} at line {cursor.line_number}")
    return values


def _number(text, is_complex):
    if is_complex:
        real, imaginary = text.split(",")
        return complex(float(real), float(imaginary))
    return float(text)
