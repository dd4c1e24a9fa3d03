"""Sleep hold and read SNM of one cell, at the virtual ground solved on the whole core."""
import os
import re
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from rhivel import gen_array, ladder, measure, ngspice, raw  # noqa: E402

# the cell's rail may differ from the solved VSL by no more than this
MOVE_V = 0.005


def butterfly(run, name, above=None):
    """SNM of a butterfly; with `above`, on a virtual ground raised to that level."""
    a = raw.read(os.path.join(run, f"snm_{name}_a.raw"))[0]
    b = raw.read(os.path.join(run, f"snm_{name}_b.raw"))[0]
    # sweep a forces Q and reads QB; sweep b forces QB and reads Q
    curves = [np.real(w[n]) for w, n in ((a, "v(xdut.q)"), (a, "v(xdut.qb)"), (b, "v(xdut.qb)"), (b, "v(xdut.q)"))]
    margin = measure.snm(*curves) if above is None else measure.snm_above(*curves, above)
    return margin, np.concatenate([a["v(dsl)"], b["v(dsl)"]])


def solved(log, key):
    found = re.search(rf"^{key}\s+(\S+)", log, re.M)
    if not found:
        raise RuntimeError(f"{key} missing from the core's log")
    return float(found.group(1))


def main():
    run = os.environ["SIGNOFF_DIR"]
    ngspice.spiceinit(run, ROOT)

    # each bank's failure level in this draw
    vdd = float(os.environ["SIGNOFF_VDD"])
    fail = {}
    for bank in ladder.BANKS:
        v, _, level = ladder.bank_sweep(run, ROOT, vdd, bank, "held", tag="snm_bank")
        if level is None:
            print(f"snm: refused: bank {bank} holds up to {v[-1]:.2f} V", file=sys.stderr)
            return 0
        fail[bank] = level

    # the sleeping core and a row reading. L2 with both banks held settles where it lies under bank
    # b's failure level, else L1 with bank b flipped where it lies under bank a's, else L0; each
    # level is solved with its banks as it leaves them, and the failure levels are this draw's
    # (the banks alone)
    extra = [f".include {ROOT}/spice/core.sp"] + ladder.includes(os.environ["SIGNOFF_NETLIST"], ROOT)

    def solve(level, read):
        failed = ladder.FAILED[level]
        pins = ".ic " + " ".join(f"v(x{b}.{'qb' if b in failed else 'q'}{k})={{vdd}}"
                                 for b in ladder.BANKS for k in range(ladder.CELLS))
        lines = [f".param bypb={int('b' in failed)}", pins] + gen_array.ic_ones("xcore.xarr").splitlines()
        lines += [".control", f"set read = {int(read)}", ".endc", f".include {ROOT}/benches/snm_vsl.sp"]
        log = ngspice.run_deck(run, f"snm_vsl_{level.lower()}", f"snm: virtual ground on the core at {level}", extra + lines)
        return solved(log, "vsl_asleep"), (solved(log, "vsl_op_read") if read else None)

    levels = {}
    levels["L2"], vsl_read = solve("L2", True)
    settled = "L2"
    if levels["L2"] >= fail["b"]:
        # L1 from an op seeded by .nodeset, both banks' states existing there: a pinned operating
        # point with bank b flipped can take the solver to source stepping and a wrong solution
        levels["L1"], _ = ladder.forced(run, False, extra, "L1", vdd, "snm_l1")
        settled = "L1"
        if levels["L1"] >= fail["a"]:
            levels["L0"], _ = ladder.forced(run, False, extra, "L0", vdd, "snm_l0")
            settled = "L0"
    vsl_sleep = levels[settled]
    print(f"snm: settled at {settled}: " + ", ".join(f"{k} {v * 1e3:.1f} mV" for k, v in levels.items())
          + f"; banks fail at a {fail['a'] * 1e3:.0f}, b {fail['b'] * 1e3:.0f} mV", file=sys.stderr)

    # sweep the cell alone on that VSL
    ngspice.run_deck(run, "snm_cell", "snm: butterflies of one cell",
            [f".param vsl_sleep={vsl_sleep:.6g} vsl_read={vsl_read:.6g}", f".include {ROOT}/benches/snm_cell.sp"])
    hold, rail_hold = butterfly(run, "hold", above=vsl_sleep)
    read, rail_read = butterfly(run, "read")

    moved = max(np.max(np.abs(rail_hold - vsl_sleep)), np.max(np.abs(rail_read - vsl_read)))
    print(f"vsl_moved_mv = {moved * 1e3:.4f}")
    if moved > MOVE_V:
        print(f"snm: refused: the cell's rail is {moved * 1e3:.2f} mV off the solved VSL", file=sys.stderr)
        return 0
    print(f"hold_snm_mv = {hold * 1e3:.3f}")
    print(f"read_snm_mv = {read * 1e3:.3f}")
    print(f"vsl_mv = {vsl_sleep * 1e3:.3f}")
    print(f"ladder_level = {ladder.LEVELS.index(settled)}")

    # the guard: the array cell's hold SNM at each bank's failure level in this draw
    guard = {}
    for bank, level in fail.items():
        deck = open(f"{ROOT}/benches/canary_hold.sp").read().replace("TAG", f"snm_guard_{bank}").splitlines()
        ngspice.run_deck(run, f"snm_guard_{bank}", f"snm: hold butterfly at bank {bank}'s failure level",
                         [f".param vsl_fail={level:.6g}"] + deck)
        guard[bank], _ = butterfly(run, f"guard_{bank}", above=level)
        print(f"fail_{bank}_mv = {level * 1e3:.2f}")
    print(f"guard_snm_mv = {min(guard.values()) * 1e3:.3f}")
    print(f"fail_order_mv = {(fail['a'] - fail['b']) * 1e3:.2f}")
    print(f"vsl_read_mv = {vsl_read * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
