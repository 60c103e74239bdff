"""Quantizer measurement package"""


class MeasurementError(ValueError):
    """A bench output that is missing, garbled or cannot give a figure."""
