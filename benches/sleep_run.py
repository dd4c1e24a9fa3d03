"""Sleep bench: the whole macro asleep with the clock stopped, its current by block."""
import os
import re
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from rhivel import ngspice, raw, supply  # noqa: E402
from rhivel import sequence as S  # noqa: E402

WINDOW = (30e-9, 60e-9)  # averaged, well after RST_N is released
VSL_MOVE_V = 0.002       # the virtual ground may drift no more than this over the window
SUM_TOLERANCE = 0.02     # the blocks' currents must add up to the supply's within this share
RAILS = {"vdd"}
# blocks of the macro by instance path; the longest prefix wins
BLOCKS = {
    "xm.xcore.": "array",
    "xm.xrow.": "rowdec",
    "xm.xcol": "colper",
    "xm.xsa": "senseamp",
    "xm.xctrl.": "control",
    "xm.xctrl.xfoot.": "seqdrv",
    "xm.xctrl.xrdy.": "seqdrv",
    "xm.xctrl.xphi.": "seqdrv",
}


def say(text):
    print(f"sleep: {text}", file=sys.stderr, flush=True)


def top_line(lines, name):
    """The deck's instance `name` as one line, its continuation lines joined."""
    text = re.sub(r"\n\+", " ", "\n".join(lines))
    found = re.search(rf"^{name}\s.*$", text, re.M | re.I)
    if not found:
        raise RuntimeError(f"no instance {name} in the deck")
    return found.group(0)


def main():
    run = os.environ["SIGNOFF_DIR"]
    ngspice.spiceinit(run, ROOT)
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    body = ngspice.inline("benches/sleep.sp", ROOT, drop=ngspice.subckts(netlist))

    # every transistor terminal on the supply, printed at the run's end
    devs = supply.devices(netlist + "\n" + "\n".join(body), top_line(body, "Xm"))
    probe_list = supply.probes(devs, RAILS)
    say(f"{len(probe_list)} transistor terminals on the supply")
    saves, prints = supply.print_lines(devs, probe_list)
    log = ngspice.run_deck(run, "sleep", "sleep: the macro asleep, clock stopped",
                           body + saves + [".control"] + prints + [".endc"])

    w = raw.read(os.path.join(run, "sleep.raw"))[0]
    t = w["time"]
    vdd = float(w["v(vdd)"][0])
    late = (t >= WINDOW[0]) & (t <= WINDOW[1])
    if np.count_nonzero(late) < 3:
        raise RuntimeError("too few points in the averaging window")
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
        say(f"refused: {x}")
    print(f"state_errors = {len(why)}")
    if why:
        return 0

    # current into the macro's supply pin, sign as drawn from the source
    i_mean = -np.trapezoid(w["i(vdd)"][late], t[late]) / (t[late][-1] - t[late][0])
    print(f"i_sleep_na = {i_mean * 1e9:.3f}")
    print(f"vsl_mv = {np.mean(vsl) * 1e3:.2f}")

    # by block, at the run's last point; the blocks must add up to the supply pin's current
    blocks = supply.by_block(devs, probe_list, supply.read_values(log), supply.prefix_label(BLOCKS))
    i_end = -float(w["i(vdd)"][-1])
    total = sum(blocks.values())
    if abs(total - i_end) > SUM_TOLERANCE * abs(i_end):
        raise RuntimeError(f"the blocks add up to {total * 1e9:.3f} nA, the supply gives {i_end * 1e9:.3f} nA")
    for name in sorted({label for label, _ in blocks}):
        print(f"i_{name}_na = {sum(v for (label, _), v in blocks.items() if label == name) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, KeyError) as e:
        say(f"error: {e}")
        sys.exit(1)
