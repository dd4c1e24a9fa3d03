"""Clock-edge sequences of the macro and power benches."""
import random

import numpy as np

from rhivel.gen_array import COLS, checker_bit

PERIOD = 20e-9          # 50 MHz
T_EDGE1 = 20e-9         # edge 1: the bench starts asleep with the clock low until then
HOLD = 0.5e-9           # inputs change at the hold limit after the edge that samples them
SETUP = 1.0e-9          # SLEEP falls at the setup limit before the wake edge
SLEW = 0.1e-9           # input edges
RST_RELEASE = 15e-9     # RST_N low through the operating point and the falling edge at 10 ns
# the co-simulated wake sequencer's bridged outputs (nets of the control) and their level asleep
SEQ_ASLEEP = {"foot_s": 0, "ready_s": 0, "pre_hold": 1}


def edge(k):
    """Time of clock edge k (edge 1 at T_EDGE1)."""
    return T_EDGE1 + (k - 1) * PERIOD


def q_word(wave, t):
    """The word on the outputs at time t of a saved waveform (bit c is v(qc) above VDD/2)."""
    vdd = float(np.interp(t, wave["time"], wave["v(vdd)"]))
    return sum(int(np.interp(t, wave["time"], wave[f"v(q{c})"]) > vdd / 2) << c for c in range(COLS))


def bit_errors(got, want):
    """Bits in which two words differ."""
    return bin((got ^ want) & MASK).count("1")


def word(row):
    """The checkerboard word that row `row` holds at the start: bit c = (row + c) mod 2."""
    return sum(checker_bit(row, c) << c for c in range(COLS))


MASK = (1 << COLS) - 1
W15, W14 = word(15), word(14)


def op(kind, row=0, data=0, sleep=0, sleep_at=None, note=""):
    """One edge: kind 'read', 'write', 'idle'; sleep is SLEEP's level sampled at the edge;
    sleep_at moves SLEEP's change for this edge ('setup': falls SETUP before the edge; 'hold':
    rises HOLD after it)."""
    return {"kind": kind, "row": row, "data": data, "sleep": sleep, "sleep_at": sleep_at, "note": note}


def macro_ops():
    """Edges 1..17 of benches/macro.sp. 'expect' on a read is the word it must return; 'probe'
    marks the wake reads (presented from edge 1 until one appears on Q)."""
    s = [
        op("read", 15, sleep=0, sleep_at="setup", note="wake: SLEEP low at edge 1; read 15 presented"),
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
        op("read", 14, sleep_at="hold", note="read 14; SLEEP rises at its hold limit"),
        op("write", 15, ~W15 & MASK, sleep=1, note="write presented with SLEEP high: discarded"),
        op("idle", sleep=1, note="asleep"),
        op("read", 15, sleep=0, sleep_at="setup", note="wake: SLEEP low at edge 15; read 15"),
        op("read", 15, note="read 15 presented again"),
        op("read", 14, note="read 14"),
    ]
    return s


def accepted(ops, start_sleep=1):
    """Edge numbers whose access is accepted (SLEEP low at that edge and the one before); the
    bench starts asleep (start_sleep=1) or awake."""
    out, prev_sleep = [], start_sleep
    for k, o in enumerate(ops, start=1):
        if o["kind"] != "idle" and o["sleep"] == 0 and prev_sleep == 0:
            out.append(k)
        prev_sleep = o["sleep"]
    return out


def expected_words(ops, start_sleep=1):
    """Replays the accepted operations (an access is accepted when SLEEP is low at its edge and
    at the edge before; the array starts with the checkerboard) and returns, for each read edge,
    the word it must return."""
    mem = {r: word(r) for r in range(16)}
    out = {}
    prev_sleep = start_sleep
    for k, o in enumerate(ops, start=1):
        accepted = o["kind"] != "idle" and o["sleep"] == 0 and prev_sleep == 0
        if accepted and o["kind"] == "write":
            mem[o["row"]] = o["data"]
        if o["kind"] == "read":
            out[k] = mem[o["row"]]
        prev_sleep = o["sleep"]
    return out


def power_ops(cycles=10, seed=20261225):
    """Alternating writes and reads at 50 MHz, a new address and new data each cycle (seed named
    for the day the bench was written). The bench starts awake, SLEEP low at the operating point
    and at every edge; an idle clock edge at 0 ns and its falling edge wake the sequencer out of
    reset before edge 1."""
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
