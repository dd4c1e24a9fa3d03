"""Wake sequencer benches under Icarus: the self-checking testbench and the reset test."""
import os
import re
import shutil
import subprocess
import sys

RTL = "rtl/wake_seq.sv"
# testbench: the figures it must print once each
BENCHES = {
    "wake_seq_tb": ("checks", "failures"),
    "wake_seq_reset_tb": ("unknown_outputs", "reset_failures"),
}


class BenchError(Exception):
    pass


def log(text):
    print(f"seq: {text}", file=sys.stderr, flush=True)


def run(cmd, out_path):
    """Runs a tool, keeps its output in out_path, returns its standard output."""
    log(" ".join(cmd))
    proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(out_path, "w") as f:
        f.write(proc.stdout)
    if proc.returncode != 0:
        raise BenchError(f"{cmd[0]} exited {proc.returncode} ({out_path}):\n{proc.stdout.strip()}")
    return proc.stdout


def figures(text, names, where):
    """Each named figure exactly once as 'name = integer'."""
    out = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{where}: {len(found)} lines '{name} = N' (one expected)")
        out[name] = int(found[0])
    return out


def bench(run_dir, top):
    """Compiles one testbench with the sequencer and runs it; returns its figures."""
    vvp = os.path.join(run_dir, f"{top}.vvp")
    if os.path.exists(vvp):
        os.remove(vvp)
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", vvp, f"tb/{top}.sv", RTL],
        os.path.join(run_dir, f"{top}.compile.log"))
    text = run(["vvp", "-n", vvp], os.path.join(run_dir, f"{top}.log"))
    # a time-out prints no figure; the line is looked for all the same
    if re.search(r"^time-out", text, re.M):
        raise BenchError(f"{top}: time-out ({os.path.join(run_dir, top + '.log')})")
    got = figures(text, BENCHES[top], top)
    fails = len(re.findall(r"^FAIL ", text, re.M))
    log(f"{top}: " + ", ".join(f"{k} {v}" for k, v in got.items()) + f", {fails} FAIL lines")
    return got, fails


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise BenchError("SIGNOFF_DIR is not set")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    for path in [RTL] + [f"tb/{top}.sv" for top in BENCHES]:
        if not os.path.isfile(path):
            raise BenchError(f"{path} missing (run from the project's root)")
    os.makedirs(run_dir, exist_ok=True)

    main_figures, main_fails = bench(run_dir, "wake_seq_tb")
    reset_figures, reset_fails = bench(run_dir, "wake_seq_reset_tb")

    # every failed check prints one FAIL line; a count that disagrees is a broken bench
    if main_figures["checks"] == 0:
        raise BenchError("wake_seq_tb made no checks")
    if main_fails != main_figures["failures"] or reset_fails != reset_figures["reset_failures"]:
        raise BenchError("FAIL lines disagree with the printed counts")

    print(f"failures = {main_figures['failures'] + reset_figures['reset_failures']}")
    print(f"unknown_outputs = {reset_figures['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as e:
        print(f"seq: error: {e}", file=sys.stderr)
        sys.exit(1)
