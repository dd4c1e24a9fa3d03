"""Clock-edge sequences of the macro, power and deep-sleep benches."""
import random

import numpy as np

from rhivel.gen_array import COLS, checker_bit
from rhivel.measure import crossings

PERIOD = 20e-9          # 50 MHz
HOLD = 0.5e-9           # inputs change at the hold limit after the edge that samples them
SETUP = 1.0e-9          # SLEEP and DSLP fall at the setup limit before a wake edge
SLEW = 0.1e-9           # input edges
HIGH = PERIOD / 2       # clock high phase
RST_RELEASE = 15e-9     # RST_N low through the operating point and the falling edge at 10 ns
T_EDGE1 = 60e-9         # edge 1 of the macro and power benches, after idle edges at 0, 20 and 40 ns
# the co-simulated wake sequencer's bridged outputs, nets of the always-on control: every one is 0
# in reset and deep sleep
SEQ_OUTPUTS = ("foot_s", "ready_s", "pre_free", "hdr_on", "wl_free", "q_free", "hdr_full")
# their levels in sleep after deep sleep: the header's weak leg on, every clamp on
SEQ_SLEEP = {"foot_s": 0, "ready_s": 0, "pre_free": 0, "hdr_on": 1, "wl_free": 0, "q_free": 0, "hdr_full": 0}


def edge(k):
    """Time of clock edge k of the macro and power benches (edge 1 at T_EDGE1, one a period)."""
    return T_EDGE1 + (k - 1) * PERIOD


def q_word(wave, t):
    """The word on the outputs at time t of a saved waveform (bit c is v(qc) above VDD/2)."""
    vdd = float(np.interp(t, wave["time"], wave["v(vdd)"]))
    return sum(int(np.interp(t, wave["time"], wave[f"v(q{c})"]) > vdd / 2) << c for c in range(COLS))


def sequencer_unknowns(wave, vdd, after):
    """Outputs of the co-simulated sequencer at neither level (an unknown sits at half the supply)
    0.2 ns before every clock edge, rising and falling, after time `after` (RST_N's release); the
    count and the number of values checked."""
    t = wave["time"]
    edges = np.concatenate([crossings(t, wave["v(clk)"], vdd / 2, +1), crossings(t, wave["v(clk)"], vdd / 2, -1)])
    edges = edges[edges > after]
    count = sum(1 for te in edges for name in SEQ_OUTPUTS
                if 0.25 * vdd < float(np.interp(te - 0.2e-9, t, wave[f"v(xm.xaon.{name})"])) < 0.75 * vdd)
    return count, len(SEQ_OUTPUTS) * len(edges)


def bit_errors(got, want):
    """Bits in which two words differ."""
    return bin((got ^ want) & MASK).count("1")


def word(row):
    """The checkerboard word that row `row` holds at the start: bit c = (row + c) mod 2."""
    return sum(checker_bit(row, c) << c for c in range(COLS))


MASK = (1 << COLS) - 1
W15, W14 = word(15), word(14)


def op(kind, row=0, data=0, sleep=0, sleep_at=None, dslp=0, dslp_at=None, reset=None, note=""):
    """One rising clock edge: kind 'read', 'write', 'idle'; sleep and dslp are the levels SLEEP and
    DSLP have at this edge. A pin changes to its level at the hold limit after the edge before, or
    SETUP before this edge where its *_at is 'setup'. reset = (a, b) holds RST_N low from a to b
    seconds after this edge."""
    return {"kind": kind, "row": row, "data": data, "sleep": sleep, "sleep_at": sleep_at, "dslp": dslp,
            "dslp_at": dslp_at, "reset": reset, "note": note}


def edge_times(ops, t1):
    """Time of each edge of `ops`, edge 1 at t1, a period apart."""
    return [t1 + k * PERIOD for k in range(len(ops))]


def next_state(state, sleep, dslp):
    """The wake sequencer's state after a falling edge: 'deep' (header off), 'clamped' (header on,
    not awake), 'awake', from the SLEEP and DSLP registers of the rising edge before it."""
    if state == "deep":
        return "deep" if dslp else "clamped"
    if dslp:
        return "deep" if state == "clamped" else "clamped"
    return "clamped" if sleep else "awake"


def accepted(ops, state="clamped"):
    """Edge numbers whose access is accepted: SLEEP and DSLP low at that edge, and the sequencer
    awake since the falling edge before (READY high), which needs both low at the edge before.
    `state` is the sequencer's before edge 1. RST_N low over a falling edge holds it in deep sleep,
    and a pulse between falling edges leaves it in deep sleep for the next one."""
    times = edge_times(ops, 0.0)
    pulses = [(times[j] + o["reset"][0], times[j] + o["reset"][1]) for j, o in enumerate(ops) if o["reset"]]
    out = []
    for k, o in enumerate(ops):
        if state == "awake" and o["kind"] != "idle" and not (o["sleep"] or o["dslp"]):
            out.append(k + 1)
        fall = times[k] + HIGH
        if any(a <= fall <= b for a, b in pulses):
            state = "deep"
            continue
        if any(fall - PERIOD < b < fall for a, b in pulses):
            state = "deep"
        state = next_state(state, o["sleep"], o["dslp"])
    return out


def expected_words(ops, state="clamped"):
    """Replays the accepted operations (the array starts with the checkerboard) and returns, for
    each read edge, the word it must return."""
    mem = {r: word(r) for r in range(16)}
    good = set(accepted(ops, state))
    out = {}
    for k, o in enumerate(ops, start=1):
        if k in good and o["kind"] == "write":
            mem[o["row"]] = o["data"]
        if o["kind"] == "read":
            out[k] = mem[o["row"]]
    return out


def macro_ops():
    """Edges 1..17 of benches/macro.sp. The bench passes from reset, which is deep sleep, into sleep
    on the idle edges before edge 1; the wake reads are presented from edge 1 until one appears on Q."""
    s = [
        op("read", 15, sleep=1, note="wake: SLEEP low at edge 1; read 15 presented"),
        op("read", 15, note="wake read 15 presented again"),
        op("read", 15, note="wake read 15 presented again"),
        op("write", 15, ~W15 & MASK, note="write row 15 inverted"),
        op("write", 14, ~W14 & MASK, note="write row 14 inverted"),
        op("read", 15, note="read 15 (inverted word)"),
        op("read", 14, note="read 14 (inverted word)"),
        op("write", 15, W15, note="write 15 back"),
        op("write", 14, W14, note="write 14 back"),
        op("read", 14, note="read 14"),
        op("read", 15, note="read 15"),
        op("read", 14, note="read 14; SLEEP rises at its hold limit"),
        op("write", 15, ~W15 & MASK, sleep=1, note="write presented with SLEEP high: discarded"),
        op("idle", sleep=1, note="asleep"),
        op("read", 15, sleep_at="setup", note="wake: SLEEP low at edge 15; read 15"),
        op("read", 15, note="read 15 presented again"),
        op("read", 14, note="read 14"),
    ]
    # SLEEP low at the setup limit of edge 1, as of edge 15
    s[0]["sleep"], s[0]["sleep_at"] = 0, "setup"
    return s


def power_ops(cycles=10, seed=20261225):
    """Alternating writes and reads at 50 MHz, a new address and new data each cycle (seed named
    for the day the bench was written). SLEEP and DSLP are low from the start: the idle edges
    before edge 1 take the macro out of reset (deep sleep) and wake it."""
    rng = random.Random(seed)
    ops, prev = [], None
    for k in range(cycles):
        row = rng.choice([r for r in range(16) if r != prev])
        prev = row
        if k % 2 == 0:
            ops.append(op("write", row, rng.randrange(1 << COLS), note="write"))
        else:
            ops.append(op("read", row, note="read"))
    return ops


# ---- deep sleep ---------------------------------------------------------------------------------
DEEP_WAKE_LIMIT = 4     # edges presented with the deep wake's read
DEEP_SNAP = 30e-9       # deep bench: the operating point's state, clock stopped, until then
DEEP_T1 = 50e-9         # deep bench: edge 1, after an idle edge at 30 ns


def deepwake_ops():
    """The short deep-wake bench of the faults: from the deep-sleeping operating point, SLEEP and
    DSLP low at the setup limit of edge 1 and the read of row 15 presented at edges 1 to 3, through
    the header's turn-on, the clamps' release and the first accepted access. Edge 1 at 20 ns, after
    an idle edge at 0 ns."""
    s = [op("read", 15, sleep_at="setup", dslp_at="setup", note="deep wake: SLEEP and DSLP low at edge 1")]
    s += [op("read", 15, note="deep wake read 15 presented again") for _ in range(2)]
    return s


def deep_ops():
    """The deep-sleep bench after its operating point (edge 1 at DEEP_T1): a wake from deep sleep
    (SLEEP and DSLP low at edge 1, the read of row 15 presented until it appears on Q), reads and
    writes, deep sleep entered with DSLP rising at a read's hold limit, RST_N in deep sleep, a wake
    into sleep with RST_N asserted while VDDP ramps, and a wake through sleep (DSLP falling first)
    that reads both rows back."""
    ramp = HIGH + 2e-9   # 2 ns after the falling edge that turns the header on
    s = [op("read", 15, sleep_at="setup", dslp_at="setup", note="deep wake: SLEEP and DSLP low at edge 1")]
    s += [op("read", 15, note="deep wake read 15 presented again") for _ in range(DEEP_WAKE_LIMIT - 1)]
    s += [
        op("read", 14, note="read 14 (the checkerboard's word)"),
        op("write", 15, ~W15 & MASK, note="write row 15 inverted"),
        op("write", 14, ~W14 & MASK, note="write row 14 inverted"),
        op("read", 14, note="read 14 (inverted word)"),
        op("read", 15, note="read 15 (inverted word); DSLP rises at its hold limit"),
        op("write", 15, W15, dslp=1, note="write presented with DSLP high: discarded; clamps on at this falling edge"),
        op("idle", dslp=1, reset=(HIGH + 2e-9, PERIOD + 5e-9),
           note="header off at this falling edge; RST_N low in deep sleep from 2 ns after it to 5 ns after the next edge"),
        op("idle", sleep=1, dslp_at="setup", reset=(ramp, PERIOD - 4e-9),
           note="DSLP low with SLEEP high: the header turns on at this falling edge; RST_N low while VDDP ramps"),
        op("idle", sleep=1, note="the header on again at this falling edge: sleep after deep sleep"),
        op("read", 15, sleep_at="setup", note="wake through sleep: SLEEP low at this edge"),
        op("read", 15, note="read 15 back (inverted word)"),
        op("read", 14, note="read 14 back (inverted word)"),
    ]
    return s
