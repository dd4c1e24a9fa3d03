"""Figures of the macro bench: start state, wake, pattern, access time, split and the sequencer."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from rhivel import measure, raw  # noqa: E402
from rhivel import sequence as S  # noqa: E402

WAKE_LIMIT = 3  # edges presented with the wake read
SLEEP_EDGE = 12  # the read whose SLEEP rises at its hold limit


def sleep_order(w, vdd):
    """Time from the hold-limit read's wordline falling below 10% of VDD to the first of FOOT
    leaving VDD (below 90%), the precharge hold and the wordline clamps coming on (their releases
    below 90%); negative if any comes first."""
    t = w["time"]
    after = S.edge(SLEEP_EDGE)
    wl = measure.crossings(t, w["v(xm.wl14)"], 0.1 * vdd, -1)
    wl = wl[wl > after]
    first = []
    for net in ("v(xm.foot)", "v(xm.xaon.pre_free)", "v(xm.xaon.wl_free)"):
        down = measure.crossings(t, w[net], 0.9 * vdd, -1)
        down = down[down > after]
        if not len(down):
            raise RuntimeError(f"the sleep entry after the hold-limit read has no {net} edge")
        first.append(down[0])
    if not len(wl):
        raise RuntimeError("the hold-limit read's wordline never falls")
    return min(first) - wl[0]


def main():
    run, corner, temp = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"])
    w = raw.read(os.path.join(run, "macro.raw"))[0]
    t = w["time"]
    vdd = float(w["v(vdd)"][0])
    ops = S.macro_ops()
    expect = S.expected_words(ops)
    qs = [w[f"v(q{c})"] for c in range(S.COLS)]
    why = []
    # --- the start: asleep at the sleeping array's operating point
    vsl0 = float(w["v(xm.vsl)"][0])
    if w["v(xm.foot)"][0] > 0.05:
        why.append(f"FOOT is {w['v(xm.foot)'][0]:.3f} V at the start, not low")
    # the sequencer in its reset state, deep sleep, before RST_N is released
    for name in S.SEQ_OUTPUTS:
        v = float(np.interp(S.RST_RELEASE - 0.5e-9, t, w[f"v(xm.xaon.{name})"]))
        if v > 0.1 * vdd:
            why.append(f"sequencer output {name} is {v:.3f} V in reset, not 0")
    # Q clamped low from reset, and the macro in sleep with VDDP up before edge 1
    q0 = S.q_word(w, 0.0)
    if q0 != 0:
        why.append(f"Q starts at {q0:#06x}, not 0")
    for name, level in S.SEQ_SLEEP.items():
        v = float(np.interp(S.edge(1) - 1.5e-9, t, w[f"v(xm.xaon.{name})"]))
        if abs(v - level * vdd) > 0.1 * vdd:
            why.append(f"sequencer output {name} is {v:.3f} V before edge 1, not {level}: not in sleep")
    vddp1 = float(np.interp(S.edge(1), t, w["v(xm.vddp)"]))
    if vddp1 < 0.9 * vdd:
        why.append(f"VDDP is {vddp1:.3f} V at edge 1, under 90% of VDD")
    for x in why:
        print(f"macro_post: refused: {x}", file=sys.stderr)
    print(f"start_errors = {len(why)}")
    if why:
        return 0
    # --- wake: the first edge whose read of row 15 appears on Q (Q starts low: eight bits flip)
    wake_k = None
    for k in range(1, WAKE_LIMIT + 1):
        if S.q_word(w, S.edge(k + 1) - 0.5e-9) != q0:
            wake_k = k
            break
    timed = []
    if wake_k is None:
        wake_cycles, wake_errors, wake_vsl = WAKE_LIMIT + 1, S.COLS, float("nan")
        print("macro_post: no wake read appeared on Q by edge 3", file=sys.stderr)
    else:
        wake_cycles = wake_k
        t0 = measure.crossings(t, w["v(clk)"], vdd / 2, +1)
        t0 = t0[t0 >= S.edge(wake_k) - 1e-9][0]
        wake_vsl = float(np.interp(t0, t, w["v(xm.vsl)"]))
        wake_errors = S.bit_errors(S.q_word(w, S.edge(wake_k + 1) - 0.5e-9), S.W15)
    # --- every read of the pattern: its word at the end of its cycle; each flips all 16 bits
    accepted = S.accepted(ops)
    pattern_errors, q_hold_errors = 0, 0
    for k, o in enumerate(ops, start=1):
        before = S.q_word(w, S.edge(k) - 0.5e-9)
        after = S.q_word(w, S.edge(k + 1) - 0.5e-9)
        if o["kind"] == "read" and k in accepted:
            pattern_errors += S.bit_errors(after, expect[k])
            if k > WAKE_LIMIT:
                timed.append(k)
        elif o["kind"] == "write" or k not in accepted:
            q_hold_errors += S.bit_errors(after, before)   # Q holds through writes and idle edges
    # the wake read flips only the bits of row 15's word that are 1, so it is timed on those apart;
    # edge 3 repeats it (its word is checked, it cannot flip Q, so it is not timed)
    discard_errors = S.bit_errors(S.q_word(w, S.edge(17) - 0.5e-9), S.W15)  # write at edge 13 discarded
    # --- access time over the timed reads (each must flip all outputs)
    t_access = 0.0
    for k in sorted(set(timed)):
        _, d, _ = measure.read_delays(t, w["v(clk)"], qs, vdd, S.edge(k), 12e-9)
        t_access = max(t_access, max(d))
    # --- the split at SAE of each read: the smallest over columns and reads
    sae_up = measure.crossings(t, w["v(xm.sae)"], vdd / 2, +1)
    split = float("inf")
    for ts in sae_up:
        for c in range(S.COLS):
            d = abs(np.interp(ts, t, w[f"v(xm.bl{c})"]) - np.interp(ts, t, w[f"v(xm.blb{c})"]))
            split = min(split, d)
    wake_access = float("nan")
    if wake_k is not None and not wake_errors:
        ones = [qs[c] for c in range(S.COLS) if (S.W15 >> c) & 1]
        _, d, _ = measure.read_delays(t, w["v(clk)"], ones, vdd, S.edge(wake_k), 12e-9)
        wake_access = max(d)
    print(f"pattern_errors = {pattern_errors}")
    print(f"t_access_ns = {t_access * 1e9:.4f}")
    print(f"wake_cycles = {wake_cycles}")
    print(f"wake_errors = {wake_errors}")
    print(f"wake_vsl_mv = {wake_vsl * 1e3:.3f}")
    print(f"wake_access_ns = {wake_access * 1e9:.4f}")
    print(f"split_mv = {split * 1e3:.2f}")
    print(f"q_hold_errors = {q_hold_errors}")
    print(f"discard_errors = {discard_errors}")
    # the sleeping level is the ladder's, not the clamp's alone: the leak and model benches judge
    # the clamp's window at L0
    print(f"vsl_sleep_mv = {vsl0 * 1e3:.2f}")
    print(f"sae_count = {len(sae_up)}")
    unknowns, checked = S.sequencer_unknowns(w, vdd, S.RST_RELEASE)
    print(f"seq_unknowns = {unknowns}")
    print(f"seq_outputs_checked = {checked}")
    print(f"sleep_order_ns = {sleep_order(w, vdd) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
