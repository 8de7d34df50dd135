"""Error raised for any input the measurements cannot judge, and the reader of a file that raises it."""

from pathlib import Path


class MeasurementError(ValueError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error.strerror}") from None
