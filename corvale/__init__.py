"""Waveform and timing measurements for the corvale benches."""

from corvale.errors import MeasurementError

__all__ = ["MeasurementError"]
