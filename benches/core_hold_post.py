"""Figures of the core hold bench."""
import os
import sys

sys.path.insert(0, os.getcwd())
from rhivel import measure, raw  # noqa: E402
from rhivel.gen_array import COLS, ROWS, checker_bit, node  # noqa: E402


def final(tr, name):
    """The last sample of a storage node, saved under its schematic or its extracted name."""
    for flat in (False, True):
        key = f"v({name(flat)})"
        if key in tr:
            return tr[key][-1]
    raise SystemExit(f"core_hold_post: {name(False)} was not saved")


def main():
    run, corner = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    tr = raw.read(os.path.join(run, "core_hold.raw"))[0]
    vsl = float(tr["v(vsl)"][-1])
    cells = [(r, c) for r in range(ROWS) for c in range(COLS)]
    q = [final(tr, lambda flat, r=r, c=c: node("xcore.xarr", r, c, "q", flat)) for r, c in cells]
    qb = [final(tr, lambda flat, r=r, c=c: node("xcore.xarr", r, c, "qb", flat)) for r, c in cells]
    print(f"vsl_mv = {vsl * 1e3:.2f}")
    outside = measure.outside_window(vsl, corner, vdd, temp)
    if outside is None:
        raise SystemExit(f"core_hold_post: no VSL design window for corner {corner}")
    print(f"vsl_outside_mv = {outside * 1e3:.2f}")
    print(f"i_vdd_na = {-float(tr['i(vdd)'][-1]) * 1e9:.4f}")
    print(f"bits_lost = {measure.bits_wrong(q, qb, [checker_bit(r, c) for r, c in cells])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
