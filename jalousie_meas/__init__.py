"""Figures for the jalousie switch from the text files its ngspice benches write."""

from .errors import MeasurementError
from .wrdata import Table, read_wrdata, write_wrdata

__all__ = ["MeasurementError", "Table", "read_wrdata", "write_wrdata"]
