"""Wake sequencer on the kit's standard cells.

  python3 rtl/gates.py [--rtl SV] [-o SP] [--prove]   map, write SP, print the kit cells used
  python3 rtl/gates.py --check SP                      prove an existing SP against the RTL

The subcircuit <top>_cells has the RTL's ports then VDD VSS; each instance follows the port order of
the kit's own .subckt. The proof reads it back through that order, takes each cell's logic from the
Liberty, makes clock edges and asynchronous resets explicit (clk2fflogic) and runs SAT temporal
induction on the miter: every output equal at every step from reset, for any inputs.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "wake_seq.sv")
OUT = os.path.join(ROOT, "build", "rtl", "wake_seq_cells.sp")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
LIBERTY = os.path.join(STDCELL, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
KIT_SPICE = os.path.join(STDCELL, "spice", "sg13g2_stdcell.spice")

# posedge, asynchronous clear, Q only; the kit has no falling-edge flop, so dfflibmap adds an
# inverter on the clock
FLOPS = ("sg13g2_dfrbpq_1",)
GATES = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nand2b_1", "sg13g2_nor2_1", "sg13g2_nor2b_1",
         "sg13g2_and2_1", "sg13g2_or2_1", "sg13g2_a21oi_1", "sg13g2_o21ai_1")
TIES = ("sg13g2_tiehi", "sg13g2_tielo")
ALLOWED = FLOPS + GATES + TIES
# ABC refuses a library with no buffer: one is offered, and a netlist that keeps it fails
ABC_BUFFER = "sg13g2_buf_1"
# an output that is another output's net in the RTL leaves through a buffer of its own, as a
# hardened block's output would
OUTPUT_BUFFER = "sg13g2_buf_1"
POWER = ("VDD", "VSS")
INDUCTION_STEPS = 16


class Failure(Exception):
    pass


def say(text):
    print(f"gates: {text}", file=sys.stderr, flush=True)


def yosys(script, work, name):
    """Run a Yosys script in `work`, its log beside it. A non-zero exit fails."""
    path = os.path.join(work, f"{name}.ys")
    log = os.path.join(work, f"{name}.log")
    with open(path, "w") as f:
        f.write(script)
    # abc can hang with a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        done = subprocess.run(["yosys", "-q", "-l", log, path], cwd=work, env=env,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise Failure("yosys is not on PATH")
    if done.returncode:
        text = open(log).read() if os.path.isfile(log) else done.stderr
        errors = [l for l in (text + done.stderr).splitlines() if "ERROR" in l or "error:" in l]
        raise Failure(f"yosys {name} exited with {done.returncode}: "
                      + ("; ".join(dict.fromkeys(errors)) or "no message"))
    return open(log).read()


def need(path, what):
    if not os.path.isfile(path):
        raise Failure(f"no {what} {path}")


def liberty_cells(path):
    """Every cell name of a Liberty file."""
    with open(path) as f:
        return re.findall(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', f.read(), re.M)


def kit_ports(path):
    """cell -> its .subckt port list, from the kit's SPICE."""
    with open(path) as f:
        text = re.sub(r"\n\+", " ", f.read())
    ports = {}
    for name, rest in re.findall(r"^\.subckt\s+(\S+)(.*)$", text, re.M | re.I):
        ports[name.lower()] = [w for w in rest.split() if "=" not in w]
    return ports


def dont_use(all_cells, keep):
    return " ".join(f"-dont_use {c}" for c in all_cells if c not in keep)


def rtl_read(rtl):
    if re.search(r"\s", rtl):
        raise Failure(f"a path with spaces: {rtl}")
    return f"read_slang {rtl}\nhierarchy -check -auto-top\n"


def synthesize(rtl, work):
    """The mapped module as Yosys JSON, with its name."""
    cells = liberty_cells(LIBERTY)
    missing = [c for c in ALLOWED + (ABC_BUFFER,) if c not in cells]
    if missing:
        raise Failure(f"the Liberty has no {', '.join(missing)}")
    script = (rtl_read(rtl)
              + "synth -auto-top -flatten\n"
              + f"read_liberty -lib {LIBERTY}\n"
              + f"dfflibmap -liberty {LIBERTY} {dont_use(cells, FLOPS)}\n"
              + "opt\n"
              + f"abc -liberty {LIBERTY} {dont_use(cells, GATES + (ABC_BUFFER,))}\n"
              + "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO\n"
              + "opt_clean\n"
              + "check -assert\n"
              + f"tee -o stat.txt stat -liberty {LIBERTY}\n"
              + "write_json mapped.json\n")
    yosys(script, work, "map")
    with open(os.path.join(work, "mapped.json")) as f:
        design = json.load(f)
    tops = [n for n, m in design["modules"].items()
            if not m.get("attributes", {}).get("blackbox") and "top" in m.get("attributes", {})]
    if len(tops) != 1:
        raise Failure(f"the mapped design has {len(tops)} top modules")
    return tops[0], design["modules"][tops[0]]


def net_names(module, ports):
    """bit -> net name: a port's own name, the RTL's name where it kept one, else n1, n2..."""
    names = {}
    for port in ports:
        bit = module["ports"][port]["bits"][0]
        names.setdefault(bit, port)
    public = {}
    for name, net in sorted(module["netnames"].items()):
        if not net["hide_name"] and len(net["bits"]) == 1 and re.fullmatch(r"[A-Za-z_]\w*", name):
            public.setdefault(net["bits"][0], name)
    for bit, name in public.items():
        names.setdefault(bit, name)
    return names


def to_spice(top, module, rtl_label, kit):
    """The subcircuit's text and the kit cells it uses."""
    ports = list(module["ports"])
    for port in ports:
        if len(module["ports"][port]["bits"]) != 1:
            raise Failure(f"port {port} is wider than one bit")
    names = net_names(module, ports)
    # an inverter's unnamed output: its input's name and _n
    for cell in module["cells"].values():
        if cell["type"].startswith("sg13g2_inv_"):
            a, y = cell["connections"]["A"][0], cell["connections"]["Y"][0]
            if a in names and y not in names and f"{names[a]}_n" not in names.values():
                names[y] = f"{names[a]}_n"
    used = set(names.values())
    count = 0

    def name_of(bit):
        nonlocal count
        if isinstance(bit, str):
            raise Failure(f"a constant {bit} is left in the mapped netlist")
        if bit not in names:
            count += 1
            while f"n{count}" in used:
                count += 1
            names[bit] = f"n{count}"
            used.add(names[bit])
        return names[bit]

    # register names for the flops' instances, where the RTL's survive
    regs = {}
    for name, net in module["netnames"].items():
        if not net["hide_name"] and name not in module["ports"] and len(net["bits"]) == 1:
            regs.setdefault(net["bits"][0], []).append(name)

    instances = []
    for cname, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in ALLOWED:
            raise Failure(f"the mapping used {kind}, not one of the allowed cells")
        order = kit.get(kind.lower())
        if order is None:
            raise Failure(f"no .subckt {kind} in the kit's SPICE")
        if order[-2:] != list(POWER):
            raise Failure(f"{kind} does not end in {' '.join(POWER)} in the kit's SPICE")
        pins = cell["connections"]
        if set(pins) != set(order[:-2]):
            raise Failure(f"{kind}: pins {sorted(pins)} against the kit's {order[:-2]}")
        outs = [p for p, d in cell["port_directions"].items() if d == "output"]
        instances.append((kind, outs, pins))

    lines = []
    for kind, outs, pins in instances:
        out_bit = pins[outs[0]][0]
        out = name_of(out_bit)
        label = out
        if kind in FLOPS and regs.get(out_bit):
            label = sorted(regs[out_bit], key=len)[0]
        nodes = [name_of(pins[p][0]) for p in kit[kind.lower()][:-2]] + list(POWER)
        lines.append((kind not in FLOPS, f"X{label}", f"{' '.join(nodes)} {kind}"))
    lines.sort()
    taken = set()
    body = []
    for _, inst, rest in lines:
        if inst.lower() in taken:
            raise Failure(f"two instances named {inst}")
        taken.add(inst.lower())
        body.append(f"{inst} {rest}")

    # ports that are one net in the RTL: a buffer each from that net
    alias = []
    buffer_order = kit[OUTPUT_BUFFER.lower()]
    for port in ports:
        bit = module["ports"][port]["bits"][0]
        if isinstance(bit, str):
            raise Failure(f"port {port} is a constant {bit} after tie mapping")
        if names[bit] != port:
            nodes = {"X": port, "A": names[bit], "VDD": "VDD", "VSS": "VSS"}
            alias.append(f"Xbuf_{port} {' '.join(nodes[p] for p in buffer_order)} {OUTPUT_BUFFER}")
    kinds = sorted({kind for kind, _, _ in instances} | ({OUTPUT_BUFFER} if alias else set()))
    flops = sum(1 for kind, _, _ in instances if kind in FLOPS)
    text = [f"* generated by rtl/gates.py from {rtl_label}: do not edit",
            f"* {top} on the kit's standard cells; cells {len(instances) + len(alias)}, flip-flops {flops}",
            "* needs the kit's sg13g2_stdcell.spice",
            f".subckt {top}_cells {' '.join(ports + list(POWER))}"]
    text += body
    if alias:
        text.append("* outputs that are one net in the RTL")
        text += alias
    text.append(f".ends {top}_cells")
    return "\n".join(text) + "\n", kinds


def read_subckt(text, name):
    """(ports, element lines) of one subcircuit of a SPICE text."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text,
                      re.M | re.S | re.I)
    if not found:
        raise Failure(f"no .subckt {name}")
    lines = [l.split() for l in found.group(2).splitlines()
             if l.strip() and not l.strip().startswith("*")]
    return found.group(1).split(), lines


def ident(net):
    return net if re.fullmatch(r"[A-Za-z_]\w*", net) else f"\\{net} "


def gate_verilog(sp_text, name, rtl_ports, kit):
    """The subcircuit as a Verilog netlist of kit cells, checked against the kit's port order."""
    ports, lines = read_subckt(sp_text, name)
    want = [p for p, _ in rtl_ports] + list(POWER)
    if [p.lower() for p in ports] != [p.lower() for p in want]:
        raise Failure(f"ports {' '.join(ports)}, not {' '.join(want)}")
    by_lower = {p.lower(): p for p, _ in rtl_ports}
    power = {"vdd": "VDD", "vss": "VSS"}

    def net(node):
        node = node.lower()
        if node == "0":
            raise Failure("node 0 inside the subcircuit: the ground is VSS")
        if node in power:
            raise Failure(f"{power[node]} on a logic pin")
        return ident(by_lower.get(node, node))

    body, wires = [], set()
    for words in lines:
        inst = words[0]
        if inst[0] in "Xx":
            cell = [w for w in words if "=" not in w][-1].lower()
            if cell not in kit:
                raise Failure(f"{inst}: {cell} is no kit cell")
            order = kit[cell]
            nodes = [w for w in words[1:] if "=" not in w][:-1]
            if len(nodes) != len(order):
                raise Failure(f"{inst}: {len(nodes)} nodes for the {len(order)} of {cell}")
            pins = []
            for pin, node in zip(order, nodes):
                if pin in POWER:
                    if node.lower() != pin.lower():
                        raise Failure(f"{inst}: {pin} on {node}")
                    continue
                pins.append(f".{pin}({net(node)})")
                wires.add(net(node))
            body.append(f"  {cell} {ident(inst)} ({', '.join(pins)});")
        else:
            raise Failure(f"{inst}: only kit cells are expected")
    port_names = [ident(p) for p, _ in rtl_ports]
    decl = [f"  {d} {ident(p)};" for p, d in rtl_ports]
    decl += [f"  wire {w};" for w in sorted(wires - set(port_names))]
    return ("module gate(" + ", ".join(port_names) + ");\n" + "\n".join(decl) + "\n"
            + "\n".join(body) + "\nendmodule\n")


def rtl_ports(rtl, work):
    """(top, [(port, direction)]) of the RTL, in its order."""
    yosys(rtl_read(rtl) + "proc\nwrite_json rtl.json\n", work, "ports")
    with open(os.path.join(work, "rtl.json")) as f:
        modules = json.load(f)["modules"]
    tops = [n for n, m in modules.items() if "top" in m.get("attributes", {})]
    if len(tops) != 1:
        raise Failure(f"the RTL has {len(tops)} top modules")
    ports = modules[tops[0]]["ports"]
    return tops[0], [(p, ports[p]["direction"]) for p in ports]


def prove(sp_path, rtl, work, kit):
    """Prove the subcircuit in `sp_path` equal to the RTL; an undecided proof fails."""
    top, ports = rtl_ports(rtl, work)
    with open(sp_path) as f:
        verilog = gate_verilog(f.read(), f"{top}_cells", ports, kit)
    with open(os.path.join(work, "gate.v"), "w") as f:
        f.write(verilog)
    # -set-init-zero is the reset state of both; the clk2fflogic edge detectors carry their own init
    script = (rtl_read(rtl)
              + f"proc\nflatten\nrename {top} gold\ndesign -stash gold\n"
              + f"read_liberty -ignore_miss_func {LIBERTY}\n"
              + "read_verilog gate.v\nhierarchy -check -top gate\ncheck -assert\nflatten\n"
              + "select -assert-none t:sg13g2_*\n"
              + "design -stash gate\n"
              + "design -copy-from gold -as gold gold\ndesign -copy-from gate -as gate gate\n"
              + "clk2fflogic\nopt_clean\n"
              + "miter -equiv -flatten -make_assert gold gate miter\nhierarchy -top miter\n"
              + "sat -verify -prove-asserts -tempinduct -set-init-zero "
              + f"-maxsteps {INDUCTION_STEPS} miter\n")
    log = yosys(script, work, "prove")
    if "Induction step proven: SUCCESS!" not in log or "FAIL" in log:
        raise Failure("the equivalence proof did not conclude")
    length = re.findall(r"Trying induction with length (\d+)", log)
    return int(length[-1]) if length else 0


def main():
    parser = argparse.ArgumentParser(description="Wake sequencer on the kit's standard cells")
    parser.add_argument("--rtl", default=RTL, help="the RTL (default rtl/wake_seq.sv)")
    parser.add_argument("-o", "--out", default=OUT,
                        help="the subcircuit to write (default build/rtl/wake_seq_cells.sp)")
    parser.add_argument("--prove", action="store_true", help="prove it equal to the RTL")
    parser.add_argument("--check", metavar="SP", help="only prove an existing subcircuit")
    args = parser.parse_args()
    try:
        need(args.rtl, "RTL")
        need(LIBERTY, "Liberty")
        need(KIT_SPICE, "kit SPICE")
        rtl = os.path.abspath(args.rtl)
        kit = kit_ports(KIT_SPICE)
        with tempfile.TemporaryDirectory(prefix="gates_", dir="/tmp") as work:
            if args.check:
                need(args.check, "subcircuit")
                say(f"proving {args.check} against {args.rtl}")
                steps = prove(os.path.abspath(args.check), rtl, work, kit)
                say(f"equal to the RTL: induction closed at length {steps}")
                return 0
            say(f"mapping {args.rtl} onto the kit's cells")
            top, module = synthesize(rtl, work)
            label = os.path.relpath(rtl, ROOT) if rtl.startswith(ROOT + os.sep) else args.rtl
            text, kinds = to_spice(top, module, label, kit)
            say(f"mapped onto {len(module['cells'])} cells: "
                + ", ".join(f"{sum(c['type'] == k for c in module['cells'].values())} {k}"
                            for k in kinds if k != OUTPUT_BUFFER)
                + f"; {text.count(' ' + OUTPUT_BUFFER)} output buffers")
            staged = os.path.join(work, "cells.sp")
            with open(staged, "w") as f:
                f.write(text)
            if args.prove:
                say("proving the subcircuit against the RTL")
                steps = prove(staged, rtl, work, kit)
                say(f"equal to the RTL: induction closed at length {steps}")
            out = os.path.abspath(args.out)
            os.makedirs(os.path.dirname(out), exist_ok=True)
            with open(out + ".tmp", "w") as f:
                f.write(text)
            os.replace(out + ".tmp", out)
            say(f"wrote {args.out}")
        print("\n".join(kinds))
        return 0
    except (Failure, OSError, json.JSONDecodeError) as e:
        say(f"error: {e}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
