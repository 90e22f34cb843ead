"""hoard.post: each bench's figures from synthetic waveforms with known answers, a winner or a worst
picked in both orders, window edges placed so that a wrong window gives a wrong answer, and missing or
garbled input that must fail."""
import os

import numpy as np
import pytest

from hoard.measure import MeasureError
from hoard.post import (clamp_figures, coldstart_figures, fire_figures, main, race_figures,
                        ring_figures)
from hoard.wave import MissingWaveError, Waves, read_wrdata

US = 1e-6
MS = 1e-3
MA = 1e-3
UA = 1e-6

CASES = os.path.join(os.path.dirname(__file__), "cases", "post")


# ---- helpers --------------------------------------------------------------------------------------

def grid(t_end, step):
    return np.arange(int(round(t_end / step)) + 1) * step


def ramp(t, t0, width):
    """0 before t0, 1 after t0 + width, linear between."""
    return np.clip((t - t0) / width, 0.0, 1.0)


def make_waves(t, vectors):
    """Waves with the scale 'time' and the given name -> array (or constant) vectors."""
    names = ["time"] + list(vectors)
    cols = [t] + [np.full_like(t, v) if np.isscalar(v) else np.asarray(v, dtype=float)
                  for v in vectors.values()]
    return Waves(names, cols)


def sine_segments(t, segments, amp, offset, phase0=0.0):
    """A phase-continuous sine of amplitude amp around offset whose frequency changes at given times:
    segments = [(t_from, f), ...] in time order, the first t_from being 0."""
    phase = np.zeros_like(t)
    acc = 0.0
    for k, (t0, f) in enumerate(segments):
        t1 = segments[k + 1][0] if k + 1 < len(segments) else np.inf
        inside = (t >= t0) & (t < t1)
        phase[inside] = acc + 2 * np.pi * f * (t[inside] - t0)
        if np.isfinite(t1):
            acc += 2 * np.pi * f * (t1 - t0)
    return offset + amp * np.sin(phase + phase0)


def flag(t, vl, t_latch, level=1.0):
    """A latched flag on the rail VL: 0 V, then from t_latch up to level * VL in 20 us, then following
    VL; with level 1 it passes VL/2 at t_latch + 10 us. t_latch None: never set."""
    if t_latch is None:
        return np.zeros_like(t)
    return level * vl * ramp(t, t_latch, 20 * US)


# ---- race -----------------------------------------------------------------------------------------
# VIN = 100 mV; race rings are 5 kHz (200 us) sines of 90 mV peak-to-peak around VIN/2. A ring stops on
# a crest (t = k * 200 us + 50 us, 95 mV) by falling linearly to 0 V in 20 us: its last crossing of
# VIN/2 is at t_stop + 20 us * 45/95. VL rises to 0.35 V by 2 ms, dips to 0.30 V at 10 ms (before any
# hand-over here) and to 0.33 V at 40 ms (after it), and ends at 0.36 V: vl_min_v is 0.33 V. The main
# ring n0 runs at 12.5 kHz (80 us, rising crossings of VIN/2 at k * 80 us), so 375 cycles are 30 ms and
# the last 12 cycles are the last 0.96 ms.

VIN = 0.1
RACE_F = 5e3
RACE_AMP = 0.045
RACE_EDGE = 20 * US
RACE_STEP = 2 * US
MAIN_F = 12.5e3


def race_ring(t, t_stop, residual=0.0):
    """One race-ring node; t_stop None: still running at the end; residual: amplitude (V) of a
    wiggle around 0 V once stopped (peak-to-peak twice that)."""
    y = VIN / 2 + RACE_AMP * np.sin(2 * np.pi * RACE_F * t)
    if t_stop is None:
        return y
    assert abs(np.sin(2 * np.pi * RACE_F * t_stop) - 1) < 1e-9, "a ring stops on a crest"
    fall = (VIN / 2 + RACE_AMP) * (1 - ramp(t, t_stop, RACE_EDGE))
    wiggle = residual * np.sin(2 * np.pi * RACE_F * t)
    return np.where(t < t_stop, y, np.where(t >= t_stop + RACE_EDGE, wiggle, fall))


def t_last(t_stop):
    """The stopped ring's last crossing of VIN/2 (s)."""
    return t_stop + RACE_EDGE * RACE_AMP / (VIN / 2 + RACE_AMP)


def race_vl(t):
    return np.interp(t, [0, 2 * MS, 9 * MS, 10 * MS, 11 * MS, 38 * MS, 40 * MS, 42 * MS, 1.0],
                     [0, 0.35, 0.35, 0.30, 0.35, 0.35, 0.33, 0.36, 0.36])


def race_record(latch, stops, t_end=60 * MS, residual=None, levels=None, glitch=None, ring_vpp=None,
                ring_change=None):
    """latch: flag name (qt, sf, fs) -> latch time; stops: ring (rt0, rs0, rf0) -> stop crest time or
    None; residual: ring -> wiggle amplitude once stopped; levels: flag name -> its level in VLs
    (default 1); glitch: ring -> amplitude of a 5 kHz wiggle from 3 ms to 2 ms before the end.
    ring_vpp: the main ring's 13 peak-to-peak swings in mV (default 90 each; n0 stays 90), from
    ring_change (s before the end; default the whole record) on, 90 mV before."""
    t = grid(t_end, RACE_STEP)
    vl = race_vl(t)
    residual = residual or {}
    levels = levels or {}
    glitch = glitch or {}
    vec = {"vin": VIN * ramp(t, 0, 10 * US), "vp": 0.5 * ramp(t, 0, 20 * MS)}
    for name in ("sf", "fs"):
        vec[name] = flag(t, vl, latch.get(name), levels.get(name, 1.0))
    vec["qt"] = flag(t, vl, latch.get("qt"), levels.get("qt", 1.0))
    vec["vl"] = vl
    vec["n0"] = VIN / 2 + 0.045 * np.sin(2 * np.pi * MAIN_F * t)
    swing = ring_vpp or [90.0] * 13
    changed = t >= (t_end - ring_change if ring_change is not None else 0.0)
    for k in range(1, 13):
        amp = 0.5e-3 * np.where(changed, swing[k], 90.0)
        vec["n%d" % k] = VIN / 2 + amp * np.sin(2 * np.pi * MAIN_F * t - 2 * np.pi * 6 * k / 13)
    late = (t >= t_end - 3 * MS) & (t <= t_end - 2 * MS)
    for ring in ("rt0", "rs0", "rf0"):
        y = race_ring(t, stops[ring], residual.get(ring, 0.0))
        vec[ring] = y + np.where(late, glitch.get(ring, 0.0) * np.sin(2 * np.pi * RACE_F * t), 0.0)
    return make_waves(t, vec)


def test_race_tt_wins():
    w = race_record({"qt": 5 * MS}, {"rt0": 20.05 * MS, "rs0": 5.05 * MS, "rf0": 5.25 * MS},
                    residual={"rs0": 0.004})
    out = race_figures(w)
    assert out["flags"] == 1
    assert out["flags_set_end"] == 1
    assert out["winner"] == 0
    assert out["t_race_ms"] == pytest.approx(5.010, abs=1e-4)
    assert out["t_handover_ms"] == pytest.approx(t_last(20.05 * MS) / MS, abs=1e-4)
    assert out["race_margin_ms"] == pytest.approx(60 - t_last(20.05 * MS) / MS, abs=1e-4)
    assert out["race_margin_cycles"] == 499      # n0 rises at 20.08 .. 60.00 ms
    assert out["vl_min_v"] == pytest.approx(0.33, abs=1e-6)
    assert out["race_ring_swing_end_mv"] == pytest.approx(8.0, abs=1e-3)   # rs0's wiggle, in mV


def test_race_power_up_glitch_is_not_a_latch():
    # at 20 us VL is 1 mV and qt 1 mV reads above VL/2: power-up, not a latch; qt latches at 5 ms
    w = race_record({"qt": 5 * MS}, {"rt0": 20.05 * MS, "rs0": 5.05 * MS, "rf0": 5.25 * MS})
    vec = {n: np.array(w[n]) for n in w.names if n != "time"}
    early = w.t < 0.1 * MS
    vec["vl"][early] = 1e-3
    vec["qt"][early] = 1e-3
    out = race_figures(make_waves(w.t, vec))
    assert out["t_race_ms"] == pytest.approx(5.010, abs=1e-4)


def test_race_fills_given_dict():
    w = race_record({"qt": 5 * MS}, {"rt0": 20.05 * MS, "rs0": 5.05 * MS, "rf0": 5.05 * MS})
    out = {"other": 7}
    assert race_figures(w, out) is out
    assert out["other"] == 7 and out["flags"] == 1


@pytest.mark.parametrize("flag_name, ring, winner", [("sf", "rs0", 1), ("fs", "rf0", 2)])
def test_race_skewed_winner(flag_name, ring, winner):
    # the losers stop at once (6.05 ms), the winner at 25.05 ms: a swapped index gives ~6 ms
    stops = {"rt0": 6.05 * MS, "rs0": 6.05 * MS, "rf0": 6.05 * MS}
    stops[ring] = 25.05 * MS
    w = race_record({flag_name: 6 * MS}, stops)
    out = race_figures(w)
    assert out["winner"] == winner
    assert out["flags"] == 1
    assert out["t_race_ms"] == pytest.approx(6.010, abs=1e-4)
    assert out["t_handover_ms"] == pytest.approx(t_last(25.05 * MS) / MS, abs=1e-4)
    assert out["vl_min_v"] == pytest.approx(0.33, abs=1e-6)


@pytest.mark.parametrize("latch, stops", [
    ({"qt": 5 * MS, "fs": 7 * MS}, {"rt0": 12.05 * MS, "rs0": 5.05 * MS, "rf0": 22.05 * MS}),
    ({"qt": 7 * MS, "fs": 5 * MS}, {"rt0": 22.05 * MS, "rs0": 5.05 * MS, "rf0": 12.05 * MS}),
])
def test_race_two_flags(latch, stops):
    w = race_record(latch, stops)
    out = race_figures(w)
    assert out["flags"] == 2            # counted: every ring stopped, 38 ms of margin
    assert out["flags_set_end"] == 2
    assert out["winner"] == -1
    assert out["t_race_ms"] == pytest.approx(5.010, abs=1e-4)         # the first flag
    assert out["t_handover_ms"] == pytest.approx(t_last(22.05 * MS) / MS, abs=1e-4)  # the last ring
    assert out["vl_min_v"] == pytest.approx(0.33, abs=1e-6)


@pytest.mark.parametrize("running", ["rt0", "rs0", "rf0"])
def test_race_ring_still_running(running):
    stops = {"rt0": 20.05 * MS, "rs0": 5.05 * MS, "rf0": 5.05 * MS}
    stops[running] = None
    w = race_record({"qt": 5 * MS}, stops)
    out = race_figures(w)
    assert out["flags"] == 0
    assert out["flags_set_end"] == 1
    assert out["winner"] == 0
    assert out["race_ring_swing_end_mv"] == pytest.approx(90.0, abs=1e-3)
    if running == "rt0":      # the winner never stopped: its last crossing is in the last period
        assert out["race_margin_ms"] < 0.2
    else:                     # a loser's swing does not move the winner's hand-over
        assert out["t_handover_ms"] == pytest.approx(t_last(20.05 * MS) / MS, abs=1e-4)


@pytest.mark.parametrize("ring", ["rt0", "rs0", "rf0"])
@pytest.mark.parametrize("amp, flags", [(0.004, 1), (0.006, 0)])   # 8 mV and 12 mV peak-to-peak
def test_race_stopped_threshold_10mv(ring, amp, flags):
    w = race_record({"qt": 5 * MS}, {"rt0": 20.05 * MS, "rs0": 5.05 * MS, "rf0": 5.05 * MS},
                    residual={ring: amp})
    out = race_figures(w)
    assert out["flags"] == flags
    assert out["race_ring_swing_end_mv"] == pytest.approx(2e3 * amp, abs=1e-3)


@pytest.mark.parametrize("t_end, flags", [(49 * MS, 0), (51 * MS, 1)])
def test_race_margin_375_cycles(t_end, flags):
    # hand-over at 20.06 ms: 362 main-ring cycles of record after it, then 387
    w = race_record({"qt": 5 * MS}, {"rt0": 20.05 * MS, "rs0": 5.05 * MS, "rf0": 5.05 * MS},
                    t_end=t_end)
    out = race_figures(w)
    assert out["flags"] == flags
    assert out["flags_set_end"] == 1 and out["winner"] == 0
    assert out["race_margin_ms"] == pytest.approx((t_end - t_last(20.05 * MS)) / MS, abs=1e-4)
    assert out["race_margin_cycles"] == (362 if flags == 0 else 387)


def test_race_margin_counts_main_ring_cycles_not_ms():
    # the same record with the main ring 4 times slower: 51 ms hold only 97 cycles past the hand-over
    w = race_record({"qt": 5 * MS}, {"rt0": 20.05 * MS, "rs0": 5.05 * MS, "rf0": 5.05 * MS},
                    t_end=51 * MS)
    cols = {n: w[n] for n in w.names[1:]}
    cols["n0"] = VIN / 2 + 0.045 * np.sin(2 * np.pi * MAIN_F / 4 * w.t)
    out = race_figures(make_waves(w.t, cols))
    assert out["flags"] == 0
    assert out["race_margin_cycles"] == 97


def test_race_judges_only_the_last_12_cycles():
    # a 20 mV wiggle on a stopped ring from 3 to 2 ms before the end (the last 12 cycles are 0.96 ms)
    # does not count
    w = race_record({"qt": 5 * MS}, {"rt0": 20.05 * MS, "rs0": 5.05 * MS, "rf0": 5.05 * MS},
                    glitch={"rs0": 0.010})
    out = race_figures(w)
    assert out["flags"] == 1
    assert out["race_ring_swing_end_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("level, n_set, winner", [(0.4, 1, 0), (0.6, 2, -1)])
def test_race_flag_is_set_above_half_vl(level, n_set, winner):
    # sf rises only to 0.4 VL (not set) or 0.6 VL (set) at 8 ms
    w = race_record({"qt": 5 * MS, "sf": 8 * MS},
                    {"rt0": 20.05 * MS, "rs0": 5.05 * MS, "rf0": 5.05 * MS}, levels={"sf": level})
    out = race_figures(w)
    assert out["flags_set_end"] == n_set
    assert out["flags"] == n_set
    assert out["winner"] == winner
    assert out["t_race_ms"] == pytest.approx(5.010, abs=1e-4)


# The main ring's swing at the end of the race record: the last 20 cycles of n0 - n1 are the last
# 1.6 ms at 12.5 kHz.

RING_LOW_FIRST = [90.0, 41.0] + [80.0 + k for k in range(11)]
RING_LOW_LAST = [90.0] + [95.0 - k for k in range(11)] + [41.0]


@pytest.mark.parametrize("vpp, worst", [(RING_LOW_FIRST, 1), (RING_LOW_LAST, 12)])
def test_race_ring_swing_least_node(vpp, worst):
    w = race_record({"qt": 5 * MS}, {"rt0": 20.05 * MS, "rs0": 5.05 * MS, "rf0": 5.05 * MS},
                    ring_vpp=vpp)
    out = race_figures(w)
    assert out["ring_vpp_mv"] == pytest.approx(41.0, rel=5e-3)
    assert out["ring_vpp_worst_node"] == worst
    assert out["vl_end_v"] == pytest.approx(0.36, abs=1e-6)


@pytest.mark.parametrize("change, vpp", [(3 * MS, 57.0), (1.2 * MS, 90.0)])
def test_race_ring_swing_over_the_last_20_cycles(change, vpp):
    # node 4 drops to 57 mV 3 ms before the end (the whole 1.6 ms window sees 57 mV) or 1.2 ms
    # before it (15 cycles: the window's first 5 cycles still see 90 mV, a 12-cycle window would not)
    swing = [90.0] * 13
    swing[4] = 57.0
    w = race_record({"qt": 5 * MS}, {"rt0": 20.05 * MS, "rs0": 5.05 * MS, "rf0": 5.05 * MS},
                    ring_vpp=swing, ring_change=change)
    out = race_figures(w)
    assert out["ring_vpp_mv"] == pytest.approx(vpp, rel=5e-3)
    if vpp < 80:
        assert out["ring_vpp_worst_node"] == 4


def test_race_ring_swing_and_vl_with_no_flag():
    # no flag: the count, VL at the end and the ring's swing are still given before the error
    swing = [90.0] * 13
    swing[7] = 57.5
    w = race_record({}, {"rt0": None, "rs0": None, "rf0": None}, ring_vpp=swing)
    cols = {n: w[n] for n in w.names[1:]}
    cols["vl"] = 0.097 * ramp(w.t, 0, 2 * MS)
    out = {}
    with pytest.raises(MeasureError, match="no flag"):
        race_figures(make_waves(w.t, cols), out)
    assert out["flags"] == 0
    assert out["vl_end_v"] == pytest.approx(0.097, abs=1e-6)
    assert out["ring_vpp_mv"] == pytest.approx(57.5, rel=5e-3)
    assert out["ring_vpp_worst_node"] == 7


def test_race_dead_main_ring_gives_no_swing_but_flags():
    w = race_record({"qt": 5 * MS}, {"rt0": 20.05 * MS, "rs0": 5.05 * MS, "rf0": 5.05 * MS})
    cols = {n: w[n] for n in w.names[1:]}
    cols["n1"] = cols["n0"]           # n0 - n1 never crosses 0: no cycles to count
    out = race_figures(make_waves(w.t, cols))
    assert "ring_vpp_mv" not in out
    assert out["flags"] == 1


def test_race_missing_ring_node_raises():
    w = race_record({"qt": 5 * MS}, {"rt0": 20.05 * MS, "rs0": 5.05 * MS, "rf0": 5.05 * MS})
    cols = {n: w[n] for n in w.names[1:] if n != "n9"}
    with pytest.raises(MissingWaveError, match="n9"):
        race_figures(make_waves(w.t, cols))


def test_race_no_flag_raises():
    w = race_record({}, {"rt0": 20.05 * MS, "rs0": 20.05 * MS, "rf0": 20.05 * MS})
    with pytest.raises(MeasureError, match="no flag"):
        race_figures(w)


def test_race_no_flag_counts_zero_before_raising():
    # the three rings still run at the end, no flag ever set: flags 0 and the rings' full swing
    w = race_record({}, {"rt0": None, "rs0": None, "rf0": None})
    out = {}
    with pytest.raises(MeasureError, match="no flag"):
        race_figures(w, out)
    assert out["flags"] == 0
    assert out["flags_set_end"] == 0
    assert out["winner"] == -1
    assert out["race_ring_swing_end_mv"] == pytest.approx(2e3 * RACE_AMP, rel=0.01)
    assert "t_race_ms" not in out


def test_race_winner_ring_never_ran_raises():
    t = grid(60 * MS, RACE_STEP)
    w = race_record({"qt": 5 * MS}, {"rt0": 20.05 * MS, "rs0": 5.05 * MS, "rf0": 5.05 * MS})
    cols = {n: w[n] for n in w.names[1:]}
    cols["rt0"] = np.zeros_like(t)
    with pytest.raises(MeasureError, match="rt0"):
        race_figures(make_waves(t, cols))


def test_race_missing_vector_raises():
    w = race_record({"qt": 5 * MS}, {"rt0": 20.05 * MS, "rs0": 5.05 * MS, "rf0": 5.05 * MS})
    cols = {n: w[n] for n in w.names[1:] if n != "rf0"}
    with pytest.raises(MissingWaveError, match="rf0"):
        race_figures(make_waves(w.t, cols))


# ---- ring -----------------------------------------------------------------------------------------
# 4 ms record, 0.5 us steps; window = the last 12 cycles of n0 (3.00 to 3.96 ms). Before 1.8 ms node n0
# runs at 10 kHz and node n5 swings only 60 mV, both outside the window; inside it every node runs at
# 12.5 kHz with its own swing. scale stretches every time by that factor (a slower ring).

RING_STEP = 0.5 * US
RING_END = 4 * MS
RING_SWITCH = 1.8 * MS


def ring_record(vpp_mv, latch=None, dead=(), levels=None, scale=1.0):
    t = grid(RING_END * scale, RING_STEP * scale)
    vl = 0.35 * ramp(t, 0, 0.5 * MS * scale)
    latch = latch or {}
    levels = levels or {}
    vec = {"vin": VIN, "vp": 0.4}
    for name in ("sf", "fs", "qt"):
        t_latch = latch.get(name)
        vec[name] = flag(t, vl, None if t_latch is None else t_latch * scale, levels.get(name, 1.0))
    vec["vl"] = vl
    late = t >= RING_SWITCH * scale
    for k in range(13):
        early_vpp = 60.0 if k == 5 else vpp_mv[k]
        amp = 0.5e-3 * np.where(late, vpp_mv[k], early_vpp)
        shift = -2 * np.pi * 6 * k / 13
        y = sine_segments(t, [(0.0, (10e3 if k == 0 else 12.5e3) / scale),
                              (RING_SWITCH * scale, 12.5e3 / scale)], 1.0, 0.0, shift)
        vec["n%d" % k] = VIN / 2 + amp * y
        if k in dead:
            vec["n%d" % k] = np.full_like(t, 0.02)
    return make_waves(t, vec)


LEAST_FIRST = [85.0] + [100.0 + 3 * k for k in range(1, 13)]
LEAST_LAST = [130.0 - 3 * k for k in range(12)] + [85.0]


@pytest.mark.parametrize("vpp, worst", [(LEAST_FIRST, 0), (LEAST_LAST, 12)])
def test_ring_least_swing_and_frequency(vpp, worst):
    out = ring_figures(ring_record(vpp, latch={"qt": 1 * MS}))
    assert out["vpp_mv"] == pytest.approx(85.0, rel=1e-3)
    assert out["vpp_worst_node"] == worst
    assert out["freq_khz"] == pytest.approx(12.5, rel=0.005)
    assert out["flags_latched"] == 1


@pytest.mark.parametrize("latch, latched", [
    ({"qt": 1 * MS}, 1),
    ({"sf": 1 * MS}, 1),
    ({"fs": 1.5 * MS}, 1),
    ({}, 0),
    ({"qt": 1 * MS, "sf": 1.5 * MS}, 0),        # two flags
    ({"fs": 3.5 * MS}, 0),                      # set only inside the window (it starts at 3 ms)
    ({"fs": 2.8 * MS}, 1),                      # set just before it
])
def test_ring_flags_latched(latch, latched):
    out = ring_figures(ring_record(LEAST_FIRST, latch=latch))
    assert out["flags_latched"] == latched


@pytest.mark.parametrize("level, latched", [(0.4, 1), (0.6, 0)])
def test_ring_flag_is_set_above_half_vl(level, latched):
    # qt latched; sf at 0.4 VL is not set, at 0.6 VL it is (then two flags are set)
    out = ring_figures(ring_record(LEAST_FIRST, latch={"qt": 1 * MS, "sf": 1.2 * MS},
                                   levels={"sf": level}))
    assert out["flags_latched"] == latched


@pytest.mark.parametrize("scale", [0.1, 10.0])
def test_ring_window_counts_cycles(scale):
    # the same ring 10 times faster or slower: the same swing and least node, the frequency scaled
    out = ring_figures(ring_record(LEAST_LAST, latch={"qt": 1 * MS}, scale=scale))
    assert out["vpp_mv"] == pytest.approx(85.0, rel=1e-3)
    assert out["vpp_worst_node"] == 12
    assert out["freq_khz"] == pytest.approx(12.5 / scale, rel=0.005)
    assert out["flags_latched"] == 1


def test_ring_one_dead_node_reports_zero():
    out = ring_figures(ring_record(LEAST_FIRST, latch={"qt": 1 * MS}, dead=(7,)))
    assert out["vpp_mv"] == pytest.approx(0.0, abs=1e-9)
    assert out["vpp_worst_node"] == 7


def test_ring_dead_ring_raises():
    with pytest.raises(MeasureError):
        ring_figures(ring_record(LEAST_FIRST, latch={"qt": 1 * MS}, dead=range(13)))


# ---- clamp ----------------------------------------------------------------------------------------
# VP: preset 1.35 V at the start, falling to 1.2 V by 0.5 ms, with a 50 kHz ripple whose amplitude is
# 40 mV just before the last 20 ring periods, 15 mV early inside them (outside the last 10 periods),
# 5 mV elsewhere: ripple = 30 mV; a 2 ms window would give 80 mV, a 10-period one 10 mV. A 2 us bump of
# +60 mV sits 20.5 periods before the last rising edge of n0, inside the last 25 periods where the
# settled level is read: vp_max_v is 1.26 V within the 5 mV ripple there, not the 1.35 V preset.

CLAMP_END = 4 * MS


def clamp_record(f_ring, step=0.2 * US):
    t = grid(CLAMP_END, step)
    t_last = CLAMP_END - 0.25 / f_ring           # last rising edge of n0 (below)
    t_win = t_last - 20 / f_ring
    base = np.interp(t, [0, 0.5 * MS, CLAMP_END], [1.35, 1.2, 1.2])
    t_bump = t_last - 20.5 / f_ring
    base = base + 0.06 * np.clip(1 - np.abs(t - t_bump) / (1 * US), 0, None)
    amp = np.where(t >= 1.6 * MS, 0.005, 0.0)
    amp = np.where((t >= t_win - 0.4 * MS) & (t <= t_win - 0.05 * MS), 0.040, amp)
    amp = np.where((t >= t_win + 0.05 * MS) & (t <= t_win + 0.25 * MS), 0.015, amp)
    vp = base + amp * np.sin(2 * np.pi * 50e3 * t)
    # n0 rises through 0.15 V a quarter period before each multiple of the period, so the last 20
    # periods end 0.25 / f_ring before the record's end (inside the 0.05 ms margins above)
    n0 = 0.15 + 0.14 * np.cos(2 * np.pi * f_ring * t)
    return make_waves(t, {"vin": 0.3, "vp": vp, "n0": n0})


@pytest.mark.parametrize("f_ring", [12.5e3, 25e3])
def test_clamp_max_and_ripple_over_20_periods(f_ring):
    out = clamp_figures(clamp_record(f_ring))
    assert out["vp_max_v"] == pytest.approx(1.26, abs=0.006)
    assert out["vp_ripple_mv"] == pytest.approx(30.0, abs=0.01)
    assert out["ring_freq_khz"] == pytest.approx(1e-3 * f_ring, rel=0.005)


def test_clamp_level_ignores_the_preset_and_the_approach():
    # without the bump the settled window's highest point is 1.2 V plus the 40 mV ripple at its start;
    # the 1.35 V preset is outside it
    w = clamp_record(12.5e3)
    vp = np.where(np.abs(w.t - (CLAMP_END - 0.25 / 12.5e3 - 20.5 / 12.5e3)) < 2 * US,
                  np.interp(w.t, [0, 0.5 * MS, CLAMP_END], [1.35, 1.2, 1.2]), w["vp"])
    out = clamp_figures(make_waves(w.t, {"vin": 0.3, "vp": vp, "n0": w["n0"]}))
    assert out["vp_max_v"] == pytest.approx(1.24, abs=1e-3)


def test_clamp_dead_ring_raises():
    w = clamp_record(12.5e3)
    dead = make_waves(w.t, {"vin": 0.3, "vp": w["vp"], "n0": 0.001 * np.sin(1e4 * w.t)})
    with pytest.raises(MeasureError):
        clamp_figures(dead)


# ---- fire -----------------------------------------------------------------------------------------
# TEG step at t = 0; 0.5 us steps, 8 ms. The tt flag latches at 1.01 ms on VL = 0.35 V. Ring n0:
# 20 kHz before the latch, 12.5 kHz from the latch to EN, 8 kHz after. VP: 0.59 V rising to 0.64 V
# at 5 ms (20 mV up at 2.0 ms, 30 mV up at 3.0 ms), then flat. EN: rises at 4.0 ms in 10 us to VP
# (passes VP/2 at 4.005 ms). Gate pulses (0 -> 0.6 V in 0.5 us, so gb passes 0.2 V at t_rise +
# 0.1667 us): a 0.2 mA glitch at 2 ms (before EN); the burst from 4.1 ms every 0.1 ms with inductor
# peaks 0.3 mA, then 0.8 mA (the first counted pulse), then 1.0 / 1.2 mA; after the take-over
# (6.0 ms) two 0.25 mA pulses at 6.1 and 6.2 ms, then 1.0 mA pulses from 6.3 to 7.9 ms. The 10th
# counted pulse past the take-over rises at 7.2 ms, so the take-over window ends at the gate edge
# of 7.3 ms. VOUT rises on a line from 4.1 ms through VP at t_cross (0.64 V), then by `gain` over
# 1 ms and stays. VDDP is 10 mV under VP through the header until the selector switches at
# t_select (6.5 ms), then 10 mV under VOUT. The release voltage vrel is 0.55 V. VOUT is below it
# before the take-over, which must not count.

FIRE_STEP = 0.5 * US
FIRE_END = 8 * MS
GATE_CROSS = 0.5 * US / 3           # gb passes 0.2 V this long after a pulse starts
F_RING = 12.5e3
T_EN = 4.005 * MS
VREL = 0.55


def gate_and_il(t, pulses):
    """gb and il for gate pulses [(t_rise, il_peak)]: gate 0 -> 0.6 V in 0.5 us, high 3 us, down in
    0.5 us; inductor current from 0 to il_peak at t_rise + 4 us, back to 0 at t_rise + 8 us."""
    gb = np.zeros_like(t)
    il = np.zeros_like(t)
    for tr, pk in pulses:
        gb += 0.6 * np.interp(t, [tr, tr + 0.5 * US, tr + 3.5 * US, tr + 4 * US], [0, 1, 1, 0])
        il += pk * np.interp(t, [tr, tr + 4 * US, tr + 8 * US], [0, 1, 0])
    return gb, il


def burst(first_ms, last_ms, peaks_ma):
    """Pulses every 0.1 ms from first_ms to last_ms, peaks cycling through peaks_ma (mA)."""
    n = int(round((last_ms - first_ms) / 0.1)) + 1
    return [((first_ms + 0.1 * k) * MS, peaks_ma[k % len(peaks_ma)] * MA) for k in range(n)]


BEFORE_TAKEOVER = ([(2.0 * MS, 0.2 * MA), (4.1 * MS, 0.3 * MA), (4.2 * MS, 0.8 * MA)]
                   + burst(4.3, 5.9, [1.0, 1.2]))
AFTER_TAKEOVER = [(6.1 * MS, 0.25 * MA), (6.2 * MS, 0.25 * MA)] + burst(6.3, 7.9, [1.0])
FIRE_PULSES = BEFORE_TAKEOVER + AFTER_TAKEOVER


def en_level(t, vp, edges):
    """EN: VP times a level that steps up or down in 10 us at each (time, +1 or -1) edge."""
    s = np.zeros_like(t)
    for te, sign in edges:
        s += sign * ramp(t, te, 10 * US)
    return vp * s


def fire_vout(t, t_cross, gain, dip):
    """VOUT through 0.64 V at t_cross, then up by gain; dip = (time, least VOUT) cuts a V-shaped
    notch (10 V/ms flanks) into it."""
    vout = np.where(t < t_cross, 0.64 * np.clip((t - 4.1 * MS) / (t_cross - 4.1 * MS), 0, None),
                    0.64 + gain * ramp(t, t_cross, 1 * MS))
    if dip is not None:
        t_dip, v_least = dip
        vout = np.minimum(vout, v_least + 10.0 * np.abs(t - t_dip) / MS)
    return vout


def selector(t, vp, vout, t_select):
    """VDDP: 10 mV under VP through the header (0 V at least), 10 mV under VOUT from t_select
    (None: never)."""
    header = np.maximum(vp - 0.01, 0.0)
    if t_select is None:
        return header
    return np.where(t < t_select, header, vout - 0.01)


def fire_record(pulses=FIRE_PULSES, en_edges=((4.0 * MS, +1),), t_cross=6.0 * MS, t_latch=1.0 * MS,
                vp_points=((0, 0.59), (5 * MS, 0.64)), gain=0.3, t_select=6.5 * MS, dip=None,
                drop=(), t_latch_sf=None):
    t = grid(FIRE_END, FIRE_STEP)
    vx, vy = zip(*vp_points)
    vp = np.interp(t, list(vx) + [FIRE_END], list(vy) + [vy[-1]])
    gb, il = gate_and_il(t, pulses)
    vl = 0.35 * ramp(t, 0, 0.2 * MS)
    vout = fire_vout(t, t_cross, gain, dip)
    n0 = sine_segments(t, [(0.0, 20e3), (1.0 * MS, F_RING), (4.01 * MS, 8e3)], 0.045, VIN / 2)
    vec = {"vin": VIN, "vp": vp, "en": en_level(t, vp, en_edges), "gb": gb, "il": il, "vout": vout,
           "sf": flag(t, vl, t_latch_sf), "fs": 0.0, "qt": flag(t, vl, t_latch), "vl": vl, "n0": n0,
           "vddp": selector(t, vp, vout, t_select), "vrel": VREL}
    return make_waves(t, {k: v for k, v in vec.items() if k not in drop})


def takeover_reasons(out):
    """The reasons of the 'takeover 0' note, one string each ([] without a note)."""
    notes = [n for n in out.notes if n.startswith("takeover 0: ")]
    assert len(notes) <= 1 and len(out.notes) == len(notes)
    return notes[0][len("takeover 0: "):].split("; ") if notes else []


T_FIRE = 4.2 * MS + GATE_CROSS


def test_fire_known_answers():
    out = fire_figures(fire_record())
    assert out["vp_rise_ms"] == pytest.approx(3.0, abs=1e-4)
    assert out["t_en_ms"] == pytest.approx(T_EN / MS, abs=1e-4)
    assert out["t_fire_ms"] == pytest.approx(T_FIRE / MS, abs=1e-5)   # the second pulse of the burst
    assert out["ring_freq_khz"] == pytest.approx(12.5, rel=0.005)
    assert out["cycles"] == pytest.approx(T_FIRE * F_RING, rel=0.005)
    assert out["takeover"] == 1
    assert out["t_takeover_ms"] == pytest.approx(6.0, abs=1e-4)       # VOUT past VP, not t_w
    assert out["pulses_after_takeover"] == 17                         # 6.3 .. 7.9 ms
    assert out["il_pk_ma"] == pytest.approx(0.3, rel=1e-3)          # least peak of the burst
    assert out["burst_pulses"] == 19                                  # 4.1 .. 5.9 ms
    assert out.notes == []


def test_fire_t_step_moves_times_not_the_ring():
    out = fire_figures(fire_record(), t_step=0.5 * MS)
    assert out["t_fire_ms"] == pytest.approx((T_FIRE - 0.5 * MS) / MS, abs=1e-5)
    assert out["t_takeover_ms"] == pytest.approx(5.5, abs=1e-4)
    assert out["cycles"] == pytest.approx((T_FIRE - 0.5 * MS) * F_RING, rel=0.005)
    assert out["ring_freq_khz"] == pytest.approx(12.5, rel=0.005)


def test_fire_big_pulse_first():
    pulses = [(4.1 * MS, 0.8 * MA), (4.2 * MS, 0.3 * MA)] + burst(4.3, 5.9, [1.0]) + AFTER_TAKEOVER
    out = fire_figures(fire_record(pulses=pulses))
    assert out["takeover"] == 1
    assert out["t_fire_ms"] == pytest.approx((4.1 * MS + GATE_CROSS) / MS, abs=1e-5)
    assert out["il_pk_ma"] == pytest.approx(0.3, rel=1e-3)


def test_fire_en_falls_before_vout_passes_vp():
    # EN falls at 5.5 ms (VP/2 passed at 5.505 ms); the burst stops; VOUT passes VP at 6.0 ms
    pulses = [(4.1 * MS, 0.3 * MA), (4.2 * MS, 0.8 * MA)] + burst(4.3, 5.4, [1.0])
    out = fire_figures(fire_record(pulses=pulses, en_edges=((4.0 * MS, +1), (5.5 * MS, -1))))
    assert out["takeover"] == 0
    assert out["t_fire_ms"] == pytest.approx(T_FIRE / MS, abs=1e-5)
    assert out["il_pk_ma"] == pytest.approx(0.3, rel=1e-3)
    # no take-over happened, so there is no take-over time to report (coldstart does the same)
    assert "t_takeover_ms" not in out
    assert any(r.startswith("EN fell at 5.505 ms") for r in takeover_reasons(out))


def test_fire_en_falls_then_rises_again():
    # first burst 4.1 .. 5.4 ms, EN down at 5.5 ms and up again at 5.7 ms, a weak second burst
    # (0.1 mA) at 5.8 and 5.9 ms, VOUT passes VP at 6.0 ms: no take-over by the first burst, whose
    # least peak is still 0.3 mA
    pulses = ([(4.1 * MS, 0.3 * MA), (4.2 * MS, 0.8 * MA)] + burst(4.3, 5.4, [1.0])
              + [(5.8 * MS, 0.1 * MA), (5.9 * MS, 0.1 * MA)])
    edges = ((4.0 * MS, +1), (5.5 * MS, -1), (5.7 * MS, +1))
    out = fire_figures(fire_record(pulses=pulses, en_edges=edges))
    assert out["takeover"] == 0
    assert out["il_pk_ma"] == pytest.approx(0.3, rel=1e-3)
    assert out["burst_pulses"] == 14


def test_fire_vout_never_passes_vp():
    out = fire_figures(fire_record(t_cross=20 * MS))
    assert out["takeover"] == 0
    assert "t_takeover_ms" not in out
    assert "pulses_after_takeover" not in out
    assert takeover_reasons(out) == ["VOUT never rose past VP after EN rose"]
    assert out["cycles"] == pytest.approx(T_FIRE * F_RING, rel=0.005)


def test_fire_vp_without_30mv_rise_keeps_the_row_figures():
    # the detector fires 25 mV above the start: vp_rise_ms cannot be measured, but cycles and the
    # take-over can, and they are the rows' figures
    vp_points = ((0, 0.59), (4 * MS, 0.615), (5 * MS, 0.615))
    out = {}
    with pytest.raises(MeasureError, match="rising crossing"):
        fire_figures(fire_record(vp_points=vp_points, t_cross=6.0 * MS), out)
    assert "vp_rise_ms" not in out
    assert out["cycles"] == pytest.approx(T_FIRE * F_RING, rel=0.005)
    assert out["takeover"] == 1
    # VOUT (0.64 V at 6 ms on a line from 4.1 ms) passes the flat 0.615 V VP at 4.1 + 1.9 * 0.615/0.64
    assert out["t_takeover_ms"] == pytest.approx(4.1 + 1.9 * 0.615 / 0.64, abs=1e-4)


def test_fire_no_flag_gives_no_burst_figures():
    # no flag latched: EN is no detection, so neither the cycles nor the take-over are figures
    out = {}
    with pytest.raises(MeasureError, match="no flag latched"):
        fire_figures(fire_record(t_latch=None), out)
    assert set(out) == {"vp_rise_ms", "t_en_ms"}


def test_fire_no_counted_pulse_raises():
    pulses = [(4.1 * MS, 0.3 * MA), (4.2 * MS, 0.45 * MA)]
    out = {}
    with pytest.raises(MeasureError, match="0.5 mA"):
        fire_figures(fire_record(pulses=pulses), out)
    assert "t_fire_ms" not in out and "cycles" not in out


def test_fire_en_never_rises_raises():
    out = {}
    with pytest.raises(MeasureError, match="EN"):
        fire_figures(fire_record(en_edges=()), out)
    assert "t_fire_ms" not in out and "takeover" not in out


# ---- fire: take-over (R13) ------------------------------------------------------------------------

@pytest.mark.parametrize("n, takeover", [(9, 0), (10, 1)])
def test_fire_takeover_needs_10_counted_pulses(n, takeover):
    # n counted pulses from 6.3 ms, then 0.3 mA ones (not counted) to 7.9 ms
    strong = burst(6.3, 6.3 + 0.1 * (n - 1), [1.0])
    weak = burst(6.3 + 0.1 * n, 7.9, [0.3])
    pulses = BEFORE_TAKEOVER + AFTER_TAKEOVER[:2] + strong + weak
    out = fire_figures(fire_record(pulses=pulses))
    assert out["takeover"] == takeover
    assert out["pulses_after_takeover"] == n
    if takeover:
        assert out["t_takeover_ms"] == pytest.approx(6.0, abs=1e-4)
        assert takeover_reasons(out) == []
    else:
        assert "t_takeover_ms" not in out
        assert takeover_reasons(out) == ["9 counted pulses after VOUT passed VP at 6 ms, need 10"]


@pytest.mark.parametrize("weak_tail, takeover", [(True, 0), (False, 1)])
def test_fire_takeover_window_ends_at_next_gate_edge(weak_tail, takeover):
    # the selector switches at 7.5 ms; 10 counted pulses 6.3 .. 7.2 ms. A weak pulse at 7.3 ms ends
    # the window there (VDDP still on the header); without it the window runs to the record's end.
    pulses = BEFORE_TAKEOVER + AFTER_TAKEOVER[:2] + burst(6.3, 7.2, [1.0])
    if weak_tail:
        pulses = pulses + burst(7.3, 7.9, [0.3])
    out = fire_figures(fire_record(pulses=pulses, t_select=7.5 * MS))
    assert out["takeover"] == takeover
    assert out["pulses_after_takeover"] == 10
    if weak_tail:
        assert takeover_reasons(out) == ["VDDP 0.63 V is not above VP 0.64 V at the window's end"]


@pytest.mark.parametrize("t_fall, takeover", [(7.0 * MS, 0), (7.4 * MS, 1)])
def test_fire_takeover_en_falls_inside_window(t_fall, takeover):
    # EN passes VP/2 falling 5 us after t_fall; the window ends at 7.3 ms
    out = fire_figures(fire_record(en_edges=((4.0 * MS, +1), (t_fall, -1))))
    assert out["takeover"] == takeover
    if takeover:
        assert out["t_takeover_ms"] == pytest.approx(6.0, abs=1e-4)
        assert out["il_pk_ma"] == pytest.approx(0.3, rel=1e-3)
    else:
        assert takeover_reasons(out) == ["EN fell at 7.005 ms, inside the window ending at 7.3 ms"]
        # the first burst now runs to EN's fall and takes in the 0.25 mA pulses
        assert out["il_pk_ma"] == pytest.approx(0.25, rel=1e-3)


@pytest.mark.parametrize("dip, takeover", [
    ((6.8 * MS, 0.54), 0),       # 10 mV under vrel inside the window
    ((6.8 * MS, 0.56), 1),       # 10 mV over it
    ((7.6 * MS, 0.54), 1),       # under it after the window
])
def test_fire_takeover_vout_under_vrel(dip, takeover):
    out = fire_figures(fire_record(dip=dip))
    assert out["takeover"] == takeover
    if not takeover:
        assert takeover_reasons(out) == ["VOUT fell to 0.54 V, below the release voltage 0.55 V"]


@pytest.mark.parametrize("gain, takeover", [(0.09, 0), (0.11, 1)])
def test_fire_takeover_vout_rise(gain, takeover):
    out = fire_figures(fire_record(gain=gain))
    assert out["takeover"] == takeover
    if not takeover:
        assert takeover_reasons(out) == ["VOUT rose 0.09 V over the window, need 0.1 V"]


@pytest.mark.parametrize("t_select, takeover", [(6.5 * MS, 1), (7.5 * MS, 0), (None, 0)])
def test_fire_takeover_vddp_above_vp(t_select, takeover):
    # the selector switching before t_w passes even though VDDP is under VP at t_x; switching after
    # t_w fails even though VDDP is over VP at the record's end
    out = fire_figures(fire_record(t_select=t_select))
    assert out["takeover"] == takeover
    if not takeover:
        assert takeover_reasons(out) == ["VDDP 0.63 V is not above VP 0.64 V at the window's end"]


def test_fire_takeover_names_every_failed_condition():
    out = fire_figures(fire_record(gain=0.05, t_select=None, dip=(6.8 * MS, 0.5)))
    assert out["takeover"] == 0
    assert takeover_reasons(out) == ["VOUT fell to 0.5 V, below the release voltage 0.55 V",
                                     "VOUT rose 0.05 V over the window, need 0.1 V",
                                     "VDDP 0.63 V is not above VP 0.64 V at the window's end"]


@pytest.mark.parametrize("vrel", [
    pytest.param(lambda t: 0.55 + 0.01 * ramp(t, 0, FIRE_END), id="not-constant"),
    pytest.param(lambda t: 0.0, id="zero"),
    pytest.param(lambda t: np.where(t > 7 * MS, np.nan, 0.55), id="nan"),
])
def test_fire_garbled_vrel_fails_the_takeover_only(vrel):
    w = fire_record()
    vec = {n: w[n] for n in w.names[1:]}
    vec["vrel"] = vrel(w.t)
    out = {}
    with pytest.raises(MeasureError, match="vrel"):
        fire_figures(make_waves(w.t, vec), out)
    assert "takeover" not in out and "t_takeover_ms" not in out
    assert out["cycles"] == pytest.approx(T_FIRE * F_RING, rel=0.005)


@pytest.mark.parametrize("name", ["vddp", "vrel"])
def test_fire_missing_new_vector_raises(name):
    with pytest.raises(MissingWaveError, match=name):
        fire_figures(fire_record(drop=(name,)))


# ---- fire: false EN (R12) -------------------------------------------------------------------------

VP_NORMAL = ((0, 0.59), (5 * MS, 0.64))                     # 20 mV up at 2.0 ms
VP_LATE = ((0, 0.59), (4.5 * MS, 0.61), (5 * MS, 0.64))     # 20 mV up at 4.5 ms, after EN
VP_EARLY = ((0, 0.59), (3.5 * MS, 0.61), (5 * MS, 0.64))    # 20 mV up at 3.5 ms, before EN


@pytest.mark.parametrize("t_latch, vp_points, match", [
    (4.5 * MS, VP_EARLY, "before the last flag latched at 4.51 ms"),
    (1.0 * MS, VP_LATE, "before VP rose 20 mV above its start at 4.5 ms"),
])
def test_fire_en_before_an_event_gives_no_figure(t_latch, vp_points, match):
    out = {}
    with pytest.raises(MeasureError, match=match):
        fire_figures(fire_record(t_latch=t_latch, vp_points=vp_points), out)
    assert set(out) == {"vp_rise_ms", "t_en_ms"}
    assert out["t_en_ms"] == pytest.approx(T_EN / MS, abs=1e-4)


@pytest.mark.parametrize("t_qt, t_sf", [(1.0 * MS, 4.5 * MS), (4.5 * MS, 1.0 * MS)])
def test_fire_en_before_the_last_of_two_flags_gives_no_figure(t_qt, t_sf):
    out = {}
    with pytest.raises(MeasureError, match="before the last flag latched at 4.51 ms"):
        fire_figures(fire_record(t_latch=t_qt, t_latch_sf=t_sf), out)
    assert set(out) == {"vp_rise_ms", "t_en_ms"}


@pytest.mark.parametrize("t_latch, vp_points", [(3.5 * MS, VP_NORMAL), (1.0 * MS, VP_EARLY)])
def test_fire_en_after_both_events_gives_figures(t_latch, vp_points):
    # the later of the two events is the flag in one case and VP's rise in the other
    out = fire_figures(fire_record(t_latch=t_latch, vp_points=vp_points))
    assert out["takeover"] == 1
    assert out["t_takeover_ms"] == pytest.approx(6.0, abs=1e-4)
    assert out["cycles"] == pytest.approx(T_FIRE * F_RING, rel=0.005)


def test_fire_pump_clocks_stopped_gives_no_figure():
    # VP flat at 0.59 V and EN up from the preset at 0.05 ms, before the flag latches at 1.01 ms;
    # the boost and VOUT behave as in a good run
    out = {}
    with pytest.raises(MeasureError, match="false EN") as err:
        fire_figures(fire_record(vp_points=((0, 0.59),), en_edges=((0.05 * MS, +1),)), out)
    assert "before the last flag latched" in str(err.value)
    assert "VP never rose 20 mV above its start" in str(err.value)
    assert set(out) == {"t_en_ms"}
    assert out["t_en_ms"] == pytest.approx(0.055, abs=1e-4)


# ---- coldstart ------------------------------------------------------------------------------------
# Every node from 0 V; grid 5 us to 6 ms, 0.5 us after, to 20 ms. VP: 0 -> 0.64 V at 10 ms. EN rises
# at 12 ms (passes VP/2 at 12.005 ms). Macro pin current: 0.2 uA to 6 ms, 0.4 uA to 12.01 ms (time-
# weighted mean to EN 0.30004 uA; the plain mean of the samples, dense after 6 ms, is near 0.38 uA),
# then 5 uA; with a 0.05 uA 2 kHz ripple. Inductor: 0.3 uA to 6 ms, 0.7 uA after (mean to EN 0.50008
# uA), with a 0.1 uA 3 kHz ripple, then the burst from 12.1 ms (0.3 mA, 0.8 mA, 1.0 mA ...). VOUT is
# charged from VIN to 40 mV at the start, 20 us behind VP (so it passes VP once, rising, at about
# 25 us, long before EN), VP passes it at 0.625 ms, and it passes VP again at 15 ms: the take-over.
# Counted 1.0 mA pulses go on from 15.05 to 19.95 ms (the window ends at the gate edge of 16.05 ms),
# and the selector moves VDDP from the header to VOUT at 15.5 ms. There are no flags: the coldstart
# bench has no check of a false EN.

CS_END = 20 * MS
CS_TEN = 12.005 * MS
IMACRO_MEAN = (0.2 * 6 + 0.4 * 6.005) / 12.005 * UA
IL_MEAN = (0.3 * 6 + 0.7 * 6.005) / 12.005 * UA
# the macro pin's current split over its branches in unequal shares, so a swapped branch shows
BRANCH_SHARES = {"ipump": 0.5, "idrv": 0.3, "iring": 0.15, "irace": 0.05}


def coldstart_record(pulses=None, en_edges=((12 * MS, +1),), t_cross=15 * MS, t_select=15.5 * MS,
                     drop=()):
    t = np.concatenate((np.arange(1200) * 5 * US, 6 * MS + grid(CS_END - 6 * MS, 0.5 * US)))
    if pulses is None:
        pulses = ([(12.1 * MS, 0.3 * MA), (12.2 * MS, 0.8 * MA)] + burst(12.3, 14.9, [1.0])
                  + burst(15.05, 19.95, [1.0]))
    vp = 0.64 * ramp(t, 0, 10 * MS)
    imacro = np.where(t < 6 * MS, 0.2 * UA, np.where(t < 12.01 * MS, 0.4 * UA, 5 * UA))
    imacro = imacro + 0.05 * UA * np.sin(2 * np.pi * 2e3 * t)
    gb, il = gate_and_il(t, pulses)
    il = il + np.where(t < 6 * MS, 0.3 * UA, 0.7 * UA) + 0.1 * UA * np.sin(2 * np.pi * 3e3 * t)
    vout = np.maximum(0.04 * ramp(t, 20 * US, 100 * US),
                      0.64 * np.clip((t - 12.1 * MS) / (t_cross - 12.1 * MS), 0, None))
    vec = {"vin": VIN, "vp": vp, "en": en_level(t, vp, en_edges), "gb": gb, "il": il,
           "imacro": imacro, "vout": vout, "vddp": selector(t, vp, vout, t_select), "vrel": VREL}
    for name, share in BRANCH_SHARES.items():
        vec[name] = share * imacro
    return make_waves(t, {k: v for k, v in vec.items() if k not in drop})


def test_coldstart_known_answers():
    w = coldstart_record()
    assert abs(np.mean(w["imacro"][w.t < CS_TEN]) / IMACRO_MEAN - 1) > 0.1   # plain mean is wrong
    assert abs(np.mean(w["il"][w.t < CS_TEN]) / IL_MEAN - 1) > 0.1
    out = coldstart_figures(w)
    assert out["t_en_ms"] == pytest.approx(12.005, abs=1e-4)
    assert out["iin_macro_ua"] == pytest.approx(IMACRO_MEAN / UA, rel=0.01)
    assert out["iin_boost_ua"] == pytest.approx(IL_MEAN / UA, rel=0.01)
    assert out["iin_mean_ua"] == pytest.approx((IMACRO_MEAN + IL_MEAN) / UA, rel=0.01)
    q_macro = IMACRO_MEAN * CS_TEN / 1e-9
    for name, vec in (("q_pump_nc", "ipump"), ("q_drivers_nc", "idrv"), ("q_ring_nc", "iring"),
                      ("q_race_nc", "irace")):
        assert out[name] == pytest.approx(BRANCH_SHARES[vec] * q_macro, rel=0.01)
    assert out["q_boost_nc"] == pytest.approx(IL_MEAN * CS_TEN / 1e-9, rel=0.01)
    assert out["q_total_nc"] == pytest.approx((IMACRO_MEAN + IL_MEAN) * CS_TEN / 1e-9, rel=0.01)
    assert out["t_fire_ms"] == pytest.approx((12.2 * MS + GATE_CROSS) / MS, abs=1e-5)
    assert out["takeover"] == 1
    assert out["t_takeover_ms"] == pytest.approx(15.0, abs=1e-4)
    assert out["pulses_after_takeover"] == 50
    assert out["il_pk_ma"] == pytest.approx(0.3, rel=0.01)  # least peak of the burst, first pulse
    assert out.notes == []


def test_coldstart_en_falls_before_takeover():
    pulses = [(12.1 * MS, 0.3 * MA), (12.2 * MS, 0.8 * MA)] + burst(12.3, 13.9, [1.0])
    out = coldstart_figures(coldstart_record(pulses=pulses,
                                             en_edges=((12 * MS, +1), (14 * MS, -1))))
    assert out["takeover"] == 0
    assert "t_takeover_ms" not in out
    assert out["iin_mean_ua"] == pytest.approx((IMACRO_MEAN + IL_MEAN) / UA, rel=0.01)
    assert out["pulses_after_takeover"] == 0


def test_coldstart_no_counted_pulse_leaves_t_fire_out():
    pulses = burst(12.1, 14.9, [0.3, 0.4])
    out = coldstart_figures(coldstart_record(pulses=pulses))
    assert "t_fire_ms" not in out
    assert out["iin_macro_ua"] == pytest.approx(IMACRO_MEAN / UA, rel=0.01)


def test_coldstart_en_never_rises_raises():
    with pytest.raises(MeasureError, match="EN"):
        coldstart_figures(coldstart_record(en_edges=()))


def test_coldstart_power_up_glitch_of_en_is_not_detection():
    # EN above VP/2 at 0.2 ms, when VP is 13 mV (power-up): not a detection; the real rise is at 12 ms
    w = coldstart_record(en_edges=((0.2 * MS, +1), (0.3 * MS, -1), (12 * MS, +1)))
    assert w["en"][np.searchsorted(w.t, 0.25 * MS)] > 0.5 * w["vp"][np.searchsorted(w.t, 0.25 * MS)]
    out = coldstart_figures(w)
    assert out["t_en_ms"] == pytest.approx(12.005, abs=1e-4)
    assert out["iin_macro_ua"] == pytest.approx(IMACRO_MEAN / UA, rel=0.01)


def test_coldstart_takeover_needs_the_selector():
    out = coldstart_figures(coldstart_record(t_select=None))
    assert out["takeover"] == 0
    assert "t_takeover_ms" not in out
    assert takeover_reasons(out) == ["VDDP 0.63 V is not above VP 0.64 V at the window's end"]
    assert out["iin_mean_ua"] == pytest.approx((IMACRO_MEAN + IL_MEAN) / UA, rel=0.01)


def test_coldstart_has_no_false_en_check():
    # no flag columns at all, which the fire bench would score as a false EN
    w = coldstart_record()
    assert "qt" not in w and "vl" not in w
    out = coldstart_figures(w)
    assert out["takeover"] == 1 and "t_fire_ms" in out and "il_pk_ma" in out


@pytest.mark.parametrize("name", ["vddp", "vrel"])
def test_coldstart_missing_new_vector_raises(name):
    out = {}
    with pytest.raises(MissingWaveError, match=name):
        coldstart_figures(coldstart_record(drop=(name,)), out)
    assert "takeover" not in out
    assert out["iin_mean_ua"] == pytest.approx((IMACRO_MEAN + IL_MEAN) / UA, rel=0.01)


@pytest.mark.parametrize("name", ["ipump", "idrv", "iring", "irace"])
def test_coldstart_missing_branch_raises(name):
    with pytest.raises(MissingWaveError, match=name):
        coldstart_figures(coldstart_record(drop=(name,)))


def test_coldstart_garbled_vrel_keeps_the_currents():
    w = coldstart_record()
    vec = {n: w[n] for n in w.names[1:]}
    vec["vrel"] = 0.55 + 0.01 * ramp(w.t, 0, CS_END)
    out = {}
    with pytest.raises(MeasureError, match="coldstart: takeover: vrel is not constant"):
        coldstart_figures(make_waves(w.t, vec), out)
    assert "takeover" not in out
    assert out["iin_mean_ua"] == pytest.approx((IMACRO_MEAN + IL_MEAN) / UA, rel=0.01)


# ---- main -----------------------------------------------------------------------------------------

def write_wrdata(path, w):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    data = np.column_stack([w[n] for n in w.names])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(w.names), comments="")


def printed(text):
    """The `name = number` lines as a dict, and the other lines."""
    figures, other = {}, []
    for line in text.splitlines():
        name, eq, value = line.partition(" = ")
        if eq and " " not in name:
            figures[name] = float(value)
        else:
            other.append(line)
    return figures, other


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "clamp.txt", clamp_record(12.345e3, step=1 * US))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["clamp"]) == 0
    captured = capsys.readouterr()
    figures, other = printed(captured.out)
    assert other == [] and captured.err == ""
    assert set(figures) == {"vp_max_v", "vp_ripple_mv", "ring_freq_khz"}
    assert figures["vp_max_v"] == pytest.approx(1.26, abs=0.012)   # the 2 us bump on a 1 us grid
    assert figures["vp_ripple_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["ring_freq_khz"] == pytest.approx(12.345, rel=1e-4)    # printed to 6 digits
    direct = clamp_figures(read_wrdata(tmp_path / "clamp.txt"))
    for name, value in figures.items():
        assert value == pytest.approx(direct[name], rel=1e-5)


def test_main_unmeasurable_figure_is_not_printed(tmp_path, monkeypatch, capsys):
    w = clamp_record(12.5e3, step=1 * US)
    write_wrdata(tmp_path / "clamp.txt", make_waves(w.t, {"vin": 0.3, "vp": w["vp"], "n0": 0.15}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["clamp"]) == 0
    figures, other = printed(capsys.readouterr().out)
    assert figures == {}
    assert len(other) == 1 and other[0].startswith("post: clamp:")


def test_main_missing_vector_is_reported(tmp_path, monkeypatch, capsys):
    w = clamp_record(12.5e3, step=1 * US)
    write_wrdata(tmp_path / "clamp.txt", make_waves(w.t, {"vin": 0.3, "vp": w["vp"]}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["clamp"]) == 0
    figures, other = printed(capsys.readouterr().out)
    assert figures == {}
    assert len(other) == 1 and other[0].startswith("post: clamp:") and "n0" in other[0]


def run_fire(w, tmp_path, monkeypatch, capsys):
    """main() on w written as fire.txt: the printed figures and the other lines."""
    write_wrdata(tmp_path / "fire.txt", w)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["fire"]) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    return printed(captured.out)


FIRE_FIGURES = {"vp_rise_ms", "t_en_ms", "takeover", "pulses_after_takeover", "il_pk_ma",
                "burst_pulses", "t_fire_ms", "ring_freq_khz", "cycles"}


def test_main_fire_takeover(tmp_path, monkeypatch, capsys):
    figures, other = run_fire(fire_record(), tmp_path, monkeypatch, capsys)
    assert other == []
    assert set(figures) == FIRE_FIGURES | {"t_takeover_ms"}
    assert figures["takeover"] == 1
    assert figures["t_takeover_ms"] == pytest.approx(6.0, abs=1e-4)


def test_main_fire_prints_the_reason_of_takeover_0(tmp_path, monkeypatch, capsys):
    figures, other = run_fire(fire_record(gain=0.09), tmp_path, monkeypatch, capsys)
    assert other == ["post: takeover 0: VOUT rose 0.09 V over the window, need 0.1 V"]
    assert set(figures) == FIRE_FIGURES
    assert figures["takeover"] == 0
    assert figures["pulses_after_takeover"] == 17


def test_main_fire_false_en(tmp_path, monkeypatch, capsys):
    figures, other = run_fire(fire_record(t_latch=4.5 * MS), tmp_path, monkeypatch, capsys)
    assert set(figures) == {"vp_rise_ms", "t_en_ms"}
    assert len(other) == 1
    assert other[0].startswith("post: fire: ") and "false EN" in other[0] and "flag" in other[0]


def test_main_fire_missing_vddp(tmp_path, monkeypatch, capsys):
    figures, other = run_fire(fire_record(drop=("vddp",)), tmp_path, monkeypatch, capsys)
    assert set(figures) == {"vp_rise_ms", "t_en_ms"}
    assert len(other) == 1 and other[0].startswith("post: fire: ") and "vddp" in other[0]


def test_main_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["ring"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("post:") and "not found" in captured.err


@pytest.mark.parametrize("bench, match", [
    ("clamp", "not a number"),       # a letter O in a number
    ("ring", "columns"),             # a row one column short
    ("race", "non-finite"),          # nan
    ("fire", "columns"),             # the last row without vrel
    ("coldstart", "non-finite"),     # nan in vrel
])
def test_main_garbled_file(bench, match, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", os.path.join(CASES, "garbled"))
    assert main([bench]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("post:") and match in captured.err


@pytest.mark.parametrize("argv", [["detect"], [], ["ring", "clamp"], ["RING"]])
def test_main_usage(argv, capsys):
    assert main(argv) == 2
    assert "usage" in capsys.readouterr().err
