import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HEADER_KEY = re.compile(r"^([A-Za-z][A-Za-z. ]*):(.*)$")
REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    """One plot of a raw file.

    Every vector is kept under the name exactly as ngspice wrote it. A name that
    occurs again in the same plot (PSP writes its flicker label twice) is kept as
    well, under the name with "#2", "#3" and so on appended in file order, so
    `vectors` holds every column. `names` gives the written name of each key in
    `variables`, and `all(name)` returns every column written under one name.
    """

    title: str
    plotname: str
    flags: tuple
    variables: list            # keys in file order, the first is the scale
    names: list                # names as written, duplicates included
    types: dict                # key to variable type (voltage, frequency, ...)
    vectors: dict = field(repr=False)

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def scale(self):
        return self.vectors[self.variables[0]]

    def all(self, name):
        return [self.vectors[key] for key, written in zip(self.variables, self.names) if written == name]


def unique_keys(names):
    """Keys for written names, with '#k' appended to the second and later copies."""
    written = set(names)
    used = set()
    keys = []
    for name in names:
        key, count = name, 1
        while key in used or (count > 1 and key in written):
            count += 1
            key = f"{name}#{count}"
        used.add(key)
        keys.append(key)
    return keys


class Reader:
    def __init__(self, path, data):
        self.path = path
        self.data = data
        self.position = 0

    def fail(self, message):
        raise RawFileError(f"{self.path}: {message}")

    def at_end(self):
        return not self.data[self.position:].strip()

    def line(self):
        if self.position >= len(self.data):
            self.fail("ends inside a plot (truncated)")
        end = self.data.find(b"\n", self.position)
        if end < 0:
            end = len(self.data)
        text = self.data[self.position:end].decode("utf-8", errors="replace").rstrip("\r")
        self.position = end + 1
        return text

    def header(self):
        """Header lines of one plot up to 'Variables:', as a dict of lowercased keys."""
        while True:
            text = self.line()
            if text.strip():
                break
        if not text.startswith("Title:"):
            self.fail(f"expected 'Title:' at the start of a plot, found {text[:60]!r}")
        fields = {"title": text[len("Title:"):].strip()}
        while True:
            text = self.line()
            if not text.strip():
                continue
            match = HEADER_KEY.match(text)
            if not match:
                self.fail(f"unparsed header line {text[:60]!r}")
            key = match.group(1).strip().lower()
            if key == "variables":
                break
            if key in ("values", "binary", "title"):
                self.fail(f"'{match.group(1)}:' before 'Variables:'")
            fields[key] = match.group(2).strip()
        for key in REQUIRED_KEYS:
            if key not in fields:
                self.fail(f"header has no '{key.title()}:' line")
        return fields

    def count(self, fields, key):
        try:
            value = int(fields[key])
        except ValueError:
            self.fail(f"'{key.title()}: {fields[key]}' is not a whole number")
        if value < 1:
            self.fail(f"'{key.title()}: {value}' must be at least 1")
        return value

    def variables(self, count):
        names, types = [], []
        for index in range(count):
            text = self.line()
            parts = text.strip("\r\n").split("\t")
            while parts and not parts[0].strip():
                parts.pop(0)
            if len(parts) < 3:
                self.fail(f"variable line {text!r} is not 'index<TAB>name<TAB>type'")
            if parts[0].strip() != str(index):
                self.fail(f"variable line {text!r} should have index {index}")
            if not parts[1]:
                self.fail(f"variable {index} has no name")
            names.append(parts[1])
            types.append(parts[2].split()[0] if parts[2].split() else "")
        return names, types

    def ascii_values(self, points, count, is_complex):
        table = np.empty((points, count), dtype=complex if is_complex else float)
        for point in range(points):
            for column in range(count):
                text = self.line()
                while not text.strip():
                    text = self.line()
                tokens = text.split()
                if column == 0:
                    if len(tokens) != 2 or tokens[0] != str(point):
                        self.fail(f"point {point}: expected '{point}<TAB>value', found {text.strip()[:60]!r}")
                    token = tokens[1]
                else:
                    if len(tokens) != 1:
                        self.fail(f"point {point}, variable {column}: unparsed line {text.strip()[:60]!r}")
                    token = tokens[0]
                table[point, column] = self.number(token, is_complex, point, column)
        return table

    def number(self, token, is_complex, point, column):
        try:
            if is_complex:
                real, imaginary = token.split(",")
                return complex(float(real), float(imaginary))
            return float(token)
        except ValueError:
            self.fail(f"point {point}, variable {column}: unparsable number {token!r}")

    def binary_values(self, points, count, is_complex):
        dtype = np.dtype("<c16" if is_complex else "<f8")
        size = points * count * dtype.itemsize
        chunk = self.data[self.position:self.position + size]
        if len(chunk) < size:
            self.fail(f"binary data holds {len(chunk)} bytes, {points} points of {count} variables need {size}")
        self.position += size
        return np.frombuffer(chunk, dtype=dtype).reshape(points, count).copy()

    def plot(self):
        fields = self.header()
        count = self.count(fields, "no. variables")
        points = self.count(fields, "no. points")
        flags = tuple(fields["flags"].lower().split())
        is_complex = "complex" in flags
        if not is_complex and "real" not in flags:
            self.fail(f"flags '{fields['flags']}' are neither real nor complex")
        names, types = self.variables(count)

        while True:
            text = self.line()
            if text.strip():
                break
        marker = text.strip()
        if marker == "Values:":
            table = self.ascii_values(points, count, is_complex)
        elif marker == "Binary:":
            table = self.binary_values(points, count, is_complex)
        else:
            self.fail(f"expected 'Values:' or 'Binary:' after {count} variables, found {marker[:60]!r}")

        keys = unique_keys(names)
        return Plot(
            title=fields["title"],
            plotname=fields["plotname"],
            flags=flags,
            variables=keys,
            names=names,
            types=dict(zip(keys, types)),
            vectors={key: table[:, column] for column, key in enumerate(keys)},
        )


def read_raw(path):
    """Every plot of an ngspice raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot be read ({error.strerror or error})") from error
    reader = Reader(path, data)
    if reader.at_end():
        reader.fail("empty")
    plots = []
    while not reader.at_end():
        plots.append(reader.plot())
    return plots

