"""Error raised by every corvale measurement."""


class MeasurementError(ValueError):
    """A waveform or edge list that cannot give a trustworthy number."""
