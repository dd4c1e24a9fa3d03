"""Canary banks, nominal: each bank's failure level, an array cell's hold SNM there, and the failure
levels' distance from the ladder's levels."""
import os
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from rhivel import ladder, measure, ngspice, raw  # noqa: E402


def say(text):
    print(f"canary: {text}", file=sys.stderr, flush=True)


def hold_snm(run, vsl, tag):
    """An array cell's hold SNM with its VSL at `vsl`."""
    deck = open(f"{ROOT}/benches/canary_hold.sp").read().replace("TAG", tag).splitlines()
    ngspice.run_deck(run, tag, f"canary: hold butterfly at {vsl * 1e3:.1f} mV", [f".param vsl_fail={vsl:.6g}"] + deck)
    a, b = (raw.read(os.path.join(run, f"{tag}_{s}.raw"))[0] for s in "ab")
    return measure.snm_above(*(np.real(w[n]) for w, n in ((a, "v(xdut.q)"), (a, "v(xdut.qb)"), (b, "v(xdut.qb)"),
                                                          (b, "v(xdut.q)"))), vsl)


def main():
    run, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    ngspice.spiceinit(run, ROOT)

    # each bank's failure level, and the array's hold margin there
    fail, guard = {}, {}
    for bank in ladder.BANKS:
        v, _, level = ladder.bank_sweep(run, ROOT, vdd, bank, "held", tag="canary_bank")
        if level is None:
            raise ladder.LadderError(f"bank {bank} holds up to {v[-1]:.2f} V: no failure level")
        fail[bank] = level
        guard[bank] = hold_snm(run, level, f"canary_hold_{bank}")
        say(f"bank {bank} fails at {level * 1e3:.1f} mV; an array cell's hold SNM there {guard[bank] * 1e3:.1f} mV")

    # the ladder's levels on the core with the bypasses forced, and the trim search's choice
    foot = ladder.footer_bottom(netlist)
    flat, extra = "." not in foot[0], ladder.includes(netlist, ROOT)
    levels = ladder.levels(run, flat, extra, vdd, tag="canary_levels", say=say)
    settled, _ = ladder.trim(run, vdd, flat, extra, tag="canary_trim", say=say, every=False,
                             flat_ladder=ladder.is_flat(netlist))
    spacing = min(abs(fail[b] - levels[lv]) for b in ladder.BANKS for lv in ladder.LEVELS)

    for bank in ladder.BANKS:
        print(f"fail_{bank}_mv = {fail[bank] * 1e3:.1f}")
        print(f"guard_{bank}_mv = {guard[bank] * 1e3:.2f}")
    print(f"guard_nominal_mv = {min(guard.values()) * 1e3:.2f}")
    for name, value in ladder.figures(settled, levels):
        print(f"{name} = {value}")
    print(f"spacing_mv = {spacing * 1e3:.1f}")
    print(f"fail_order_mv = {(fail['a'] - fail['b']) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
