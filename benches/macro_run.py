"""Macro bench: the ladder settled by the trim search, then the whole macro through sleep and wake."""
import os
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from rhivel import ladder, ngspice  # noqa: E402


def say(text):
    print(f"macro: {text}", file=sys.stderr, flush=True)


def main():
    run, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    ngspice.spiceinit(run, ROOT)

    # the ladder's level on the core and ladder alone
    foot = ladder.footer_bottom(netlist)
    flat_ladder = ladder.is_flat(netlist)
    settled, levels = ladder.trim(run, vdd, "." not in foot[0], ladder.includes(netlist, ROOT), tag="macro_trim",
                                  every=False, say=say, flat_ladder=flat_ladder)
    print(f"ladder_level = {ladder.LEVELS.index(settled)}")
    print(f"vsl_trim_mv = {levels[settled] * 1e3:.2f}")

    # the macro from reset, its banks pinned as the level leaves them beside the array's 1-nodes
    body = ngspice.inline("benches/macro.sp", ROOT, drop=ngspice.subckts(open(netlist).read()))
    body = [line for line in body if line.strip().lower() != ".end"]
    start = body.index(".control")
    body[start:start] = ["* the canary banks as the trim search left them"] + ladder.ic_lines("xm.xlad", settled, flat_ladder)
    ngspice.run_deck(run, "macro", "macro: the whole macro through sleep and wake", body)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "macro_post.py")]).returncode


if __name__ == "__main__":
    sys.exit(main())
