"""Post script of benches/snm.sp: the sleep hold SNM and the read SNM of the separate cell
(specification, What each figure means), from the four DC sweeps in $SIGNOFF_DIR.

Always prints vsl_moved_mv, how far the array's VSL moved from its operating point during the
sweeps (the project's row snm_vsl_still: at most 5 mV, design-review R2), and the margins only when
it moved less than that. A curve that cannot give a margin refuses the run (exit 1).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from rhivel import measure, raw  # noqa: E402

MOVE_V = 0.005


def butterfly(run, name):
    a = raw.read(os.path.join(run, f"snm_{name}_a.raw"))[0]
    b = raw.read(os.path.join(run, f"snm_{name}_b.raw"))[0]
    # sweep a forces Q (through the switch) and reads QB; sweep b forces QB and reads Q
    x_a, y_a = a["v(xdut.q)"], a["v(xdut.qb)"]
    y_b, x_b = b["v(xdut.qb)"], b["v(xdut.q)"]
    vsl = np.concatenate([a["v(vsl)"], b["v(vsl)"]])
    return measure.snm(x_a, y_a, y_b, x_b), vsl


def main():
    run = os.environ["SIGNOFF_DIR"]
    log = open(os.path.join(run, "run.log")).read().split()
    ops = {}
    for key in ("vsl_op_sleep", "vsl_op_read"):
        if key not in log:
            print(f"snm_post: refused: {key} missing from run.log", file=sys.stderr)
            return 1
        ops[key] = float(log[log.index(key) + 1])
    hold, vsl_h = butterfly(run, "hold")
    read, vsl_r = butterfly(run, "read")
    moved = max(np.max(np.abs(vsl_h - ops["vsl_op_sleep"])), np.max(np.abs(vsl_r - ops["vsl_op_read"])))
    print(f"vsl_moved_mv = {moved * 1e3:.4f}")
    if moved > MOVE_V:
        print(f"snm_post: refused: the array's VSL moved by {moved * 1e3:.2f} mV during the sweeps", file=sys.stderr)
        return 0
    print(f"hold_snm_mv = {hold * 1e3:.3f}")
    print(f"read_snm_mv = {read * 1e3:.3f}")
    print(f"vsl_mv = {ops['vsl_op_sleep'] * 1e3:.3f}")
    print(f"vsl_read_mv = {ops['vsl_op_read'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
