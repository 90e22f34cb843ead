"""hoard: measurement and plotting helpers for the hoard-ember benches.

Reading ngspice ``wrdata`` output (hoard.wave), measuring waveforms (hoard.measure)
and drawing stacked trace plots (hoard.plot). Units are SI throughout: seconds,
volts, amperes, hertz.

hoard.plot imports matplotlib, so it is not imported here; use
``from hoard.plot import plot_traces``.
"""

from hoard.wave import MissingWaveError, WaveError, Waves, read_wrdata
from hoard.measure import (
    MeasureError,
    Pulse,
    crossings,
    cycle_count,
    first_crossing,
    first_switch_pulse,
    frequency,
    integral,
    least_swing,
    mean,
    mean_by_branch,
    peak_to_peak,
    switch_pulses,
    switching_frequency,
    window,
)

__all__ = [
    "WaveError", "MissingWaveError", "Waves", "read_wrdata",
    "MeasureError", "Pulse", "window", "peak_to_peak", "least_swing", "crossings",
    "first_crossing", "frequency", "cycle_count", "mean", "integral", "mean_by_branch",
    "switch_pulses", "first_switch_pulse", "switching_frequency",
]
