"""Supply current by block, from the terminal currents of every transistor on a rail."""
import re

from rhivel.ngspice import subckts

# the kit's transistor subcircuits and the OSDI device each wraps
KIT_MOS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
TERMINALS = "dgsb"


def top_line(lines, name):
    """The deck's instance `name` as one line, its continuation lines joined."""
    text = re.sub(r"\n\+", " ", "\n".join(lines))
    found = re.search(rf"^{name}\s.*$", text, re.M | re.I)
    if not found:
        raise RuntimeError(f"no instance {name} in the deck")
    return found.group(0)


def devices(netlist_text, instance):
    """(device, {terminal: net}) of every kit transistor below the deck's `instance` line, named
    as ngspice names them once flat (n.xm.xrow.xmpi0.nsg13_lv_pmos), nets lower case. Ports take the
    net of the level above; inner nets are named by their path, as ngspice does."""
    cells = subckts(netlist_text)
    words = instance.split()
    found = []

    def walk(model, nets, path):
        if model not in cells:
            raise RuntimeError(f"no subcircuit {model} in the netlist")
        ports, lines = cells[model]
        if len(ports) != len(nets):
            raise RuntimeError(f"{path[:-1]}: {len(nets)} nets for the {len(ports)} ports of {model}")
        inner = dict(zip((p.lower() for p in ports), nets))
        for line in lines:
            plain = [w.lower() for w in line if "=" not in w]
            name, nodes, sub = plain[0], plain[1:-1], plain[-1]
            local = [n if n == "0" else inner.get(n, path + n) for n in nodes]
            if sub in KIT_MOS:
                if len(local) != 4:
                    raise RuntimeError(f"{path}{name}: a transistor with {len(local)} terminals")
                found.append((f"n.{path}{name}.{KIT_MOS[sub]}", dict(zip(TERMINALS, local))))
            else:
                walk(sub, local, f"{path}{name}.")

    nodes = [w.lower() for w in words[1:] if "=" not in w]
    walk(nodes[-1], nodes[:-1], words[0].lower() + ".")
    if not found:
        raise RuntimeError(f"no transistor below {words[0]}")
    return found


def probes(devs, rails):
    """(device, terminal, rail) of every transistor terminal on one of `rails`."""
    return [(dev, t, net) for dev, nodes in devs for t, net in nodes.items() if net in rails]


def print_lines(devs, probe_list, per_line=8):
    """The deck lines that print, at the end of a run, the four terminal currents of every probed
    transistor and the voltages of its drain and source (which side PSP calls its drain): .save
    cards for those nets, and control lines."""
    nodes = dict(devs)
    currents, nets = [], []
    for dev in dict.fromkeys(dev for dev, _, _ in probe_list):
        currents += [f"@{dev}[i{t}e]" for t in TERMINALS]
        nets += [nodes[dev][t] for t in "ds" if nodes[dev][t] != "0"]
    nets = list(dict.fromkeys(nets))
    chunks = lambda items: [items[k:k + per_line] for k in range(0, len(items), per_line)]  # noqa: E731
    saves = [".save " + " ".join(f"v({n})" for n in part) for part in chunks(nets)]
    prints = ["let last = length(time) - 1"]
    prints += ["print " + " ".join(part) for part in chunks(currents)]
    prints += ["print " + " ".join(f"v({n})[last]" for n in part) for part in chunks(nets)]
    return saves, prints


def read_values(log):
    """What print_lines printed: terminal currents by (device, terminal), voltages by net."""
    out = {}
    for dev, t, value in re.findall(r"^@(\S+)\[i([dgsb])e\]\s*=\s*(\S+)\s*$", log, re.M):
        out[(dev, t)] = float(value)
    for net, value in re.findall(r"^v\((\S+)\)\[last\]\s*=\s*(\S+)\s*$", log, re.M):
        out[net] = float(value)
    return out


def terminal_currents(dev, nodes, values):
    """The currents into a transistor's four terminals. PSP prints them in its own frame: its drain
    is the higher end of an NMOS and the lower end of a PMOS, and a PMOS's signs are an NMOS's."""
    try:
        printed = {t: values[(dev, t)] for t in TERMINALS}
        v_d, v_s = (0.0 if nodes[t] == "0" else values[nodes[t]] for t in "ds")
    except KeyError as e:
        raise RuntimeError(f"no value printed for {dev}: {e}") from None
    pmos = dev.endswith(KIT_MOS["sg13_lv_pmos"])
    sign = -1.0 if pmos else 1.0
    swapped = v_d > v_s if pmos else v_d < v_s
    out = {t: sign * v for t, v in printed.items()}
    if swapped:
        out["d"], out["s"] = out["s"], out["d"]
    return out


def by_block(devs, probe_list, values, label):
    """Current drawn from each rail by each block: {(label, rail): amperes}. `label` names a
    device's block; a probed transistor with no printed value fails."""
    nodes = dict(devs)
    out = {}
    for dev, t, rail in probe_list:
        key = (label(dev), rail)
        out[key] = out.get(key, 0.0) + terminal_currents(dev, nodes[dev], values)[t]
    return out


def prefix_label(groups, default=None):
    """A label function: the group of the longest matching path prefix ('xm.xrow.' -> 'rowdec');
    a device that no prefix matches fails unless a default is given."""
    ordered = sorted(groups.items(), key=lambda kv: -len(kv[0]))

    def label(dev):
        path = dev[2:] if dev.startswith("n.") else dev
        for prefix, name in ordered:
            if path.startswith(prefix):
                return name
        if default is None:
            raise RuntimeError(f"{dev} is in no block")
        return default

    return label
