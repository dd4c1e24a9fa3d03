"""Leakage and retention model of the sleeping array.

    I_cell(V)   = I_pd + I_ax + I_pl + I_g            one sleeping cell, each term I0 exp(V / v)
    I_clamp(V)  = Is [F((V - Vt) / n) - F((V - Vt) / n - V)],  F(x) = ln^2(1 + exp(x / 2 vT))
    I_footer(V) = I0 exp(V / v) (1 - exp(-V / vT))    off (FOOT = 0)
                = V / R                               on (FOOT = VDD)
    256 I_cell(VSL) = I_clamp(VSL) + I_footer(VSL)    the sleeping array's virtual ground
    P(fail) = Phi(-mean / sigma)                      hold SNM, mean and sigma fitted against VSL
    N bits: N P lost on average, P(any) = 1 - (1 - P)^N
"""
import math
import re

import numpy as np

CELLS = 256
BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
TERMS = ("pd", "ax", "pl", "g")

# The hold-SNM fit: separate mismatch draws of one cell, butterflies at each VSL point
SNM_CELLS = 200
SNM_VSL_POINTS = (0.0, 0.15, 0.30, 0.45, 0.60)
SNM_SEED = 101

# Supply of each process at its sign-off corner
PROCESS_VDD = {"tt": 1.2, "ss": 1.08, "ff": 1.32, "sf": 1.08, "fs": 1.08}


class ModelError(ValueError):
    """Input that gives no model: missing or garbled data, a fit or a root that does not exist."""


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def _points(x, y, name, least=2):
    """Two equal, finite, real arrays of at least `least` points."""
    try:
        x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    except (TypeError, ValueError) as e:
        raise ModelError(f"{name}: not numbers ({e})") from None
    if x.ndim != 1 or x.shape != y.shape:
        raise ModelError(f"{name}: {x.shape} points against {y.shape} values")
    if x.size < least:
        raise ModelError(f"{name}: {x.size} points, at least {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError(f"{name}: a value is not finite")
    return x, y


def _positive(y, name):
    if np.any(y <= 0):
        raise ModelError(f"{name}: a current is not positive, so it has no logarithm")


# ---- one sleeping cell --------------------------------------------------------------------------
class Exponential:
    """I(V) = I0 exp(V / v); v < 0 for a term that the bias cuts."""

    def __init__(self, i0, v):
        self.i0, self.v = float(i0), float(v)

    def __call__(self, vsl):
        return self.i0 * np.exp(np.asarray(vsl, dtype=float) / self.v)


def fit_exponential(vsl, current, weight=None, name="term"):
    """I0 and v by least squares on ln I, each point's residual weighted by `weight`."""
    vsl, current = _points(vsl, current, name)
    _positive(current, name)
    w = np.ones_like(vsl) if weight is None else np.asarray(weight, dtype=float)
    if w.shape != vsl.shape or not np.all(np.isfinite(w)) or np.any(w < 0) or np.count_nonzero(w) < 2:
        raise ModelError(f"{name}: weights do not fit the points")
    slope, ln_i0 = np.polyfit(vsl, np.log(current), 1, w=np.sqrt(w))
    return Exponential(math.exp(ln_i0), math.inf if slope == 0 else 1.0 / slope)


class Cell:
    """I_cell(V) = I_pd + I_ax + I_pl + I_g: off pull-down, 0-side access, 0-side load, the rest."""

    def __init__(self, terms):
        missing = [t for t in TERMS if t not in terms]
        if missing:
            raise ModelError(f"cell: no term {', '.join(missing)}")
        self.terms = {t: terms[t] for t in TERMS}

    def __call__(self, vsl):
        pd, ax, pl, g = (self.terms[t](vsl) for t in TERMS)
        return pd + ax + pl + g


def fit_cell(vsl, currents):
    """Each term fitted in log, each point weighted by the square of the term's share of the cell's
    current there: ln I_cell moves by the sum of share x (ln of each term's error), so each term is
    fitted where it counts (the access term near VSL = 0, where the bias has not cut it)."""
    missing = [t for t in TERMS if t not in currents]
    if missing:
        raise ModelError(f"cell: no term {', '.join(missing)}")
    arrays = {t: _points(vsl, currents[t], f"I_{t}")[1] for t in TERMS}
    vsl = np.asarray(vsl, dtype=float)
    for t in TERMS:
        _positive(arrays[t], f"I_{t}")
    total = sum(arrays.values())
    return Cell({t: fit_exponential(vsl, arrays[t], (arrays[t] / total) ** 2, f"I_{t}") for t in TERMS})


# ---- source-bias generator ----------------------------------------------------------------------
def _ekv(x, vt):
    """F(x) = ln^2(1 + exp(x / 2 vT)): weak inversion (exp) to strong (square) in one expression."""
    return np.logaddexp(0.0, x / (2 * vt)) ** 2


class Clamp:
    """Diode-connected NMOS, gate and drain at V, source and body at 0 (EKV):
    I = Is [F((V - Vt) / n) - F((V - Vt) / n - V)]."""

    def __init__(self, i_s, v_t, n, temp_c):
        self.i_s, self.v_t, self.n, self.vt = float(i_s), float(v_t), float(n), thermal_voltage(temp_c)

    def shape(self, vsl, v_t, n):
        v_p = (vsl - v_t) / n
        return _ekv(v_p, self.vt) - _ekv(v_p - vsl, self.vt)

    def __call__(self, vsl):
        return self.i_s * self.shape(np.asarray(vsl, dtype=float), self.v_t, self.n)


def fit_clamp(vsl, current, temp_c):
    """Is, Vt, n by least squares on ln I: Vt and n on a grid refined three times, Is in closed form."""
    vsl, current = _points(vsl, current, "I_clamp", least=3)
    keep = vsl > 0
    vsl, current = vsl[keep], current[keep]
    if vsl.size < 3:
        raise ModelError("I_clamp: fewer than three points above 0 V")
    _positive(current, "I_clamp")
    probe = Clamp(1.0, 0.0, 1.0, temp_c)
    v_t, n = np.linspace(-0.5, 1.0, 301), np.linspace(1.0, 3.0, 201)
    for _ in range(4):
        vv, nn = np.meshgrid(v_t, n, indexing="ij")
        shape = probe.shape(vsl[None, None, :], vv[..., None], nn[..., None])
        residual = np.log(current) - np.log(shape)
        ln_is = residual.mean(axis=-1)
        cost = ((residual - ln_is[..., None]) ** 2).sum(axis=-1)
        i, j = np.unravel_index(np.argmin(cost), cost.shape)
        best = (v_t[i], n[j], ln_is[i, j])
        dv, dn = v_t[1] - v_t[0], n[1] - n[0]
        v_t = np.linspace(best[0] - 2 * dv, best[0] + 2 * dv, 41)
        n = np.linspace(max(0.5, best[1] - 2 * dn), best[1] + 2 * dn, 41)
    clamp = Clamp(math.exp(best[2]), best[0], best[1], temp_c)
    miss = float(np.max(np.abs(np.log(clamp(vsl) / current))))
    if miss > math.log(1.2):
        raise ModelError(f"I_clamp: the diode form misses a point by {100 * math.expm1(miss):.0f}%, "
                         "so the clamp is no diode-connected NMOS")
    return clamp


class Leaker:
    """Off NMOS (Vgs = 0) between V and 0: I = I0 exp(V / v) (1 - exp(-V / vT)); v from DIBL."""

    def __init__(self, i0, v, temp_c):
        self.i0, self.v, self.vt = float(i0), float(v), thermal_voltage(temp_c)

    def __call__(self, vsl):
        vsl = np.asarray(vsl, dtype=float)
        return self.i0 * np.exp(vsl / self.v) * -np.expm1(-vsl / self.vt)


def fit_footer_off(vsl, current, temp_c):
    vsl, current = _points(vsl, current, "I_footer off")
    keep = vsl > 0
    vsl, current = vsl[keep], current[keep]
    drain = -np.expm1(-vsl / thermal_voltage(temp_c))
    exp = fit_exponential(vsl, current / drain, name="I_footer off")
    footer = Leaker(exp.i0, exp.v, temp_c)
    miss = float(np.max(np.abs(np.log(footer(vsl) / current))))
    if miss > math.log(1.2):
        raise ModelError(f"I_footer off: the off-device form misses a point by {100 * math.expm1(miss):.0f}%")
    return footer


class Resistor:
    """On footer: I = V / R."""

    def __init__(self, r):
        self.r = float(r)

    def __call__(self, vsl):
        return np.asarray(vsl, dtype=float) / self.r


def fit_resistor(vsl, current):
    """R by least squares through the origin."""
    vsl, current = _points(vsl, current, "I_footer on")
    g = float(np.dot(vsl, current) / np.dot(vsl, vsl)) if np.dot(vsl, vsl) > 0 else 0.0
    if not g > 0:
        raise ModelError("I_footer on: no positive conductance")
    return Resistor(1.0 / g)


# ---- the sleeping array's virtual ground ----------------------------------------------------------
def solve_vsl(source, sink, lo, hi, tol=1e-15):
    """VSL where source(V) = sink(V), by bisection on [lo, hi]; the root must be bracketed."""
    def gap(v):
        d = float(source(v)) - float(sink(v))
        if not math.isfinite(d):
            raise ModelError(f"the currents are not finite at {v:.4f} V")
        return d

    f_lo, f_hi = gap(lo), gap(hi)
    if f_lo == 0:
        return lo
    if f_hi == 0:
        return hi
    if (f_lo > 0) == (f_hi > 0):
        raise ModelError(f"no root between {lo:.3f} and {hi:.3f} V: source - sink is "
                         f"{f_lo:.3e} A and {f_hi:.3e} A at the ends")
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        f_mid = gap(mid)
        if (f_mid > 0) == (f_lo > 0):
            lo, f_lo = mid, f_mid
        else:
            hi = mid
        if hi - lo < tol:
            break
    return 0.5 * (lo + hi)


def standby(cell, clamp, footer_off, footer_on, lo, hi, cells=CELLS):
    """Bias on (FOOT low) and off (FOOT high): VSL, array current and their ratio."""
    array = lambda v: cells * cell(v)  # noqa: E731
    vsl_on = solve_vsl(array, lambda v: clamp(v) + footer_off(v), lo, hi)
    vsl_off = solve_vsl(array, lambda v: clamp(v) + footer_on(v), lo, hi)
    i_on, i_off = float(array(vsl_on)), float(array(vsl_off))
    return {"vsl_on": vsl_on, "i_on": i_on, "foot_on": float(footer_off(vsl_on)),
            "vsl_off": vsl_off, "i_off": i_off, "ratio": i_off / i_on}


# ---- the canary ladder ---------------------------------------------------------------------------
class Curve:
    """A measured current I(V) read by straight lines between its points: in ln I where every
    current is positive (a sink), in I where the sign may change (a bank's net current into VSL)."""

    def __init__(self, vsl, current, name, log=True):
        vsl, current = _points(vsl, current, name, least=3)
        self.v, self.name, self.log = vsl, name, log
        if log:
            keep = vsl > 0
            self.v = vsl[keep]
            _positive(current[keep], name)
            self.y = np.log(current[keep])
        else:
            self.y = current
        if self.v.size < 3:
            raise ModelError(f"{name}: fewer than three points")

    def __call__(self, vsl):
        v = float(vsl)
        if not (self.v[0] - 1e-9 <= v <= self.v[-1] + 1e-9) and not (self.log and 0 <= v < self.v[0]):
            raise ModelError(f"{self.name}: {v:.3f} V is outside its points, {self.v[0]:.3f} to {self.v[-1]:.3f} V")
        y = float(np.interp(v, self.v, self.y))
        return float(np.exp(y)) if self.log else y


def settle(array, banks, stack, footer, fail, lo, hi):
    """The ladder as the benches settle it: at L2 with both banks held, at L1 with bank b flipped,
    else L0. A level holds when the source exceeds no sink at its guarding bank's failure level,
    so VSL settles below it. array(V) is the cells' current; banks[(bank, state)](V) each bank's
    current into VSL, held or flipped; stack[level](V) and footer(V) the sinks; fail[bank] the
    failure level. Returns (level, VSL of each level solved)."""
    states = {"L2": ("held", "held"), "L1": ("held", "flip"), "L0": ("flip", "flip")}
    guard = {"L2": "b", "L1": "a"}
    vsl = {}
    for level in ("L2", "L1", "L0"):
        a, b = states[level]

        def source(v, a=a, b=b):
            return array(v) + banks[("a", a)](v) + banks[("b", b)](v)

        def sink(v, level=level):
            return stack[level](v) + footer(v)

        top = fail[guard[level]] if level in guard else hi
        if level in guard and source(top) > sink(top):
            continue
        vsl[level] = solve_vsl(source, sink, lo, min(top, hi))
        return level, vsl
    raise ModelError("the ladder does not settle at any level")


# ---- retention: hold SNM against VSL -------------------------------------------------------------
class Polynomial:
    """y(V) = sum c_k V^k within the fitted range of V; outside it, no answer."""

    def __init__(self, coefficients, lo, hi):
        self.c, self.lo, self.hi = np.asarray(coefficients, dtype=float), float(lo), float(hi)

    def __call__(self, vsl):
        v = float(vsl)
        if not (self.lo - 1e-9 <= v <= self.hi + 1e-9):
            raise ModelError(f"VSL {v:.3f} V is outside the fitted range {self.lo:.3f} to {self.hi:.3f} V")
        return float(np.polyval(self.c, v))


def fit_polynomial(vsl, values, degree):
    vsl, values = _points(vsl, values, "SNM fit", least=degree + 1)
    if np.unique(vsl).size <= degree:
        raise ModelError(f"SNM fit: {np.unique(vsl).size} distinct VSL points for degree {degree}")
    return Polynomial(np.polyfit(vsl, values, degree), vsl.min(), vsl.max())


class Retention:
    """Hold SNM mean and sigma, each quadratic in VSL, from mismatch draws of the cell."""

    def __init__(self, vsl, means, sigmas, cells):
        self.vsl, self.cells = tuple(float(v) for v in vsl), int(cells)
        self.mean = fit_polynomial(vsl, means, 2)
        self.sigma = fit_polynomial(vsl, sigmas, 2)

    def at(self, vsl):
        """(mean, sigma, P(fail)) of one cell's hold SNM at `vsl`."""
        mean, sigma = self.mean(vsl), self.sigma(vsl)
        return mean, sigma, p_fail(mean, sigma)


def snm_statistics(margins):
    """Mean and sample sigma of one VSL point's margins."""
    m = np.asarray(margins, dtype=float)
    if m.ndim != 1 or m.size < 2 or not np.all(np.isfinite(m)):
        raise ModelError("SNM statistics need two or more finite margins")
    return float(m.mean()), float(m.std(ddof=1))


def p_fail(mean, sigma):
    """P(SNM <= 0) of a Gaussian margin: Phi(-mean / sigma)."""
    if not (math.isfinite(mean) and math.isfinite(sigma)) or sigma <= 0:
        raise ModelError(f"no failure probability for mean {mean} and sigma {sigma}")
    return 0.5 * math.erfc(mean / sigma / math.sqrt(2.0))


def p_fail_log10(mean, sigma):
    """log10 P(fail), also where P is below a double's range (asymptotic series of erfc)."""
    p = p_fail(mean, sigma)
    if p > 1e-300:
        return math.log10(p)
    z = mean / sigma
    series = 1 - 1 / z ** 2 + 3 / z ** 4 - 15 / z ** 6
    return (-z * z / 2 - math.log(z * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)


def bank(p, bits):
    """A bank of `bits` cells: (expected failing bits N P, P(any) = 1 - (1 - P)^N)."""
    bits = whole_bits(bits)
    if not (0 <= p <= 1):
        raise ModelError(f"P(fail) {p} is not a probability")
    return bits * p, -math.expm1(bits * math.log1p(-p)) if p < 1 else 1.0


def bank_log10(p_log10, bits):
    """bank() in log10, for a P(fail) below a double's range."""
    bits = whole_bits(bits)
    if bits == 0:
        return -math.inf, -math.inf
    expected = math.log10(bits) + p_log10
    if p_log10 > -300:
        return expected, math.log10(bank(10 ** p_log10, bits)[1])
    return expected, expected  # N P << 1, so 1 - (1 - P)^N = N P to far more digits than shown


def whole_bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 0:
        raise ModelError(f"bits must be a whole number, 0 or more, not {bits!r}")
    return int(bits)


# ---- input ---------------------------------------------------------------------------------------
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(text, names):
    """{name: value} of the "name = number" lines of a simulator log; every name must be there,
    once, as a finite number."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise ModelError(f"{m.group(1)} is printed twice")
            try:
                value = float(m.group(2))
            except ValueError:
                raise ModelError(f"{m.group(1)} = {m.group(2)} is not a number") from None
            if not math.isfinite(value):
                raise ModelError(f"{m.group(1)} = {m.group(2)} is not finite")
            found[m.group(1)] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise ModelError(f"missing from the log: {', '.join(missing)}")
    return found


def parse_number(text, name, low=None, high=None):
    """A number given as text, within [low, high]."""
    if not re.fullmatch(r"\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*", str(text)):
        raise ModelError(f"{name} must be a number, not {text!r}")
    value = float(text)
    if (low is not None and value < low) or (high is not None and value > high):
        raise ModelError(f"{name} {value} is outside {low} to {high}")
    return value


def parse_bits(text):
    if not re.fullmatch(r"\s*\+?\d+\s*", str(text)):
        raise ModelError(f"BITS must be a whole number of bits, 1 or more, not {text!r}")
    bits = int(text)
    if bits < 1:
        raise ModelError(f"BITS must be 1 or more, not {bits}")
    return bits


def sci(log10):
    """A number given by its log10, written as 1.23e-45 also beyond a double's range."""
    if log10 == -math.inf:
        return "0"
    e = math.floor(log10)
    m = 10 ** (log10 - e)
    if m >= 9.995:
        m, e = m / 10, e + 1
    return f"{m:.3g}e{e:+d}"
