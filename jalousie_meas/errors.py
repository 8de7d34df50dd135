"""Error raised for any input the measurements cannot judge."""


class MeasurementError(ValueError):
    pass
