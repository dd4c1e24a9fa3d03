"""Post script of benches/power.sp: checks that every read of the power bench returned the word
written before it (a current drawn by a macro that does not work is no figure), and prints
power_errors. The supply current itself is printed by the deck (i_vdd_ua)."""
import os
import sys

sys.path.insert(0, os.getcwd())
from rhivel import raw  # noqa: E402
from rhivel import sequence as S  # noqa: E402


def main():
    w = raw.read(os.path.join(os.environ["SIGNOFF_DIR"], "power.raw"))[0]
    ops = S.power_ops()
    expect = S.expected_words(ops, start_sleep=0)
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
