"""Reader and writer for ngspice wrdata files (wr_singlescale, wr_vecnames)."""

import re
from pathlib import Path

import numpy as np

from .errors import MeasurementError


def vector_key(name):
    """Name as compared: lower case, v(x) as x and i(x) as x#branch."""
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    if match:
        return match.group(1).strip()
    match = re.fullmatch(r"i\((.+)\)", name)
    if match:
        return match.group(1).strip() + "#branch"
    return name


class Table:
    """Vectors of one wrdata file, looked up by name."""

    def __init__(self, path, names, data):
        self.path = str(path)
        self.names = names
        self.data = data

        # a complex vector is the same name in two adjacent columns
        self.vectors = {}
        column = 0
        while column < len(names):
            name = names[column]
            is_complex = column + 1 < len(names) and names[column + 1] == name
            key = vector_key(name)
            if key not in self.vectors:
                self.vectors[key] = (name, column, is_complex)
            column += 2 if is_complex else 1

        if len(names) > 1 and names[1] == names[0]:
            raise MeasurementError(f"{self.path}: the scale column '{names[0]}' is complex")

    @property
    def scale_name(self):
        return self.names[0]

    @property
    def scale(self):
        return self.data[:, 0]

    def expect_scale(self, name):
        if self.scale_name.lower() != name:
            raise MeasurementError(
                f"{self.path}: first column is '{self.scale_name}', expected '{name}'")
        return self.scale

    def _find(self, name):
        entry = self.vectors.get(vector_key(name))
        if entry is None or entry[1] == 0:
            listed = ", ".join(header for header, column, _ in self.vectors.values() if column)
            raise MeasurementError(
                f"{self.path}: no column '{name}' (columns: {listed})")
        return entry

    def real(self, name):
        header, column, is_complex = self._find(name)
        if is_complex:
            raise MeasurementError(f"{self.path}: '{header}' is complex, expected a real vector")
        return self.data[:, column]

    def complex(self, name):
        header, column, is_complex = self._find(name)
        if not is_complex:
            raise MeasurementError(f"{self.path}: '{header}' is real, expected a complex vector")
        return self.data[:, column] + 1j * self.data[:, column + 1]


def _is_number(cell):
    try:
        float(cell)
    except ValueError:
        return False
    return True


def read_text(path, what="file"):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: {what} not found") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None


def read_wrdata(path):
    """Read one wrdata file. Leading lines starting with '#' are comments."""
    path = Path(path)
    text = read_text(path)

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    first = 0
    while first < len(lines) and (not lines[first].strip() or lines[first].lstrip().startswith("#")):
        first += 1
    if first == len(lines):
        raise MeasurementError(f"{path}: no header line")

    names = lines[first].split()
    if _is_number(names[0]):
        raise MeasurementError(f"{path}: first line holds numbers, not vector names")

    # rows
    rows = []
    for number, line in enumerate(lines[first + 1:], start=first + 2):
        cells = line.split()
        if len(cells) != len(names):
            what = "blank line" if not cells else f"{len(cells)} cells"
            raise MeasurementError(
                f"{path}:{number}: {what}, header has {len(names)} columns")
        rows.append(cells)
    if not rows:
        raise MeasurementError(f"{path}: no data rows")

    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, cells in enumerate(rows, start=first + 2):
            for cell in cells:
                if not _is_number(cell):
                    raise MeasurementError(f"{path}:{number}: '{cell}' is not a number") from None
        data = np.array([[float(cell) for cell in cells] for cells in rows])

    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(
            f"{path}:{first + 2 + row}: {names[column]} is {data[row, column]}")

    return Table(path, names, data)


def write_wrdata(path, scale_name, scale, vectors):
    """Write vectors (name to array, real or complex) in wrdata layout."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    header = " " + " ".join(f"{name:<15s}" for name in names)
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", delimiter=" ", header=header, comments="")
