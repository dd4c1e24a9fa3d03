"""Known-answer tests of rhivel/measure.py."""
import math

import numpy as np
import pytest

from rhivel import measure

V = 1.2


def pwl_inverter(x, gain, vdd=V, trip=None):
    """Piecewise-linear inverter: VDD below the linear part, 0 above it, slope -gain around trip."""
    trip = vdd / 2 if trip is None else trip
    return np.clip(trip - gain * (x - trip) + (vdd / 2 - trip), 0.0, vdd)


def butterfly(f_a, f_b, n=4001, vdd=V):
    x = np.linspace(0.0, vdd, n)
    return x, f_a(x), x, f_b(x)


@pytest.mark.parametrize("gain", [2.0, 4.0, 10.0, 50.0])
def test_snm_pwl_closed_form(gain):
    # Two equal PWL inverters, trip at VDD/2: the largest square in each lobe has side
    # VDD/2 * (1 - 1/gain) (anchored at the lobe's outer corner; derived in docs/notes.md).
    got = measure.snm(*butterfly(lambda x: pwl_inverter(x, gain), lambda x: pwl_inverter(x, gain)))
    assert got == pytest.approx(V / 2 * (1 - 1 / gain), abs=1e-3)


def test_snm_ideal_inverters_half_rail():
    step = lambda x: np.where(x < V / 2, V, 0.0)  # noqa: E731
    x = np.linspace(0, V, 2001)
    # a step is monotone but vertical; sample it as a very steep PWL instead
    got = measure.snm(*butterfly(lambda x: pwl_inverter(x, 1e4), lambda x: pwl_inverter(x, 1e4)))
    assert got == pytest.approx(V / 2, abs=2e-3)
    assert np.all(np.diff(step(x)) <= 0)


def test_snm_takes_the_smaller_lobe():
    # Inverter A trips low (0.4 V), inverter B at 0.6 V: the lobes differ, and the figure is the
    # smaller one. With steep inverters, lobe sides are the trip points' distances to the rails:
    # lobe 1 (Q low, QB high) is bounded by x < 0.4 and y > 0.6, side min(0.4, 0.6) = 0.4;
    # lobe 2 (Q high, QB low) by x > 0.4 and y < 0.6: min(0.8, 0.6)... both curves steep, so
    # lobe 2's square is [0.6, 1.2] x [0, 0.6] cut by x > 0.4 and y < 0.6: side 0.6.
    g = 1e4
    f_a = lambda x: np.clip(V / 2 - g * (x - 0.4), 0, V)  # noqa: E731
    f_b = lambda x: np.clip(V / 2 - g * (x - 0.6), 0, V)  # noqa: E731
    got = measure.snm(*butterfly(f_a, f_b))
    assert got == pytest.approx(0.4, abs=2e-3)


def test_snm_monostable_is_zero():
    # gain below one: one crossing, no lobes
    got = measure.snm(*butterfly(lambda x: pwl_inverter(x, 0.8), lambda x: pwl_inverter(x, 0.8)))
    assert got == pytest.approx(0.0, abs=1e-6)


def test_snm_refuses_non_monotone():
    x = np.linspace(0, V, 101)
    bad = np.concatenate([np.linspace(V, 0.5, 50), np.linspace(0.6, 0, 51)])
    with pytest.raises(measure.MeasureError):
        measure.snm(x, bad, x, bad)


def clock(t, period=20e-9, rise=0.1e-9, vdd=V):
    ph = np.mod(t, period)
    return np.clip(np.where(ph < period / 2, ph / rise, (period - ph) / rise), 0, 1) * vdd


def ramp_edge(t, t_cross, start, vdd=V, tr=0.2e-9):
    """A bit that goes from `start` to the other rail, crossing VDD/2 at t_cross."""
    frac = np.clip((t - t_cross) / tr + 0.5, 0, 1)
    return (start + (1 - 2 * start) * frac) * vdd


def test_access_time_known_edges():
    t = np.linspace(0, 40e-9, 40001)
    clk = clock(t)
    # edge at 20 ns crosses VDD/2 at 20.05 ns (0.1 ns rise); bits cross at +2.0 ... +2.75 ns
    delays = [2.0e-9 + 0.05e-9 * k for k in range(16)]
    qs = [ramp_edge(t, 20.05e-9 + d, start=k % 2) for k, d in enumerate(delays)]
    t0, got, values = measure.read_delays(t, clk, qs, V, edge=19.5e-9, window=8e-9)
    assert t0 == pytest.approx(20.05e-9, abs=2e-12)
    assert got == pytest.approx(delays, abs=2e-12)
    assert values == [1 - k % 2 for k in range(16)]
    assert measure.access_time(t, clk, qs, V, [19.5e-9], 8e-9) == pytest.approx(2.75e-9, abs=2e-12)


def test_access_time_uses_the_rising_clock_edge():
    # the falling edge at 10.05 ns must not start the measure: a read at the rising edge of 20 ns
    t = np.linspace(0, 40e-9, 40001)
    clk = clock(t)
    qs = [ramp_edge(t, 23.05e-9, start=0)]
    _, got, _ = measure.read_delays(t, clk, qs, V, edge=9.5e-9, window=15e-9)
    assert got[0] == pytest.approx(3.0e-9, abs=2e-12)


def test_read_that_does_not_flip_is_refused():
    # a bit already at its value, or one that never crosses, has no delay
    t = np.linspace(0, 40e-9, 40001)
    clk = clock(t)
    qs = [ramp_edge(t, 22e-9, start=0), np.full_like(t, V)]
    with pytest.raises(measure.MeasureError):
        measure.read_delays(t, clk, qs, V, edge=19.5e-9, window=8e-9)


def test_crossing_direction():
    t = np.linspace(0, 4, 401)
    y = np.sin(2 * math.pi * t / 4)  # rises through 0 at 0 (start) and 4, falls at 2
    assert measure.crossings(t, y, 0.0, -1) == pytest.approx([2.0], abs=1e-9)
    assert measure.crossings(t, y + 0.5, 1.0, +1) == pytest.approx([1 / 3], abs=1e-3)


def test_leak_ratio_and_refusals():
    assert measure.leak_ratio(200e-9, 50e-9) == pytest.approx(4.0)
    with pytest.raises(measure.MeasureError):
        measure.leak_ratio(200e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.leak_ratio(-1e-9, 50e-9)


def test_steady_and_bits():
    assert measure.steady(1e-12, 1e-3, 50e-9)          # 1 pA against 50 nA
    assert not measure.steady(1e-12, 1e4, 50e-9)      # 10 nA against 50 nA
    assert measure.bits_wrong([1.2, 0.3, 1.2], [0.3, 1.2, 0.3], [1, 0, 0]) == 1


def written(x, flip, slope, vdd=V):
    """Q and QB of a cell whose stored 1 gives way at sweep level `flip`: Q falls through QB there
    with Q - QB = slope * (x - flip), clipped to the rails."""
    q = np.clip(vdd / 2 + slope * (x - flip) / 2, 0.0, vdd)
    return q, vdd - q


def test_bitline_write_level_known():
    # BL down from VDD; Q falls through QB at 0.4307 V, between two 1 mV steps
    bl = np.linspace(V, 0.0, 1201)
    q, qb = written(bl, 0.4307, 40.0)
    assert measure.bitline_write_level(bl, q, qb, V) == pytest.approx(0.4307, abs=1e-6)


def test_bitline_write_level_snap():
    # the held branch ends between 0.4540 and 0.4530 V and the cell snaps; Q - QB goes from
    # +0.64 to -1.17 V, so the crossing lies 0.64 / 1.81 of the step below 0.454
    bl = np.round(np.linspace(V, 0.0, 1201), 6)
    q = np.where(bl >= 0.454 - 1e-9, 0.75, 0.02)
    qb = np.where(bl >= 0.454 - 1e-9, 0.11, 1.19)
    got = measure.bitline_write_level(bl, q, qb, V)
    assert got == pytest.approx(0.454 - 0.001 * 0.64 / 1.81, abs=1e-9)


def test_wordline_write_margin_known():
    # WL up from 0; the cell writes at 0.9003 V, 0.2997 V below VDD (not 0.9003, not -0.2997)
    wl = np.linspace(0.0, V, 1201)
    q, qb = written(wl, 0.9003, -40.0)
    assert measure.wordline_write_margin(wl, q, qb, V) == pytest.approx(0.2997, abs=1e-6)
    assert measure.write_flip(wl, q, qb, V, +1) == pytest.approx(0.9003, abs=1e-6)


def test_write_that_never_flips_is_refused():
    # Q sags but stays over QB to the sweep's end: no margin, not the end of the sweep
    bl = np.linspace(V, 0.0, 601)
    q, qb = V - 0.3 * (V - bl), 0.1 + 0.1 * (V - bl)
    with pytest.raises(measure.MeasureError):
        measure.bitline_write_level(bl, q, qb, V)
    wl = np.linspace(0.0, V, 601)
    q, qb = written(wl, 1.5, -40.0)
    with pytest.raises(measure.MeasureError):
        measure.wordline_write_margin(wl, q, qb, V)


def test_write_from_the_wrong_state_is_refused():
    # starting at 0 (Q and QB swapped: Q rises through QB) or metastable is no write of a 1
    bl = np.linspace(V, 0.0, 601)
    q, qb = written(bl, 0.43, 40.0)
    with pytest.raises(measure.MeasureError):
        measure.bitline_write_level(bl, qb, q, V)
    with pytest.raises(measure.MeasureError):
        measure.bitline_write_level(bl, np.full_like(bl, V / 2), np.full_like(bl, V / 2), V)



def test_write_from_a_weak_state_or_to_one_is_refused():
    # Q - QB from 0.5 V (under VDD/2: no clean stored 1) to -1.2 V, and from 1.2 V to -0.5 V
    # (the 0 not written by the end): both cross, both are refused
    bl = np.linspace(V, 0.0, 601)
    for d in (np.linspace(0.5, -V, bl.size), np.linspace(V, -0.5, bl.size)):
        with pytest.raises(measure.MeasureError):
            measure.bitline_write_level(bl, V / 2 + d / 2, V / 2 - d / 2, V)

def test_write_sweep_in_the_wrong_direction_is_refused():
    # the arrays reversed (the sweep read back to front) and a wordline swept down
    bl = np.linspace(V, 0.0, 601)
    q, qb = written(bl, 0.43, 40.0)
    with pytest.raises(measure.MeasureError):
        measure.bitline_write_level(bl[::-1], q[::-1], qb[::-1], V)
    with pytest.raises(measure.MeasureError):
        measure.wordline_write_margin(bl, q, qb, V)


def test_write_that_flips_back_is_refused():
    # falls through QB at 0.60 V, comes back at 0.50 V, falls again at 0.40 V
    bl = np.linspace(V, 0.0, 1201)
    d = np.where(bl > 0.60, 1.0, np.where(bl > 0.50, -1.0, np.where(bl > 0.40, 1.0, -1.0))) * V
    q, qb = np.clip(V / 2 + d / 2, 0, V), np.clip(V / 2 - d / 2, 0, V)
    with pytest.raises(measure.MeasureError):
        measure.bitline_write_level(bl, q, qb, V)


@pytest.mark.parametrize("bad", ["short", "nan", "shape", "empty", "text"])
def test_write_garbled_sweep_is_refused(bad):
    bl = np.linspace(V, 0.0, 601)
    q, qb = written(bl, 0.43, 40.0)
    if bad == "short":
        q = q[:-1]
    elif bad == "nan":
        q = q.copy()
        q[300] = np.nan
    elif bad == "shape":
        bl, q, qb = bl[:, None], q[:, None], qb[:, None]
    elif bad == "empty":
        bl, q, qb = bl[:0], q[:0], qb[:0]
    else:
        q = ["high"] * bl.size
    with pytest.raises(measure.MeasureError):
        measure.bitline_write_level(bl, q, qb, V)


# ---- SNM on a raised virtual ground -----------------------------------------------------------
def test_snm_above_counts_only_the_points_above_the_floor():
    # two ideal inverters between 0.5 and 1.0 V, with a curve section below the floor that rises
    # (the forced node driving its pull-down backwards): the margin is the square of the part above
    x = np.linspace(0.0, 1.0, 201)
    up = np.where(x < 0.5, x, np.where(x < 0.75, 1.0, 0.5))
    margin = measure.snm_above(x, up, x, up, 0.5)
    assert margin == pytest.approx(0.25, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.snm(x, up, x, up)


def test_snm_above_refuses_a_floor_above_the_sweep():
    x = np.linspace(0.0, 1.0, 11)
    with pytest.raises(measure.MeasureError):
        measure.snm_above(x, 1.0 - x, x, 1.0 - x, 0.95)
