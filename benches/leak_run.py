"""Array standby current with source bias on and off, their ratio, and retention of both patterns."""
import math
import os
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from rhivel import gen_array, ladder, measure, ngspice, raw  # noqa: E402
from rhivel.gen_array import COLS, ROWS, checker_bit  # noqa: E402

# the cores of each deck, the pattern each holds (0 the checkerboard, 1 its inverse) and its
# ladder; leak.sp holds the bitlines at VDD, bias on and off, leak_float.sp leaves them floating,
# bias on
CORES = {"xcore": ("vsl", 0, "xlad"), "xinv": ("vsli", 1, "xladi")}
FLOAT = {"xflt": ("vslf", 0, "xladf"), "xflti": ("vslfi", 1, "xladfi")}


def node(netlist, core, r, c, side):
    """A cell's storage node: the extracted core is flat, its nets named after the schematic's path."""
    return gen_array.node(f"{core}.xarr", r, c, side, netlist["flat"])


def pattern_lines(netlist, cores, levels):
    """The .nodeset of each core's pattern and of its ladder's banks at the core's settled level,
    and the .save of every storage node."""
    lines = []
    for core, (_, inverse, lad) in cores.items():
        prefix = f"{core}.xarr"
        lines += gen_array.nodeset(prefix, netlist["flat"], inverse).splitlines()
        lines += gen_array.saves(prefix, netlist["flat"]).splitlines()
        lines += ladder.state_lines(lad, levels[inverse], flat=netlist["flat_ladder"]) + ladder.saves(lad, netlist["flat_ladder"])
    return lines


def current_saves(netlist, cores):
    """The footer's channel currents in each core and the stack's bottom diode's in its ladder:
    all that leaves VSL for VSS."""
    names = {core: [f"@n.{core}.{d}.nsg13_lv_nmos[ids]" for d in netlist["footer"]]
             + [f"@n.{lad}.{netlist['clamp']}.nsg13_lv_nmos[ids]"] for core, (_, _, lad) in cores.items()}
    lines = [".save v(vdd) v(foot) " + " ".join(f"v({vsl})" for vsl, _, _ in cores.values())]
    lines += [".save " + " ".join(n) for n in names.values()]
    return names, lines


def state(run, name, vdd, netlist, currents, bias_on, cores):
    tr = raw.read(os.path.join(run, f"leak_{name}.raw"))[0]
    ac = raw.read(os.path.join(run, f"leak_{name}_ac.raw"))[0]
    t, foot = tr["time"], tr["v(foot)"]
    half = t >= t[-1] / 2
    f = float(np.real(ac["frequency"][0]))
    why, out = [], {}
    if bias_on and not np.all(foot < 0.05):
        why.append(f"FOOT is not low in sleep (max {foot.max():.3f} V)")
    if not bias_on and not np.all(foot > vdd - 0.05):
        why.append(f"FOOT is not high with bias off (min {foot.min():.3f} V)")
    for core, (vsl_name, inverse, _) in cores.items():
        vsl = tr[f"v({vsl_name})"]
        # footer and clamp: all the current that leaves VSL for VSS. The PSP model gives ids in the
        # direction of the higher end whichever terminal the extraction named drain, so the size
        # of each device's current is what leaves VSL.
        i_out = float(np.mean(sum(np.abs(tr[f"i({n})"]) for n in currents[core])[half]))
        i_foot = float(np.mean(sum(np.abs(tr[f"i({n})"]) for n in currents[core][:len(netlist["footer"])])[half]))
        # VSL's capacitance from the AC probe (1 A injected): C = Im(1/v) / omega
        c_vsl = float(np.imag(1.0 / ac[f"v({vsl_name})"][0]) / (2 * math.pi * f))
        dvdt = float((vsl[-1] - vsl[half][0]) / (t[-1] - t[half][0]))
        if not bias_on and vsl[-1] > 0.03:
            why.append(f"VSL {vsl[-1]:.3f} V in {core} with the footer on")
        if not measure.steady(c_vsl, dvdt, i_out):
            why.append(f"VSL not steady in {core} ({name}): C dV/dt = {c_vsl * dvdt:.3e} A against {i_out:.3e} A")
        q = [tr[f"v({node(netlist, core, r, c, 'q')})"][-1] for r in range(ROWS) for c in range(COLS)]
        qb = [tr[f"v({node(netlist, core, r, c, 'qb')})"][-1] for r in range(ROWS) for c in range(COLS)]
        want = [checker_bit(r, c) ^ inverse for r in range(ROWS) for c in range(COLS)]
        out[core] = dict(i=i_out, foot=i_foot, vsl=float(vsl[-1]), c=c_vsl, lost=measure.bits_wrong(q, qb, want))
    return out, why


def main():
    run, vdd, corner = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
    ngspice.spiceinit(run, ROOT)
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    # the footer's devices on VSS (gate FOOT) and the stack's bottom diode
    footer = ladder.footer_bottom(netlist_path)
    netlist = {"footer": footer, "clamp": ladder.stack_bottom_path(netlist_path, ROOT), "flat": "." not in footer[0],
               "flat_ladder": ladder.is_flat(netlist_path)}
    print(f"leak: footer {' '.join(footer)}; stack {netlist['clamp']}", file=sys.stderr)
    extra = ladder.includes(netlist_path, ROOT)

    # the trim search for each pattern, on the core and ladder alone
    levels = {}
    for inverse in (0, 1):
        settled, vsl = ladder.trim(run, vdd, netlist["flat"], extra, tag=f"trim{inverse}", inverse=bool(inverse),
                                   say=lambda t: print(f"leak: {t}", file=sys.stderr), flat_ladder=netlist["flat_ladder"])
        levels[inverse] = settled
        if not inverse:
            trim_figures = ladder.figures(settled, vsl)
            vsl_l0 = vsl["L0"]

    # both patterns, bias on at each pattern's settled level, then off with the banks rewritten as
    # FOOT high leaves them; then both with floating bitlines, bias on
    currents, saves = current_saves(netlist, CORES)
    deck = open(f"{ROOT}/benches/leak.sp").read()
    for bias, foot, at in (("on", 0, levels), ("off", 1, {0: "L2", 1: "L2"})):
        ngspice.run_deck(run, f"leak_{bias}", f"leak: array standby current, bias {bias}",
                         extra + pattern_lines(netlist, CORES, at) + saves + [f".param foot={foot}"]
                         + deck.replace("STATE", bias).splitlines())
    on, why_on = state(run, "on", vdd, netlist, currents, True, CORES)
    off, why_off = state(run, "off", vdd, netlist, currents, False, CORES)
    currents, saves = current_saves(netlist, FLOAT)
    ngspice.run_deck(run, "leak_float", "leak_float: the array asleep with floating bitlines",
                     extra + pattern_lines(netlist, FLOAT, levels) + saves + [f".include {ROOT}/benches/leak_float.sp"])
    flt, why_flt = state(run, "float_on", vdd, netlist, currents, True, FLOAT)
    why = why_on + why_off + why_flt
    for w in why:
        print(f"leak: refused: {w}", file=sys.stderr)
    print(f"state_errors = {len(why)}")
    if why:
        return 0

    # the figures are the checkerboard's; retention counts both patterns
    i_on, i_off, vsl = on["xcore"]["i"], off["xcore"]["i"], on["xcore"]["vsl"]
    # the window was set for today's clamp alone: it judges L0, every bypass closed
    outside = measure.outside_window(vsl_l0, corner, vdd, float(os.environ["SIGNOFF_TEMP"]))
    for name, value in trim_figures:
        print(f"{name} = {value}")
    print(f"i_on_na = {i_on * 1e9:.4f}")
    print(f"i_off_na = {i_off * 1e9:.4f}")
    print(f"ratio = {measure.leak_ratio(i_off, i_on):.4f}")
    print(f"vsl_mv = {vsl * 1e3:.2f}")
    print(f"vsl_inverse_mv = {on['xinv']['vsl'] * 1e3:.2f}")
    # bitlines floating, as in deep sleep: the access devices leak no more than the bitlines allow
    print(f"i_float_na = {flt['xflt']['i'] * 1e9:.4f}")
    print(f"i_float_inverse_na = {flt['xflti']['i'] * 1e9:.4f}")
    print(f"vsl_float_mv = {flt['xflt']['vsl'] * 1e3:.2f}")
    if outside is not None:
        print(f"vsl_outside_window_mv = {outside * 1e3:.2f}")
    print(f"bits_lost = {sum(s[core]['lost'] for s in (on, off, flt) for core in s)}")
    print(f"foot_share_pct = {100 * on['xcore']['foot'] / i_on:.2f}")
    print(f"c_vsl_pf = {on['xcore']['c'] * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
