"""ermdutysynth measurement and loop model."""


class MeasurementError(ValueError):
    """Input that cannot give a trustworthy figure."""


class RawFileError(MeasurementError):
    """An ngspice raw file that is missing, truncated or garbled."""


class MissingVectorError(MeasurementError, KeyError):
    """A vector that the raw file does not hold."""

    def __str__(self):
        return str(self.args[0]) if self.args else ""
