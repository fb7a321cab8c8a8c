#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# transfer_bench.py  Count error over the input range on transistors
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_run import PIN_TIMES, RunError, count_deck, run_all, signoff_env  # noqa: E402

LEVELS = [-0.75, -0.5, 0.5, 0.75]
WINDOW = 256


def level_name(x):
    return ("m" if x < 0 else "p") + f"{abs(x):.2f}".replace(".", "p")


def main():
    folder = signoff_env("SIGNOFF_DIR")
    vref = float(signoff_env("SIGNOFF_VREF"))
    full_scale = 5.0 / 6.0 * vref
    jobs = {}
    for x in LEVELS:
        params = dict(PIN_TIMES, t_ten="0", vdiff=f"{x * full_scale:.6f}")
        jobs[x] = (os.path.join(folder, level_name(x)),
                   count_deck(f"transfer level {x:+.2f} FS", params))
    results = run_all(jobs)
    worst = 0.0
    for x in LEVELS:
        if "count" not in results[x]:
            raise RunError(f"level {x:+.2f}: no count printed")
        count = results[x]["count"]
        error = count - WINDOW / 2 * (1 + x)
        worst = max(worst, abs(error))
        print(f"count_{level_name(x)} = {count:.0f}")
        print(f"error_{level_name(x)} = {error:.2f}")
    print(f"max_error_counts = {worst:.2f}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.stderr.write(f"transfer_bench.py: {error}\n")
        sys.exit(2)
