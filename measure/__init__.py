"""Waveform measurements for the MDLL testbenches"""


class MeasureError(Exception):
    """A waveform or log that cannot give a trustworthy figure."""
