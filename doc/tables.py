"""Rhivel datasheet tables from a sign-off run."""
import csv
import os
import re
import sys

SPEC = os.path.join("build", "signoff", "rhivel", "spec")
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot")
CONDITIONS = {"tt": "1.2 V, 27 C", "ss_cold": "1.08 V, 0 C", "ff_hot": "1.32 V, 70 C",
              "sf_hot": "1.08 V, 70 C", "fs_hot": "1.08 V, 70 C"}

# (bench, figure, label, source)
TIMING = [
    ("macro", "t_access_ns", "Read access, clock to Q (ns)", "extracted"),
    ("macro", "wake_cycles", "Wake, SLEEP low to first accepted read (cycles)", "extracted"),
    ("macro", "wake_vsl_mv", "VSL at the first read's edge (mV)", "extracted"),
    ("macro", "split_mv", "Smallest bitline split at SAE (mV)", "extracted"),
    ("macro", "sleep_order_ns", "Hold-limit read's wordline off to FOOT falling (ns)", "extracted"),
    ("macro", "pattern_errors", "Pattern errors (bits)", "extracted"),
    ("deep", "wake_cycles", "Wake from deep sleep, DSLP and SLEEP low to first accepted read (cycles)", "extracted"),
    ("deep", "wake_vsl_mv", "VSL at the first read's edge after deep sleep (mV)", "extracted"),
    ("deep", "wake_vddp_pct", "VDDP at that edge (% of VDD)", "extracted"),
]
DEEP = [
    ("deep", "vddp_deep_mv", "VDDP in deep sleep (mV)", "extracted"),
    ("deep", "bl_deep_min_mv", "Bitlines in deep sleep, lowest (mV)", "extracted"),
    ("deep", "bl_deep_max_mv", "Bitlines in deep sleep, highest (mV)", "extracted"),
    ("deep", "vsl_deep_mv", "VSL in deep sleep (mV)", "extracted"),
    ("deep", "vsl_bump_mv", "VSL's rise at the wake's precharge, before FOOT rises (mV)", "extracted"),
    ("deep", "wl_clamped_pct", "Highest wordline while clamped (% of VDD)", "extracted"),
    ("deep", "q_clamped_pct", "Highest Q while clamped (% of VDD)", "extracted"),
    ("deep", "vddp_at_use_pct", "Lowest VDDP at a clamp release or an accepted edge (% of VDD)", "extracted"),
    ("deep", "vddp_drop_mv", "VDDP's drop under an access, high-phase mean (mV)", "extracted"),
    ("deep", "bits_lost", "Wrong bits in the deep bench's reads", "extracted"),
    ("deep", "e_deep_entry_pj", "Energy of a deep entry, 2 cycles (pJ)", "extracted"),
    ("deep", "e_deep_wake_pj", "Energy of a deep wake to the first accepted edge (pJ)", "extracted"),
    ("deep", "breakeven_us", "Break-even time of deep sleep against sleep (us)", "extracted"),
]
# the supply current of each state, clock stopped, and its breakdown by block (deep bench)
STATES = (("awake", "Awake, clock stopped"), ("sleep", "Sleep, clock stopped"), ("deep", "Deep sleep, clock stopped"))
BLOCKS = (("array", "array with footer"), ("ladder", "ladder, stack and canary banks"), ("rowdec", "row decoder"), ("colper", "16 column peripheries"),
          ("senseamp", "16 sense amplifiers"), ("control", "control, gated part"),
          ("header", "header, its own gate and junction currents"), ("aonreg", "SLEEP and DSLP registers"),
          ("aonclk", "always-on clock buffer and tie"), ("seqcells", "sequencer's cells"),
          ("seqdrv", "sequencer's and READY's drivers"))
STANDBY = [
    ("deep", "i_sleep_na", "Whole macro asleep, clock stopped (nA)", "extracted"),
    ("leak", "i_on_na", "Array, bias on, current out of VSL (nA)", "extracted"),
    ("leak", "i_off_na", "Array, bias off (nA)", "extracted"),
    ("leak", "ratio", "Ratio of the current out of VSL, bias off over bias on", "extracted"),
    ("leak", "vsl_mv", "VSL asleep, the ladder's settled level (mV)", "extracted"),
    ("leak", "ladder_level", "Settled level (0, 1 or 2)", "extracted"),
    ("leak", "vsl_l0_mv", "VSL at L0, every bypass closed (mV)", "extracted"),
    ("leak", "bits_lost", "Bits lost asleep, both patterns", "extracted"),
    ("model", "i_on_na", "Array, bias on, current out of VSL (nA)", "model"),
    ("model", "ratio", "Ratio of the current out of VSL, bias off over bias on", "model"),
    ("model", "vsl_mv", "VSL asleep (mV)", "model"),
    ("model", "err_pct", "Model against the extracted core, bias on (%)", "model"),
]


LADDER = [
    ("canary", "vsl_l0_mv", "L0, today's clamp (mV)", "schematic"),
    ("canary", "vsl_l1_mv", "L1 (mV)", "schematic"),
    ("canary", "vsl_l2_mv", "L2 (mV)", "schematic"),
    ("canary", "fail_b_mv", "Bank b's failure level (mV)", "schematic"),
    ("canary", "fail_a_mv", "Bank a's failure level (mV)", "schematic"),
    ("canary", "guard_nominal_mv", "An array cell's hold SNM at the higher failure level (mV)", "schematic"),
    ("canary", "spacing_mv", "Least distance from a failure level to a level (mV)", "schematic"),
    ("canary", "ladder_level", "Settled level (0, 1 or 2)", "extracted"),
    ("leak", "i_on_na", "Array and banks, bias on, current out of VSL, at the settled level (nA)", "extracted"),
    ("leak", "ratio", "Ratio of the current out of VSL at the settled level", "extracted"),
    ("model", "vsl_mv", "Model's settled level (mV)", "model"),
]


def figures(folder):
    """name -> value of every "name = number" line in a run folder's logs."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            for m in re.finditer(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", open(path).read(), re.M):
                found[m.group(1)] = m.group(2)
    return found


def table(rows, spec):
    head = "| figure | from | " + " | ".join(f"{c} ({CONDITIONS[c]})" for c in CORNERS) + " |"
    lines = [head, "|" + "---|" * (len(CORNERS) + 2)]
    for bench, name, label, source in rows:
        cells = []
        for corner in CORNERS:
            value = figures(os.path.join(spec, bench, corner)).get(name)
            if value is None:
                raise SystemExit(f"tables: no {bench}.{name} at {corner} under {spec}")
            cells.append(f"{float(value):.4g}")
        lines.append(f"| {label} | {source} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def nice(value):
    """Three significant figures, never in exponent form."""
    if value == 0:
        return "0"
    digits = max(0, 2 - int(f"{abs(value):e}".split("e")[1]))
    return f"{round(value, digits):.{digits}f}"


def supply(spec):
    """Whole macro per state, then each state's breakdown, from the deep bench's figures."""
    out = []
    head = "| state, whole macro (nA) | " + " | ".join(f"{c} ({CONDITIONS[c]})" for c in CORNERS) + " |"
    lines = [head, "|" + "---|" * (len(CORNERS) + 1)]
    figs = {c: figures(os.path.join(spec, "deep", c)) for c in CORNERS}
    for state, label in STATES:
        cells = []
        for c in CORNERS:
            if f"i_{state}_na" not in figs[c]:
                raise SystemExit(f"tables: no deep.i_{state}_na at {c} under {spec}")
            cells.append(f"{float(figs[c][f'i_{state}_na']):.4g}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    out.append("\n".join(lines))
    for state, label in STATES:
        lines = [f"**{label}, by block (nA)**", "", "| block | " + " | ".join(CORNERS) + " |",
                 "|" + "---|" * (len(CORNERS) + 1)]
        for block, name in BLOCKS + (("vddp", "of which through the header into VDDP"),):
            cells = []
            for c in CORNERS:
                value = figs[c].get(f"i_{state}_{block}_na")
                if value is None:
                    raise SystemExit(f"tables: no deep.i_{state}_{block}_na at {c} under {spec}")
                cells.append(nice(float(value)))
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        out.append("\n".join(lines))
    return "\n\n".join(out)


def write_margins(spec):
    """The write margins per corner: mean, sigma and mean - 3 sigma of the wm bench's samples."""
    import statistics
    lines = []
    for name, label in (("wm_bl_mv", "Write, bitline level that flips a stored 1, mean / sigma / mean - 3 sigma (mV)"),
                        ("wm_wl_mv", "Write, wordline below VDD that still flips it, mean / sigma / mean - 3 sigma (mV)")):
        cells = []
        for c in CORNERS:
            folder = os.path.join(spec, "wm")
            runs = [d for d in os.listdir(folder) if d.startswith(f"{c}_sample_")] if os.path.isdir(folder) else []
            vals = [float(figures(os.path.join(folder, d))[name]) for d in runs]
            if len(vals) < 2:
                raise SystemExit(f"tables: no wm.{name} samples at {c} under {spec}")
            mean, sigma = statistics.mean(vals), statistics.stdev(vals)
            cells.append(f"{mean:.1f} / {sigma:.2f} / {mean - 3 * sigma:.1f}")
        lines.append(f"| {label} | schematic | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def margins(spec):
    """The SNM rows per corner from the run's values.csv (schematic, 50 mismatch samples)."""
    values = {}
    with open(os.path.join(spec, "values.csv")) as f:
        for row in csv.DictReader(f):
            values.setdefault((row["row"], row["where"].split(",")[0]), []).append(float(row["value"]))
    lines = ["| figure | from | " + " | ".join(CORNERS) + " |", "|" + "---|" * (len(CORNERS) + 2)]
    hold = []
    for corner in CORNERS:
        mean = values[(f"hold_snm_mean_{corner}", corner)][0]
        sigma = values[(f"hold_snm_sigma_{corner}", corner)][0]
        hold.append(f"{mean:.1f} / {sigma:.2f} / {mean - 4 * sigma:.1f}")
    lines.append("| Hold SNM at the settled level, mean / sigma / mean - 4 sigma (mV) | schematic | " + " | ".join(hold) + " |")
    guard = []
    for corner in CORNERS:
        mean = values[(f"guard_mean_{corner}", corner)][0]
        sigma = values[(f"guard_sigma_{corner}", corner)][0]
        guard.append(f"{mean:.1f} / {sigma:.2f} / {mean - 4 * sigma:.1f}")
    lines.append("| Hold SNM at the banks' higher failure level (guard), mean / sigma / mean - 4 sigma (mV) | schematic | "
                 + " | ".join(guard) + " |")
    # the read row holds mean - 3 sigma and mean + 3 sigma: the lower is the margin
    read = [f"{min(values[('read_snm', corner)]):.1f}" for corner in CORNERS]
    lines.append("| Read SNM with the footer's drop, mean - 3 sigma (mV) | schematic | " + " | ".join(read) + " |")
    lines.append(write_margins(spec))
    return "\n".join(lines)


def main():
    spec = sys.argv[1] if len(sys.argv) > 1 else SPEC
    print("### Timing\n")
    print(table(TIMING, spec))
    print("\n### Standby\n")
    print(table(STANDBY, spec))
    print("\n### Ladder\n")
    print(table(LADDER, spec))
    print("\n### Deep sleep\n")
    print(table(DEEP, spec))
    print("\n### Supply current by state\n")
    print(supply(spec))
    print("\n### Margins\n")
    print(margins(spec))
    return 0


if __name__ == "__main__":
    sys.exit(main())
