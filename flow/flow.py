"""Wake sequencer through the kit's OpenROAD flow."""
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
WORK = os.path.join(ROOT, "build", "flow")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PLATFORM = "ihp-sg13g2"
LIB = os.path.join(FLOW_HOME, "platforms", PLATFORM, "lib")
RULES = os.path.join(PDK_ROOT, PLATFORM, "libs.tech", "librelane", "openrcx", "IHP_rcx_patterns.rules")

# corner: Liberty and capacitance scale. The kit's rules are nominal; its max and min sets lie
# about 12% either side.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}
NUM_CORES = 2


class Failure(Exception):
    pass


def say(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def run(command, log, cwd, env=None, progress=None):
    """Run a tool with its output in a log; a non-zero exit fails."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            out.write(line)
            if progress and progress.search(line):
                say(line.strip())
        process.wait()
    if process.returncode:
        raise Failure(f"{os.path.basename(command[0])} exited with {process.returncode}; see {log}")


def flow():
    """The stock flow, from a clean work folder, to 6_final.odb."""
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    command = ["make", "-f", os.path.join(FLOW_HOME, "Makefile"), f"FLOW_HOME={FLOW_HOME}",
               f"DESIGN_CONFIG={os.path.join(FLOW, 'config.mk')}", f"WORK_HOME={WORK}",
               f"NUM_CORES={NUM_CORES}", "finish"]
    env = dict(os.environ, FLOW_HOME=FLOW_HOME)
    say("running the flow (log build/flow/flow.log)")
    run(command, os.path.join(WORK, "flow.log"), WORK, env, re.compile(r"^Running \S+\.tcl"))
    results = os.path.join(WORK, "results", PLATFORM, "wake_seq", "base")
    reports = os.path.join(WORK, "reports", PLATFORM, "wake_seq", "base")
    odb = os.path.join(results, "6_final.odb")
    if not os.path.isfile(odb):
        raise Failure(f"the flow wrote no {odb}")
    return odb, reports


def drc_count(reports):
    """Violations in the detailed router's last report."""
    path = os.path.join(reports, "5_route_drc.rpt")
    if not os.path.isfile(path):
        raise Failure(f"no detailed-route DRC report {path}")
    with open(path) as report:
        return sum(1 for line in report if line.startswith("violation type:"))


def judge(odb, corner, folder):
    """One corner's session: slack, antennas, unrouted nets, cells."""
    lib, scale = CORNERS[corner]
    env = dict(os.environ, JUDGE_ODB=odb, JUDGE_LIB=os.path.join(LIB, lib), JUDGE_RULES=RULES,
               JUDGE_CAP_SCALE=str(scale), JUDGE_SDC=os.path.join(FLOW, "wake_seq.sdc"),
               JUDGE_SPEF=os.path.join(folder, f"{corner}.spef"), CORNERS=corner)
    log = os.path.join(folder, f"judge_{corner}.log")
    say(f"judging the {corner} corner (log {os.path.relpath(log, ROOT)})")
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", os.path.join(FLOW, "judge.tcl")],
        log, folder, env)
    found = {}
    with open(log) as text:
        for line in text:
            if line.startswith("judge:"):
                match = re.fullmatch(r"judge: (\w+) (\S+)\s*", line)
                if not match:
                    raise Failure(f"unparsed line in {log}: {line.strip()}")
                found[match[1]] = float(match[2])
    names = ["setup_slack", "hold_slack", "endpoints", "antenna", "unrouted", "cells", "area"]
    missing = [name for name in names if name not in found]
    if missing:
        raise Failure(f"{log} gives no {', '.join(missing)}")
    slacks = [found["setup_slack"], found["hold_slack"]]
    if found["endpoints"] < 1 or not all(math.isfinite(slack) and abs(slack) < 1e3 for slack in slacks):
        raise Failure(f"nothing is timed at the {corner} corner; see {log}")
    return found


def main():
    start = time.time()
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(WORK, "judge"))
    try:
        odb, reports = flow()
        os.makedirs(folder, exist_ok=True)
        drc = drc_count(reports)
        corners = {corner: judge(odb, corner, folder) for corner in CORNERS}
    except Failure as error:
        say(f"error: {error}")
        return 1
    slow = corners["slow"]
    figures = {"drc_violations": drc, "antenna_violations": int(slow["antenna"]),
               "unrouted_nets": int(slow["unrouted"])}
    figures = {"violations": sum(figures.values()), **figures}
    slacks = {}
    for corner, found in corners.items():
        slacks[f"setup_slack_{corner}_ns"] = found["setup_slack"]
        slacks[f"hold_slack_{corner}_ns"] = found["hold_slack"]
    figures["worst_slack_ns"] = min(slacks.values())
    figures.update(slacks)
    figures["cells"] = int(slow["cells"])
    figures["area_um2"] = slow["area"]
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    times = os.times()
    say(f"wall {time.time() - start:.0f} s, CPU {times.children_user + times.children_system:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
