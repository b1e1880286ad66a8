class MeasurementError(Exception):
    """A simulation result that cannot be trusted or read."""
