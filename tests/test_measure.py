"""hoard.measure: known answers on synthetic waveforms, both orders where a worst is picked,
and bad input that must raise."""
import numpy as np
import pytest

from hoard.measure import (
    MeasureError, Pulse, crossings, cycle_count, first_crossing, first_switch_pulse, frequency,
    integral, last_cycles, least_swing, mean, mean_by_branch, peak_to_peak, switch_pulses,
    switching_frequency, window,
)

US = 1e-6
MA = 1e-3


# ---- synthetic waveforms --------------------------------------------------------------------------

def square_12k5(lo=0.0, hi=1.0, t_end=1e-3, step=0.1 * US):
    """12.5 kHz (80 us) square wave with unequal times: low, 1 us rising edge starting at 10 us,
    high until 30 us, 1 us falling edge, low to 80 us. Mid-level crossings: rising at
    10.5 us + k*80 us, falling at 30.5 us + k*80 us."""
    t = np.arange(int(round(t_end / step)) + 1) * step
    phase = np.mod(t, 80 * US)
    shape = np.interp(phase, np.array([0, 10, 11, 30, 31, 80]) * US, [0, 0, 1, 1, 0, 0])
    return t, lo + (hi - lo) * shape


def integer_square():
    """t = 0..40 s in 1 s steps; y = 1 where t mod 10 is 3, 4 or 5, else 0.
    Rising crossings of 0.5 at exactly 2.5, 12.5, 22.5, 32.5 s; falling at 5.5, 15.5, ..."""
    t = np.arange(41, dtype=float)
    y = np.isin(np.mod(t, 10), [3, 4, 5]).astype(float)
    return t, y


def clustered_grid(period=100 * US, periods=10):
    """Non-uniform grid: 0.1 us steps in the first half of each period, 2 us in the second."""
    parts = []
    for k in range(periods):
        parts.append(k * period + np.arange(500) * 0.1 * US)
        parts.append(k * period + 50 * US + np.arange(25) * 2 * US)
    parts.append([periods * period])
    return np.concatenate(parts)


# ---- window, peak_to_peak, least_swing ------------------------------------------------------------

def test_window_is_closed_interval():
    t = np.arange(11.0)
    y = t * 2
    tw, yw = window(t, y, 2, 5)
    np.testing.assert_array_equal(tw, [2, 3, 4, 5])
    np.testing.assert_array_equal(yw, [4, 6, 8, 10])


@pytest.mark.parametrize("t0, t1, match", [
    (2.5, 4.5, "2 samples"),     # too few samples
    (3.2, 3.8, "0 samples"),     # empty
    (5, 5, "empty window"),
    (6, 2, "empty window"),
    (-1, 5, "outside"),
    (5, 11, "outside"),
])
def test_window_errors(t0, t1, match):
    t = np.arange(11.0)
    with pytest.raises(MeasureError, match=match):
        window(t, t, t0, t1)


@pytest.mark.parametrize("t, y", [
    (np.arange(5.0), np.arange(4.0)),                       # length mismatch
    (np.arange(5.0), np.array([0, 1, np.nan, 3, 4.0])),     # nan
    (np.array([0, 1, 3, 2, 4.0]), np.arange(5.0)),          # t decreasing
    (np.array([0.0]), np.array([1.0])),                     # one sample
])
def test_bad_arrays_raise(t, y):
    with pytest.raises(MeasureError):
        peak_to_peak(t, y, 0, 4)


def test_peak_to_peak_sine_and_window():
    t = np.linspace(0, 1e-3, 1001)
    y = 0.05 + 0.3 * np.sin(2 * np.pi * 5e3 * t)
    y[t > 0.9e-3] += 5.0          # a spike outside the window must not count
    assert peak_to_peak(t, y, 0, 0.8e-3) == pytest.approx(0.6, rel=1e-3)
    assert peak_to_peak(t, y, 0, 1e-3) > 5


def _two_swings():
    t = np.linspace(0, 1e-3, 1001)
    small = 0.05 * np.sin(2 * np.pi * 5e3 * t)      # vpp 0.1
    big = 0.2 * np.sin(2 * np.pi * 5e3 * t + 1.0)   # vpp 0.4
    mid = 0.1 * np.sin(2 * np.pi * 5e3 * t + 2.0)   # vpp 0.2
    return t, small, mid, big


def test_least_swing_small_first():
    t, small, mid, big = _two_swings()
    name, vpp = least_swing(t, {"n1": small, "n2": mid, "n3": big}, 0, 1e-3)
    assert name == "n1" and vpp == pytest.approx(0.1, rel=1e-3)


def test_least_swing_small_last():
    t, small, mid, big = _two_swings()
    name, vpp = least_swing(t, {"n1": big, "n2": mid, "n3": small}, 0, 1e-3)
    assert name == "n3" and vpp == pytest.approx(0.1, rel=1e-3)


def test_least_swing_small_middle():
    t, small, mid, big = _two_swings()
    name, vpp = least_swing(t, {"a": big, "b": small, "c": mid}, 0, 1e-3)
    assert name == "b" and vpp == pytest.approx(0.1, rel=1e-3)


def test_least_swing_errors():
    t, small, mid, big = _two_swings()
    with pytest.raises(MeasureError, match="no signals"):
        least_swing(t, {}, 0, 1e-3)
    with pytest.raises(MeasureError, match="bad"):
        least_swing(t, {"ok": small, "bad": big[:-1]}, 0, 1e-3)


# ---- crossings ------------------------------------------------------------------------------------

def test_ramp_crossing_exact():
    t = np.linspace(0, 1e-3, 11)            # coarse: 100 us steps
    up = t / 1e-3                           # 0 -> 1 V over 1 ms
    assert first_crossing(t, up, 0.37) == pytest.approx(0.37e-3, rel=1e-3)
    np.testing.assert_allclose(crossings(t, up, 0.37, "rising"), [0.37e-3], rtol=1e-3)
    assert len(crossings(t, up, 0.37, "falling")) == 0
    down = 1 - up
    assert first_crossing(t, down, 0.37, "falling") == pytest.approx(0.63e-3, rel=1e-3)
    assert len(crossings(t, down, 0.37, "rising")) == 0
    with pytest.raises(MeasureError, match="no rising crossing"):
        first_crossing(t, down, 0.37, "rising")


def test_square_rising_vs_falling_first_crossing():
    t, y = square_12k5()
    assert first_crossing(t, y, 0.5, "rising") == pytest.approx(10.5 * US, rel=1e-3)
    assert first_crossing(t, y, 0.5, "falling") == pytest.approx(30.5 * US, rel=1e-3)
    assert first_crossing(t, y, 0.5, "both") == pytest.approx(10.5 * US, rel=1e-3)
    assert first_crossing(t, y, 0.5, "rising", after=12 * US) == pytest.approx(90.5 * US, rel=1e-3)
    assert first_crossing(t, y, 0.5, "falling", after=31 * US) == pytest.approx(110.5 * US, rel=1e-3)
    assert len(crossings(t, y, 0.5, "rising")) == 13
    assert len(crossings(t, y, 0.5, "falling")) == 13
    assert len(crossings(t, y, 0.5, "both")) == 26


def test_crossing_level_moves_time():
    t, y = square_12k5()
    # on the 1 us edge from 10 to 11 us, level 0.25 is reached at 10.25 us
    assert first_crossing(t, y, 0.25) == pytest.approx(10.25 * US, rel=1e-3)
    # falling edge 30..31 us: 0.25 is reached at 30.75 us
    assert first_crossing(t, y, 0.25, "falling") == pytest.approx(30.75 * US, rel=1e-3)


def test_crossing_negative_signal():
    t = np.linspace(0, 1.0, 101)
    y = -2.0 + 4.0 * t                     # -2 V -> +2 V, crosses -1 V at 0.25 s
    assert first_crossing(t, y, -1.0) == pytest.approx(0.25, rel=1e-3)
    assert first_crossing(t, y, 1.0) == pytest.approx(0.75, rel=1e-3)


def test_crossing_at_sample_and_repeated_time():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 0.5, 1.0, 1.0])
    assert first_crossing(t, y, 0.5) == 1.0   # sample equal to level: exactly its time
    t = np.array([0.0, 1.0, 1.0, 2.0])        # breakpoint: time repeated, value jumps
    y = np.array([0.0, 0.0, 1.0, 1.0])
    assert first_crossing(t, y, 0.5) == 1.0


def test_crossing_bad_edge_and_never():
    t, y = square_12k5()
    with pytest.raises(MeasureError, match="edge"):
        crossings(t, y, 0.5, "up")
    with pytest.raises(MeasureError):
        first_crossing(t, y, 2.0)
    with pytest.raises(MeasureError):
        first_crossing(t, y, 0.5, after=2e-3)


# ---- frequency, cycle_count -----------------------------------------------------------------------

def test_frequency_square_12k5():
    t, y = square_12k5(lo=0.2, hi=0.3)       # default level: 0.25
    assert frequency(t, y, 0, 1e-3) == pytest.approx(12.5e3, rel=0.005)
    assert frequency(t, y, 0, 1e-3, level=0.22) == pytest.approx(12.5e3, rel=0.005)


def test_frequency_sine_nonuniform():
    rng = np.random.default_rng(1)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.05 * US, 0.5 * US, 4000))))
    y = 0.1 * np.sin(2 * np.pi * 12.5e3 * t + 0.3)
    assert frequency(t, y, 0.1e-3, t[-1]) == pytest.approx(12.5e3, rel=0.005)


def test_frequency_errors():
    t, y = square_12k5()
    with pytest.raises(MeasureError, match="1 rising"):
        frequency(t, y, 0, 80 * US)              # one rising edge (10.5 us)
    with pytest.raises(MeasureError, match="flat"):
        frequency(t, np.full_like(t, 0.1), 0, 1e-3)
    with pytest.raises(MeasureError, match="min_vpp"):
        frequency(t, 1e-6 * y, 0, 1e-3, min_vpp=0.01)   # a dead node's noise
    assert frequency(t, 1e-6 * y, 0, 1e-3) == pytest.approx(12.5e3, rel=0.005)


def test_frequency_integer_square():
    t, y = integer_square()
    assert frequency(t, y, 0, 40) == pytest.approx(0.1, rel=1e-12)


def test_cycle_count_square_12k5():
    t, y = square_12k5()
    assert cycle_count(t, y, 0, 1e-3) == 12          # rising edges at 10.5 .. 970.5 us


@pytest.mark.parametrize("t0, t1, cycles", [
    (0, 40, 3),        # edges 2.5, 12.5, 22.5, 32.5
    (2.5, 32.5, 3),    # edges exactly at both ends count
    (2.6, 32.5, 2),    # first edge just outside
    (2.5, 32.4, 2),    # last edge just outside
    (3, 13, 0),        # one edge: no whole cycle
    (12.5, 12.5 + 9.9, 0),
])
def test_cycle_count_window_ends(t0, t1, cycles):
    t, y = integer_square()
    assert cycle_count(t, y, t0, t1, level=0.5) == cycles


@pytest.mark.parametrize("n, t0", [(1, 22.5), (2, 12.5), (3, 2.5)])
def test_last_cycles_integer_square(n, t0):
    # rising edges at 2.5, 12.5, 22.5, 32.5 (record to 40): the window ends at the last one
    t, y = integer_square()
    assert last_cycles(t, y, n, 0.5) == (pytest.approx(t0), pytest.approx(32.5))


def test_last_cycles_square_12k5_unequal_times():
    t, y = square_12k5()                         # rising at 10.5 .. 970.5 us, falling at 31.5 ..
    t0, t1 = last_cycles(t, y, 12, 0.5)
    assert t1 == pytest.approx(970.5 * US, abs=0.01 * US)
    assert t0 == pytest.approx(10.5 * US, abs=0.01 * US)   # a falling edge would give 31.5 us


def test_last_cycles_errors():
    t, y = integer_square()
    with pytest.raises(MeasureError, match="need 5"):
        last_cycles(t, y, 4, 0.5)                # four rising edges hold only three cycles
    with pytest.raises(MeasureError, match="at least 1"):
        last_cycles(t, y, 0, 0.5)
    with pytest.raises(MeasureError, match="need 2"):
        last_cycles(t, np.zeros_like(t), 1, 0.5)


def test_cycle_count_no_edge_raises():
    t, y = integer_square()
    with pytest.raises(MeasureError, match="no rising"):
        cycle_count(t, y, 3, 12, level=0.5)
    with pytest.raises(MeasureError):
        cycle_count(t, np.zeros_like(t), 0, 40)


# ---- mean, integral, mean_by_branch --------------------------------------------------------------

def ramp_nonuniform():
    t = np.array([0, .1, .2, .3, .4, .5, .6, .7, .8, .9, 1, 2, 3, 4])
    return t, t.copy()


def test_mean_nonuniform_ramp():
    t, y = ramp_nonuniform()
    assert np.mean(y) == pytest.approx(1.0357, rel=1e-3)      # the plain mean is wrong
    assert mean(t, y, 0, 4) == pytest.approx(2.0, rel=1e-9)
    # window ends between samples are interpolated: integral of t dt from 0.25 to 3.5
    assert integral(t, y, 0.25, 3.5) == pytest.approx((3.5 ** 2 - 0.25 ** 2) / 2, rel=1e-9)
    assert mean(t, y, 0.25, 3.5) == pytest.approx(1.875, rel=1e-9)


def test_integral_constant_and_sign():
    t = np.arange(0, 4.5, 0.5)
    assert integral(t, np.full_like(t, 2.0), 1, 3) == pytest.approx(4.0)
    assert integral(t, np.full_like(t, -1.0), 1, 3) == pytest.approx(-2.0)
    assert mean(t, np.full_like(t, -1.0), 1, 3) == pytest.approx(-1.0)


def test_mean_current_dc_plus_ripple_nonuniform():
    t = clustered_grid()
    i = 2 * MA + 0.5 * MA * np.sin(2 * np.pi * 10e3 * t)   # positive half sampled densely
    assert abs(np.mean(i) / (2 * MA) - 1) > 0.05            # the plain mean is wrong
    assert mean(t, i, 0, 1e-3) == pytest.approx(2 * MA, rel=1e-3)


def test_mean_negative_current():
    t = clustered_grid()
    i = -3 * MA + 0.5 * MA * np.sin(2 * np.pi * 10e3 * t)
    assert mean(t, i, 0, 1e-3) == pytest.approx(-3 * MA, rel=1e-3)


def test_mean_errors():
    t, y = ramp_nonuniform()
    with pytest.raises(MeasureError):
        mean(t, y, 2.5, 3.5)          # only one sample inside
    with pytest.raises(MeasureError):
        mean(t, y, 1, 5)              # beyond the record
    with pytest.raises(MeasureError):
        integral(t, y, 3, 1)


def test_mean_by_branch():
    t = clustered_grid()
    a = 2 * MA + 0.5 * MA * np.sin(2 * np.pi * 10e3 * t)
    b = np.full_like(t, -0.5 * MA)
    out = mean_by_branch(t, {"a": a, "b": b}, 0, 1e-3)
    assert set(out) == {"a", "b", "total"}
    assert out["a"] == pytest.approx(2 * MA, rel=1e-3)
    assert out["b"] == pytest.approx(-0.5 * MA, rel=1e-9)
    assert out["total"] == pytest.approx(1.5 * MA, rel=1e-3)
    assert out["total"] == pytest.approx(mean(t, a + b, 0, 1e-3), rel=1e-9)


def test_mean_by_branch_errors():
    t = clustered_grid()
    with pytest.raises(MeasureError):
        mean_by_branch(t, {}, 0, 1e-3)
    with pytest.raises(MeasureError, match="total"):
        mean_by_branch(t, {"total": t}, 0, 1e-3)
    with pytest.raises(MeasureError, match="short"):
        mean_by_branch(t, {"ok": t, "short": t[:-3]}, 0, 1e-3)


# ---- switch pulses --------------------------------------------------------------------------------

def boost(peaks=(0.3, 0.8), gate_starts_high=False, sign=1.0):
    """Gate pulses: rise 10 us (to 12 us), rise 40 us (to 45 us), and a last one rising at
    90 us that never falls. 20 ns linear gate edges, so crossings of 0.5 V are at 10.01,
    12.01, 40.01, 45.01 and 90.01 us. The inductor current ramps during each pulse to
    peaks[0] / peaks[1] mA at the gate fall, back to 0 within 2 / 5 us, then rings damped
    (0.1 mA); during the unfinished last pulse it ramps to 1 mA."""
    t = np.arange(10001) * 0.01 * US
    gx = np.array([0, 10, 10.02, 12, 12.02, 40, 40.02, 45, 45.02, 90, 90.02, 100]) * US
    gy = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1.0])
    if gate_starts_high:
        gx = np.concatenate(([0, 3 * US, 3.02 * US], gx[1:]))
        gy = np.concatenate(([1, 1, 0], gy[1:]))
    gate = np.interp(t, gx, gy)
    ix = np.array([0, 10.01, 12.01, 14, 40.01, 45.01, 50, 90.01, 100]) * US
    iy = np.array([0, 0, peaks[0], 0, 0, peaks[1], 0, 0, 1.0]) * MA
    il = np.interp(t, ix, iy)
    for t_end in (14 * US, 50 * US):
        after = t > t_end
        dt = t[after] - t_end
        il[after] += 0.1 * MA * np.exp(-dt / (3 * US)) * np.sin(2 * np.pi * 500e3 * dt)
    return t, gate, sign * il


def test_switch_pulses_only_the_big_one_counts():
    t, gate, il = boost((0.3, 0.8))
    p = switch_pulses(t, gate, il, 0.5)
    assert len(p) == 2                                  # the unfinished last pulse is dropped
    assert isinstance(p[0], Pulse)
    assert p[0].t_rise == pytest.approx(10.01 * US, rel=1e-4)
    assert p[0].t_fall == pytest.approx(12.01 * US, rel=1e-4)
    assert p[0].width == pytest.approx(2.0 * US, rel=1e-3)
    assert p[0].il_peak == pytest.approx(0.3 * MA, rel=0.01)
    assert not p[0].counted
    assert p[1].t_rise == pytest.approx(40.01 * US, rel=1e-4)
    assert p[1].width == pytest.approx(5.0 * US, rel=1e-3)
    # the window ends at the next gate rise: the last pulse's 1 mA must not leak in
    assert p[1].il_peak == pytest.approx(0.8 * MA, rel=0.01)
    assert p[1].counted
    first = first_switch_pulse(t, gate, il, 0.5)
    assert first.t_rise == pytest.approx(40.01 * US, rel=1e-4)
    with pytest.raises(MeasureError, match="1 counted"):
        switching_frequency(p)


def test_switch_pulses_big_one_first():
    t, gate, il = boost((0.8, 0.3))
    p = switch_pulses(t, gate, il, 0.5)
    assert [q.counted for q in p] == [True, False]
    assert p[0].il_peak == pytest.approx(0.8 * MA, rel=0.01)
    assert p[1].il_peak == pytest.approx(0.3 * MA, rel=0.01)
    assert first_switch_pulse(t, gate, il, 0.5).t_rise == pytest.approx(10.01 * US, rel=1e-4)


def test_switch_pulses_il_min_parameter():
    t, gate, il = boost((0.3, 0.8))
    assert [q.counted for q in switch_pulses(t, gate, il, 0.5, il_min=0.2 * MA)] == [True, True]
    assert [q.counted for q in switch_pulses(t, gate, il, 0.5, il_min=0.9 * MA)] == [False, False]


def test_switch_pulses_negative_current_never_counts():
    t, gate, il = boost((0.3, 0.8), sign=-1.0)           # -0.8 mA: large, but the wrong sign
    p = switch_pulses(t, gate, il, 0.5)
    assert len(p) == 2 and not any(q.counted for q in p)
    assert p[1].il_peak < 0.5 * MA
    with pytest.raises(MeasureError, match="no switch pulse"):
        first_switch_pulse(t, gate, il, 0.5)


def test_switch_pulses_peak_is_signed_not_magnitude():
    # the current sits below -0.6 mA all the time: its magnitude exceeds 0.5 mA, its
    # signed maximum does not, so nothing counts
    t, gate, il = boost((0.3, 0.8), sign=-1.0)
    il = il - 0.6 * MA - 0.1 * MA
    p = switch_pulses(t, gate, il, 0.5)
    assert all(q.il_peak < -0.5 * MA for q in p)
    assert not any(q.counted for q in p)


def test_switch_pulses_gate_high_at_start_dropped():
    t, gate, il = boost((0.3, 0.8), gate_starts_high=True)
    p = switch_pulses(t, gate, il, 0.5)
    assert [round(q.t_rise / US, 2) for q in p] == [10.01, 40.01]


def test_switch_pulses_none():
    t = np.arange(1001) * 0.1 * US
    p = switch_pulses(t, np.zeros_like(t), np.zeros_like(t), 0.5)
    assert p == []
    with pytest.raises(MeasureError, match="no switch pulse"):
        first_switch_pulse(t, np.zeros_like(t), np.zeros_like(t), 0.5)


def pulse_train(peaks_ma, period=10 * US, width=2 * US):
    """One gate pulse per period starting at 5 us; il ramps to peaks_ma[k] at the gate fall."""
    n = len(peaks_ma)
    t = np.arange(int(round(n * period / (0.01 * US))) + 1) * 0.01 * US
    gx, gy, ix, iy = [0.0], [0.0], [0.0], [0.0]
    for k, pk in enumerate(peaks_ma):
        r = 5 * US + k * period
        gx += [r, r + 20e-9, r + width, r + width + 20e-9]
        gy += [0, 1, 1, 0]
        ix += [r, r + width, r + width + 2 * US]
        iy += [0, pk * MA, 0]
    return t, np.interp(t, gx, gy), np.interp(t, ix, iy)


def test_switching_frequency_100k():
    t, gate, il = pulse_train([1, 1, 1, 1, 1])
    p = switch_pulses(t, gate, il, 0.5)
    assert len(p) == 5 and all(q.counted for q in p)
    assert switching_frequency(p) == pytest.approx(100e3, rel=0.005)


def test_switching_frequency_uses_counted_pulses_only():
    # rises at 5, 15, 25, 35, 45 us; the 25 us one is weak: counted span 5..45 us, 3 periods
    t, gate, il = pulse_train([1, 1, 0.3, 1, 1])
    p = switch_pulses(t, gate, il, 0.5)
    assert [q.counted for q in p] == [True, True, False, True, True]
    assert switching_frequency(p) == pytest.approx(3 / 40e-6, rel=0.005)
    with pytest.raises(MeasureError):
        switching_frequency([])
