"""Figures of the bank bench: the canary banks' states asleep after a flip, awake, and asleep again."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from rhivel import ladder, raw  # noqa: E402

# sample times: the end of each phase, and the levels a state needs, as shares of VDD
DETECT_T, AWAKE_T, ASLEEP_T = 9.5e-9, 19.5e-9, 39.5e-9
HIGH, LOW = 0.9, 0.1


def at(w, name, t):
    if name not in w:
        raise KeyError(f"bank.raw has no {name}")
    return float(np.interp(t, np.real(w["time"]), np.real(w[name])))


def held(w, prefix, bank, k, t, flat):
    q, qb = (f"v({n})" for n in ladder.cell_nodes(prefix, bank, k, flat))
    return at(w, q, t) > at(w, qb, t)


def main():
    w = raw.read(os.path.join(os.environ["SIGNOFF_DIR"], "bank.raw"))[0]
    vdd = float(os.environ["SIGNOFF_VDD"])
    prefix, errors = "xlad", []
    # the extracted ladder is flat, the schematic's hierarchical
    flat = f"v({ladder.cell_nodes(prefix, 'a', 0, True)[0]})" in w
    for bank in ladder.BANKS:
        fail = f"v({ladder.fail_node(prefix, bank)})"
        if at(w, fail, DETECT_T) < HIGH * vdd or held(w, prefix, bank, 0, DETECT_T, flat):
            errors.append(f"bank {bank}: a flipped cell does not raise FAIL asleep")
        if at(w, fail, AWAKE_T) > LOW * vdd:
            errors.append(f"bank {bank}: FAIL is not cleared awake")
        if at(w, fail, ASLEEP_T) > LOW * vdd:
            errors.append(f"bank {bank}: FAIL rises asleep under the failure level")
        for k in range(ladder.CELLS):
            if not held(w, prefix, bank, k, AWAKE_T, flat):
                errors.append(f"bank {bank}: cell {k} is not rewritten awake")
            if not held(w, prefix, bank, k, ASLEEP_T, flat):
                errors.append(f"bank {bank}: cell {k} does not hold asleep")
        t, v = np.real(w["time"]), np.real(w[fail])
        up = np.nonzero(v > vdd / 2)[0]
        rise = t[up[0]] * 1e9 if up.size and t[up[0]] < 10e-9 else float("nan")
        print(f"fail_{bank}_rise_ns = {rise:.3f}")
        print(f"fail_{bank}_asleep_mv = {at(w, fail, ASLEEP_T) * 1e3:.2f}")
    for e in errors:
        print(f"bank: {e}", file=sys.stderr)
    print(f"state_errors = {len(errors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
