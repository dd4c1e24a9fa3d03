"""Sleep hold and read SNM of one cell, at the virtual ground solved on the whole core."""
import os
import re
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from rhivel import measure, ngspice, raw  # noqa: E402

# the cell's rail may differ from the solved VSL by no more than this
MOVE_V = 0.005


def butterfly(run, name):
    a = raw.read(os.path.join(run, f"snm_{name}_a.raw"))[0]
    b = raw.read(os.path.join(run, f"snm_{name}_b.raw"))[0]
    # sweep a forces Q and reads QB; sweep b forces QB and reads Q
    margin = measure.snm(a["v(xdut.q)"], a["v(xdut.qb)"], b["v(xdut.qb)"], b["v(xdut.q)"])
    return margin, np.concatenate([a["v(dsl)"], b["v(dsl)"]])


def solved(log, key):
    found = re.search(rf"^{key}\s+(\S+)", log, re.M)
    if not found:
        raise RuntimeError(f"{key} missing from the core's log")
    return float(found.group(1))


def main():
    run = os.environ["SIGNOFF_DIR"]
    ngspice.spiceinit(run, ROOT)

    # solve VSL on the whole core
    log = ngspice.run_deck(run, "snm_vsl", "snm: virtual ground on the core",
                  [f".include {ROOT}/spice/core.sp", f".include {ROOT}/benches/snm_vsl.sp"])
    vsl_sleep, vsl_read = solved(log, "vsl_op_sleep"), solved(log, "vsl_op_read")

    # sweep the cell alone on that VSL
    ngspice.run_deck(run, "snm_cell", "snm: butterflies of one cell",
            [f".param vsl_sleep={vsl_sleep:.6g} vsl_read={vsl_read:.6g}", f".include {ROOT}/benches/snm_cell.sp"])
    hold, rail_hold = butterfly(run, "hold")
    read, rail_read = butterfly(run, "read")

    moved = max(np.max(np.abs(rail_hold - vsl_sleep)), np.max(np.abs(rail_read - vsl_read)))
    print(f"vsl_moved_mv = {moved * 1e3:.4f}")
    if moved > MOVE_V:
        print(f"snm: refused: the cell's rail is {moved * 1e3:.2f} mV off the solved VSL", file=sys.stderr)
        return 0
    print(f"hold_snm_mv = {hold * 1e3:.3f}")
    print(f"read_snm_mv = {read * 1e3:.3f}")
    print(f"vsl_mv = {vsl_sleep * 1e3:.3f}")
    print(f"vsl_read_mv = {vsl_read * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
