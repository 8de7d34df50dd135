"""Stop time and PWL sources of the ngspice deck that wrote a transient record."""

import re
from pathlib import Path

from .errors import MeasurementError
from .netlist import logical_lines, spice_number
from .tones import check_time
from .wrdata import read_text

# signoff runs every deck bench as run.sp in the folder that it writes to
RUN_DECK = "run.sp"

# ngspice always ends a transient on a time point at its stop time
END_TOLERANCE = 1e-6


class Deck:
    def __init__(self, path, lines, stop):
        self.path = str(path)
        self.lines = lines
        self.stop = stop

    def time_of(self, table):
        """The time of a record that this deck wrote, checked to run forwards and to reach the stop time."""
        time = check_time(table.expect_scale("time"))
        self.check_end(time, table.path)
        return time

    def check_end(self, time, record):
        """Refuse a record that does not end at the stop time, as one ngspice left after stopping early."""
        end = float(time[-1])
        if abs(end - self.stop) > END_TOLERANCE * self.stop:
            raise MeasurementError(
                f"{record} ends at {end * 1e9:.6g} ns, not at the stop time of {self.path} "
                f"({self.stop * 1e9:.6g} ns)")

    def pwl(self, source):
        """(time, value) corners of the PWL source named source; values stay text, as they may be {vdd}."""
        found = [line for line in self.lines if line.split()[0].lower() == source.lower()]
        if len(found) != 1:
            raise MeasurementError(f"{self.path}: {len(found)} lines of source {source}, expected one")
        match = re.search(r"\bpwl\s*\((.*)\)", found[0], re.IGNORECASE)
        if not match:
            raise MeasurementError(f"{self.path}: {source} is not a PWL source")
        fields = match[1].replace(",", " ").split()
        if not fields or len(fields) % 2:
            raise MeasurementError(f"{self.path}: the PWL of {source} holds {len(fields)} fields, not pairs")

        corners = [(spice_number(at), value.lower()) for at, value in zip(fields[::2], fields[1::2])]
        times = [at for at, _ in corners]
        if times != sorted(times):
            raise MeasurementError(f"{self.path}: the PWL of {source} goes back in time")
        return corners

    def changes(self, source):
        """(start, end) of every ramp of the PWL source named source between two levels."""
        corners = self.pwl(source)
        return [(before[0], after[0]) for before, after in zip(corners, corners[1:]) if before[1] != after[1]]


def tran_lines(lines):
    """The .tran cards and, inside .control, the tran commands."""
    found = []
    control = False
    for line in lines:
        keyword = line.split()[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif keyword == ("tran" if control else ".tran"):
            found.append(line)
    return found


def param(lines, field, path):
    """A field of a card, or the value of the deck's own .param that {name} names."""
    match = re.fullmatch(r"\{\s*(\w+)\s*\}", field)
    if not match:
        return field
    values = []
    for line in lines:
        if line.split()[0].lower() == ".param":
            values += re.findall(rf"(?i)(?:^|\s){match[1]}\s*=\s*([^\s{{}}]+)(?=\s|$)", line[6:])
    if len(values) != 1:
        raise MeasurementError(f"{path}: {len(values)} plain values of .param {match[1]}, expected one")
    return values[0]


def read_deck(path):
    """A deck with its one transient analysis, which sets the stop time."""
    path = Path(path)
    text = read_text(path, "deck")

    # the first line of a deck is its title, whatever it holds
    lines = logical_lines("\n".join(text.splitlines()[1:]))

    found = tran_lines(lines)
    if len(found) != 1:
        listed = "".join(f", '{line}'" for line in found)
        raise MeasurementError(f"{path}: {len(found)} transient analyses, expected one{listed}")
    fields = re.sub(r"\{\s*(.*?)\s*\}", r"{\1}", found[0]).split()
    if len(fields) < 3:
        raise MeasurementError(f"{path}: '{found[0]}' gives no stop time")
    value = param(lines, fields[2], path)
    try:
        stop = spice_number(value)
    except MeasurementError:
        raise MeasurementError(f"{path}: the stop time '{fields[2]}' of '{found[0]}' is not a number") from None
    if not stop > 0:
        raise MeasurementError(f"{path}: the stop time of '{found[0]}' is not positive")
    return Deck(path, lines, stop)
