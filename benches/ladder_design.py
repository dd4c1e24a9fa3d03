"""Ladder design run: one cell's sleep current and hold SNM against VSL, the footer's off current,
the stack's levels and the banks' failure levels, at one corner."""
import os
import re
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from rhivel import ladder, measure, model, ngspice, raw  # noqa: E402
import model_run  # noqa: E402

POINTS = (0.0, 0.15, 0.30, 0.45, 0.60, 0.75, 0.90)
DRAWS = 40


def main():
    run, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    ngspice.spiceinit(run, ROOT)

    # one held cell's current into VSL, bitlines at VDD
    log = ngspice.run_deck(run, "design_cell", "ladder design: one cell's sleep current",
                           [f".include {ROOT}/benches/model_cell.sp"])
    for tag in sorted({int(t) for t in re.findall(r"^vsl_(\d+) =", log, re.M)}):
        found = model.figures(log, [f"itot_{tag}", f"held_{tag}", f"vsl_{tag}"])
        held = found[f"held_{tag}"] > (vdd - found[f"vsl_{tag}"]) / 2
        print(f"cell_pa_{tag} = {found[f'itot_{tag}'] * 1e12:.4g}" if held else f"cell_lost_{tag} = 1")

    # hold SNM of mismatch draws against VSL
    hold_lines = model_run.mismatch_header(os.environ["SIGNOFF_HEADER"])
    for v in POINTS:
        ngspice.run(run, f"design_snm_{round(v * 1e3)}", ["* ladder design: hold SNM of mismatch draws"] + hold_lines
                    + [f".include {netlist}"] + model_run.snm_deck(vdd, DRAWS, (v,)))
        tag = round(v * 1e3)
        a = raw.read(os.path.join(run, f"model_snm_a_{tag}.raw"))[0]
        b = raw.read(os.path.join(run, f"model_snm_b_{tag}.raw"))[0]
        margins = [measure.snm_above(*(np.real(w[f"v(xc{k}.{n})"]) for w, n in ((a, "q"), (a, "qb"), (b, "qb"), (b, "q"))), v)
                   for k in range(DRAWS)]
        mean, sigma = model.snm_statistics(margins)
        print(f"snm_mean_mv_{tag} = {mean * 1e3:.1f}")
        print(f"snm_sigma_mv_{tag} = {sigma * 1e3:.2f}")

    # the footer's off current against VSL
    ngspice.run_deck(run, "model_sbgen", "ladder design: the footer alone",
                     [".save v(vsl) v(vdd) i(vsl)", f".include {ROOT}/benches/model_sbgen.sp"])
    plot = raw.read(os.path.join(run, "model_sbgen_off.raw"))[0]
    v, i = np.real(plot["v(v-sweep)"]), np.abs(np.real(plot["i(vsl)"]))
    for x in (0.2, 0.4, 0.6):
        print(f"footer_off_na_{round(x * 1e3)} = {float(np.interp(x, v, i)) * 1e9:.4g}")

    # the stack's levels on the core, and the banks' failure levels
    extra = [f".include {ROOT}/spice/core.sp"] + ladder.includes(netlist, ROOT)
    levels = ladder.levels(run, False, extra, vdd, tag="design_levels", say=lambda t: print(t, file=sys.stderr))
    for level, value in levels.items():
        print(f"{level.lower()}_mv = {value * 1e3:.1f}")
    for bank in ladder.BANKS:
        _, _, fail = ladder.bank_sweep(run, ROOT, vdd, bank, "held", tag="design_bank")
        print(f"fail_{bank}_mv = {fail * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
