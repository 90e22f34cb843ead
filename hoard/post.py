"""Post scripts of the benches: figures that .meas cannot make, from the deck's wrdata file.

Run by signoff after each run of a deck, from the project's root, as `python3 -m hoard.post BENCH`;
it reads $SIGNOFF_DIR/BENCH.txt and prints each figure as `name = number`. A figure that cannot be
measured is not printed (signoff then counts its row as not measured, which fails), and the reason is
printed as a line starting with 'post:'; a missing or garbled file exits non-zero.

Each bench's figures come from a function NAME_figures(waves, out) that fills the dict out, tested
on synthetic waveforms in tests/test_post.py. The decks write their vectors under short names with
`let` (vin, vp, en, gb, il, imacro, vout, qt, sf, fs, vl, rt0, rs0, rf0, n0..n12), whatever the
hierarchy of the bench, and this module reads those names.
"""

import os
import sys

import numpy as np

from .measure import (MeasureError, crossings, first_crossing, frequency, least_swing, mean,
                      peak_to_peak, switch_pulses)
from .wave import WaveError, read_wrdata

RACE_RINGS = ("rt0", "rs0", "rf0")  # tt, sf, fs race rings, one node each
STOPPED_MV = 10.0          # a race ring is stopped when it swings less than this (mV)
STOP_WINDOW = 1e-3         # over the last 1 ms of the record (s)
HANDOVER_MARGIN = 30e-3    # the race bench must run this long past the hand-over (s)
RING_WINDOW = 2e-3         # the ring bench judges its last 2 ms (s)
RING_NODES = 13


def _flag_levels(w):
    """The three latched flags (tt, sf, fs) and the flag rail VL, as arrays."""
    return (w["qt"], w["sf"], w["fs"]), w["vl"]


VL_MIN = 0.05  # V: a flag counts as latched only where VL is above this (no power-up glitch)


def _latch_times(w):
    """For each flag (tt, sf, fs), the first time it rises past half of VL while VL > 0.05 V, or None.
    While VL first rises from 0 V every node sits within a few mV of 0 and a flag can read above
    VL/2 without any latch having set."""
    t = w.t
    flags, vl = _flag_levels(w)
    times = []
    for q in flags:
        c = [x for x in crossings(t, q - 0.5 * vl, 0.0, "rising")
             if float(np.interp(x, t, vl)) > VL_MIN]
        times.append(float(c[0]) if c else None)
    return times


def _flags_set_at(w, t_at):
    """Which of the tt, sf, fs flags are above half of VL at time t_at (booleans)."""
    t = w.t
    flags, vl = _flag_levels(w)
    half = 0.5 * float(np.interp(t_at, t, vl))
    return [float(np.interp(t_at, t, q)) > half for q in flags]


def race_figures(w, out=None):
    """Figures of the race bench (design review R3, R4).

    flags: number of latched flags at the end of the record, counted only when every race ring
    swings less than 10 mV over the last 1 ms (else 0) and the record runs at least 30 ms past the
    hand-over (else 0). winner: 0 tt, 1 sf, 2 fs, -1 for none or several. t_race_ms: first time a
    flag passes half of VL while VL is above 0.05 V. t_handover_ms: last crossing of half the supply by the winner's race
    ring (the last ring to stop when there is no single winner). vl_min_v: least VL from the
    hand-over to the end.
    """
    t = w.t
    t_end = float(t[-1])
    vin = w["vin"]
    half_supply = 0.5 * float(vin[-1])
    swings = [1e3 * peak_to_peak(t, w[r], t_end - STOP_WINDOW, t_end)
              for r in RACE_RINGS]
    stopped = all(s < STOPPED_MV for s in swings)
    set_now = _flags_set_at(w, t_end)
    n_set = sum(set_now)
    winner = set_now.index(True) if n_set == 1 else -1
    flags, vl = _flag_levels(w)
    first = [x for x in _latch_times(w) if x is not None]
    if not first:
        raise MeasureError("race: no flag ever passed half of VL (with VL above 0.05 V)")
    t_race = min(first)
    rings = [winner] if winner >= 0 else [0, 1, 2]
    lasts = []
    for k in rings:
        c = crossings(t, w[RACE_RINGS[k]], half_supply, "both")
        if len(c) == 0:
            raise MeasureError("race: ring %s never crossed half the supply" % RACE_RINGS[k])
        lasts.append(float(c[-1]))
    t_handover = max(lasts)
    margin = t_end - t_handover
    after = t >= t_handover
    vl_min = float(np.min(vl[after]))
    counted = n_set if (stopped and margin >= HANDOVER_MARGIN) else 0
    out = {} if out is None else out
    out.update({
        "flags": counted,
        "flags_set_end": n_set,
        "winner": winner,
        "t_race_ms": 1e3 * t_race,
        "t_handover_ms": 1e3 * t_handover,
        "race_margin_ms": 1e3 * margin,
        "vl_min_v": vl_min,
        "race_ring_swing_end_mv": max(swings),
    })
    return out


def ring_figures(w, out=None):
    """Figures of the ring bench: vpp_mv, the least peak-to-peak of the 13 main-ring nodes over the
    last 2 ms; freq_khz from node n0 over the same window; flags_latched, 1 when exactly one flag is
    set at the window's start (the race is over before the window)."""
    t = w.t
    t1 = float(t[-1])
    t0 = t1 - RING_WINDOW
    nodes = {"n%d" % k: w["n%d" % k] for k in range(RING_NODES)}
    worst, vpp = least_swing(t, nodes, t0, t1)
    f = frequency(t, nodes["n0"], t0, t1, min_vpp=0.01)
    latched = 1 if sum(_flags_set_at(w, t0)) == 1 else 0
    out = {} if out is None else out
    out.update({"vpp_mv": 1e3 * vpp, "freq_khz": 1e-3 * f, "flags_latched": latched,
                "vpp_worst_node": int(worst[1:])})
    return out


def clamp_figures(w, out=None):
    """Figures of the clamp bench: vp_max_v, the highest VP of the run; vp_ripple_mv, VP's
    peak-to-peak over the last 20 main-ring periods (the period measured on ring node n0 over the
    last 2 ms)."""
    t = w.t
    t1 = float(t[-1])
    vp = w["vp"]
    f = frequency(t, w["n0"], t1 - RING_WINDOW, t1, min_vpp=0.01)
    t0 = t1 - 20.0 / f
    out = {} if out is None else out
    out.update({"vp_max_v": float(np.max(vp)), "vp_ripple_mv": 1e3 * peak_to_peak(t, vp, t0, t1),
                "ring_freq_khz": 1e-3 * f})
    return out


EN_MIN_VP = 0.3  # V: EN counts as risen only where VP is above this (no power-up glitch)


def _burst(w, gate_level):
    """Switch pulses of the record and the time EN first rises past half of VP while VP is above
    0.3 V (at power-up both are a few mV, and EN > VP/2 there is no detection)."""
    t = w.t
    en = w["en"]
    vp = w["vp"]
    rises = crossings(t, en - 0.5 * vp, 0.0, "rising")
    rises = [r for r in rises if float(np.interp(r, t, vp)) > EN_MIN_VP]
    t_en = float(rises[0]) if rises else None
    pulses = switch_pulses(t, w["gb"], w["il"], gate_level)
    return t_en, pulses


def _takeover(w, t_en):
    """Time VOUT first passes VP after EN rose, and whether EN stayed high until then (1/0)."""
    t = w.t
    vout = w["vout"]
    vp = w["vp"]
    en = w["en"]
    c = crossings(t, vout - vp, 0.0, "rising")
    c = c[c > t_en]
    if len(c) == 0:
        return None, 0
    t_to = float(c[0])
    drop = crossings(t, en - 0.5 * vp, 0.0, "falling")
    released = bool(np.any((drop > t_en) & (drop < t_to)))
    return t_to, 0 if released else 1


def _release(w, t_en):
    """The first time EN falls below half of VP after t_en (the detector's release), or None."""
    drop = crossings(w.t, w["en"] - 0.5 * w["vp"], 0.0, "falling")
    drop = drop[drop > t_en]
    return float(drop[0]) if len(drop) else None


def _first_burst(w, out, pulses, t_en, t_step=0.0):
    """takeover, t_takeover_ms (only on a take-over), il_pk_ma and burst_pulses into out: the first
    burst runs from EN rising to the take-over, or to EN's first fall (the release), or to the end."""
    t_to, ok = _takeover(w, t_en)
    out["takeover"] = ok
    if ok:
        out["t_takeover_ms"] = 1e3 * (t_to - t_step)
        t_last = t_to
    else:
        t_last = _release(w, t_en)
        t_last = float(w.t[-1]) if t_last is None else t_last
    burst = [p for p in pulses if t_en <= p.t_rise <= t_last]
    if burst:
        out["il_pk_ma"] = 1e3 * min(p.il_peak for p in burst)
        out["burst_pulses"] = len(burst)


def _fire_cycles(w, out, pulses, t_en, t_step):
    """t_fire_ms, ring_freq_khz and cycles of the fire bench into out."""
    t = w.t
    counted = [p for p in pulses if p.counted]
    if not counted:
        raise MeasureError("fire: %d gate pulses, none reached 0.5 mA" % len(pulses))
    t_fire = counted[0].t_rise - t_step
    out["t_fire_ms"] = 1e3 * t_fire
    latch = [x for x in _latch_times(w) if x is not None]
    if not latch:
        raise MeasureError("fire: no flag latched")
    t_race = max(latch)
    f = frequency(t, w["n0"], t_race, t_en, min_vpp=0.01)
    out["ring_freq_khz"] = 1e-3 * f
    out["cycles"] = t_fire * f


def fire_figures(w, out=None, gate_level=0.2, t_step=0.0):
    """Figures of the fire bench (design review R1, R8).

    t_fire_ms: TEG step to the first switch pulse (gate over gate_level and inductor current >= 0.5
    mA). cycles: t_fire times the main-ring frequency after the race (node n0, from the last flag's
    latching to EN rising). takeover: 1 when VOUT passes VP after EN rose and before EN fell (the
    detector's release). t_takeover_ms: that crossing (not reported when takeover is 0). il_pk_ma:
    the least inductor peak of the gate pulses from EN rising to the take-over, or to EN's first
    fall when there is no take-over (the first burst). vp_rise_ms: first time VP is 30 mV above its
    value at the start.
    A figure that cannot be measured does not hide the others: vp_rise_ms needs only VP, the
    take-over figures only EN, VOUT and the gate pulses, and cycles also the flags and the ring. All
    that can be measured are filled in, then MeasureError gives the reasons for the rest; EN never
    rising leaves only vp_rise_ms.
    """
    t = w.t
    out = {} if out is None else out
    failed = []
    vp = w["vp"]
    try:
        out["vp_rise_ms"] = 1e3 * first_crossing(t, vp, float(vp[0]) + 0.03, "rising")
    except MeasureError as e:
        failed.append("fire: vp_rise_ms: %s" % e)
    t_en, pulses = _burst(w, gate_level)
    if t_en is None:
        raise MeasureError("; ".join(failed + ["fire: EN never rose"]))
    out["t_en_ms"] = 1e3 * t_en
    _first_burst(w, out, pulses, t_en, t_step)
    try:
        _fire_cycles(w, out, pulses, t_en, t_step)
    except MeasureError as e:
        failed.append(str(e))
    if failed:
        raise MeasureError("; ".join(failed))
    return out


def coldstart_figures(w, out=None, gate_level=0.2):
    """Figures of the coldstart bench (design review R1, R5): t_fire_ms, t_takeover_ms as in the fire
    bench; iin_mean_ua, the mean TEG current from the step (t = 0) to EN rising, and its split by
    branch: into the macro's VIN pin (iin_macro_ua) and into the boost path, inductor and
    Schottky to the output (iin_boost_ua); il_pk_ma, the least inductor peak of the gate pulses from
    EN rising to the take-over (or to EN's first fall, or the end, without one)."""
    t = w.t
    out = {} if out is None else out
    t_en, pulses = _burst(w, gate_level)
    if t_en is None:
        raise MeasureError("coldstart: EN never rose")
    out["t_en_ms"] = 1e3 * t_en
    counted = [p for p in pulses if p.counted]
    if counted:
        out["t_fire_ms"] = 1e3 * counted[0].t_rise
    _first_burst(w, out, pulses, t_en)
    t0 = float(t[0])
    i_macro = w["imacro"]
    i_boost = w["il"]
    out["iin_macro_ua"] = 1e6 * mean(t, i_macro, t0, t_en)
    out["iin_boost_ua"] = 1e6 * mean(t, i_boost, t0, t_en)
    out["iin_mean_ua"] = out["iin_macro_ua"] + out["iin_boost_ua"]
    return out


BENCHES = {"race": race_figures, "ring": ring_figures, "clamp": clamp_figures,
           "fire": fire_figures, "coldstart": coldstart_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print("post: usage: python3 -m hoard.post {%s}" % "|".join(BENCHES), file=sys.stderr)
        return 2
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, bench + ".txt")
    try:
        waves = read_wrdata(path)
    except WaveError as e:
        print("post: %s" % e, file=sys.stderr)
        return 1
    figures = {}
    try:
        BENCHES[bench](waves, figures)
        missing = None
    except (MeasureError, KeyError) as e:
        missing = e
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    if missing is not None:
        # the figures not printed are 'not measured' for signoff, which fails their rows
        print("post: %s: stopped before the remaining figures: %s" % (bench, missing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
