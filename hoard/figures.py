"""Plots of bench runs for the README and the datasheet.

python3 -m hoard.figures coldstart RUN/coldstart.txt OUT.png
    the cold start: VIN, VP, EN, the boost gate GB, the inductor current and VOUT against time, from the
    coldstart bench's wrdata file (a run of `make coldstart`).
python3 -m hoard.figures burst RUN/coldstart.txt OUT.png
    the same traces from 30 us before EN first rises to the end of the record, in microseconds.
"""

import sys

import numpy as np

from .measure import MeasureError, crossings
from .plot import plot_traces
from .wave import WaveError, read_wrdata

COLDSTART = (["vin", "vp", "en", "gb", "il", "vout"],
             ["VIN (V)", "VP (V)", "EN (V)", "GB (V)", "I(L) (A)", "VOUT (V)"])


def coldstart_plot(path, out_png, title="hoard-ember cold start, tt, 100 mV behind 27 ohm (schematic)"):
    """Draw the cold-start traces of one coldstart run into out_png (about 800 x 900 px)."""
    waves = read_wrdata(path)
    names, labels = COLDSTART
    return plot_traces(waves, names, out_png, title=title, labels=labels, t_unit="ms")


BURST_LEAD = 30e-6  # s shown before EN first rises
EN_MIN_VP = 0.3     # V: EN counts as risen only where VP is above this (no power-up glitch)


def burst_plot(path, out_png, title="hoard-ember first burst, tt, 100 mV behind 27 ohm (schematic)"):
    """Draw the cold-start traces from 30 us before EN first passes VP/2 (with VP above 0.3 V) to the
    end of the record. MeasureError when EN never rises."""
    waves = read_wrdata(path)
    t = waves.t
    rises = crossings(t, waves["en"] - 0.5 * waves["vp"], 0.0, "rising")
    rises = [r for r in rises if float(np.interp(r, t, waves["vp"])) > EN_MIN_VP]
    if not rises:
        raise MeasureError("burst plot: EN never rose")
    t0 = max(float(t[0]), rises[0] - BURST_LEAD)
    names, labels = COLDSTART
    return plot_traces(waves, names, out_png, title=title, labels=labels, t_unit="us",
                       tlim=(t0, float(t[-1])))


PLOTS = {"coldstart": coldstart_plot, "burst": burst_plot}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] not in PLOTS:
        print("usage: python3 -m hoard.figures {coldstart|burst} RUN/coldstart.txt OUT.png",
              file=sys.stderr)
        return 2
    try:
        PLOTS[argv[0]](argv[1], argv[2])
    except (WaveError, MeasureError) as e:
        print("figures: %s" % e, file=sys.stderr)
        return 1
    print("wrote %s" % argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
