"""Progress of a bench run: what runs, about how long, and how far it is.

Started in the background by `make sim` beside `signoff sim`, from the same shell:

    python3 benches/progress.py macro --corner tt --vdd 1.2 --temp 27 --watch $$ & signoff sim ...

It prints a start line, then a line every --every seconds while the run lasts, and ends by itself
when that shell (signoff, or the shell waiting on it) ends. It only reads /proc and the deck; it
starts, stops and changes nothing of signoff's run.

ngspice says nothing while the transient runs (signoff's .spiceinit sets norefvalue, and the raw
file is written at the end), so progress is ngspice's CPU time against the bench's CPU time
measured at a clean checkout.
"""
import argparse
import os
import re
import sys
import time

# CPU-minutes of one bench's ngspice on one free core, and of what signoff does around it
# (netlists, extraction of the core, the bench's post), by the corner's process
MINUTES = {
    # macro at tt, 1.2 V, 27 C: 11.5 and 0.2, 11.7 minutes in all (`make sim` on a clean export of
    # f53d124, 2026-12-26); at ss and ff 18.4 to 19.3 in all (doc/notes.md, the W-crossings runs)
    "macro": {"tt": (11.5, 0.3), "other": (18.5, 0.5)},
}
TICK = os.sysconf("SC_CLK_TCK")


def say(text):
    print(f"progress: {text}", file=sys.stderr, flush=True)


def stat(pid):
    """(ppid, CPU seconds, start tick) of one process, None once it is gone or a zombie."""
    try:
        with open(f"/proc/{pid}/stat") as f:
            fields = f.read().rsplit(")", 1)[1].split()
    except (OSError, IndexError):
        return None
    if fields[0] == "Z":
        return None
    return int(fields[1]), (int(fields[11]) + int(fields[12])) / TICK, int(fields[19])


def command(pid):
    try:
        with open(f"/proc/{pid}/cmdline", "rb") as f:
            return [a.decode(errors="replace") for a in f.read().split(b"\0") if a]
    except OSError:
        return []


def descendants(root):
    """Every process under root: {pid: (ppid, CPU seconds, start tick)}."""
    table = {}
    for name in os.listdir("/proc"):
        if name.isdigit():
            s = stat(int(name))
            if s:
                table[int(name)] = s
    found, todo = {}, [root]
    while todo:
        parent = todo.pop()
        for pid, s in table.items():
            if s[0] == parent and pid not in found:
                found[pid] = s
                todo.append(pid)
    return found


def stop_time(deck):
    """The transient's stop time in ns from the deck's tran line, None if it has none."""
    scale = {"f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3, "m": 1e6, "": 1e9}
    try:
        text = open(deck).read()
    except OSError:
        return None
    m = re.search(r"^\s*\.?tran\s+\S+\s+([\d.eE+-]+)([fpnum]?)", text, re.M | re.I)
    return float(m.group(1)) * scale[m.group(2).lower()] if m else None


def phase(children):
    """What signoff is doing now, from the programs under it: (name, ngspice's CPU seconds, ngspice's log)."""
    spice = [pid for pid in children if os.path.basename((command(pid) or [""])[0]) == "ngspice"]
    if spice:
        try:
            log = os.path.relpath(os.readlink(f"/proc/{spice[0]}/fd/1"))
        except OSError:
            log = None
        return "ngspice", sum(children[pid][1] for pid in spice), log
    names = " ".join(" ".join(command(pid)) for pid in children)
    if "magic" in names:
        return "extracting the core (Magic)", None, None
    if "_post.py" in names:
        return "post-processing the waveforms", None, None
    return "netlists and set-up", None, None


def age(ticks):
    """Minutes since a process started, from its start tick."""
    with open("/proc/uptime") as f:
        return (float(f.read().split()[0]) - ticks / TICK) / 60


def main():
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("bench")
    p.add_argument("--corner", default="tt")
    p.add_argument("--vdd", default="")
    p.add_argument("--temp", default="")
    p.add_argument("--every", type=float, default=60.0, help="seconds between progress lines")
    p.add_argument("--watch", type=int, required=True,
                   help="pid of the shell that runs signoff ($$ in a recipe); its end ends this")
    a = p.parse_args()

    watched = stat(a.watch)
    if not watched:
        return 0   # signoff has already ended
    process = a.corner.split("_")[0]
    spice_min, other_min = MINUTES.get(a.bench, {}).get(process, MINUTES.get(a.bench, {}).get("other", (None, 0)))
    where = ", ".join(x for x in (a.corner, a.vdd and f"{a.vdd} V", a.temp and f"{a.temp} C") if x)
    deck = os.path.join("benches", f"{a.bench}.sp")
    stop = stop_time(deck)
    what = f"signoff sim {a.bench} at {where}" + (f": one {stop:g} ns ngspice transient ({deck})" if stop else "")
    if spice_min:
        say(f"{what}, about {spice_min + other_min:.0f} minutes on one free core; ngspice prints no simulated "
            f"time, so progress is its CPU time against about {spice_min:.0f} CPU-minutes, a line every {a.every:.0f} s")
    else:
        say(f"{what}; a line every {a.every:.0f} s")

    last_line, last_phase, spent = 0.0, None, 0.0
    while True:
        time.sleep(2.0)
        now = stat(a.watch)
        if not now or now[2] != watched[2]:
            return 0   # signoff has ended
        name, cpu, log = phase(descendants(a.watch))
        wall = age(watched[2])
        spent = cpu if cpu is not None else spent
        if name == last_phase and time.time() - last_line < a.every:
            continue
        if cpu is None:
            line = f"{wall:.1f} min: {name}" + (f" (ngspice took {spent / 60:.1f} CPU-minutes)" if spent else "")
        else:
            line = f"{wall:.1f} min: ngspice {cpu / 60:.1f}"
            if spice_min:
                done, left = cpu / 60 / spice_min, spice_min - cpu / 60
                line += f" of about {spice_min:.0f} CPU-minutes, {min(done, 0.99) * 100:.0f}%"
                line += f", about {left:.0f} min left" if left >= 1 else ", longer than expected" if done > 1.05 else ""
            else:
                line += " CPU-minutes"
            if name != last_phase and log:
                line += f"; its log {log}"
        say(line)
        last_line, last_phase = time.time(), name


if __name__ == "__main__":
    sys.exit(main())
