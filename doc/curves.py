"""Rhivel datasheet curves."""
import glob
import os
import subprocess
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from rhivel import model, raw  # noqa: E402
from rhivel import sequence as S  # noqa: E402
import model_run  # noqa: E402

OUT = os.path.join(ROOT, "build", "plots")
DOC = os.path.join(ROOT, "doc")
SIGNED_MACRO = os.path.join(ROOT, "build", "signoff", "rhivel", "spec", "macro", "tt", "macro.raw")
SIGNED_DEEP = os.path.join(ROOT, "build", "signoff", "rhivel", "spec", "deep", "tt", "deep.raw")
# the same waveforms from the last `signoff sim signoff/rhivel.toml BENCH --corner tt` (`make sim` for
# the macro), if at 1.2 V and 27 C; its folder is tt, or tt_temp_27.0_vdd_1.2 with --at
SIM_MACRO = os.path.join(ROOT, "build", "signoff", "rhivel.sim.macro", "spec", "macro", "tt*", "macro.raw")
SIM_DEEP = os.path.join(ROOT, "build", "signoff", "rhivel.sim.deep", "spec", "deep", "tt*", "deep.raw")
KIT_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), model_run.KIT_MODELS, "cornerMOSlv.lib")

# process, supply, temperature of each standby curve
STANDBY = [("tt", 1.2, 0), ("tt", 1.2, 27), ("tt", 1.2, 70), ("ff", 1.32, 70)]
# retention curves: typical, and the thinnest hold margin (fs, 1.08 V, 70 C)
RETENTION = [("tt", 1.2, 27), ("fs", 1.08, 70)]
BANK_BITS = 8192


def say(text):
    print(f"curves: {text}", file=sys.stderr, flush=True)


def signoff_sim(bench, corner, *extra):
    """One bench at one corner in build/plots; the folder of its run."""
    out = os.path.join(OUT, f"{bench}_{corner}")
    say(f"signoff sim {bench} --corner {corner} {' '.join(extra)}")
    subprocess.run(["signoff", "sim", "signoff/rhivel.toml", bench, "--corner", corner, "--out", out, *extra],
                   check=True, stdout=subprocess.DEVNULL)
    return out


def find(folder, name):
    hits = sorted(glob.glob(os.path.join(folder, "**", name), recursive=True))
    if not hits:
        raise SystemExit(f"curves: no {name} under {folder}")
    return hits[0]


# ---- read and wake ------------------------------------------------------------------------------
def panel(ax, t, w, nets, span, title):
    """One plot of the waveforms `nets` ((vector, label), ...) over the times `span` (ns)."""
    for name, label in nets:
        ax.plot(t[span], w[name][span], label=label)
    ax.set_title(title)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.legend(loc="upper right", fontsize=7, ncol=4)


def typical(raw_path):
    """True if the run beside a raw file was at 1.2 V and 27 C (its deck or header says so)."""
    folder = os.path.dirname(raw_path)
    for name in ("header.spice", "run.sp"):
        try:
            head = open(os.path.join(folder, name)).read(4000)
        except OSError:
            continue
        return ".temp 27\n" in head and ".param vdd=1.2\n" in head
    return False


def run_raw(signed, bench, sim=None):
    """The bench's waveforms at tt: the newer of the last sign-off run's and the last `signoff sim`
    of the bench at tt, 1.2 V, 27 C, else a run of its own."""
    runs = [(signed, "the last sign-off run")] if os.path.isfile(signed) else []
    runs += [(p, f"the last signoff sim {bench} at tt") for p in glob.glob(sim or "") if typical(p)]
    found = [(os.path.getmtime(p), p, s) for p, s in runs]
    if found:
        _, path, source = max(found)
        source += f", {os.path.relpath(path, ROOT)}"
    else:
        path = find(signoff_sim(bench, "tt"), f"{bench}.raw")
        source = f"signoff sim {bench} --corner tt"
    say(f"{bench} waveforms from {source}")
    w = raw.read(path)[0]
    return w["time"] * 1e9, w


def waveforms():
    t, w = run_raw(SIGNED_MACRO, "macro", SIM_MACRO)
    fig, (wake, read) = plt.subplots(2, 1, figsize=(7, 6))
    # wake: SLEEP falls before edge 1, FOOT at the falling edge, first read at edge 2
    t1 = S.edge(1) * 1e9
    panel(wake, t, w, (("v(clk)", "CLK"), ("v(sleep)", "SLEEP"), ("v(xm.foot)", "FOOT"),
                       ("v(xm.vsl)", "VSL"), ("v(xm.wl15)", "WL15"), ("v(q0)", "Q0")),
          (t >= t1 - 10) & (t <= t1 + 45),
          f"Wake at tt, 1.2 V, 27 C: SLEEP low at edge 1 ({t1:g} ns), first read at edge 2")
    # read of row 15 at edge 6: wordline, bitlines of column 15, sense enable, output
    t6 = S.edge(6) * 1e9
    panel(read, t, w, (("v(clk)", "CLK"), ("v(xm.wl15)", "WL15"), ("v(xm.bl15)", "BL15"),
                       ("v(xm.blb15)", "BLB15"), ("v(xm.sae)", "SAE"), ("v(q15)", "Q15")),
          (t >= t6 - 1) & (t <= t6 + 8), f"Read of row 15 at edge 6 ({t6:g} ns)")
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "waveforms.png"), dpi=90)
    plt.close(fig)


# ---- deep sleep: entry and wake ------------------------------------------------------------------
# logic lanes, top to bottom: (vector, label); each drawn 0 to VDD in a lane of its own
DEEP_LOGIC = (("v(clk)", "CLK"), ("v(rst_n)", "RST_N"), ("v(sleep)", "SLEEP"), ("v(dslp)", "DSLP"),
              ("v(xm.hdrw_n)", "HDRW_N"), ("v(xm.hdrs_n)", "HDRS_N"), ("v(xm.xaon.wl_free)", "WL_FREE"),
              ("v(xm.foot)", "FOOT"), ("v(xm.xaon.ready_s)", "READY"))
# analog nodes on one voltage axis: (vector, label, style); VDDP a wide pale band under the
# bitline that it precharges, so that both show where they meet at the supply
DEEP_ANALOG = (("v(vdd)", "VDD", dict(color="0.5", ls=":", lw=1.2)),
               ("v(xm.vddp)", "VDDP", dict(color="C0", lw=4.0, alpha=0.35)),
               ("v(xm.vsl)", "VSL", dict(color="C1")), ("v(xm.bl0)", "BL0", dict(color="C2", ls="--")),
               ("v(xm.wl15)", "WL15", dict(color="C3")), ("v(q0)", "Q0", dict(color="C4", ls="-.")))


def logic_lanes(ax, t, w, span, vdd):
    """The logic signals as a timing diagram: one lane each, labelled on the axis, no legend."""
    lanes = len(DEEP_LOGIC)
    for k, (name, label) in enumerate(DEEP_LOGIC):
        base = lanes - 1 - k
        ax.axhline(base, color="0.9", lw=0.6, zorder=0)
        ax.plot(t[span], base + 0.75 * w[name][span] / vdd, color="k" if k == 0 else "C0", lw=1.0)
    ax.set_yticks(range(lanes))
    ax.set_yticklabels([label for _, label in reversed(DEEP_LOGIC)], fontsize=7)
    ax.set_ylim(-0.3, lanes)
    ax.tick_params(axis="y", length=0)


def edges(ax, times, lo, hi, numbered):
    """Dotted lines at the rising clock edges in the window, numbered above the panel."""
    for k, te in enumerate(times, start=1):
        if lo <= te <= hi:
            ax.axvline(te, color="0.75", ls=":", lw=0.8, zorder=0)
            if numbered:
                ax.text(te, 1.0, str(k), transform=ax.get_xaxis_transform(), ha="center", va="bottom", fontsize=7)


def deep_waveforms():
    t, w = run_raw(SIGNED_DEEP, "deep", SIM_DEEP)
    vdd = float(np.median(w["v(vdd)"]))
    times = [x * 1e9 for x in S.edge_times(S.deep_ops(), S.DEEP_T1)]
    # wake: DSLP and SLEEP low before edge 1, the header on at its falling edge, first read at edge 3;
    # entry: DSLP registered at edge 10, the clamps at its falling edge, the header off at edge 11's fall
    windows = ((times[0] - 5, times[3] + 10,
                f"Deep wake: DSLP low at edge 1 ({times[0]:g} ns), first read at edge 3"),
               (times[8] - 2, times[11] - 2,
                f"Deep entry: DSLP at edge 10 ({times[9]:g} ns), header off at edge 11's fall"))
    fig, axes = plt.subplots(2, 2, figsize=(10, 6.2), sharex="col", gridspec_kw={"height_ratios": (1.25, 1)})
    for col, (lo, hi, title) in enumerate(windows):
        logic, analog = axes[0, col], axes[1, col]
        span = (t >= lo) & (t <= hi)
        logic_lanes(logic, t, w, span, vdd)
        edges(logic, times, lo, hi, True)
        logic.set_title(title, fontsize=9, pad=12)
        for name, label, style in DEEP_ANALOG:
            analog.plot(t[span], w[name][span], label=label, **style)
        edges(analog, times, lo, hi, False)
        analog.set_xlim(lo, hi)
        analog.set_ylim(-0.1, 1.1 * vdd)
        analog.set_xlabel("time (ns)")
        analog.set_ylabel("V")
    axes[1, 1].legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=8, frameon=False)
    fig.suptitle(f"Deep sleep at tt, {vdd:g} V, 27 C: logic (each 0 to VDD, dotted lines the clock's rising edges) "
                 "and analog nodes", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "deep_sleep.png"), dpi=90, bbox_inches="tight")
    plt.close(fig)


# ---- butterflies ---------------------------------------------------------------------------------
def butterflies():
    run = os.path.dirname(find(signoff_sim("snm", "tt", "--samples", "0"), "snm_hold_a.raw"))
    fig, axes = plt.subplots(1, 2, figsize=(7, 3.6))
    for ax, kind in zip(axes, ("hold", "read")):
        a = raw.read(os.path.join(run, f"snm_{kind}_a.raw"))[0]
        b = raw.read(os.path.join(run, f"snm_{kind}_b.raw"))[0]
        vsl = float(np.mean(a["v(dsl)"]))
        ax.plot(a["v(xdut.q)"], a["v(xdut.qb)"], label="Q forced")
        ax.plot(b["v(xdut.q)"], b["v(xdut.qb)"], label="QB forced")
        ax.set_title(f"{kind} at VSL {vsl * 1e3:.0f} mV", fontsize=9)
        ax.set_xlabel("Q (V)")
        ax.set_ylabel("QB (V)")
        ax.set_aspect("equal")
        ax.legend(fontsize=7)
    fig.suptitle("Bitcell butterflies at tt, 1.2 V, 27 C (nominal, schematic)", fontsize=10)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "butterflies.png"), dpi=90)
    plt.close(fig)


# ---- standby current and ratio ---------------------------------------------------------------------
def fit_at(process, vdd, temp):
    """The model's cell, footer, stack and bank fits at one process, supply and temperature, with
    the cell run's transistor points and the ladder settled."""
    run = os.path.join(OUT, f"standby_{process}_{vdd:g}_{temp:g}")
    os.makedirs(run, exist_ok=True)
    header = os.path.join(run, "header.spice")
    with open(header, "w") as f:
        f.write(f"* {process} {vdd:g} V {temp:g} C\n.lib {KIT_LIB} mos_{process}\n.temp {temp:g}\n.param vdd={vdd:g}\n")
    netlist = os.path.join(run, "cells.spice")
    with open(netlist, "w") as f:
        for cell in ("bitcell", "sbgen", "stack", "canary_a", "canary_b"):
            f.write(open(os.path.join(ROOT, "build", "xschem", f"{cell}.spice")).read() + "\n")
    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = header, netlist
    model_run.ngspice.spiceinit(run, ROOT)
    say(f"standby fits at {process}, {vdd:g} V, {temp:g} C")
    cell, lo, hi = model_run.cell_terms(run, vdd)
    footer_off, _ = model_run.footer(run, temp)
    stacks = model_run.stack(run, vdd)
    banks, fail = model_run.banks(run, vdd)
    log = open(os.path.join(run, "model_cell.log")).read()
    tags = [t for t in (0, 110, 220, 330, 440, 550, 660, 770, 880) if f"itot_{t} =" in log]
    found = model.figures(log, [f"{n}_{t}" for t in tags for n in ("vsl", "itot", "held")])
    keep = [t for t in tags if found[f"held_{t}"] > (vdd - found[f"vsl_{t}"]) / 2]
    points = np.array([found[f"vsl_{t}"] for t in keep]), np.array([found[f"itot_{t}"] for t in keep])
    array = lambda v: model.CELLS * cell(v)  # noqa: E731
    level, levels = model.settle(array, banks, stacks, footer_off, fail, lo, hi)
    return cell, stacks, footer_off, points, (level, levels[level]), hi


def standby():
    fig, (current, ratio) = plt.subplots(1, 2, figsize=(8, 3.8))
    for process, vdd, temp in STANDBY:
        cell, stacks, footer_off, (pv, pi), (level, vsl), hi = fit_at(process, vdd, temp)
        v = np.linspace(0.0, hi, 60)
        label = f"{process} {vdd:g} V {temp:g} C"
        line, = current.semilogy(v * 1e3, model.CELLS * cell(v) * 1e9, label=label)
        current.semilogy(pv * 1e3, model.CELLS * pi * 1e9, "o", color=line.get_color(), ms=4)
        for name in ("L0", "L1", "L2"):
            sink = [stacks[name](x) + footer_off(x) for x in v[1:]]
            current.semilogy(v[1:] * 1e3, np.array(sink) * 1e9, "--", color=line.get_color(), lw=0.6)
        current.plot(vsl * 1e3, model.CELLS * cell(vsl) * 1e9, "s", color=line.get_color(), mfc="none", ms=7)
        ratio.plot(v * 1e3, cell(0.0) / cell(v), color=line.get_color(), label=label)
        ratio.plot(pv * 1e3, pi[0] / pi, "o", color=line.get_color(), ms=4)
        ratio.plot(vsl * 1e3, cell(0.0) / cell(vsl), "s", color=line.get_color(), mfc="none", ms=7)
    current.set_title("Array current (lines model, dots transistors; dashed the\nstack at L0, L1, L2 with the footer; square the settled level)", fontsize=8)
    current.set_xlabel("VSL (mV)")
    current.set_ylabel("256 cells (nA)")
    current.legend(fontsize=7)
    ratio.axhline(4, color="grey", lw=0.8)
    ratio.axhline(10, color="grey", lw=0.8, ls=":")
    ratio.set_title("One cell's standby ratio, bias off over bias on\n(limit 4, goal 10)", fontsize=8)
    ratio.set_xlabel("VSL (mV)")
    ratio.set_ylabel("ratio")
    ratio.set_yscale("log")
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "standby.png"), dpi=90)
    plt.close(fig)


# ---- retention ---------------------------------------------------------------------------------------
def retention():
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    netlist = os.path.join(ROOT, "build", "xschem", "bitcell.spice")
    v = np.linspace(min(model.SNM_VSL_POINTS), max(model.SNM_VSL_POINTS), 61)
    for process, vdd, temp in RETENTION:
        run = os.path.join(OUT, f"retention_{process}_{vdd:g}_{temp:g}")
        os.makedirs(run, exist_ok=True)
        model_run.ngspice.spiceinit(run, ROOT)
        say(f"hold-SNM fit at {process}, {vdd:g} V, {temp:g} C")
        hold = model_run.retention(run, model_run.own_header(process, vdd, temp), netlist, vdd)
        expected = [model.bank_log10(model.p_fail_log10(hold.mean(x), hold.sigma(x)), BANK_BITS)[0] for x in v]
        ax.plot(v * 1e3, expected, label=f"{process} {vdd:g} V {temp:g} C")
    ax.set_title(f"Expected failing bits of {BANK_BITS} (model, {model.SNM_CELLS} mismatch draws)", fontsize=9)
    ax.set_xlabel("VSL (mV)")
    ax.set_ylabel("log10 of expected failing bits")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "retention.png"), dpi=90)
    plt.close(fig)


# plot name (doc/NAME.png): its step
STEPS = {"standby": standby, "retention": retention, "butterflies": butterflies, "waveforms": waveforms,
         "deep_sleep": deep_waveforms}


def main(names):
    """Every plot, or those named: python3 doc/curves.py deep_sleep waveforms"""
    unknown = [n for n in names if n not in STEPS]
    if unknown:
        raise SystemExit(f"curves: no plot {', '.join(unknown)}; the plots are {', '.join(STEPS)}")
    os.makedirs(OUT, exist_ok=True)
    for name in names or STEPS:
        STEPS[name]()
    say(f"wrote {', '.join(f'doc/{n}.png' for n in names or STEPS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
