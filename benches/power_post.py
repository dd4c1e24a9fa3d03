"""Figures of the power bench: mean supply current and the words read."""
import os
import sys

sys.path.insert(0, os.getcwd())
from rhivel import raw  # noqa: E402
from rhivel import sequence as S  # noqa: E402


def main():
    w = raw.read(os.path.join(os.environ["SIGNOFF_DIR"], "power.raw"))[0]
    ops = S.power_ops()
    expect = S.expected_words(ops, state="awake")
    errors = 0
    for k, o in enumerate(ops, start=1):
        if o["kind"] != "read":
            continue
        got = S.q_word(w, S.edge(k + 1) - 0.5e-9)
        errors += S.bit_errors(got, expect[k])
    print(f"power_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
