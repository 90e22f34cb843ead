"""Post scripts of the benches: figures that .meas cannot make, from the deck's wrdata file.

Run by signoff after each run of a deck, from the project's root, as `python3 -m hoard.post BENCH`;
it reads $SIGNOFF_DIR/BENCH.txt and prints each figure as `name = number`. A figure that cannot be
measured is not printed (signoff then counts its row as not measured, which fails), and the reason is
printed as a line starting with 'post:'; a missing or garbled file exits non-zero. A figure whose
value needs a reason, such as takeover = 0, is printed with that reason as a 'post:' note.

Each bench's figures come from a function NAME_figures(waves, out) that fills the dict out, tested
on synthetic waveforms in tests/test_post.py. The decks write their vectors under short names with
`let` (vin, vp, en, gb, il, imacro, vout, vddp, vrel, qt, sf, fs, vl, rt0, rs0, rf0, n0..n12),
whatever the hierarchy of the bench, and this module reads those names.
"""

import os
import sys

import numpy as np

from .measure import (MeasureError, crossings, first_crossing, frequency, integral, last_cycles,
                      least_swing, mean, peak_to_peak, switch_pulses, window)
from .wave import WaveError, read_wrdata

RACE_RINGS = ("rt0", "rs0", "rf0")  # tt, sf, fs race rings, one node each
STOPPED_MV = 10.0          # a race ring is stopped when it swings less than this (mV)
STOP_CYCLES = 12           # over the last 12 main-ring cycles of the record
HANDOVER_CYCLES = 375      # the race bench must run this many main-ring cycles past the hand-over
RING_CYCLES = 12           # the ring bench judges its last 12 cycles
CLAMP_CYCLES = 20          # the clamp's ripple over the last 20 ring periods
CLAMP_SETTLED_CYCLES = 25  # and its level over the last 25
RING_NODES = 13
RACE_SWING_CYCLES = 20     # the race bench reads the main ring's swing over its last 20 cycles

# Windows are counted in main-ring cycles (rising crossings of half the supply on node n0), so that
# each corner is judged over the same number of cycles whether its ring runs at 0.5 or 250 kHz.
# 375 cycles are 30 ms of the first cut's 12.5 kHz ring at tt.


def _ring_window(w, n):
    """(t0, t1): the last n whole cycles of main-ring node n0, at half the final supply."""
    return last_cycles(w.t, w["n0"], n, 0.5 * float(w["vin"][-1]))


class Figures(dict):
    """A bench's figures by name, numbers only, and notes: lines that explain a figure's value,
    which main() prints as 'post:' lines."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.notes = []


def _note(out, text):
    """Add a note to out; a plain dict keeps the figures only."""
    if isinstance(out, Figures):
        out.notes.append(text)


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


def _race_ring_swing(w, out):
    """ring_vpp_mv, the least peak-to-peak of the 13 main-ring nodes over the last 20 main-ring cycles
    of the record, and ring_vpp_worst_node. Cycles are counted on n0 - n1 rising through 0, which an
    uncompensated ring at a skewed corner crosses whatever its nodes' common level. A ring that does
    not make 20 cycles leaves both out, with a note."""
    t = w.t
    nodes = {"n%d" % k: w["n%d" % k] for k in range(RING_NODES)}
    try:
        t0, t1 = last_cycles(t, nodes["n0"] - nodes["n1"], RACE_SWING_CYCLES, 0.0)
        worst, vpp = least_swing(t, nodes, t0, t1)
    except MeasureError as e:
        _note(out, "race: no main-ring swing: %s" % e)
        return
    out["ring_vpp_mv"] = 1e3 * vpp
    out["ring_vpp_worst_node"] = int(worst[1:])


def race_figures(w, out=None):
    """Figures of the race bench (design review R3, R4).

    flags: number of latched flags at the end of the record, counted only when every race ring
    swings less than 10 mV over the last 12 main-ring cycles (else 0) and the record runs at least
    375 main-ring cycles past the hand-over (else 0). winner: 0 tt, 1 sf, 2 fs, -1 for none or several. t_race_ms: first time a
    flag passes half of VL while VL is above 0.05 V. t_handover_ms: last crossing of half the supply by the winner's race
    ring (the last ring to stop when there is no single winner). vl_min_v: least VL from the
    hand-over to the end. vl_end_v: VL at the end of the record. ring_vpp_mv and
    ring_vpp_worst_node: see _race_ring_swing. With no flag ever latched, flags (0), flags_set_end,
    winner, race_ring_swing_end_mv, vl_end_v and the ring's swing are filled in before MeasureError.
    """
    t = w.t
    t_end = float(t[-1])
    vin = w["vin"]
    half_supply = 0.5 * float(vin[-1])
    t_stop0, _ = _ring_window(w, STOP_CYCLES)
    swings = [1e3 * peak_to_peak(t, w[r], t_stop0, t_end)
              for r in RACE_RINGS]
    stopped = all(s < STOPPED_MV for s in swings)
    set_now = _flags_set_at(w, t_end)
    n_set = sum(set_now)
    winner = set_now.index(True) if n_set == 1 else -1
    out = {} if out is None else out
    flags, vl = _flag_levels(w)
    out["vl_end_v"] = float(vl[-1])
    _race_ring_swing(w, out)
    first = [x for x in _latch_times(w) if x is not None]
    if not first:
        # no flag at the end is a count of 0; the times need a latch
        out.update({"flags": 0, "flags_set_end": n_set, "winner": winner,
                    "race_ring_swing_end_mv": max(swings)})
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
    rises = crossings(t, w["n0"], half_supply, "rising")
    margin_cycles = int(np.count_nonzero(rises > t_handover))
    after = t >= t_handover
    vl_min = float(np.min(vl[after]))
    counted = n_set if (stopped and margin_cycles >= HANDOVER_CYCLES) else 0
    out.update({
        "flags": counted,
        "flags_set_end": n_set,
        "winner": winner,
        "t_race_ms": 1e3 * t_race,
        "t_handover_ms": 1e3 * t_handover,
        "race_margin_ms": 1e3 * margin,
        "race_margin_cycles": margin_cycles,
        "vl_min_v": vl_min,
        "race_ring_swing_end_mv": max(swings),
    })
    return out


def ring_figures(w, out=None):
    """Figures of the ring bench: vpp_mv, the least peak-to-peak of the 13 main-ring nodes over the
    last 12 cycles of node n0; freq_khz over the same cycles; flags_latched, 1 when exactly one flag
    is set at the window's start (the race is over before the window)."""
    t = w.t
    nodes = {"n%d" % k: w["n%d" % k] for k in range(RING_NODES)}
    t0, t1 = _ring_window(w, RING_CYCLES)
    worst, vpp = least_swing(t, nodes, t0, t1)
    f = RING_CYCLES / (t1 - t0)
    latched = 1 if sum(_flags_set_at(w, t0)) == 1 else 0
    out = {} if out is None else out
    out.update({"vpp_mv": 1e3 * vpp, "freq_khz": 1e-3 * f, "flags_latched": latched,
                "vpp_worst_node": int(worst[1:])})
    return out


def clamp_figures(w, out=None):
    """Figures of the clamp bench, which starts VP above the clamp's level and runs until VP settles:
    vp_max_v, the highest VP over the last 25 main-ring periods (the settled level, not the preset);
    vp_ripple_mv, VP's peak-to-peak over the last 20 periods (rising crossings of half the supply on
    ring node n0), and the ring's frequency over them."""
    t = w.t
    vp = w["vp"]
    t0, t1 = _ring_window(w, CLAMP_CYCLES)
    f = CLAMP_CYCLES / (t1 - t0)
    s0, s1 = _ring_window(w, CLAMP_SETTLED_CYCLES)
    _, vp_settled = window(t, vp, s0, float(t[-1]))
    out = {} if out is None else out
    out.update({"vp_max_v": float(np.max(vp_settled)),
                "vp_ripple_mv": 1e3 * peak_to_peak(t, vp, t0, t1), "ring_freq_khz": 1e-3 * f})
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


TAKEOVER_PULSES = 10   # counted switch pulses after VOUT passes VP that score a take-over
TAKEOVER_RISE = 0.1    # V: least VOUT rise over those pulses
VREL_SPREAD = 1e-6     # V: vrel holds one value per corner; a wider spread is a garbled column
EN_VP_RISE = 0.02      # V: the fire bench scores EN only once VP is this far above its start


def _release_voltage(w):
    """The corner's detector release voltage (V), from the bench's constant column vrel."""
    vrel = w["vrel"]
    if not np.all(np.isfinite(vrel)):
        raise MeasureError("vrel holds nan or inf")
    low, high = float(np.min(vrel)), float(np.max(vrel))
    if high - low > VREL_SPREAD:
        raise MeasureError("vrel is not constant (%.4g to %.4g V)" % (low, high))
    if low <= 0:
        raise MeasureError("vrel is %.4g V, not a release voltage" % low)
    return low


def _takeover(w, t_en, pulses, gate_level):
    """Whether the boost runs from its own output after EN rose at t_en, as (t_x, after, reasons).

    t_x is the first time VOUT rises past VP after t_en, and after is the number of counted pulses
    that rise after t_x. Both are None when VOUT never passes VP. reasons names each condition that
    failed and is empty on a take-over. The window ends at the gate's rising edge after the 10th
    counted pulse past t_x, or at the record's end.
    """
    t = w.t
    vout = w["vout"]
    vp = w["vp"]
    vddp = w["vddp"]
    vrel = _release_voltage(w)

    c = crossings(t, vout - vp, 0.0, "rising")
    c = c[c > t_en]
    if len(c) == 0:
        return None, None, ["VOUT never rose past VP after EN rose"]
    t_x = float(c[0])

    after = [p for p in pulses if p.counted and p.t_rise > t_x]
    t_w = float(t[-1])
    reasons = []
    if len(after) < TAKEOVER_PULSES:
        reasons.append("%d counted pulses after VOUT passed VP at %.4g ms, need %d"
                       % (len(after), 1e3 * t_x, TAKEOVER_PULSES))
    else:
        edges = crossings(t, w["gb"], gate_level, "rising")
        edges = edges[edges > after[TAKEOVER_PULSES - 1].t_rise]
        if len(edges):
            t_w = float(edges[0])

    drop = crossings(t, w["en"] - 0.5 * vp, 0.0, "falling")
    drop = drop[(drop > t_en) & (drop <= t_w)]
    if len(drop):
        reasons.append("EN fell at %.4g ms, inside the window ending at %.4g ms"
                       % (1e3 * drop[0], 1e3 * t_w))

    v_x, v_w = (float(v) for v in np.interp([t_x, t_w], t, vout))
    inside = vout[(t > t_x) & (t < t_w)]
    v_min = min(v_x, v_w, float(np.min(inside)) if len(inside) else v_x)
    if v_min < vrel:
        reasons.append("VOUT fell to %.4g V, below the release voltage %.4g V" % (v_min, vrel))
    if v_w < v_x + TAKEOVER_RISE:
        reasons.append("VOUT rose %.4g V over the window, need %g V" % (v_w - v_x, TAKEOVER_RISE))

    # The header alone cannot lift VDDP above VP, so only the selector feeding it from VOUT can.
    vddp_w = float(np.interp(t_w, t, vddp))
    vp_w = float(np.interp(t_w, t, vp))
    if not vddp_w > vp_w:
        reasons.append("VDDP %.4g V is not above VP %.4g V at the window's end" % (vddp_w, vp_w))
    return t_x, len(after), reasons


def _release(w, t_en):
    """The first time EN falls below half of VP after t_en (the detector's release), or None."""
    drop = crossings(w.t, w["en"] - 0.5 * w["vp"], 0.0, "falling")
    drop = drop[drop > t_en]
    return float(drop[0]) if len(drop) else None


def _first_burst(w, out, pulses, t_en, gate_level, t_step=0.0):
    """takeover, t_takeover_ms (only on a take-over), pulses_after_takeover, il_pk_ma and
    burst_pulses into out. The first burst runs from EN rising to the take-over, or to EN's first
    fall (the release), or to the end. A failed take-over leaves its reasons as a note."""
    t_x, after, reasons = _takeover(w, t_en, pulses, gate_level)
    out["takeover"] = 0 if reasons else 1
    if after is not None:
        out["pulses_after_takeover"] = after
    if reasons:
        _note(out, "takeover 0: " + "; ".join(reasons))
        t_last = _release(w, t_en)
        t_last = float(w.t[-1]) if t_last is None else t_last
    else:
        out["t_takeover_ms"] = 1e3 * (t_x - t_step)
        t_last = t_x
    burst = [p for p in pulses if t_en <= p.t_rise <= t_last]
    if burst:
        out["il_pk_ma"] = 1e3 * min(p.il_peak for p in burst)
        out["burst_pulses"] = len(burst)


def _false_en(w, t_en):
    """Why EN rising at t_en is no detection, as a list of reasons (empty for a real one).

    A real detection comes after the last flag has latched and after VP has risen 20 mV above its
    first sample. With the pump clocks stopped VP stays flat, and EN can still rise from the
    detector's preset.
    """
    t = w.t
    vp = w["vp"]
    reasons = []
    latch = [x for x in _latch_times(w) if x is not None]
    if not latch:
        reasons.append("no flag latched")
    elif max(latch) > t_en:
        reasons.append("EN rose at %.4g ms, before the last flag latched at %.4g ms"
                       % (1e3 * t_en, 1e3 * max(latch)))
    try:
        t_rise = first_crossing(t, vp, float(vp[0]) + EN_VP_RISE, "rising")
    except MeasureError:
        reasons.append("VP never rose %g mV above its start" % (1e3 * EN_VP_RISE))
    else:
        if t_rise > t_en:
            reasons.append("EN rose at %.4g ms, before VP rose %g mV above its start at %.4g ms"
                           % (1e3 * t_en, 1e3 * EN_VP_RISE, 1e3 * t_rise))
    return reasons


def _fire_cycles(w, out, pulses, t_en, t_step):
    """t_fire_ms, ring_freq_khz and cycles of the fire bench into out."""
    t = w.t
    counted = [p for p in pulses if p.counted]
    if not counted:
        raise MeasureError("fire: %d gate pulses, none reached 0.5 mA" % len(pulses))
    t_fire = counted[0].t_rise - t_step
    out["t_fire_ms"] = 1e3 * t_fire
    t_race = max(x for x in _latch_times(w) if x is not None)
    f = frequency(t, w["n0"], t_race, t_en, min_vpp=0.01)
    out["ring_freq_khz"] = 1e-3 * f
    out["cycles"] = t_fire * f


def fire_figures(w, out=None, gate_level=0.2, t_step=0.0):
    """Figures of the fire bench (design review R1, R8, R12, R13).

    t_fire_ms: TEG step to the first switch pulse (gate over gate_level and inductor current >= 0.5
    mA). cycles: t_fire times the main-ring frequency after the race (node n0, from the last flag's
    latching to EN rising). takeover: 1 when the boost runs from its own output (see _takeover),
    else 0 with the reasons as a note. t_takeover_ms: the time VOUT first passed VP after EN rose,
    reported only on a take-over. pulses_after_takeover: counted pulses after that crossing.
    il_pk_ma: the least inductor peak of the gate pulses from EN rising to the take-over, or to EN's
    first fall when there is no take-over (the first burst). vp_rise_ms: first time VP is 30 mV
    above its value at the start.
    EN rising before the last flag latched or before VP rose 20 mV is no detection. Then only
    vp_rise_ms and t_en_ms are given, and MeasureError names the missing event.
    A figure that cannot be measured does not hide the others: vp_rise_ms needs only VP, the
    take-over figures only EN, VOUT, VDDP, vrel and the gate pulses, and cycles also the ring. All
    that can be measured are filled in, then MeasureError gives the reasons for the rest; EN never
    rising leaves only vp_rise_ms.
    """
    t = w.t
    out = Figures() if out is None else out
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

    false_en = _false_en(w, t_en)
    if false_en:
        raise MeasureError("; ".join(failed + ["fire: false EN: " + "; ".join(false_en)]))

    try:
        _first_burst(w, out, pulses, t_en, gate_level, t_step)
    except MeasureError as e:
        failed.append("fire: takeover: %s" % e)
    try:
        _fire_cycles(w, out, pulses, t_en, t_step)
    except MeasureError as e:
        failed.append(str(e))
    if failed:
        raise MeasureError("; ".join(failed))
    return out


def coldstart_figures(w, out=None, gate_level=0.2):
    """Figures of the coldstart bench (design review R1, R5, R13): t_fire_ms, takeover,
    t_takeover_ms, pulses_after_takeover and il_pk_ma as in the fire bench, but without its check
    of a false EN; iin_mean_ua, the mean TEG current from the step (t = 0) to EN rising, and its
    split by branch: into the macro's VIN pin (iin_macro_ua) and into the boost path, inductor and
    Schottky to the output (iin_boost_ua); the charge drawn over the same span by each branch, in
    nC: q_pump_nc, q_drivers_nc (clock drivers), q_ring_nc (main ring with its taps), q_race_nc
    (corner race) and q_boost_nc, with q_total_nc their sum. The currents come first, so a take-over
    that cannot be scored does not hide them."""
    t = w.t
    out = Figures() if out is None else out
    t_en, pulses = _burst(w, gate_level)
    if t_en is None:
        raise MeasureError("coldstart: EN never rose")
    out["t_en_ms"] = 1e3 * t_en
    counted = [p for p in pulses if p.counted]
    if counted:
        out["t_fire_ms"] = 1e3 * counted[0].t_rise

    t0 = float(t[0])
    i_macro = w["imacro"]
    i_boost = w["il"]
    out["iin_macro_ua"] = 1e6 * mean(t, i_macro, t0, t_en)
    out["iin_boost_ua"] = 1e6 * mean(t, i_boost, t0, t_en)
    out["iin_mean_ua"] = out["iin_macro_ua"] + out["iin_boost_ua"]
    for name, vec in (("q_pump_nc", "ipump"), ("q_drivers_nc", "idrv"), ("q_ring_nc", "iring"),
                      ("q_race_nc", "irace"), ("q_boost_nc", "il")):
        out[name] = 1e9 * integral(t, w[vec], t0, t_en)
    out["q_total_nc"] = sum(out[n] for n in ("q_pump_nc", "q_drivers_nc", "q_ring_nc",
                                             "q_race_nc", "q_boost_nc"))

    try:
        _first_burst(w, out, pulses, t_en, gate_level)
    except MeasureError as e:
        raise MeasureError("coldstart: takeover: %s" % e) from None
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
    figures = Figures()
    try:
        BENCHES[bench](waves, figures)
        missing = None
    except (MeasureError, KeyError) as e:
        missing = e
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    for note in figures.notes:
        print("post: %s" % note)
    if missing is not None:
        # the figures not printed are 'not measured' for signoff, which fails their rows
        print("post: %s: stopped before the remaining figures: %s" % (bench, missing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
