#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# testmode_bench.py  Production test count on transistors and on the model
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_run import PIN_TIMES, ROOT, RunError, count_deck, run_all, signoff_env  # noqa: E402

# Tester order: PD falls, TEST_EN rises, RST_N is pulsed for two clocks, and
# the run ends two clocks after the window's count is latched. The model's
# testbench (rtl/tb/model_count_tb.sv) runs the same order through the same
# dsm_test, so both windows open at the INT_RST release that follows the
# RST_N pulse.
TESTER_ORDER = dict(PIN_TIMES, t_ten="1.3u", vdiff="0")


def model_count():
    folder = os.path.join(signoff_env("SIGNOFF_DIR"), "model")
    os.makedirs(folder, exist_ok=True)
    return subprocess.Popen([sys.executable, os.path.join(ROOT, "tools", "model_bench.py"), "count"],
                            stdout=subprocess.PIPE, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=folder))


def mode_figures(model_output, transistors):
    """The transistor figures with the model's count and the count difference."""
    try:
        counts = [float(line.split("=")[1]) for line in model_output.splitlines() if line.startswith("count = ")]
    except ValueError as error:
        raise RunError(f"the model's count is not a number: {error}") from None
    if len(counts) != 1:
        raise RunError(f"the model printed {len(counts)} counts, not one")
    if "count" not in transistors or "pass" not in transistors:
        raise RunError("the transistor run printed no count or no pass flag")
    return dict(transistors, count_model=counts[0], count_diff=abs(counts[0] - transistors["count"]))


def main():
    folder = signoff_env("SIGNOFF_DIR")
    model = model_count()
    transistors = run_all({"transistors": (os.path.join(folder, "transistors"),
                                           count_deck("testmode, tester order on transistors", TESTER_ORDER))})
    output, _ = model.communicate()
    if model.returncode != 0:
        raise RunError(f"model bench failed (exit {model.returncode})")
    for name, value in mode_figures(output, transistors["transistors"]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.stderr.write(f"testmode_bench.py: {error}\n")
        sys.exit(2)
