"""Deep-sleep benches: the whole macro from the deep-sleeping operating point."""
import os
import re
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from rhivel import ladder, measure, ngspice, raw, supply  # noqa: E402
from rhivel import sequence as S  # noqa: E402
from rhivel.gen_array import COLS, ROWS  # noqa: E402

RAILS = ("vdd", "xm.vddp")
SUM_TOLERANCE = 0.02     # the blocks' currents must add up to the supply's within this share
# or within this much: at ss_cold, where the states draw 0.5 to 3 nA, the supply gives up to 0.5 nA
# more than the transistors' printed static terminal currents add up to (0.18 nA in deep sleep,
# 0.49 nA awake), from the first time step on; the rows read the supply's own current
SUM_FLOOR = 1e-9
Q_SETTLE = 1e-9          # the output clamps pull a high Q low within this (0.5 ns at tt)
VSL_MOVE_V = 0.002       # the virtual ground may drift no more than this over a current's window
# blocks of the macro by instance path; the longest prefix wins
BLOCKS = {
    "xm.xcore.": "array",
    "xm.xlad.": "ladder",
    "xm.xhdr.": "header",
    "xm.xrow.": "rowdec",
    "xm.xcol": "colper",
    "xm.xsa": "senseamp",
    "xm.xctrl.": "control",
    "xm.xaon.": "aon",
    "xm.xaon.xrs1.": "aonreg",
    "xm.xaon.xrds.": "aonreg",
    "xm.xaon.xcka.": "aonclk",
    "xm.xaon.xtia.": "aonclk",
    "xm.xaon.xfoot.": "seqdrv",
    "xm.xaon.xrdy.": "seqdrv",
    "xm.xaon.xpen.": "seqdrv",
    "xm.xaon.xhdw.": "seqdrv",
    "xm.xaon.xhds.": "seqdrv",
    "xm.xaon.xwlc.": "seqdrv",
    "xm.xaon.xqc.": "seqdrv",
    "xm.xaon.xseq.": "seqcells",
}
SAVES = (["v(clk)", "v(vdd)", "i(vdd)", "v(rst_n)", "v(sleep)", "v(dslp)", "v(xm.vddp)", "v(xm.vsl)",
          "v(xm.foot)", "v(xm.sae)", "v(xm.hdrw_n)", "v(xm.hdrs_n)"]
         + [f"v(xm.xaon.{n})" for n in S.SEQ_OUTPUTS]
         + [f"v(xm.wl{r})" for r in range(ROWS)] + [f"v(q{c})" for c in range(COLS)]
         + [f"v(xm.{side}{c})" for c in range(COLS) for side in ("bl", "blb")])


def say(text):
    print(f"deep: {text}", file=sys.stderr, flush=True)


# ---- the bench's schedule --------------------------------------------------------------------------
class Schedule:
    """Edges, windows and snapshots of one of the two benches: a snapshot is a state's window, the
    clock stopped, at whose end the run stops to print every supply terminal."""

    def __init__(self, mode):
        if mode not in ("deep", "deepwake"):
            raise RuntimeError(f"usage: deep_run.py deep|deepwake, not '{mode}'")
        self.mode = mode
        if mode == "deep":
            self.ops, self.t1 = S.deep_ops(), S.DEEP_T1
            self.release = S.DEEP_SNAP + 15e-9
        else:
            self.ops, self.t1 = S.deepwake_ops(), 20e-9
            self.release = S.RST_RELEASE
        self.times = S.edge_times(self.ops, self.t1)
        self.stop = self.times[-1] + S.PERIOD
        self.snapshots = {}
        if mode == "deep":
            # deep sleep at the operating point, clock stopped
            self.snapshots["deep"] = (10e-9, S.DEEP_SNAP - 1e-9)

    def edge(self, k):
        return self.times[k - 1]


def deck_lines(sched, body, saves, prints):
    """The whole run, stopped at the end of each snapshot's window to print every supply terminal
    (after a line '@state NAME') and resumed; its waveforms hold only the nets that the figures read."""
    lines = body + [f".include {ROOT}/benches/inc/{sched.mode}_stim.inc"]
    lines += (saves if sched.snapshots else []) + [".control", "set filetype=ascii"]
    lines += [f"save {' '.join(SAVES[k:k + 12])}" for k in range(0, len(SAVES), 12)]
    # a 0.5 ns largest step (the macro bench's 0.2 ns times its reads): these figures are levels
    run = f"tran 20p {sched.stop:.6g} 0 0.5n"
    for state, (_, b) in sorted(sched.snapshots.items(), key=lambda kv: kv[1][1]):
        lines += [f"stop when time > {b:.6g}", run, f"echo @state {state}"] + prints
        lines += ["print time[last]", "delete all"]
        run = "resume"
    lines += [run, f"write {sched.mode}.raw {' '.join(SAVES)}", ".endc"]
    return lines


def sections(log):
    """What the run printed at each snapshot's stop, by state."""
    parts = re.split(r"^@state (\w+)\s*$", log, flags=re.M)
    return dict(zip(parts[1::2], parts[2::2]))


# the sequencer's registers in a plain sleep (header on, footer off, clamps on, Q released) and
# awake (footer on, clamps off): the replica's falling-edge registers and the SLEEP and DSLP
# registers, each a kit dfrbpq_1 whose Q is its node net5 (net2, net1 and the master's net6 its
# complements, net4 equal)
STATES = {
    "sleep": {"xm.xaon.xseq.xawake": 0, "xm.xaon.xseq.xpowered": 1, "xm.xaon.xseq.xq_open": 1,
              "xm.xaon.xrs1": 1, "xm.xaon.xrds": 0},
    "awake": {"xm.xaon.xseq.xawake": 1, "xm.xaon.xseq.xpowered": 1, "xm.xaon.xseq.xq_open": 1,
              "xm.xaon.xrs1": 0, "xm.xaon.xrds": 0},
}
# the levels that show each state: FOOT, the wordline clamps' enable, the output clamps' enable
STATE_LEVELS = {"sleep": (("v(xm.foot)", False), ("v(xm.clamp)", True), ("v(xm.clamp_q)", False)),
                "awake": (("v(xm.foot)", True), ("v(xm.clamp)", False), ("v(xm.clamp_q)", False))}
# the operating point leaves a latch of the gated control between its states, drawing up to 140 uA,
# until the transient settles it (by 15 ns at ss_cold): the window starts well after
STATE_WINDOW = (40e-9, 60e-9)
STEADY = 0.02            # the supply's current may vary no more than this share over a window
# the co-simulated sequencer in the always-on control: its instances, models and its cells' outputs
COSIM = re.compile(r"^(abin|aseq|about)\b|^\.model\s+(seq_in|wake_seq|seq_out)\b", re.I)


def state_deck(body, state):
    """The deck of a plain sleep, or of the awake macro, at its operating point with the clock
    stopped. d_cosim holds the sequencer's outputs at 0, which is deep sleep, through any operating
    point, so here the sequencer's own cells drive its nets instead, their registers set by .ic (the
    always-on domain; VDDP's nodes are left free)."""
    out, skip = [], False
    for line in body:
        # the canary banks: asleep as the trim search left them, awake held, as FOOT rewrites them
        if line.startswith(".ic v(xm.xlad.") and state == "awake":
            line = ladder.ic_lines("xm.xlad", "L2", flat="xm.xlad.xa_" in line)[0]
        if skip and line.startswith("+"):
            continue
        skip = bool(COSIM.search(line))
        if skip:
            continue
        if line.lower().startswith("xseq "):
            line = line.replace("seqc_", "").replace(" foot ready ", " foot_s ready_s ")
        elif line.startswith("+ seqc_hdr_full"):
            line = line.replace("seqc_hdr_full", "hdr_full")
        out.append(line)
    ic = []
    for inst, q in STATES[state].items():
        hi, lo = "{vdd}", "0"
        one, zero = (hi, lo) if q else (lo, hi)
        ic.append(f".ic v({inst}.net5)={one} v({inst}.net4)={one} v({inst}.net2)={zero} "
                  f"v({inst}.net1)={zero} v({inst}.net6)={zero}")
    sleep_pin = "{vdd}" if state == "sleep" else "0"
    stim = ["VCLK clk_pwl 0 0", "VCE ce_pwl 0 0", "VWE we_pwl 0 0", f"VSLEEP sleep_pwl 0 {sleep_pin}",
            "VDSLP dslp_pwl 0 0", "VRST_N rst_n_pwl 0 {vdd}"]
    stim += [f"VA{b} a{b}_pwl 0 0" for b in range(4)] + [f"VD{b} d{b}_pwl 0 0" for b in range(COLS)]
    return out + stim + ic


# ---- currents ---------------------------------------------------------------------------------------
def blocks_at(devs, probe_list, values):
    return supply.by_block(devs, probe_list, values, supply.prefix_label(BLOCKS))


def by_label(blocks):
    return {label: sum(v for (lab, _), v in blocks.items() if lab == label) for label in {l for l, _ in blocks}}


def window(w, a, b, state, why):
    """The time points from a to b, with VSL and the supply's current steady over them."""
    t = w["time"]
    win = (t >= a) & (t <= b)
    if np.count_nonzero(win) < 3:
        raise RuntimeError(f"too few points in the {state} window")
    if np.ptp(w["v(xm.vsl)"][win]) > VSL_MOVE_V:
        why.append(f"VSL moved {np.ptp(w['v(xm.vsl)'][win]) * 1e3:.2f} mV over the {state} window")
    i = -w["i(vdd)"][win]
    if np.ptp(i) > max(STEADY * abs(np.mean(i)), SUM_FLOOR):
        why.append(f"the supply's current moved {np.ptp(i) * 1e9:.3f} nA over the {state} window")
    return win


def report(state, w, win, devs, probe_list, log, stop=None):
    """The supply's mean current over the window and its breakdown by block, printed at the run's
    end or at its stop at time `stop`, where the blocks must add up to the supply's current."""
    t = w["time"]
    mean = -np.trapezoid(w["i(vdd)"][win], t[win]) / (t[win][-1] - t[win][0])
    blocks = blocks_at(devs, probe_list, supply.read_values(log))
    end = -float(w["i(vdd)"][-1] if stop is None else at(w, "i(vdd)", stop))
    total = sum(blocks.values())
    if abs(total - end) > max(SUM_TOLERANCE * abs(end), SUM_FLOOR):
        raise RuntimeError(f"{state}: the blocks add up to {total * 1e9:.3f} nA, the supply gives {end * 1e9:.3f} nA")
    print(f"i_{state}_na = {mean * 1e9:.3f}")
    for label, value in sorted(by_label(blocks).items()):
        print(f"i_{state}_{label}_na = {value * 1e9:.3f}")
    print(f"i_{state}_vddp_na = {-blocks.get(('header', 'xm.vddp'), 0.0) * 1e9:.3f}")
    return mean


def deep_current(sched, w, log, devs, probe_list, why):
    """Deep sleep at the operating point, clock stopped: the run's own window before its first
    edge, every supply terminal printed where the run stops at the window's end."""
    a, b = sched.snapshots["deep"]
    text = sections(log).get("deep", "")
    found = re.search(r"^time\[last\]\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise RuntimeError("the run printed nothing at the deep-sleep window's end")
    return report("deep", w, window(w, a, b, "deep", why), devs, probe_list, text, float(found.group(1)))


def state_current(run, netlist, body, state, why, reuse):
    """A plain sleep, or the awake macro, with the clock stopped, from its operating point, with the
    state's levels checked."""
    deck = state_deck(body, state)
    devs = supply.devices(netlist + "\n" + "\n".join(deck), supply.top_line(deck, "Xm"))
    probe_list = supply.probes(devs, set(RAILS))
    saves, prints = supply.print_lines(devs, probe_list)
    lines = deck + saves + [".control", "set filetype=ascii",
                            "save v(vdd) i(vdd) v(xm.vddp) v(xm.vsl) v(xm.foot) v(xm.clamp) v(xm.clamp_q)",
                            f"tran 20p {STATE_WINDOW[1]:.6g} 0 0.5n"] + prints + [f"write {state}.raw", ".endc"]
    if reuse:
        log = open(os.path.join(run, f"{state}.log")).read()
    else:
        log = ngspice.run_deck(run, state, f"{state}: the macro from its operating point, clock stopped", lines)
    w = raw.read(os.path.join(run, f"{state}.raw"))[0]
    vdd = float(w["v(vdd)"][0])
    win = window(w, *STATE_WINDOW, state, why)
    for net, high in STATE_LEVELS[state]:
        if (w[net][win] > vdd / 2).any() != high or (w[net][win] > vdd / 2).all() != high:
            why.append(f"{net} is not {'high' if high else 'low'} ({state})")
    if np.min(w["v(xm.vddp)"][win]) < 0.9 * vdd:
        why.append(f"VDDP is under 90% of VDD ({state})")
    mean = report(state, w, win, devs, probe_list, log)
    print(f"vsl_{state}_mv = {np.mean(w['v(xm.vsl)'][win]) * 1e3:.2f}")
    return mean


def energy(w, a, b):
    """Energy drawn from VDD between times a and b."""
    t = w["time"]
    win = (t >= a) & (t <= b)
    return float(np.trapezoid(-w["i(vdd)"][win] * w["v(vdd)"][win], t[win]))


# ---- levels ------------------------------------------------------------------------------------------
def at(w, net, t):
    return float(np.interp(t, w["time"], w[net]))


def level_when(w, net, mask):
    """Largest value of `net` where `mask` holds (0 if it never does)."""
    return float(np.max(w[net][mask])) if np.any(mask) else 0.0


def clamped_masks(sched, w, vdd):
    """Where the wordline clamps are on, to the first rising clock edge after each release, and
    where the output clamps have held Q; both from 1 ns after the start (the operating point's
    state)."""
    t = w["time"]
    rises = measure.crossings(t, w["v(clk)"], vdd / 2, +1)
    wl_on = w["v(xm.xaon.wl_free)"] < vdd / 2
    for rel in measure.crossings(t, w["v(xm.xaon.wl_free)"], vdd / 2, +1):
        nxt = rises[rises > rel]
        wl_on |= (t >= rel) & (t <= (nxt[0] if len(nxt) else t[-1]))
    # Q is clamped from 1 ns after each clamping edge: a Q that was high takes about 0.5 ns to fall
    q_on = w["v(xm.xaon.q_free)"] < vdd / 2
    for fall in measure.crossings(t, w["v(xm.xaon.q_free)"], vdd / 2, -1):
        q_on &= ~((t >= fall) & (t <= fall + Q_SETTLE))
    return wl_on & (t > 1e-9), q_on & (t > 1e-9)


def vddp_at_use(sched, w, vdd):
    """Lowest VDDP, as a share of VDD, where the periphery is put to use: at each release of the
    wordline clamps, and at the rising edge of each accepted access (before the access's own draw)."""
    t = w["time"]
    moments = list(measure.crossings(t, w["v(xm.xaon.wl_free)"], vdd / 2, +1))
    moments += [sched.edge(k) for k in S.accepted(sched.ops, "deep")]
    if not moments:
        raise RuntimeError("no clamp release and no access in the run")
    return min(at(w, "v(xm.vddp)", m) for m in moments) / vdd


def start_state(sched, w, vdd, why):
    """Deep sleep at the operating point and until RST_N is released: FOOT low, the header off,
    every sequencer output 0, Q low."""
    t0 = sched.release - 0.5e-9
    if at(w, "v(xm.foot)", t0) > 0.05:
        why.append("FOOT is not low in deep sleep")
    for leg in ("hdrw_n", "hdrs_n"):
        if at(w, f"v(xm.{leg})", t0) < 0.9 * vdd:
            why.append(f"the header's gate {leg} is not high in deep sleep")
    for n in S.SEQ_OUTPUTS:
        if at(w, f"v(xm.xaon.{n})", t0) > 0.1 * vdd:
            why.append(f"sequencer output {n} is not 0 in reset")
    q = S.q_word(w, 0.0)
    if q:
        why.append(f"Q starts at {q:#06x}, not 0")


def read_words(sched, w):
    """Wrong bits of every accepted read against the replayed operations."""
    expect = S.expected_words(sched.ops, "deep")
    good = S.accepted(sched.ops, "deep")
    errors = 0
    for k, o in enumerate(sched.ops, start=1):
        if o["kind"] == "read" and k in good:
            errors += S.bit_errors(S.q_word(w, sched.edge(k) + S.PERIOD - 0.5e-9), expect[k])
    return errors


def main(mode, reuse=False):
    run = os.environ["SIGNOFF_DIR"]
    ngspice.spiceinit(run, ROOT)
    sched = Schedule(mode)
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    if reuse:
        # figures again from the run folder's last deck and simulation
        body = open(os.path.join(run, f"{mode}.sp")).read().splitlines()
    else:
        body = ngspice.inline("benches/deep.sp", ROOT, drop=ngspice.subckts(netlist))
        # the ladder's level, settled on the core and ladder alone, pinned beside the array's 1-nodes
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        foot = ladder.footer_bottom(netlist_path)
        settled, levels = ladder.trim(run, float(os.environ["SIGNOFF_VDD"]), "." not in foot[0],
                                      ladder.includes(netlist_path, ROOT), tag=f"{mode}_trim", every=False,
                                      say=say, flat_ladder=ladder.is_flat(netlist_path))
        print(f"ladder_level = {ladder.LEVELS.index(settled)}")
        body += ["* the canary banks as the trim search left them"]
        body += ladder.ic_lines("xm.xlad", settled, ladder.is_flat(netlist_path))
    devs = supply.devices(netlist + "\n" + "\n".join(body), supply.top_line(body, "Xm"))
    probe_list = supply.probes(devs, set(RAILS))
    saves, prints = supply.print_lines(devs, probe_list)
    say(f"{mode}: {len(probe_list)} transistor terminals on VDD and VDDP")
    if reuse:
        log = open(os.path.join(run, f"{mode}.log")).read()
    else:
        log = ngspice.run_deck(run, mode, f"{mode}: the macro from the deep-sleeping operating point",
                               deck_lines(sched, body, saves, prints))
    w = raw.read(os.path.join(run, f"{mode}.raw"))[0]
    t = w["time"]
    vdd = float(w["v(vdd)"][0])
    why = []
    start_state(sched, w, vdd, why)

    # the operating point: VDDP and the bitlines where leakage puts them
    bls = [w[f"v(xm.{side}{c})"][0] for c in range(COLS) for side in ("bl", "blb")]
    print(f"vddp_deep_mv = {w['v(xm.vddp)'][0] * 1e3:.2f}")
    print(f"bl_deep_min_mv = {min(bls) * 1e3:.2f}")
    print(f"bl_deep_max_mv = {max(bls) * 1e3:.2f}")
    # VSL lifted by the bitlines' precharge at the wake, until the footer turns on
    foot_up = measure.crossings(t, w["v(xm.foot)"], vdd / 2, +1)
    if not len(foot_up):
        raise RuntimeError("FOOT never rises")
    print(f"vsl_bump_mv = {(np.max(w['v(xm.vsl)'][t < foot_up[0]]) - w['v(xm.vsl)'][0]) * 1e3:.2f}")

    # currents by block, clock stopped
    if sched.snapshots:
        i_deep = deep_current(sched, w, log, devs, probe_list, why)
        i_sleep = state_current(run, netlist, body, "sleep", why, reuse)
        state_current(run, netlist, body, "awake", why, reuse)
        print(f"deep_over_sleep_pct = {100 * i_deep / i_sleep:.2f}")
        print(f"vsl_deep_mv = {at(w, 'v(xm.vsl)', 0.0) * 1e3:.2f}")
        # the reset while VDDP ramps turns the header off at once
        for k, o in enumerate(sched.ops, start=1):
            if o["reset"] and o["dslp_at"] == "setup":
                r0, r1 = (sched.edge(k) + x for x in o["reset"])
                if max(at(w, f"v(xm.xaon.{n})", (r0 + r1) / 2) for n in ("hdr_on", "hdr_full")) > 0.1 * vdd:
                    why.append(f"the header stayed on under RST_N after edge {k}")

    # words read, levels held while clamped, VDDP where the periphery is used
    print(f"bits_lost = {read_words(sched, w)}")
    wl_on, q_on = clamped_masks(sched, w, vdd)
    wl_max = max(level_when(w, f"v(xm.wl{r})", wl_on) for r in range(ROWS))
    q_max = max(level_when(w, f"v(q{c})", q_on) for c in range(COLS))
    print(f"wl_clamped_pct = {100 * wl_max / vdd:.3f}")
    print(f"q_clamped_pct = {100 * q_max / vdd:.3f}")
    print(f"vddp_at_use_pct = {100 * vddp_at_use(sched, w, vdd):.2f}")
    print(f"seq_unknowns = {S.sequencer_unknowns(w, vdd, sched.release)[0]}")

    if mode == "deep":
        # the wake from deep sleep at edge 1: the first edge whose read of row 15 appears on Q
        wake_k = next((k for k in range(1, S.DEEP_WAKE_LIMIT + 1)
                       if S.q_word(w, sched.edge(k) + S.PERIOD - 0.5e-9) != 0), None)
        if wake_k is None:
            print(f"wake_cycles = {S.DEEP_WAKE_LIMIT + 1}")
            print(f"wake_errors = {COLS}")
        else:
            print(f"wake_cycles = {wake_k}")
            print(f"wake_errors = {S.bit_errors(S.q_word(w, sched.edge(wake_k) + S.PERIOD - 0.5e-9), S.W15)}")
            print(f"wake_vsl_mv = {at(w, 'v(xm.vsl)', sched.edge(wake_k)) * 1e3:.3f}")
            print(f"wake_vddp_pct = {100 * at(w, 'v(xm.vddp)', sched.edge(wake_k)) / vdd:.2f}")
        # VDDP's drop under each accepted access, averaged over its high phase
        drops = []
        for k in S.accepted(sched.ops, "deep"):
            hi = (t >= sched.edge(k)) & (t <= sched.edge(k) + S.HIGH)
            drops.append(vdd - np.trapezoid(w["v(xm.vddp)"][hi], t[hi]) / (t[hi][-1] - t[hi][0]))
        print(f"vddp_drop_mv = {max(drops) * 1e3:.3f}")
        # energy from VDD of a deep entry (from the edge that registers DSLP high to 2 ns after the
        # header turns off) and of the wake at edge 1 (to the edge of the first accepted access)
        entry = next(k for k, o in enumerate(sched.ops, start=1) if o["dslp"] and o["kind"] != "idle")
        e_entry = energy(w, sched.edge(entry), sched.edge(entry + 1) + S.HIGH + 2e-9)
        e_wake = energy(w, sched.edge(1), sched.edge(wake_k if wake_k else S.DEEP_WAKE_LIMIT))
        print(f"e_deep_entry_pj = {e_entry * 1e12:.3f}")
        print(f"e_deep_wake_pj = {e_wake * 1e12:.3f}")
        if sched.snapshots and i_sleep > i_deep:
            # deep sleep pays back its entry and wake after this long, against staying in sleep
            print(f"breakeven_us = {(e_entry + e_wake) / (vdd * (i_sleep - i_deep)) * 1e6:.3f}")

    for x in why:
        say(f"refused: {x}")
    print(f"state_errors = {len(why)}")
    return 0


if __name__ == "__main__":
    try:
        # --reuse: figures from the run folder's last simulation, while changing this script
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "", "--reuse" in sys.argv[2:]))
    except (RuntimeError, OSError, KeyError, measure.MeasureError) as e:
        say(f"error: {e}")
        sys.exit(1)
