"""Figures of the wm bench: the write margins of one cell."""
import os
import sys

sys.path.insert(0, os.getcwd())
from rhivel import measure, raw  # noqa: E402


def sweep(name, x):
    w = raw.read(os.path.join(os.environ["SIGNOFF_DIR"], f"wm_{name}.raw"))[0]
    vdd = float(w["v(vdd)"][0])
    return w[f"v({x})"], w["v(xdut.q)"], w["v(xdut.qb)"], vdd


def main():
    try:
        bl_level = measure.bitline_write_level(*sweep("bl", "bl"))
        wl_margin = measure.wordline_write_margin(*sweep("wl", "wl"))
    except measure.MeasureError as err:
        # a cell that does not start at its 1, or is never written, has no margin
        print(f"wm_post: refused: {err}", file=sys.stderr)
        return 1
    print(f"wm_bl_mv = {bl_level * 1e3:.2f}")
    print(f"wm_wl_mv = {wl_margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
