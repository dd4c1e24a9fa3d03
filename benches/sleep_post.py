"""Figures of the sleep bench: the macro's supply current asleep with the clock stopped."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from rhivel import raw  # noqa: E402
from rhivel import sequence as S  # noqa: E402

WINDOW = (30e-9, 60e-9)  # averaged, well after RST_N is released
VSL_MOVE_V = 0.002       # the virtual ground may drift no more than this over the window


def main():
    w = raw.read(os.path.join(os.environ["SIGNOFF_DIR"], "sleep.raw"))[0]
    t = w["time"]
    vdd = float(w["v(vdd)"][0])
    late = (t >= WINDOW[0]) & (t <= WINDOW[1])
    if np.count_nonzero(late) < 3:
        raise SystemExit("sleep_post: too few points in the averaging window")
    # the sequencer takes its reset state at the clock's one falling edge
    after_reset = t > S.PERIOD / 2 + 1e-9
    why = []

    # check the sleeping state
    if np.max(w["v(xm.foot)"]) > 0.05:
        why.append(f"FOOT reaches {np.max(w['v(xm.foot)']):.3f} V")
    for name, level in S.SEQ_ASLEEP.items():
        v = w[f"v(xm.xctrl.{name})"][after_reset]
        if not np.all(np.abs(v - level * vdd) < 0.1 * vdd):
            why.append(f"sequencer output {name} is not {level} from the falling edge on")
    q_start, q_end = S.q_word(w, 0.0), S.q_word(w, t[-1])
    if q_start != ~S.W15 & S.MASK or q_end != q_start:
        why.append(f"Q moved from {q_start:#06x} to {q_end:#06x}")
    vsl = w["v(xm.vsl)"][late]
    if np.ptp(vsl) > VSL_MOVE_V:
        why.append(f"VSL moved {np.ptp(vsl) * 1e3:.2f} mV over the window")
    for x in why:
        print(f"sleep_post: refused: {x}", file=sys.stderr)
    print(f"state_errors = {len(why)}")
    if why:
        return 0

    # current into the macro's supply pin, sign as drawn from the source
    print(f"i_sleep_na = {-np.trapezoid(w['i(vdd)'][late], t[late]) / (t[late][-1] - t[late][0]) * 1e9:.3f}")
    print(f"vsl_mv = {np.mean(vsl) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
