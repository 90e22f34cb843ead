"""Plots of bench runs for the README and the datasheet.

python3 -m hoard.figures coldstart RUN/coldstart.txt OUT.png
    the cold start: VIN, VP, EN, the boost gate GB, the inductor current and VOUT against time, from the
    coldstart bench's wrdata file (a run of `make coldstart`).
"""

import sys

from .plot import plot_traces
from .wave import WaveError, read_wrdata

COLDSTART = (["vin", "vp", "en", "gb", "il", "vout"],
             ["VIN (V)", "VP (V)", "EN (V)", "GB (V)", "I(L) (A)", "VOUT (V)"])


def coldstart_plot(path, out_png, title="hoard-ember cold start, tt, 100 mV behind 27 ohm (schematic)"):
    """Draw the cold-start traces of one coldstart run into out_png (about 800 x 900 px)."""
    waves = read_wrdata(path)
    names, labels = COLDSTART
    return plot_traces(waves, names, out_png, title=title, labels=labels, t_unit="ms")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "coldstart":
        print("usage: python3 -m hoard.figures coldstart RUN/coldstart.txt OUT.png", file=sys.stderr)
        return 2
    try:
        coldstart_plot(argv[1], argv[2])
    except WaveError as e:
        print("figures: %s" % e, file=sys.stderr)
        return 1
    print("wrote %s" % argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
