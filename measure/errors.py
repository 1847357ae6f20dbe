"""Measurement errors."""


class MeasurementError(Exception):
    """A measurement could not be made from its input."""
