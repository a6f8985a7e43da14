# ---------------------------------------------------------------------------
# rawfile.py: ngspice raw file reader
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that is truncated, garbled or of a kind not read here."""


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class RawPlot:
    title:      str
    date:       str
    name:       str
    is_complex: bool
    variables:  tuple
    types:      tuple
    data:       dict = field(repr=False)

    def __getitem__(self, variable):
        key = variable.lower()
        if key not in self.data:
            raise KeyError(f"no vector {variable!r} in plot {self.name!r}, "
                           f"which holds {', '.join(self.variables)}")
        return self.data[key]

    def __contains__(self, variable):
        return variable.lower() in self.data

    def __len__(self):
        return len(self.data[self.variables[0]])

    @property
    def scale(self):
        return self.data[self.variables[0]]


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------

_SINGLE_KEYS   = ("title", "date", "plotname", "flags", "no. variables",
                  "no. points", "dimensions")
_REPEATED_KEYS = ("command", "option")
_REQUIRED_KEYS = ("title", "date", "plotname", "flags", "no. variables",
                  "no. points")
_SECTION_KEYS  = ("variables", "values", "binary")

_TOKEN       = re.compile(rb"\S+")
_NUMBER      = re.compile(rb"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|[+-]?(?:nan|inf)",
                          re.IGNORECASE)
_VECTOR_NAME = re.compile(r"^[^\s=]+$")
_VECTOR_ATTR = re.compile(r"^[a-z]+=\S+$", re.IGNORECASE)


class _Cursor:
    def __init__(self, path, data):
        self.path = path
        self.data = data
        self.position = 0

    def fail(self, message):
        raise RawFileError(f"{self.path}: {message} (byte {self.position})")

    def at_end(self):
        return self.position >= len(self.data)

    def skip_space(self):
        while (self.position < len(self.data)
               and self.data[self.position:self.position + 1].isspace()):
            self.position += 1

    def line(self, what):
        end = self.data.find(b"\n", self.position)
        if end < 0:
            self.fail(f"file ends inside the {what}")
        text = self.data[self.position:end].decode("latin-1").rstrip("\r")
        self.position = end + 1
        return text


def _split_header_line(cursor, text):
    key, colon, value = text.partition(":")
    key = key.strip().lower()
    if not colon or key not in _SINGLE_KEYS + _REPEATED_KEYS + _SECTION_KEYS:
        cursor.fail(f"unexpected header line {text!r}")
    return key, value.strip()


def _count(cursor, header, key, lowest):
    if not re.fullmatch(r"[0-9]+", header[key]):
        cursor.fail(f"'{key}' is not a count: {header[key]!r}")
    number = int(header[key])
    if number < lowest:
        cursor.fail(f"'{key}' is {number}, below {lowest}")
    return number


def _is_complex(cursor, flags):
    words = flags.lower().split()
    kinds = [word for word in words if word in ("real", "complex")]
    others = [word for word in words if word not in ("real", "complex", "padded")]
    if "unpadded" in others:
        cursor.fail("unpadded vectors are not read, write the file padded")
    if others or len(kinds) != 1:
        cursor.fail(f"unknown data type in flags {flags!r}")
    return kinds[0] == "complex"


def _read_header(cursor):
    header = {}
    text = cursor.line("header")
    key, value = _split_header_line(cursor, text)
    if key != "title":
        cursor.fail(f"a plot must start with its title, found {text!r}")
    header[key] = value

    while True:
        text = cursor.line("header")
        key, value = _split_header_line(cursor, text)
        if key in _SECTION_KEYS:
            break
        if key in _SINGLE_KEYS and key in header:
            cursor.fail(f"repeated header line {text!r}")
        if key in _REPEATED_KEYS:
            header.setdefault(key, []).append(value)
        else:
            header[key] = value

    if key != "variables" or value:
        cursor.fail(f"expected 'Variables:' after the header, found {text!r}")
    missing = [name for name in _REQUIRED_KEYS if name not in header]
    if missing:
        cursor.fail(f"header lacks {', '.join(missing)}")
    return header


def _read_variables(cursor, count):
    names, types = [], []
    for index in range(count):
        fields = cursor.line("variable list").split()
        if len(fields) < 3 or fields[0] != str(index):
            cursor.fail(f"bad variable line for index {index}: {fields}")
        name = fields[1].lower()
        if not _VECTOR_NAME.match(name):
            cursor.fail(f"bad vector name {fields[1]!r}")
        if not all(_VECTOR_ATTR.match(attr) for attr in fields[3:]):
            cursor.fail(f"bad vector attributes {fields[3:]}")
        names.append(name)
        types.append(fields[2].lower())
    return names, types


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

def _read_binary(cursor, points, count, is_complex):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    available = len(cursor.data) - cursor.position
    if available < size:
        cursor.fail(f"binary data holds {available} of {size} bytes "
                    f"({available // (count * width * 8)} of {points} points)")
    values = np.frombuffer(cursor.data, dtype="<f8", count=points * count * width,
                           offset=cursor.position).reshape(points, count, width)
    cursor.position += size
    if is_complex:
        return values[:, :, 0] + 1j * values[:, :, 1]
    return values[:, :, 0].copy()


def _parse_value(cursor, token, is_complex):
    parts = token.split(b",")
    expected = 2 if is_complex else 1
    if len(parts) != expected or not all(_NUMBER.fullmatch(part) for part in parts):
        cursor.fail(f"bad value {token!r}")
    if is_complex:
        return complex(float(parts[0]), float(parts[1]))
    return float(parts[0])


def _read_ascii(cursor, points, count, is_complex):
    values = np.zeros((points, count), dtype=complex if is_complex else float)
    tokens = _TOKEN.finditer(cursor.data, cursor.position)
    end = cursor.position

    for point in range(points):
        match = next(tokens, None)
        if match is None:
            cursor.fail(f"ASCII data ends after {point} of {points} points")
        if match.group() != str(point).encode():
            cursor.position = match.start()
            cursor.fail(f"expected point index {point}, found {match.group()!r}")
        for index in range(count):
            match = next(tokens, None)
            if match is None:
                cursor.fail(f"ASCII data ends inside point {point} of {points}")
            cursor.position = match.start()
            values[point, index] = _parse_value(cursor, match.group(), is_complex)
        end = match.end()

    # A value cut short at the end of the file still parses, so demand its newline.
    if points and end >= len(cursor.data):
        cursor.position = end
        cursor.fail("ASCII data ends without a newline after the last value")
    cursor.position = end
    return values


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def _read_plot(cursor):
    header = _read_header(cursor)
    count = _count(cursor, header, "no. variables", 1)
    points = _count(cursor, header, "no. points", 0)
    is_complex = _is_complex(cursor, header["flags"])
    names, types = _read_variables(cursor, count)

    text = cursor.line("section line")
    key, value = _split_header_line(cursor, text)
    if key not in ("values", "binary") or value:
        cursor.fail(f"expected 'Values:' or 'Binary:', found {text!r}")
    reader = _read_binary if key == "binary" else _read_ascii
    values = reader(cursor, points, count, is_complex)

    # The write command repeats the scale when it is also listed, as an
    # operating point's first vector is, so a repeat is kept only if identical.
    data, kept = {}, []
    for index, name in enumerate(names):
        if name not in data:
            data[name] = values[:, index]
            kept.append(index)
        elif not np.array_equal(data[name], values[:, index], equal_nan=True):
            cursor.fail(f"vector {name!r} appears twice with different values")
    names = [names[index] for index in kept]
    types = [types[index] for index in kept]

    # Batch runs (-r) leave the imaginary part of an AC frequency scale
    # uninitialised, so the scale is kept as its real part.
    if is_complex and types[0] == "frequency":
        data[names[0]] = data[names[0]].real.copy()

    return RawPlot(title=header["title"], date=header["date"],
                   name=header["plotname"], is_complex=is_complex,
                   variables=tuple(names), types=tuple(types), data=data)


def read_raw(path):
    """Every plot of an ngspice raw file (ASCII or binary), in file order."""
    path = Path(path)
    data = path.read_bytes()
    cursor = _Cursor(path, data)
    plots = []
    cursor.skip_space()
    if cursor.at_end():
        cursor.fail("file is empty")
    while not cursor.at_end():
        plots.append(_read_plot(cursor))
        cursor.skip_space()
    return plots


def read_plot(path, name=None):
    """The one plot of a raw file, or the one whose plot name is `name`."""
    plots = read_raw(path)
    if name is not None:
        plots = [plot for plot in plots if plot.name.lower() == name.lower()]
    if len(plots) != 1:
        wanted = f"plot {name!r}" if name else "a single plot"
        raise RawFileError(f"{path}: expected {wanted}, found {len(plots)}")
    return plots[0]
