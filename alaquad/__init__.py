"""Alaquad measurement code: the figures of the specification's section 9.

    read_wrdata(path)                    ngspice wrdata output -> {name: array}
    crossings(t, v, level, edge)         interpolated threshold crossings
    frequency, periods                   from edges of one direction
    phase_error, worst_abs, peak_to_peak reference vs divided clock at the PFD
    duty_cycle                           percent, over whole cycles
    quadrature_error, pair_skew_deg      spacing of I, Q, IB, QB against 90 degrees
    crossing_skew                        OUTP rise vs OUTN fall and the reverse, one pair
    rise_edge_error, pair_duty_term      the pairs' terms of the quadrature after trim (C1)
    spur_dbc, spur_levels                reference sidebands, dBc
    band_overlap_pct                     least overlap of adjacent bands
    power, time_average                  means over a window

Every function raises WaveformError on an input that cannot give a
trustworthy figure.
"""

from .errors import WaveformError
from .waveform import read_wrdata
from .edges import crossings
from .measure import (
    SPEC_MIN_CYCLES,
    band_overlap_pct,
    crossing_skew,
    duty_cycle,
    frequency,
    pair_duty_term,
    pair_skew_deg,
    peak_to_peak,
    periods,
    phase_error,
    power,
    quadrature_error,
    rise_edge_error,
    spur_dbc,
    spur_levels,
    time_average,
    worst_abs,
)

__all__ = [
    "WaveformError", "read_wrdata", "crossings", "SPEC_MIN_CYCLES", "band_overlap_pct", "crossing_skew", "duty_cycle",
    "frequency", "pair_duty_term", "pair_skew_deg", "peak_to_peak", "periods", "phase_error", "power",
    "quadrature_error", "rise_edge_error", "spur_dbc", "spur_levels", "time_average", "worst_abs",
]
