"""SPICE netlists read as subcircuits, each with its ports and its logical lines."""

import re

from .errors import MeasurementError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def logical_lines(text):
    """SPICE lines with continuations joined, without comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation line '{raw.strip()}' follows nothing")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def plain_fields(fields):
    """The fields before the first parameter (name=value or params:), lower case."""
    plain = []
    for field in fields:
        if "=" in field or field.lower() == "params:":
            break
        plain.append(field.lower())
    return plain


def subcircuits(text):
    """{name: (ports, lines)} of every .subckt in a netlist."""
    found = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f".subckt {fields[1]} opens inside .subckt {current[0]}")
            plain = plain_fields(fields[1:])
            if not plain:
                raise MeasurementError(f"'{line}' names no subcircuit")
            current = (plain[0], plain[1:], [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(f"'{line}' closes no .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise MeasurementError(f".subckt {current[0]} has no .ends")
    return found


def instance(line):
    """(name, nodes, model or subcircuit) of an X or M line."""
    fields = line.split()
    plain = plain_fields(fields[1:])
    if len(plain) < 2:
        raise MeasurementError(f"'{line}' has no nodes")
    return fields[0].lower(), plain[:-1], plain[-1]


def parameters(fields):
    """{name: value} of the name=value fields of a line, names in lower case."""
    found = {}
    for field in fields:
        if "=" in field:
            name, _, value = field.partition("=")
            found[name.strip().lower()] = value.strip()
    return found


def subcircuit_parameters(text):
    """{name: {parameter: default}} of every .subckt in a netlist."""
    found = {}
    for line in logical_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1:
            found[fields[1].lower()] = parameters(fields[2:])
    return found
