"""Known-answer tests of rhivel/model.py."""
import math

import numpy as np
import pytest

from rhivel import model


def lambert_w(x):
    """Principal branch of W (w e^w = x, x > 0) by Newton."""
    w = math.log1p(x)
    for _ in range(100):
        step = (w * math.exp(w) - x) / (math.exp(w) * (1 + w))
        w -= step
        if abs(step) < 1e-15:
            break
    return w


def gaussian_tail_log(z):
    """ln Phi(-z) for large z: ln phi(z) + ln of Laplace's continued fraction for Mills' ratio."""
    fraction = z
    for k in range(400, 0, -1):
        fraction = z + k / fraction
    return -z * z / 2 - 0.5 * math.log(2 * math.pi) - math.log(fraction)


# ---- the VSL solver ---------------------------------------------------------------------------------
@pytest.mark.parametrize("a_amp, a_v, k", [(1e-6, 0.08, 1e-4), (2.7e-9, 0.25, 3e-7), (4e-7, 0.04, 2e-5)])
def test_solver_exponential_leak_against_square_law(a_amp, a_v, k):
    # A exp(-V/a) = K V^2  =>  V exp(V/2a) = sqrt(A/K)  =>  V = 2a W(sqrt(A/K) / 2a)
    root = 2 * a_v * lambert_w(math.sqrt(a_amp / k) / (2 * a_v))
    got = model.solve_vsl(lambda v: a_amp * math.exp(-v / a_v), lambda v: k * v * v, 0.0, 0.55)
    assert got == pytest.approx(root, rel=1e-6)


@pytest.mark.parametrize("a_amp, a_v, b_amp, b_v", [(1e-9, 0.3, 1e-12, 0.05), (5e-8, 0.04, 2e-10, 0.12)])
def test_solver_exponential_leak_against_exponential_sink(a_amp, a_v, b_amp, b_v):
    # A exp(-V/a) = B exp(V/b)  =>  V = ln(A/B) / (1/a + 1/b)
    root = math.log(a_amp / b_amp) / (1 / a_v + 1 / b_v)
    got = model.solve_vsl(lambda v: a_amp * math.exp(-v / a_v), lambda v: b_amp * math.exp(v / b_v), 0.0, 0.55)
    assert got == pytest.approx(root, rel=1e-6)


def test_solver_refuses_an_unbracketed_root():
    # the sink never catches the leak within the range: a clamp that is off
    with pytest.raises(model.ModelError, match="no root"):
        model.solve_vsl(lambda v: 1e-9 * math.exp(-v / 0.3), lambda v: 1e-15 * v, 0.0, 0.55)


def test_solver_refuses_a_current_that_is_not_finite():
    with pytest.raises(model.ModelError):
        model.solve_vsl(lambda v: float("nan"), lambda v: v, 0.0, 0.55)


def test_standby_is_256_cells_against_the_sinks():
    cell = model.Cell({"pd": model.Exponential(1e-10, -0.25), "ax": model.Exponential(1e-9, -0.03),
                       "pl": model.Exponential(3e-11, -100.0), "g": model.Exponential(5e-11, -0.2)})
    clamp = lambda v: 2e-7 * v * v  # noqa: E731
    off = lambda v: 1e-9 * v  # noqa: E731
    on = lambda v: v / 50.0  # noqa: E731
    s = model.standby(cell, clamp, off, on, 0.0, 0.55)
    assert 256 * cell(s["vsl_on"]) == pytest.approx(clamp(s["vsl_on"]) + off(s["vsl_on"]), rel=1e-6)
    assert s["i_on"] == pytest.approx(256 * cell(s["vsl_on"]), rel=1e-12)
    assert s["i_off"] == pytest.approx(256 * cell(s["vsl_off"]), rel=1e-12)
    assert 256 * cell(s["vsl_off"]) == pytest.approx(clamp(s["vsl_off"]) + on(s["vsl_off"]), rel=1e-6)
    assert s["ratio"] == pytest.approx(s["i_off"] / s["i_on"], rel=1e-12)
    assert s["ratio"] > 1


# ---- the cell's terms --------------------------------------------------------------------------------
TERMS = {"pd": (390e-12, -0.26), "ax": (3.5e-9, -0.031), "pl": (30e-12, -180.0), "g": (122e-12, -0.21)}


def test_the_cell_is_the_sum_of_its_four_terms():
    cell = model.Cell({t: model.Exponential(*TERMS[t]) for t in TERMS})
    for v in (0.0, 0.1, 0.2, 0.338, 0.55):
        want = sum(i0 * math.exp(v / vv) for i0, vv in TERMS.values())
        assert cell(v) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("term", list(TERMS))
def test_each_term_counts_once(term):
    # one term alone: the others at a current too small to see
    terms = {t: model.Exponential(1e-40, -1.0) for t in TERMS}
    terms[term] = model.Exponential(*TERMS[term])
    assert model.Cell(terms)(0.2) == pytest.approx(TERMS[term][0] * math.exp(0.2 / TERMS[term][1]), rel=1e-12)


def test_a_cell_without_a_term_is_refused():
    with pytest.raises(model.ModelError, match="no term g"):
        model.Cell({t: model.Exponential(*TERMS[t]) for t in ("pd", "ax", "pl")})


# ---- fits on synthetic data ----------------------------------------------------------------------------
VSL = np.array([0.0, 0.11, 0.22, 0.33, 0.44, 0.55])


@pytest.mark.parametrize("i0, v", [(390e-12, -0.26), (3.5e-9, -0.031), (2e-12, 0.4), (30e-12, -180.0)])
def test_exponential_fit_recovers_i0_and_v(i0, v):
    fit = model.fit_exponential(VSL, i0 * np.exp(VSL / v))
    assert fit.i0 == pytest.approx(i0, rel=1e-9)
    assert fit.v == pytest.approx(v, rel=1e-6)
    assert fit(0.3) == pytest.approx(i0 * math.exp(0.3 / v), rel=1e-9)


def test_cell_fit_recovers_every_term():
    currents = {t: i0 * np.exp(VSL / v) for t, (i0, v) in TERMS.items()}
    cell = model.fit_cell(VSL, currents)
    for t, (i0, v) in TERMS.items():
        assert cell.terms[t].i0 == pytest.approx(i0, rel=1e-8)
        assert cell.terms[t].v == pytest.approx(v, rel=1e-6)
    assert cell(0.25) == pytest.approx(sum(i0 * math.exp(0.25 / v) for i0, v in TERMS.values()), rel=1e-8)


def test_clamp_fit_recovers_the_device():
    # weak inversion: I = Is exp((V - Vt)/(n vT)) (1 - exp(-V/vT)) below Vt; strong: Is ((V - Vt)/(2 n vT))^2
    truth = model.Clamp(1.4e-9, 0.135, 1.095, 27)
    v = np.linspace(0, 0.6, 31)
    fit = model.fit_clamp(v, truth(v), 27)
    assert fit.v_t == pytest.approx(0.135, abs=2e-4)
    assert fit.n == pytest.approx(1.095, abs=2e-3)
    assert fit.i_s == pytest.approx(1.4e-9, rel=1e-2)
    assert np.allclose(fit(v[1:]), truth(v[1:]), rtol=2e-3)


def test_clamp_shape_is_the_diode_connected_device():
    vt = model.thermal_voltage(27)
    c = model.Clamp(1e-9, 0.3, 1.2, 27)
    # deep weak inversion: F(x) -> exp(x / vT)
    v = 0.05
    weak = 1e-9 * math.exp((v - 0.3) / 1.2 / vt) * (1 - math.exp(-v / vt))
    assert c(v) == pytest.approx(weak, rel=2e-2)
    assert c(0.0) == 0.0
    # strong inversion: Is ((V - Vt) / (2 n vT))^2 as the reverse part dies
    v = 1.2
    assert c(v) == pytest.approx(1e-9 * ((v - 0.3) / 1.2 / (2 * vt)) ** 2, rel=1e-2)


def test_footer_fits():
    temp = 70
    vt = model.thermal_voltage(temp)
    v = np.linspace(0, 0.6, 31)
    fit = model.fit_footer_off(v, 3.3e-9 * np.exp(v / 0.55) * (1 - np.exp(-v / vt)), temp)
    assert fit.i0 == pytest.approx(3.3e-9, rel=1e-9)
    assert fit.v == pytest.approx(0.55, rel=1e-6)
    assert fit(0.3) == pytest.approx(3.3e-9 * math.exp(0.3 / 0.55) * (1 - math.exp(-0.3 / vt)), rel=1e-9)
    v = np.linspace(0, 0.05, 11)
    assert model.fit_resistor(v, v / 55.7).r == pytest.approx(55.7, rel=1e-12)


def test_polynomial_fit_and_its_range():
    v = np.array(model.SNM_VSL_POINTS)
    fit = model.fit_polynomial(v, 0.43 - 0.1 * v - 0.3 * v * v, 2)
    assert fit(0.3) == pytest.approx(0.43 - 0.03 - 0.027, rel=1e-9)
    with pytest.raises(model.ModelError, match="outside the fitted range"):
        fit(0.7)
    with pytest.raises(model.ModelError, match="outside the fitted range"):
        fit(-0.01)


# ---- failures of a bank -------------------------------------------------------------------------------
def test_three_sigma_tail():
    assert model.p_fail(3.0, 1.0) == pytest.approx(1.3499e-3, rel=1e-4)
    assert model.p_fail(0.300, 0.100) == pytest.approx(1.3499e-3, rel=1e-4)
    assert model.p_fail(0.0, 0.01) == pytest.approx(0.5, rel=1e-12)
    assert model.p_fail(-0.02, 0.01) == pytest.approx(1 - 2.2750e-2, rel=1e-4)
    assert model.p_fail_log10(3.0, 1.0) == pytest.approx(math.log10(1.3499e-3), abs=1e-4)


@pytest.mark.parametrize("z", [20.0, 38.0, 52.7])
def test_deep_tail_in_log(z):
    assert model.p_fail_log10(z * 7e-3, 7e-3) == pytest.approx(gaussian_tail_log(z) / math.log(10), abs=1e-4)


def test_bank_of_bits():
    p = 1.3499e-3
    expected, any_bit = model.bank(p, 8192)
    assert expected == pytest.approx(8192 * p, rel=1e-12)
    assert any_bit == pytest.approx(1 - (1 - p) ** 8192, rel=1e-9)
    assert model.bank(p, 1)[1] == pytest.approx(p, rel=1e-12)
    assert model.bank(0.0, 100) == (0.0, 0.0)
    e, a = model.bank_log10(math.log10(1e-6), 1000)
    assert 10 ** e == pytest.approx(1e-3, rel=1e-9)
    assert 10 ** a == pytest.approx(1 - (1 - 1e-6) ** 1000, rel=1e-9)
    assert model.bank_log10(-600.0, 8192) == pytest.approx((math.log10(8192) - 600, math.log10(8192) - 600))


def test_retention_fit_gives_the_tail_at_vsl():
    v = np.array(model.SNM_VSL_POINTS)
    hold = model.Retention(v, 0.3 - 0.2 * v, 0.1 + 0 * v, 200)
    mean, sigma, p = hold.at(0.0)
    assert (mean, sigma) == pytest.approx((0.3, 0.1), rel=1e-9)
    assert p == pytest.approx(1.3499e-3, rel=1e-4)


# ---- input that gives no model ---------------------------------------------------------------------------
@pytest.mark.parametrize("v, i", [
    ([0.0, 0.1, 0.2], [1e-9, -1e-10, 1e-11]),     # a negative current
    ([0.0, 0.1, 0.2], [1e-9, 0.0, 1e-11]),        # a zero current
    ([0.0, 0.1, 0.2], [1e-9, float("nan"), 1e-11]),
    ([0.0, 0.1], [1e-9, 1e-10, 1e-11]),           # lengths differ
    ([0.0], [1e-9]),                               # one point
    (["a", "b"], [1e-9, 1e-10]),
])
def test_garbled_points_are_refused(v, i):
    with pytest.raises(model.ModelError):
        model.fit_exponential(v, i)


def test_a_clamp_that_is_off_is_no_diode():
    # gate on VSS: an off device's current, flat in V, that no diode-connected device gives
    v = np.linspace(0, 0.6, 31)
    with pytest.raises(model.ModelError, match="no diode-connected"):
        model.fit_clamp(v, 1e-11 * (1 - np.exp(-v / model.thermal_voltage(70))) * np.exp(v / 0.6), 70)


def test_garbled_sweeps_are_refused():
    with pytest.raises(model.ModelError):
        model.fit_clamp([0.0, 0.1], [0.0, 1e-9], 27)
    with pytest.raises(model.ModelError):
        model.fit_resistor([0.0, 0.01], [0.0, -1e-4])
    with pytest.raises(model.ModelError):
        model.fit_cell(VSL, {"pd": np.ones(6), "ax": np.ones(6), "pl": np.ones(6)})
    with pytest.raises(model.ModelError):
        model.snm_statistics([0.3])
    with pytest.raises(model.ModelError):
        model.p_fail(0.3, 0.0)
    with pytest.raises(model.ModelError):
        model.fit_polynomial([0.1, 0.1, 0.1], [1.0, 2.0, 3.0], 2)


def test_figures_of_a_log():
    log = "Doing analysis\nvsl_0 = 0\nipd_0 = 7.6909E-12\nnoise line = x\n"
    assert model.figures(log, ["vsl_0", "ipd_0"]) == {"vsl_0": 0.0, "ipd_0": 7.6909e-12}
    with pytest.raises(model.ModelError, match="missing"):
        model.figures(log, ["vsl_0", "iax_0"])
    with pytest.raises(model.ModelError, match="not a number"):
        model.figures("ipd_0 = 7.69E-1x\n", ["ipd_0"])
    with pytest.raises(model.ModelError, match="not finite"):
        model.figures("ipd_0 = nan\n", ["ipd_0"])
    with pytest.raises(model.ModelError, match="twice"):
        model.figures("ipd_0 = 1\nipd_0 = 2\n", ["ipd_0"])


@pytest.mark.parametrize("text", ["-5", "abc", "1.5", "", "0", "8192x", "1e4"])
def test_bits_must_be_a_whole_number(text):
    with pytest.raises(model.ModelError):
        model.parse_bits(text)


def test_bits_and_vsl_as_given():
    assert model.parse_bits("8192") == 8192
    assert model.parse_number("0.30", "VSL", 0.0, 0.6) == pytest.approx(0.30)
    for text in ("0.3V", "", "0.7", "-0.1", "nan"):
        with pytest.raises(model.ModelError):
            model.parse_number(text, "VSL", 0.0, 0.6)
    for bits in (-1, 1.5, True, "8"):
        with pytest.raises(model.ModelError):
            model.bank(1e-3, bits)


def test_sci_beyond_a_double():
    assert model.sci(-600.0) == "1e-600"
    assert model.sci(math.log10(2.64) - 601) == "2.64e-601"
    assert model.sci(math.log10(8192 * 1.3499e-3)) == "1.11e+1"
