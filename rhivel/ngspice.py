"""ngspice runs of the command benches, on the sign-off's header and netlist."""
import os
import re
import subprocess
import sys

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def spiceinit(run, root):
    """Writes the run folder's .spiceinit: one thread, the kit's compiled models, the project's path."""
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", f"setcs sourcepath = ( $sourcepath '{root}' )"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in OSDI]
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def run(run_dir, name, lines):
    """Runs the deck `lines` (title line first) as run_dir/name.sp; returns the log. Any ngspice
    error fails the run."""
    deck = os.path.join(run_dir, f"{name}.sp")
    with open(deck, "w") as f:
        f.write("\n".join(lines + [".end", ""]))
    log = os.path.join(run_dir, f"{name}.log")
    print(f"{name}: running ngspice", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", deck, "-o", log], cwd=run_dir, stdout=subprocess.DEVNULL)
    text = open(log).read() if os.path.exists(log) else ""
    if done.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
        raise RuntimeError(f"ngspice failed on {name}.sp (see {log})")
    return text


def run_deck(run_dir, name, title, lines):
    """Runs a deck of the sign-off's header, its netlist and `lines` in the run folder; returns the log."""
    return run(run_dir, name, [f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}",
                               f".include {os.environ['SIGNOFF_NETLIST']}"] + lines)


def subckts(text):
    """name -> (ports, [instance lines]) of every subcircuit of a netlist."""
    text = re.sub(r"\n\+", " ", text)
    out = {}
    for found in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I):
        lines = [l.split() for l in found.group(3).splitlines() if l.strip() and l.strip()[0] in "Xx"]
        out[found.group(1).lower()] = (found.group(2).split(), lines)
    return out


def find_nmos_touching(netlist_path, top, port):
    """(probe path below an instance of `top`, gate net) of every NMOS of `top` with a channel end on
    the named port. An extracted block is flat, renumbers its devices and may swap drain and source,
    so they are found by their terminals, in an extracted block and in the schematic's hierarchy
    alike."""
    cells = subckts(open(netlist_path).read())
    found = []

    def walk(name, nets, path):
        for words in cells[name][1]:
            # the subcircuit's name is the last word that is no parameter
            model = [w for w in words if "=" not in w][-1].lower()
            if model == "sg13_lv_nmos":
                d, g, src = (nets.get(n) for n in words[1:4])
                if port in (d, src):
                    found.append((path + words[0].lower(), g))
            elif model in cells:
                inner = dict(zip(cells[model][0], (nets.get(n) for n in words[1:])))
                walk(model, inner, path + words[0].lower() + ".")

    if top not in cells:
        raise RuntimeError(f"no subcircuit {top} in {netlist_path}")
    walk(top, {p: p for p in cells[top][0]}, "")
    return found


def inline(path, root, drop=()):
    """The lines of a deck file with its .include lines expanded (paths from the project's root),
    $ROOT set to the project's root, and the subcircuits named in `drop` left out: the sign-off's
    netlist holds those, as it does for a plain deck."""
    drop = {name.lower() for name in drop}
    out, skip = [], False
    with open(path if os.path.isabs(path) else os.path.join(root, path)) as f:
        for line in f:
            line = line.rstrip("\n")
            words = line.split()
            if skip:
                skip = not (words and words[0].lower() == ".ends")
                continue
            if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in drop:
                skip = True
                continue
            if words and words[0].lower() == ".include":
                out += inline(words[1].strip("'\""), root, drop)
                continue
            out.append(line.replace("$ROOT", root))
    if skip:
        raise RuntimeError(f"{path}: a dropped subcircuit has no .ends")
    return out
