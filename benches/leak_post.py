"""Post script of benches/leak.sp: checks the sleeping and the awake states, then prints the
array standby figures (specification, What each figure means: Array standby current).

Reads leak_on*.raw and leak_off*.raw from $SIGNOFF_DIR. Before any figure it checks that each
state is what the figures need: FOOT as intended, VSL inside its window and steady (C dVSL/dt
below 5% of the current). It always prints state_errors, the number of checks that failed (the
project's row leak_state), and prints the standby figures only when it is 0: a state that is not
the sleeping array gives no figure (design-review R6). Lost bits are a figure (leak.bits_lost).
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from rhivel import measure, raw  # noqa: E402
from rhivel.gen_array import COLS, ROWS, checker_bit  # noqa: E402

FOOTER = "i(@n.xcore.xsb.xmf.nsg13_lv_nmos[ids])"
CLAMP = "i(@n.xcore.xsb.xmc.nsg13_lv_nmos[ids])"


def state(run, name, vdd, corner, bias_on):
    tr = raw.read(os.path.join(run, f"leak_{name}.raw"))[0]
    ac = raw.read(os.path.join(run, f"leak_{name}_ac.raw"))[0]
    t, vsl, foot = tr["time"], tr["v(vsl)"], tr["v(foot)"]
    half = t >= t[-1] / 2
    # footer and clamp: all the current that leaves VSL for VSS (specification)
    i_out = float(np.mean(tr[FOOTER][half] + tr[CLAMP][half]))
    i_foot = float(np.mean(tr[FOOTER][half]))
    # VSL's capacitance from the AC probe (1 A injected): C = Im(1/v) / omega
    f = float(np.real(ac["frequency"][0]))
    c_vsl = float(np.imag(1.0 / ac["v(vsl)"][0]) / (2 * math.pi * f))
    dvdt = float((vsl[-1] - vsl[half][0]) / (t[-1] - t[half][0]))
    why = []
    if bias_on and not np.all(foot < 0.05):
        why.append(f"FOOT is not low in sleep (max {foot.max():.3f} V)")
    if not bias_on and not np.all(foot > vdd - 0.05):
        why.append(f"FOOT is not high with bias off (min {foot.min():.3f} V)")
    lo, hi = measure.vsl_window(corner) if bias_on else (-0.01, 0.03)
    if not (lo <= vsl[-1] <= hi):
        why.append(f"VSL {vsl[-1]:.3f} V outside its window {lo:.2f}..{hi:.2f} V ({name})")
    if not measure.steady(c_vsl, dvdt, i_out):
        why.append(f"VSL not steady ({name}): C dV/dt = {c_vsl * dvdt:.3e} A against {i_out:.3e} A")
    q = [tr[f"v(xcore.xarr.xr{r}c{c}.q)"][-1] for r in range(ROWS) for c in range(COLS)]
    qb = [tr[f"v(xcore.xarr.xr{r}c{c}.qb)"][-1] for r in range(ROWS) for c in range(COLS)]
    lost = measure.bits_wrong(q, qb, [checker_bit(r, c) for r in range(ROWS) for c in range(COLS)])
    return i_out, i_foot, float(vsl[-1]), c_vsl, lost, why


def main():
    run, vdd, corner = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
    i_on, foot_on, vsl_on, c_vsl, lost_on, why_on = state(run, "on", vdd, corner, True)
    i_off, _, vsl_off, _, lost_off, why_off = state(run, "off", vdd, corner, False)
    for w in why_on + why_off:
        print(f"leak_post: refused: {w}", file=sys.stderr)
    print(f"state_errors = {len(why_on) + len(why_off)}")
    if why_on or why_off:
        return 0
    print(f"i_on_na = {i_on * 1e9:.4f}")
    print(f"i_off_na = {i_off * 1e9:.4f}")
    print(f"ratio = {measure.leak_ratio(i_off, i_on):.4f}")
    print(f"vsl_mv = {vsl_on * 1e3:.2f}")
    print(f"bits_lost = {lost_on + lost_off}")
    print(f"foot_share_pct = {100 * foot_on / i_on:.2f}")
    print(f"c_vsl_pf = {c_vsl * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
