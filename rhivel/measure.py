"""Figures of the Rhivel benches: SNM, access time, leakage ratio, retention."""
import math

import numpy as np


MONOTONE_TOL_V = 1e-3


class MeasureError(ValueError):
    """The waveform cannot give the figure (a bit that never crosses, a curve out of range)."""


# ---------------------------------------------------------------------------------------------
# Static noise margin: the side of the largest square in the smaller lobe of a butterfly.
# ---------------------------------------------------------------------------------------------
def snm(x_a, y_a, y_b, x_b):
    """SNM of a butterfly from two transfer curves.

    Curve A is inverter A's output y_a against its input x_a (QB against Q); curve B is inverter
    B's output x_b against its input y_b (Q against QB), drawn on the same axes. Both must be
    monotone decreasing. Rotating the plane by 45 degrees turns each curve into a function
    v(u); the diagonal of an axis-parallel square between them runs along v, so the side of the
    largest square in a lobe is max |v_A(u) - v_B(u)| / sqrt(2) over that lobe (Seevinck, List
    and Lohstroh, 1987). Returns min over the two lobes; 0 when the cell is not bistable.
    """
    x_a, y_a, y_b, x_b = (np.asarray(v, dtype=float) for v in (x_a, y_a, y_b, x_b))
    for name, v in (("curve A", y_a), ("curve B", x_b)):
        if np.any(np.diff(v) > MONOTONE_TOL_V):
            raise MeasureError(f"{name} is not monotone decreasing")
    # a simulator's last-digit wiggles (under MONOTONE_TOL_V) are flattened
    y_a, x_b = np.minimum.accumulate(y_a), np.minimum.accumulate(x_b)
    s2 = math.sqrt(2.0)
    u_a, v_a = (x_a - y_a) / s2, (x_a + y_a) / s2
    u_b, v_b = (x_b - y_b) / s2, (x_b + y_b) / s2
    # u rises along curve A (x up, y down) and falls along curve B as its input y_b rises
    ia, ib = np.argsort(u_a), np.argsort(u_b)
    u_a, v_a, u_b, v_b = u_a[ia], v_a[ia], u_b[ib], v_b[ib]
    lo, hi = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if hi <= lo:
        raise MeasureError("the two curves do not overlap")
    u = np.union1d(u_a[(u_a >= lo) & (u_a <= hi)], u_b[(u_b >= lo) & (u_b <= hi)])
    d = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)
    # A bistable cell has its metastable crossing where A passes from above B to below it
    # (left lobe: Q low, QB high; right lobe: Q high, QB low). Without such a crossing the
    # curves cross once the other way: one stable point, no lobes, no margin.
    down = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    if down.size == 0:
        return 0.0
    m = int(down[np.argmin(np.abs(u[down]))]) + 1
    lobe_1 = max(float(np.max(d[:m])), 0.0)
    lobe_2 = max(float(np.max(-d[m - 1:])), 0.0)
    return min(lobe_1, lobe_2) / s2


def snm_above(x_a, y_a, y_b, x_b, floor):
    """SNM of a butterfly whose cell sits on a raised virtual ground `floor`: only the points whose
    forced node is at or above it count (below it the forced node drives the pull-down backwards
    and the curve is no inverter's), and each output is taken as its running minimum, because the
    on devices' gate current lifts it by up to 2 mV near VSL at ss_cold."""
    x_a, y_a, y_b, x_b = (np.asarray(v, dtype=float) for v in (x_a, y_a, y_b, x_b))
    ka, kb = x_a >= floor, y_b >= floor
    if ka.sum() < 3 or kb.sum() < 3:
        raise MeasureError(f"fewer than three points above {floor:.3f} V")
    return snm(x_a[ka], np.minimum.accumulate(y_a[ka]), y_b[kb], np.minimum.accumulate(x_b[kb]))


# ---------------------------------------------------------------------------------------------
# Write margin: where a stored 1 on Q is written to 0 by a DC sweep
# ---------------------------------------------------------------------------------------------
def write_flip(x, q, qb, vdd, direction):
    """Sweep level at which a cell holding 1 on Q is written to 0: where Q falls through QB,
    linearly interpolated between the two sweep points around it.

    x, q and qb are in sweep order; x must move in `direction` (+1 up, -1 down) all the way, from
    the held state towards the write. The curve must start from the stored 1 (Q over QB by VDD/2),
    end with the 0 written (QB over Q by VDD/2) and cross once; a start that is not the stored 1,
    a cell that never flips, or one that flips back is refused with MeasureError.
    """
    try:
        x, q, qb = (np.asarray(v, dtype=float) for v in (x, q, qb))
    except (TypeError, ValueError) as err:
        raise MeasureError(f"unreadable sweep: {err}") from None
    if not (x.ndim == 1 and x.shape == q.shape == qb.shape and x.size >= 2):
        raise MeasureError(f"sweep, Q and QB differ in shape or are too short: {x.shape}, {q.shape}, {qb.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(q)) and np.all(np.isfinite(qb)) and vdd > 0):
        raise MeasureError("the sweep holds a value that is not a number, or VDD is not positive")
    if direction not in (+1, -1):
        raise ValueError("direction is +1 or -1")
    if not np.all(np.diff(x) * direction > 0):
        raise MeasureError(f"the sweep does not run {'up' if direction > 0 else 'down'} at every step")
    d = q - qb
    held = vdd / 2.0
    if d[0] < held:
        raise MeasureError(f"the sweep starts at Q - QB = {d[0]:.3f} V, not at the stored 1")
    if d[-1] > -held:
        raise MeasureError(f"the cell is not written at the sweep's end (Q - QB = {d[-1]:.3f} V)")
    down = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    if down.size != 1:
        raise MeasureError(f"Q falls through QB {down.size} times: the cell flips back")
    k = int(down[0])
    return float(x[k] + (x[k + 1] - x[k]) * d[k] / (d[k] - d[k + 1]))


def bitline_write_level(bl, q, qb, vdd):
    """Bitline level that writes the stored 1, BL swept down from VDD with WL and BLB at VDD:
    higher is easier to write."""
    return write_flip(bl, q, qb, vdd, -1)


def wordline_write_margin(wl, q, qb, vdd):
    """VDD minus the wordline level that writes the stored 1, WL swept up from 0 with BL at 0 and
    BLB at VDD: higher is easier to write; the cell writes at a wordline this far below VDD."""
    return vdd - write_flip(wl, q, qb, vdd, +1)


# ---------------------------------------------------------------------------------------------
# Edges and access time
# ---------------------------------------------------------------------------------------------
def crossings(t, y, level, direction):
    """Times where y crosses level, rising (direction=+1) or falling (-1), linearly interpolated."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    s = y - level
    if direction > 0:
        k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    elif direction < 0:
        k = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    else:
        raise ValueError("direction is +1 or -1")
    return t[k] + (t[k + 1] - t[k]) * (0 - s[k]) / (s[k + 1] - s[k])


def read_delays(t, clk, qs, vdd, edge, window):
    """Clock-to-output delay of each output bit for the read launched at the rising clock edge
    nearest after `edge` - 1 ns, each bit crossing VDD/2 towards its new value.

    Every read of the benches flips every output: a bit whose value before the
    edge is already on the side it must reach, or that does not cross within `window` seconds, has
    no delay, and the read is refused with MeasureError.
    Returns (t_clk, [delay of each bit], [new value of each bit]).
    """
    half = vdd / 2.0
    edges = crossings(t, clk, half, +1)
    after = edges[edges >= edge - 1e-9]
    if after.size == 0:
        raise MeasureError(f"no rising clock edge after {edge:.3e} s")
    t0 = after[0]
    delays, values = [], []
    for k, q in enumerate(qs):
        q = np.asarray(q, dtype=float)
        before = float(np.interp(t0, t, q))
        direction = -1 if before > half else +1
        c = crossings(t, q, half, direction)
        c = c[(c > t0) & (c <= t0 + window)]
        if c.size == 0:
            raise MeasureError(f"bit {k} did not cross VDD/2 within {window:.2e} s of the edge at {t0:.3e} s")
        delays.append(float(c[0] - t0))
        values.append(1 if direction > 0 else 0)
    return t0, delays, values


def access_time(t, clk, qs, vdd, edges, window):
    """Read access (specification: clock's rising edge at VDD/2 to the last output bit crossing
    VDD/2 towards its new value), the worst over the reads launched at `edges`."""
    worst = 0.0
    for e in edges:
        _, d, _ = read_delays(t, clk, qs, vdd, e, window)
        worst = max(worst, max(d))
    return worst


# ---------------------------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------------------------
def leak_ratio(i_off, i_on):
    """Standby current with bias off over bias on; both must be positive currents."""
    if not (i_off > 0 and i_on > 0):
        raise MeasureError(f"standby currents must be positive (off {i_off}, on {i_on})")
    return i_off / i_on


def steady(c_node, dvdt, current, share=0.05):
    """True when the node's charging current C dV/dt is below `share` of the current through it."""
    return abs(c_node * dvdt) < share * abs(current)


def bits_wrong(q, qb, expected):
    """Count cells whose stored value (q > qb) differs from the expected bits."""
    got = (np.asarray(q) > np.asarray(qb)).astype(int)
    return int(np.sum(got != np.asarray(expected, dtype=int)))


# Design windows of the sleeping VSL per corner, in volts, each at its corner's own supply and
# temperature: a target for sizing, reported beside the figure and never a reason to refuse a
# state. The lower bound at ff_hot is where the one-cell ratio reaches 4; the other lower bounds
# only say that the bias is on.
VSL_WINDOW_V = {
    # corner: (vdd, temp, low, high)
    "tt": (1.20, 27, 0.05, 0.50),
    "ss_cold": (1.08, 0, 0.05, 0.45),
    "ff_hot": (1.32, 70, 0.30, 0.55),
    "sf_hot": (1.08, 70, 0.05, 0.45),
    "fs_hot": (1.08, 70, 0.05, 0.45),
}


def outside_window(vsl, corner, vdd, temp):
    """How far VSL lies outside the corner's design window, in volts (0 inside it); None where the
    corner has no window or runs at another supply or temperature (a crossing)."""
    if corner not in VSL_WINDOW_V:
        return None
    own_vdd, own_temp, lo, hi = VSL_WINDOW_V[corner]
    if abs(vdd - own_vdd) > 1e-6 or abs(temp - own_temp) > 1e-6:
        return None
    return max(lo - vsl, vsl - hi, 0.0)
