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
]
STANDBY = [
    ("sleep", "i_sleep_na", "Whole macro asleep, clock stopped (nA)", "extracted"),
    ("leak", "i_on_na", "Array, bias on (nA)", "extracted"),
    ("leak", "i_off_na", "Array, bias off (nA)", "extracted"),
    ("leak", "ratio", "Ratio, bias off over bias on", "extracted"),
    ("leak", "vsl_mv", "VSL asleep (mV)", "extracted"),
    ("leak", "bits_lost", "Bits lost asleep, both patterns", "extracted"),
    ("model", "i_on_na", "Array, bias on (nA)", "model"),
    ("model", "ratio", "Ratio, bias off over bias on", "model"),
    ("model", "vsl_mv", "VSL asleep (mV)", "model"),
    ("model", "err_pct", "Model against the extracted core, bias on (%)", "model"),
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
    lines.append("| Hold SNM at the clamp level, mean / sigma / mean - 4 sigma (mV) | schematic | " + " | ".join(hold) + " |")
    # the read row holds mean - 3 sigma and mean + 3 sigma: the lower is the margin
    read = [f"{min(values[('read_snm', corner)]):.1f}" for corner in CORNERS]
    lines.append("| Read SNM with the footer's drop, mean - 3 sigma (mV) | schematic | " + " | ".join(read) + " |")
    return "\n".join(lines)


def main():
    spec = sys.argv[1] if len(sys.argv) > 1 else SPEC
    print("### Timing\n")
    print(table(TIMING, spec))
    print("\n### Standby\n")
    print(table(STANDBY, spec))
    print("\n### Margins\n")
    print(margins(spec))
    return 0


if __name__ == "__main__":
    sys.exit(main())
