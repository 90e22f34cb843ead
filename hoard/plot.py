"""Stacked trace plots as small PNG files (matplotlib, Agg canvas, no pyplot state)."""

import os

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from hoard.wave import MissingWaveError, WaveError, Waves

T_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9}
SIZE_IN = (8.0, 9.0)  # inches; at DPI this is 800 x 900 pixels
DPI = 100


def _time_and_lookup(waves, t):
    """(t array, name -> array function) for a Waves or a plain dict."""
    if isinstance(waves, Waves):
        return (waves.t if t is None else np.asarray(t, dtype=float)), waves.__getitem__
    if t is None:
        for key in ("time", "t"):
            if key in waves:
                t = waves[key]
                break
        else:
            raise WaveError("plot_traces: a dict needs a 'time' or 't' entry, or pass t=")

    def lookup(name):
        if name not in waves:
            raise MissingWaveError("no trace %r; available: %s" % (name, ", ".join(map(str, waves))))
        return waves[name]

    return np.asarray(t, dtype=float), lookup


def plot_traces(waves, names, out_png, title=None, labels=None, t_unit="ms", t=None, tlim=None):
    """Draw one stacked panel per trace, sharing the time axis, into out_png (800x900 px).

    waves: a Waves (its .t is the time axis) or a dict name -> array holding 'time' or
    't' (or pass t=). names: the traces, top to bottom. labels: y-axis labels, a list
    parallel to names or a dict name -> label (default: the names). t_unit: 's', 'ms',
    'us' or 'ns' for the time axis. tlim: optional (t0, t1) in seconds to show.
    Creates the parent directory if needed and returns out_png. Raises WaveError
    (MissingWaveError for an absent name) for bad input.
    """
    names = list(names)
    if not names:
        raise WaveError("plot_traces: no trace names given")
    if t_unit not in T_UNITS:
        raise WaveError("plot_traces: t_unit must be one of %s" % ", ".join(T_UNITS))
    if labels is None:
        labels = names
    elif isinstance(labels, dict):
        labels = [labels.get(n, n) for n in names]
    else:
        labels = list(labels)
        if len(labels) != len(names):
            raise WaveError("plot_traces: %d labels for %d traces" % (len(labels), len(names)))

    tt, lookup = _time_and_lookup(waves, t)
    traces = []
    for name in names:
        y = np.asarray(lookup(name), dtype=float)
        if y.shape != tt.shape:
            raise WaveError("plot_traces: %r has %d points, time has %d" % (name, y.size, tt.size))
        traces.append(y)

    scale = T_UNITS[t_unit]
    fig = Figure(figsize=SIZE_IN, dpi=DPI)
    FigureCanvasAgg(fig)
    axes = fig.subplots(len(names), 1, sharex=True, squeeze=False)[:, 0]
    for ax, y, label in zip(axes, traces, labels):
        ax.plot(tt / scale, y, linewidth=0.8)
        ax.set_ylabel(label, fontsize=9)
        ax.grid(True, linewidth=0.3)
        ax.tick_params(labelsize=8)
    axes[-1].set_xlabel("time (%s)" % t_unit, fontsize=9)
    if tlim is not None:
        axes[-1].set_xlim(tlim[0] / scale, tlim[1] / scale)
    if title:
        fig.suptitle(title, fontsize=10)
    fig.tight_layout()

    parent = os.path.dirname(os.fspath(out_png))
    if parent:
        os.makedirs(parent, exist_ok=True)
    fig.savefig(out_png, dpi=DPI, format="png")
    return out_png
