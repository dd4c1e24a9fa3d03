"""Ladder transient: sleep entry on the core and ladder, against the trim search's level."""
import os
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from rhivel import gen_array, ladder, measure, ngspice, raw  # noqa: E402
from rhivel.gen_array import COLS, ROWS, checker_bit  # noqa: E402

# simulated time a corner: VSL's rise takes about 100 us at ff_hot and some hundreds at tt and sf_hot
# (C_VSL 0.9 and 0.2 pF over 20 and 0.4 nA), and then settles with C_VSL over the net sink's slope
STOP = {"ff_hot": 400e-6, "tt": 4e-3, "sf_hot": 2e-3}
TAIL = 0.1              # the last tenth of the run: VSL steady there
FOOT_FALL = 10.1e-9
# the largest step, a 2000th of the run: at a 200th the solver stalls at ff_hot as VSL passes 1.03 V
# (timestep too small on an array node), while bank b flips
STEPS = 2000


def say(text):
    print(f"ladder: {text}", file=sys.stderr, flush=True)


def main():
    run, vdd, corner = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    if corner not in STOP:
        raise SystemExit(f"ladder_tr runs at {', '.join(STOP)}, not {corner}")
    ngspice.spiceinit(run, ROOT)
    foot = ladder.footer_bottom(netlist)
    flat, flat_ladder, extra = "." not in foot[0], ladder.is_flat(netlist), ladder.includes(netlist, ROOT)

    # the trim search's level
    settled, levels = ladder.trim(run, vdd, flat, extra, tag="ladder_trim", every=False, say=say, flat_ladder=flat_ladder)

    # sleep entry from awake
    saves = [".save v(vsl) v(foot) v(vdd)"] + ladder.saves("xlad", flat_ladder)
    saves += gen_array.saves("xcore.xarr", flat).splitlines()
    lines = extra + gen_array.nodeset("xcore.xarr", flat).splitlines() + ladder.state_lines("xlad", "L2", flat=flat_ladder)
    deck = open(f"{ROOT}/benches/ladder_tr.sp").read()
    deck = deck.replace("TSTOP", f"{STOP[corner]:.6g}").replace("TMAX", f"{STOP[corner] / STEPS:.6g}")
    lines += saves + deck.splitlines()
    ngspice.run_deck(run, "ladder_tr", "ladder_tr: sleep entry on the core and ladder", lines)
    w = raw.read(os.path.join(run, "ladder_tr.raw"))[0]
    t, vsl = np.real(w["time"]), np.real(w["v(vsl)"])

    # VSL at the end, steady over the last tenth
    tail = t >= t[-1] * (1 - TAIL)
    end = float(vsl[-1])
    drift = float(np.max(vsl[tail]) - np.min(vsl[tail]))
    print(f"vsl_end_mv = {end * 1e3:.2f}")
    print(f"vsl_trim_mv = {levels[settled] * 1e3:.2f}")
    print(f"settle_error_mv = {abs(end - levels[settled]) * 1e3:.2f}")
    print(f"tail_drift_mv = {drift * 1e3:.3f}")
    print(f"vsl_peak_mv = {float(np.max(vsl)) * 1e3:.2f}")

    # each bank: its first cell to flip, and FAIL past half the supply
    flips = {}
    for bank in ladder.BANKS:
        fail = np.real(w[f"v({ladder.fail_node('xlad', bank)})"])
        first = None
        for k in range(ladder.CELLS):
            q, qb = (np.real(w[f"v({n})"]) for n in ladder.cell_nodes("xlad", bank, k, flat_ladder))
            down = np.nonzero((q < qb) & (t > FOOT_FALL))[0]
            if down.size and (first is None or t[down[0]] < first):
                first = float(t[down[0]])
        up = np.nonzero((fail > vdd / 2) & (t > FOOT_FALL))[0]
        flips[bank] = first
        print(f"bank_{bank}_flipped = {int(first is not None)}")
        if first is not None:
            print(f"bank_{bank}_flip_us = {first * 1e6:.3f}")
            if up.size == 0:
                say(f"refused: bank {bank} flipped at {first * 1e6:.2f} us and FAIL never rose")
                return 0
            print(f"bank_{bank}_bypass_us = {(t[up[0]] - first) * 1e6:.4f}")
    level = "L0" if flips["a"] is not None else "L1" if flips["b"] is not None else "L2"
    print(f"ladder_level = {ladder.LEVELS.index(level)}")
    print(f"level_errors = {int(level != settled)}")

    # the pattern at the end
    node = lambda r, c, side: np.real(w[f"v({gen_array.node('xcore.xarr', r, c, side, flat)})"])[-1]  # noqa: E731
    q = [node(r, c, "q") for r in range(ROWS) for c in range(COLS)]
    qb = [node(r, c, "qb") for r in range(ROWS) for c in range(COLS)]
    print(f"bits_lost = {measure.bits_wrong(q, qb, [checker_bit(r, c) for r in range(ROWS) for c in range(COLS)])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
