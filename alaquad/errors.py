"""Errors raised by the Alaquad measurement code."""


class WaveformError(ValueError):
    """A waveform or an edge list that cannot give a trustworthy figure.

    Raised for a missing, empty, truncated or garbled simulator output, and
    for edges too few, out of order or not finite. A bench that meets it
    must fail: a figure is never printed from such an input.
    """
