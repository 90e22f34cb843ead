"""Measurements on sampled waveforms (t, y), SI units: seconds, volts, amperes, hertz.

Conventions used by every function here:
- t is the time of each sample, 1-D, never decreasing (ngspice may repeat a time
  point at a breakpoint; equal consecutive times are allowed). y has the same length.
  Both must be finite.
- A window [t0, t1] is closed and must lie inside the record (a margin of 1e-9 of the
  record's span is tolerated at each end for rounding) and hold at least 3 samples.
- Crossings: the signal is "high" where y >= level and "low" where y < level. A rising
  crossing is a low sample followed by a high one, a falling crossing a high sample
  followed by a low one. Its time is linearly interpolated between the two samples
  (exactly the second sample's time when that sample equals the level).
- Nothing returns a silent 0 or None for a measurement that could not be made: an empty
  or too short window, a missing event or malformed input raises MeasureError (a
  ValueError).
"""

from dataclasses import dataclass

import numpy as np

EDGES = ("rising", "falling", "both")
MIN_WINDOW_SAMPLES = 3


class MeasureError(ValueError):
    """A measurement could not be made (empty window, absent event, bad input)."""


# ---- input checks ---------------------------------------------------------------------------------

def _arrays(t, y, what="y"):
    """t and y as float arrays, checked: 1-D, same length >= 2, finite, t never decreasing."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.ndim != 1:
        raise MeasureError("t and %s must be 1-D arrays" % what)
    if len(t) != len(y):
        raise MeasureError("t has %d samples, %s has %d" % (len(t), what, len(y)))
    if len(t) < 2:
        raise MeasureError("record too short: %d samples" % len(t))
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("t or %s holds nan or inf" % what)
    if np.any(np.diff(t) < 0):
        raise MeasureError("t decreases")
    return t, y


def _check_window(t, t0, t1):
    """[t0, t1] clipped to the record after checking it lies inside (with rounding margin)."""
    t0 = float(t0)
    t1 = float(t1)
    if not (np.isfinite(t0) and np.isfinite(t1)):
        raise MeasureError("window [%r, %r] is not finite" % (t0, t1))
    if t1 <= t0:
        raise MeasureError("empty window: t1 = %g s is not after t0 = %g s" % (t1, t0))
    margin = 1e-9 * (t[-1] - t[0])
    if t0 < t[0] - margin or t1 > t[-1] + margin:
        raise MeasureError("window [%g, %g] s is outside the record [%g, %g] s"
                           % (t0, t1, t[0], t[-1]))
    return max(t0, t[0]), min(t1, t[-1])


def _edge(edge):
    if edge not in EDGES:
        raise MeasureError("edge must be one of %s, not %r" % (", ".join(EDGES), edge))
    return edge


# ---- windows, swings ------------------------------------------------------------------------------

def window(t, y, t0, t1):
    """The samples with t0 <= t <= t1, as (t_window, y_window) arrays.

    MeasureError if t1 <= t0, if the window reaches outside the record, or if it holds
    fewer than 3 samples.
    """
    t, y = _arrays(t, y)
    t0, t1 = _check_window(t, t0, t1)
    inside = (t >= t0) & (t <= t1)
    n = int(np.count_nonzero(inside))
    if n < MIN_WINDOW_SAMPLES:
        raise MeasureError("window [%g, %g] s holds %d samples, need at least %d"
                           % (t0, t1, n, MIN_WINDOW_SAMPLES))
    return t[inside], y[inside]


def peak_to_peak(t, y, t0, t1):
    """max(y) - min(y) over the samples in [t0, t1] (volts for a voltage)."""
    _, yw = window(t, y, t0, t1)
    return float(np.max(yw) - np.min(yw))


def least_swing(t, signals, t0, t1):
    """The node with the smallest peak-to-peak in [t0, t1]: returns (name, vpp).

    signals maps name -> y array (all on the same t). On a tie the first name in the
    mapping's order wins. MeasureError if signals is empty or any window fails.
    """
    if not signals:
        raise MeasureError("least_swing: no signals given")
    best = None
    for name, y in signals.items():
        try:
            vpp = peak_to_peak(t, y, t0, t1)
        except MeasureError as e:
            raise MeasureError("%s: %s" % (name, e)) from None
        if best is None or vpp < best[1]:
            best = (name, vpp)
    return best


# ---- crossings, frequency, cycles -----------------------------------------------------------------

def crossings(t, y, level, edge="rising"):
    """Interpolated times (s) at which y crosses level, as a sorted numpy array.

    edge: "rising" (low -> high), "falling" (high -> low) or "both". High means
    y >= level. An empty array means no crossing of that kind (this function does not
    raise for that; first_crossing and frequency do).
    """
    t, y = _arrays(t, y)
    _edge(edge)
    level = float(level)
    high = y >= level
    change = high[1:] != high[:-1]
    if edge == "rising":
        change &= high[1:]
    elif edge == "falling":
        change &= ~high[1:]
    i = np.nonzero(change)[0]
    y0, y1 = y[i], y[i + 1]
    frac = (level - y0) / (y1 - y0)  # y1 != y0 since the state changed
    tc = t[i] + frac * (t[i + 1] - t[i])
    return np.where(frac >= 1.0, t[i + 1], tc)


def first_crossing(t, y, level, edge="rising", after=None):
    """The first interpolated time (s) >= after at which y crosses level on that edge.

    after=None means from the start of the record. MeasureError if there is none.
    """
    tc = crossings(t, y, level, edge)
    if after is not None:
        tc = tc[tc >= float(after)]
    if len(tc) == 0:
        since = "" if after is None else " after %g s" % after
        raise MeasureError("no %s crossing of %g%s" % (edge, level, since))
    return float(tc[0])


def _rising_in_window(t, y, t0, t1, level, min_vpp):
    """Rising crossings of level with t0 <= time <= t1, and the level used."""
    t, y = _arrays(t, y)
    _, yw = window(t, y, t0, t1)
    lo, hi = float(np.min(yw)), float(np.max(yw))
    if min_vpp is not None and hi - lo < min_vpp:
        raise MeasureError("swing %g in [%g, %g] s is below min_vpp %g"
                           % (hi - lo, t0, t1, min_vpp))
    if level is None:
        if hi == lo:
            raise MeasureError("signal is flat (%g) in [%g, %g] s" % (hi, t0, t1))
        level = 0.5 * (lo + hi)
    tc = crossings(t, y, level, "rising")
    return tc[(tc >= t0) & (tc <= t1)], level


def frequency(t, y, t0, t1, level=None, min_vpp=None):
    """Frequency (Hz) from the rising crossings of level inside [t0, t1].

    level defaults to the middle of min and max of the samples in the window. With
    rising crossings c_0 .. c_n in the window, the result is n / (c_n - c_0): the mean
    period over the whole cycles between the first and the last rising crossing.
    MeasureError with fewer than 2 rising crossings, or if min_vpp is given and the
    window's peak-to-peak is below it (guards against counting noise on a dead node).
    """
    tc, level = _rising_in_window(t, y, t0, t1, level, min_vpp)
    if len(tc) < 2:
        raise MeasureError("frequency: %d rising crossing(s) of %g in [%g, %g] s, need 2"
                           % (len(tc), level, t0, t1))
    span = tc[-1] - tc[0]
    if span <= 0:
        raise MeasureError("frequency: rising crossings coincide")
    return float((len(tc) - 1) / span)


def cycle_count(t, y, t0, t1, level=None, min_vpp=None):
    """Number of whole rising-edge-to-rising-edge cycles inside [t0, t1].

    Counting rule: take the rising crossings of level (default: middle of min and max in
    the window) whose interpolated time lies in the closed window, t0 <= c <= t1; an edge
    exactly at t0 or t1 counts. With k such edges the result is k - 1 (a partial cycle
    at either end is not counted): one edge gives 0. MeasureError if there is no rising
    edge in the window at all (nothing oscillated there), or if min_vpp is given and the
    window's peak-to-peak is below it.
    """
    tc, level = _rising_in_window(t, y, t0, t1, level, min_vpp)
    if len(tc) == 0:
        raise MeasureError("cycle_count: no rising crossing of %g in [%g, %g] s"
                           % (level, t0, t1))
    return int(len(tc) - 1)


def last_cycles(t, y, n, level):
    """The span (t0, t1) of the last n whole cycles of y: from the rising crossing of level n
    crossings before the last one, to the last one. Windows counted this way hold the same
    number of ring cycles at every corner, whatever the ring's speed. MeasureError with fewer
    than n + 1 rising crossings or n < 1.
    """
    n = int(n)
    if n < 1:
        raise MeasureError("last_cycles: n must be at least 1, not %d" % n)
    tc = crossings(t, y, level, "rising")
    if len(tc) < n + 1:
        raise MeasureError("last_cycles: %d rising crossing(s) of %g, need %d for %d cycles"
                           % (len(tc), level, n + 1, n))
    return float(tc[-1 - n]), float(tc[-1])


# ---- averages -------------------------------------------------------------------------------------

def integral(t, y, t0, t1):
    """Integral of y dt over [t0, t1] (trapezoidal; e.g. coulombs for a current).

    The ends are linearly interpolated at exactly t0 and t1, so the result covers the
    window exactly and is right for non-uniform time steps. The window must hold at
    least 3 samples (see window()).
    """
    t, y = _arrays(t, y)
    window(t, y, t0, t1)  # checks the window
    t0, t1 = _check_window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def mean(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1]: integral(t, y, t0, t1) / (t1 - t0).

    Unlike the plain mean of the samples it is right for non-uniform time steps.
    """
    t_arr, _ = _arrays(t, y)
    a, b = _check_window(t_arr, t0, t1)
    return integral(t, y, t0, t1) / (b - a)


def mean_by_branch(t, branches, t0, t1, total="total"):
    """Time-weighted mean of each branch current over [t0, t1], plus their sum.

    branches maps name -> current array (A). Returns {name: mean, ..., total: sum of
    the means} (the sum of means equals the mean of the summed current). MeasureError
    if branches is empty or a branch is already named like the total key.
    """
    if not branches:
        raise MeasureError("mean_by_branch: no branches given")
    if total in branches:
        raise MeasureError("mean_by_branch: a branch is named %r, the total's key" % total)
    out = {}
    for name, i in branches.items():
        try:
            out[name] = mean(t, i, t0, t1)
        except MeasureError as e:
            raise MeasureError("%s: %s" % (name, e)) from None
    out[total] = float(sum(out.values()))
    return out


# ---- boost switch pulses --------------------------------------------------------------------------

IL_MIN = 0.5e-3  # A: a pulse counts as a switch pulse only if the inductor current reaches this


@dataclass(frozen=True)
class Pulse:
    """One gate pulse of the boost switch.

    t_rise, t_fall: gate crossing gate_level up, then down (s); width = t_fall - t_rise (s);
    il_peak: largest (signed) inductor current from t_rise to the next gate rise or the end
    of the record (A); counted: il_peak >= il_min.
    """
    t_rise: float
    t_fall: float
    width: float
    il_peak: float
    counted: bool


def switch_pulses(t, gate, il, gate_level, il_min=IL_MIN):
    """All complete gate pulses in the record, as a list of Pulse (maybe empty).

    A pulse starts at a rising crossing of gate_level and ends at the next falling one.
    il_peak is max(il) over t_rise <= t <= next rising crossing (or the record's end),
    including il interpolated at both ends; it is signed, so il must be measured in the
    direction that is positive while the inductor charges (a negative current never
    counts). counted is il_peak >= il_min (0.5 mA by the project's rule).
    Dropped: a pulse already high at the start of the record (no rising edge) and a
    pulse whose falling edge is missing at the end of the record.
    """
    t, gate = _arrays(t, gate, "gate")
    t, il = _arrays(t, il, "il")
    rises = crossings(t, gate, gate_level, "rising")
    falls = crossings(t, gate, gate_level, "falling")
    pulses = []
    for k, tr in enumerate(rises):
        j = np.searchsorted(falls, tr, side="right")  # first falling crossing after tr
        if j == len(falls):
            break  # falling edge missing at the end of the record: dropped
        tf = float(falls[j])
        t_end = float(rises[k + 1]) if k + 1 < len(rises) else float(t[-1])
        a = np.searchsorted(t, tr, side="left")
        b = np.searchsorted(t, t_end, side="right")
        peak = float(np.max(np.interp([tr, t_end], t, il)))
        if b > a:
            peak = max(peak, float(np.max(il[a:b])))
        pulses.append(Pulse(float(tr), tf, tf - float(tr), peak, peak >= il_min))
    return pulses


def first_switch_pulse(t, gate, il, gate_level, il_min=IL_MIN):
    """The first counted Pulse (inductor current reached il_min); MeasureError if none."""
    pulses = switch_pulses(t, gate, il, gate_level, il_min)
    for p in pulses:
        if p.counted:
            return p
    best = max((p.il_peak for p in pulses), default=None)
    raise MeasureError("no switch pulse: %d gate pulse(s), largest inductor current %s A, "
                       "need %g A" % (len(pulses), "n/a" if best is None else "%g" % best, il_min))


def switching_frequency(pulses):
    """Switching frequency (Hz) from the rising edges of the counted pulses.

    With counted rises r_0 .. r_n: n / (r_n - r_0). MeasureError with fewer than 2.
    """
    rises = [p.t_rise for p in pulses if p.counted]
    if len(rises) < 2:
        raise MeasureError("switching_frequency: %d counted pulse(s), need 2" % len(rises))
    span = rises[-1] - rises[0]
    if span <= 0:
        raise MeasureError("switching_frequency: counted pulses coincide")
    return float((len(rises) - 1) / span)
