"""Leakage and retention model against the extracted core (bench model, make yield)."""
import argparse
import os
import re
import resource
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from rhivel import gen_array, ladder, measure, model, ngspice, raw  # noqa: E402
from rhivel.gen_array import COLS, ROWS, checker_bit  # noqa: E402

KIT_MODELS = os.path.join("ihp-sg13g2", "libs.tech", "ngspice", "models")


PREFIX = ["model"]


def say(text):
    print(f"{PREFIX[0]}: {text}", file=sys.stderr, flush=True)


def vector(plot, name, path):
    if name not in plot:
        raise model.ModelError(f"{path}: no vector {name}")
    return np.real(plot[name])


# ---- one sleeping cell ----------------------------------------------------------------------------
def cell_terms(run, vdd):
    """I_pd, I_ax, I_pl and I_g of one cell at each VSL point of benches/model_cell.sp, fitted."""
    log = ngspice.run_deck(run, "model_cell", "model: one sleeping cell's leakage terms",
                           [f".include {ROOT}/benches/model_cell.sp"])
    tags = sorted({int(t) for t in re.findall(r"^vsl_(\d+) =", log, re.M)})
    if len(tags) < 4:
        raise model.ModelError(f"model_cell.log holds {len(tags)} VSL points, at least 4 needed")
    names = [f"{n}_{t}" for t in tags for n in ("vsl", "ipd", "iax", "ipl", "itot", "held")]
    found = model.figures(log, names)
    at = lambda n: np.array([found[f"{n}_{t}"] for t in tags])  # noqa: E731
    vsl, held = at("vsl"), at("held")
    # a held cell keeps Q - QB near VDD - VSL; the points above 0.6 V run up to where the cell lets
    # go at the corner, and only the held ones are fitted
    lost = held < (vdd - vsl) / 2
    if np.any(lost & (vsl < 0.6)):
        raise model.ModelError(f"the cell lost its state at VSL {vsl[lost][0]:.3f} V")
    # above about 0.6 V the gate term, the rest of the total, can fall under the others' rounding:
    # a point is fitted where the cell holds and every term is positive
    rest = at("itot") - at("ipd") - at("iax") - at("ipl")
    keep = ~lost & (rest > 0)
    say(f"cell fitted at {int(keep.sum())} of {keep.size} VSL points, up to {vsl[keep].max() * 1e3:.0f} mV")
    at = lambda n: np.array([found[f"{n}_{t}"] for t in tags])[keep]  # noqa: E731
    vsl = vsl[keep]
    terms = {"pd": at("ipd"), "ax": at("iax"), "pl": at("ipl")}
    terms["g"] = at("itot") - terms["pd"] - terms["ax"] - terms["pl"]
    for k, v in enumerate(vsl):
        say(f"cell at {v * 1e3:4.0f} mV: " + ", ".join(f"I_{t} {terms[t][k] * 1e12:.4g}" for t in model.TERMS)
            + f" pA, total {at('itot')[k] * 1e12:.4g} pA")
    return model.fit_cell(vsl, terms), float(vsl.min()), float(vsl.max())


# ---- source-bias generator and ladder ---------------------------------------------------------------
def footer(run, temp):
    """The footer off and on, fitted on the sbgen block's DC sweeps of its VSL source."""
    ngspice.run_deck(run, "model_sbgen", "model: the source-bias generator alone",
                     [".save v(vsl) v(vdd) i(vsl)", f".include {ROOT}/benches/model_sbgen.sp"])

    def current(name):
        path = os.path.join(run, name)
        plot = raw.read(path)[0]
        return vector(plot, "v(v-sweep)", path), np.abs(vector(plot, "i(vsl)", path))

    v, i_off = current("model_sbgen_off.raw")
    v_on, i_on = current("model_sbgen_on.raw")
    off, on = model.fit_footer_off(v, i_off, temp), model.fit_resistor(v_on, i_on)
    worst = max(abs(float(off(v[1:])[k]) / i_off[1:][k] - 1) for k in range(len(v) - 1))
    say(f"footer off I0 {off.i0 * 1e9:.4g} nA, v {off.v:.3f} V; on R {on.r:.2f} ohm; worst fit error {worst * 100:.1f}%")
    return off, on


def stack(run, vdd):
    """The clamp stack's current against VSL at each level."""
    deck = open(f"{ROOT}/benches/model_stack.sp").read().replace("VDD_VALUE", f"{vdd:g}").splitlines()
    ngspice.run_deck(run, "model_stack", "model: the clamp stack alone", deck)
    curves = {}
    for level in ladder.LEVELS:
        path = os.path.join(run, f"model_stack_{level.lower()}.raw")
        plot = raw.read(path)[0]
        curves[level] = model.Curve(vector(plot, "v(v-sweep)", path), np.abs(vector(plot, "i(vsl)", path)), f"I_stack {level}")
    say("stack at 0.5 V: " + ", ".join(f"{level} {curves[level](0.5) * 1e9:.4g} nA" for level in ladder.LEVELS))
    return curves


def banks(run, vdd):
    """Each bank's current into VSL held and flipped, and its failure level: the held sweep's VSL
    where FAIL crosses half the supply."""
    curves, fail = {}, {}
    for state in ("held", "flip"):
        for bank in ladder.BANKS:
            v, i, level = ladder.bank_sweep(run, ROOT, vdd, bank, state, tag="model_bank")
            # the source takes the bank's current into VSL: ngspice gives it positive, + to -
            curves[(bank, state)] = model.Curve(v, i, f"I_bank {bank} {state}", log=False)
            if state == "held":
                if level is None:
                    raise model.ModelError(f"bank {bank} holds up to {v[-1]:.2f} V: no failure level")
                fail[bank] = level
    say("failure levels: " + ", ".join(f"bank {b} {fail[b] * 1e3:.0f} mV" for b in ladder.BANKS))
    return curves, fail


# ---- the extracted core, bias on ------------------------------------------------------------------
def core_standby(run, netlist, vdd):
    """The checkerboard asleep in the extracted core with its ladder, settled by the trim search:
    the current through the footer and the stack, and VSL."""
    foot = ladder.footer_bottom(netlist)
    flat = "." not in foot[0]
    probes = [f"@n.xcore.{d}.nsg13_lv_nmos[ids]" for d in foot]
    probes.append(f"@n.xlad.{ladder.stack_bottom_path(netlist, ROOT)}.nsg13_lv_nmos[ids]")
    say(f"core: footer {len(foot)} devices on VSS and the stack's bottom diode ({'extracted' if flat else 'schematic'})")
    extra = ladder.includes(netlist, ROOT)
    flat_ladder = ladder.is_flat(netlist)
    settled, levels = ladder.trim(run, vdd, flat, extra, tag="model_trim", every=False, say=say, flat_ladder=flat_ladder)
    lines = extra + gen_array.nodeset("xcore.xarr", flat).splitlines() + gen_array.saves("xcore.xarr", flat).splitlines()
    lines += ladder.state_lines("xlad", settled, flat=flat_ladder)
    lines += [".save v(vsl) v(foot) " + " ".join(probes), f".include {ROOT}/benches/model_core.sp"]
    ngspice.run_deck(run, "model_core", "model: the extracted core asleep", lines)

    path = os.path.join(run, "model_core.raw")
    tr, ac = raw.read(path)[0], raw.read(os.path.join(run, "model_core_ac.raw"))[0]
    t, vsl, foot = vector(tr, "time", path), vector(tr, "v(vsl)", path), vector(tr, "v(foot)", path)
    half = t >= t[-1] / 2
    if not np.all(foot < 0.05):
        raise model.ModelError(f"FOOT is not low in sleep (max {foot.max():.3f} V)")
    i_out = float(np.mean(sum(np.abs(vector(tr, f"i({p})", path)) for p in probes)[half]))
    # VSL's capacitance from the AC probe (1 A injected): C = Im(1/v) / omega
    f = float(np.real(ac["frequency"][0]))
    c_vsl = float(np.imag(1.0 / ac["v(vsl)"][0]) / (2 * np.pi * f))
    dvdt = float((vsl[-1] - vsl[half][0]) / (t[-1] - t[half][0]))
    if not measure.steady(c_vsl, dvdt, i_out):
        raise model.ModelError(f"VSL is not steady: C dV/dt = {c_vsl * dvdt:.3e} A against {i_out:.3e} A")
    node = lambda r, c, side: f"v({gen_array.node('xcore.xarr', r, c, side, flat)})"  # noqa: E731
    q = [vector(tr, node(r, c, "q"), path)[-1] for r in range(ROWS) for c in range(COLS)]
    qb = [vector(tr, node(r, c, "qb"), path)[-1] for r in range(ROWS) for c in range(COLS)]
    lost = measure.bits_wrong(q, qb, [checker_bit(r, c) for r in range(ROWS) for c in range(COLS)])
    if lost:
        raise model.ModelError(f"the core lost {lost} bits of the checkerboard, so its current is no standby current")
    say(f"core asleep at {settled}: VSL {vsl[-1] * 1e3:.2f} mV, footer and stack {i_out * 1e9:.4f} nA")
    return i_out, float(vsl[-1]), settled


# ---- hold SNM of mismatch draws ---------------------------------------------------------------------
def mismatch_header(header_path, seed=model.SNM_SEED):
    """The sign-off header with the kit's mismatch section of the corner and the model's own seed."""
    lines, mos = [], 0
    for line in open(header_path).read().splitlines():
        m = re.match(r"^(\.lib\s+\S*cornerMOSlv\.lib\s+)(mos_\w+?)(_mismatch)?\s*$", line, re.I)
        if m:
            line, mos = f"{m.group(1)}{m.group(2)}_mismatch", mos + 1
        if re.match(r"^\.option\s+seed\s*=", line, re.I):
            continue
        lines.append(line)
    if mos != 1:
        raise model.ModelError(f"{header_path}: {mos} cornerMOSlv.lib lines, one expected")
    return lines + [f".option seed={seed}"]


def own_header(process, vdd, temp, seed=model.SNM_SEED):
    """A header of the kit's own cornerMOSlv.lib, the process's mismatch section and the model's seed."""
    lib = os.path.join(os.environ.get("PDK_ROOT", ""), KIT_MODELS, "cornerMOSlv.lib")
    if not os.path.isfile(lib):
        raise model.ModelError(f"the kit's {lib} is not there (PDK_ROOT)")
    return [f"* {process} mismatch", f".lib {lib} mos_{process}_mismatch",
            f".option seed={seed}", f".temp {temp:g}", f".param vdd={vdd:g}"]


def snm_deck(vdd, cells=model.SNM_CELLS, points=model.SNM_VSL_POINTS):
    """Separate bitcells, one mismatch draw each, forced all at once by the butterfly's sources:
    VQ drives every Q through its switch (curve A), then VQB every QB (curve B); hold state,
    wordline low, bitlines at VDD; at each VSL point."""
    lines = ["VDD VDD 0 {vdd}", "VDSL DSL 0 0", "VQ FQ 0 0", "VQB FQB 0 0", "VA SELA 0 0", "VB SELB 0 0",
             "* a forcing switch: 1 mohm on, 1 Tohm off",
             ".model force sw vt=0.5 vh=0 ron=1e-3 roff=1e12"]
    for k in range(cells):
        lines += [f"Xc{k} VDD VDD 0 VDD DSL 0 bitcell",
                  f"SQ{k} FQ xc{k}.q SELA 0 force", f"SQB{k} FQB xc{k}.qb SELB 0 force"]
    lines += [".option reltol=1e-4 klu", ".control", "set filetype=ascii",
              "save " + " ".join(f"v(xc{k}.q) v(xc{k}.qb)" for k in range(cells))]
    for v in points:
        tag = round(v * 1e3)
        lines += [f"alter vdsl dc = {v:g}",
                  "alter va dc = 1", "alter vb dc = 0", f"dc vq 0 {vdd:g} 0.01", f"write model_snm_a_{tag}.raw",
                  "alter va dc = 0", "alter vb dc = 1", f"dc vqb 0 {vdd:g} 0.01", f"write model_snm_b_{tag}.raw"]
    return lines + [".endc"]


def retention(run, header, netlist, vdd, cells=model.SNM_CELLS, points=model.SNM_VSL_POINTS):
    """Hold-SNM mean and sigma of the draws at each VSL point, fitted against VSL."""
    ngspice.run(run, "model_snm", ["* model: hold SNM of mismatch draws of the cell"] + header
             + [f".include {netlist}"] + snm_deck(vdd, cells, points))
    means, sigmas = [], []
    for v in points:
        tag = round(v * 1e3)
        a_path, b_path = (os.path.join(run, f"model_snm_{s}_{tag}.raw") for s in "ab")
        a, b = raw.read(a_path)[0], raw.read(b_path)[0]
        margins = [measure.snm(vector(a, f"v(xc{k}.q)", a_path), vector(a, f"v(xc{k}.qb)", a_path),
                               vector(b, f"v(xc{k}.qb)", b_path), vector(b, f"v(xc{k}.q)", b_path))
                   for k in range(cells)]
        if len(set(np.round(margins, 9))) < cells // 2:
            raise model.ModelError(f"the draws at {v:.2f} V are alike: the deck has no mismatch")
        mean, sigma = model.snm_statistics(margins)
        say(f"hold SNM at {v * 1e3:4.0f} mV: mean {mean * 1e3:.2f} mV, sigma {sigma * 1e3:.3f} mV over {cells} cells")
        means.append(mean)
        sigmas.append(sigma)
    return model.Retention(points, means, sigmas, cells)


# ---- the bench --------------------------------------------------------------------------------------
def bench():
    run, corner = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    ngspice.spiceinit(run, ROOT)

    # the model's parts
    cell, lo, hi = cell_terms(run, vdd)
    footer_off, footer_on = footer(run, temp)
    stacks = stack(run, vdd)
    bank_curves, fail = banks(run, vdd)
    array = lambda v: model.CELLS * cell(v)  # noqa: E731
    level, levels = model.settle(array, bank_curves, stacks, footer_off, fail, lo, hi)
    # L0, every bypass closed, the level of the window row
    flipped = lambda v: array(v) + bank_curves[("a", "flip")](v) + bank_curves[("b", "flip")](v)  # noqa: E731
    l0 = {"L0": model.solve_vsl(flipped, lambda v: stacks["L0"](v) + footer_off(v), lo, hi)}
    s = {"vsl_on": levels[level]}
    s["i_on"] = float(stacks[level](s["vsl_on"]) + footer_off(s["vsl_on"]))
    s["foot_on"] = float(footer_off(s["vsl_on"]))
    # bias off: FOOT high resets the banks, both bypasses open
    held = lambda v: array(v) + bank_curves[("a", "held")](v) + bank_curves[("b", "held")](v)  # noqa: E731
    s["vsl_off"] = model.solve_vsl(held, lambda v: stacks["L2"](v) + footer_on(v), 0.0, hi)
    s["i_off"] = float(held(s["vsl_off"]))
    s["ratio"] = s["i_off"] / s["i_on"]
    say(f"standby: {level}, VSL {s['vsl_on'] * 1e3:.2f} mV, bias on {s['i_on'] * 1e9:.4f} nA (footer {s['foot_on'] * 1e9:.4f} nA), "
        f"bias off {s['i_off'] * 1e9:.4f} nA at {s['vsl_off'] * 1e6:.1f} uV; L0 {l0['L0'] * 1e3:.2f} mV")
    hold = retention(run, mismatch_header(os.environ["SIGNOFF_HEADER"]), netlist, vdd)
    inside = hold.vsl[0] <= s["vsl_on"] <= hold.vsl[-1]
    if inside:
        mean, sigma, p = hold.at(s["vsl_on"])
    else:
        say(f"note: the settled VSL {s['vsl_on'] * 1e3:.0f} mV is above the hold-SNM fit's points "
            f"(up to {hold.vsl[-1] * 1e3:.0f} mV): no hold-SNM figures")

    # the transistors
    i_core, vsl_core, level_core = core_standby(run, netlist, vdd)

    figures = [("err_pct", f"{100 * abs(s['i_on'] - i_core) / i_core:.3f}"),
               ("vsl_mv", f"{s['vsl_on'] * 1e3:.2f}"),
               ("ratio", f"{s['ratio']:.4f}"),
               ("i_on_na", f"{s['i_on'] * 1e9:.4f}"),
               ("i_off_na", f"{s['i_off'] * 1e9:.4f}"),
               ("i_on_core_na", f"{i_core * 1e9:.4f}"),
               ("vsl_core_mv", f"{vsl_core * 1e3:.2f}"),
               ("ladder_level", ladder.LEVELS.index(level)),
               ("ladder_level_core", ladder.LEVELS.index(level_core)),
               ("vsl_l0_mv", f"{l0['L0'] * 1e3:.2f}"),
               ("fail_a_mv", f"{fail['a'] * 1e3:.1f}"),
               ("fail_b_mv", f"{fail['b'] * 1e3:.1f}"),
               ]
    if inside:
        figures += [("hold_snm_mean_mv", f"{mean * 1e3:.2f}"), ("hold_snm_sigma_mv", f"{sigma * 1e3:.3f}"),
                    ("p_fail", f"{p:.4g}"), ("p_fail_log10", f"{model.p_fail_log10(mean, sigma):.2f}")]
    # the window was set for today's clamp alone: it judges L0, every bypass closed
    outside = measure.outside_window(l0["L0"], corner, vdd, temp)
    if outside is not None:
        figures.append(("vsl_outside_window_mv", f"{outside * 1e3:.2f}"))
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"ngspice CPU time {use.ru_utime + use.ru_stime:.1f} s")
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


def bank_yield(argv):
    """`make yield`: the hold-SNM fit at a process, supply and temperature; the bits of a bank lost at VSL."""
    parser = argparse.ArgumentParser(prog="model_run.py yield")
    for key in ("process", "temp", "vdd", "vsl", "bits", "dir"):
        parser.add_argument(f"--{key}", default="")
    args = parser.parse_args(argv)
    points = model.SNM_VSL_POINTS
    if args.process not in model.PROCESS_VDD:
        raise model.ModelError(f"CORNER is one of {', '.join(model.PROCESS_VDD)}, not {args.process!r}")
    if args.vsl.strip() == "":
        raise model.ModelError("VSL is not given (make yield VSL=0.30 BITS=8192)")
    if args.bits.strip() == "":
        raise model.ModelError("BITS is not given (make yield VSL=0.30 BITS=8192)")
    vsl = model.parse_number(args.vsl, "VSL")
    if not min(points) <= vsl <= max(points):
        raise model.ModelError(f"VSL {vsl:g} V is outside the hold-SNM fit's VSL points, "
                               f"{min(points):g} to {max(points):g} V")
    bits = model.parse_bits(args.bits)
    temp = model.parse_number(args.temp, "TEMP", -55, 150)
    vdd = model.PROCESS_VDD[args.process] if args.vdd.strip() == "" else model.parse_number(args.vdd, "VDD", 0.5, 2.0)
    netlist = os.path.join(ROOT, "build", "xschem", "bitcell.spice")
    if not os.path.isfile(netlist):
        raise model.ModelError(f"{netlist} is not there (make netlist)")
    run = os.path.abspath(args.dir or "build/yield")
    os.makedirs(run, exist_ok=True)
    ngspice.spiceinit(run, ROOT)

    hold = retention(run, own_header(args.process, vdd, temp), netlist, vdd)
    mean, sigma, _ = hold.at(vsl)
    p_log10 = model.p_fail_log10(mean, sigma)
    expected, any_bit = model.bank_log10(p_log10, bits)
    if mean / sigma > 6:
        say(f"note: the margin is {mean / sigma:.1f} sigma; the Gaussian tail is extrapolated far past "
            f"{hold.cells} draws, so read these figures as no failing bit, not as a rate")
    print(f"hold-SNM fit: {args.process}, {vdd:g} V, {temp:g} C; {hold.cells} cells (mismatch draws); "
          f"VSL points {', '.join(f'{v:g}' for v in hold.vsl)} V; seed SNM_SEED = {model.SNM_SEED}")
    print(f"at VSL {vsl:g} V: hold SNM mean {mean * 1e3:.2f} mV, sigma {sigma * 1e3:.3f} mV "
          f"({mean / sigma:.1f} sigma); P(fail) of one bit {model.sci(p_log10)}")
    print(f"expected failing bits of {bits} = {model.sci(expected)}")
    print(f"chance of any failing bit = {model.sci(any_bit)}")
    return 0


def main(argv):
    try:
        if argv[1:2] == ["yield"]:
            PREFIX[0] = "yield"
            return bank_yield(argv[2:])
        if len(argv) > 1:
            raise model.ModelError(f"unknown arguments {argv[1:]}")
        return bench()
    except (model.ModelError, measure.MeasureError, RuntimeError, ValueError, KeyError, OSError) as e:
        say(f"refused: {e}")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
