#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# agreement_bench.py  Model count against the transistor count
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_run import ROOT, RunError, count_deck, run_all, signoff_env  # noqa: E402


def main():
    folder = signoff_env("SIGNOFF_DIR")
    # TEST_EN is set before the RST_N pulse here, the production order of
    # the port table, while the testmode bench raises it after the pulse.
    params = {"t_pd": "2u", "t_rst": "3u", "t_rel": "5u", "t_ten": "2.5u",
              "vdiff": "0", "t_stop": "170u"}
    model = subprocess.Popen([sys.executable, os.path.join(ROOT, "tools", "model_bench.py"), "count"],
                             stdout=subprocess.PIPE, text=True,
                             env=dict(os.environ, SIGNOFF_DIR=os.path.join(folder, "model")))
    os.makedirs(os.path.join(folder, "model"), exist_ok=True)
    transistors = run_all({"transistors": (os.path.join(folder, "transistors"),
                                           count_deck("agreement, test input on transistors", params))})
    output, _ = model.communicate()
    if model.returncode != 0:
        raise RunError(f"model bench failed (exit {model.returncode})")
    model_count = None
    for line in output.splitlines():
        if line.startswith("count = "):
            model_count = float(line.split("=")[1])
    if model_count is None or "count" not in transistors["transistors"]:
        raise RunError("a count is missing")
    count = transistors["transistors"]["count"]
    print(f"count_transistors = {count:.0f}")
    print(f"count_model = {model_count:.0f}")
    print(f"count_diff = {abs(model_count - count):.0f}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.stderr.write(f"agreement_bench.py: {error}\n")
        sys.exit(2)
