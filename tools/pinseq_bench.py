#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pinseq_bench.py  Test-mode counts over pin sequences and clock duty
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_run import COUNT_CLOCKS, RunError, count_deck, run_all, signoff_env  # noqa: E402

# Times in us. Each case runs the test input from a power-up. The pin
# sequences run 40 us past their last pin event, through the start-up and
# the hold into the window; the two duty cases run until their window's
# count is latched.
TESTER = {"t_pd": 1.2, "t_ten": 1.3, "t_rst": 1.4, "t_rel": 2.4, "duty": 0.5}
CLOCK_US = 1 / 2.048
SHORT_US = 40

CASES = {
    "rst_20ns":       (dict(TESTER, t_rel=1.42), False),
    "rst_one_clock":  (dict(TESTER, t_rel=1.4 + CLOCK_US), False),
    "rst_8_clocks":   (dict(TESTER, t_rel=1.4 + 8 * CLOCK_US), False),
    "ten_before_rst": (dict(TESTER), False),
    "ten_after_rst":  (dict(TESTER, t_ten=3.0), False),
    "pd_after_rst":   (dict(TESTER, t_pd=2.6), False),
    "duty_45":        (dict(TESTER, duty=0.45), True),
    "duty_55":        (dict(TESTER, duty=0.55), True),
}


def deck_params(case, window):
    last = max(case["t_pd"], case["t_ten"], case["t_rel"])
    params = {name: f"{value:.4f}u" for name, value in case.items() if name.startswith("t_")}
    params.update(duty=str(case["duty"]), vdiff="0", need_window="1" if window else "0",
                  t_stop=f"{{{last:.4f}u + {COUNT_CLOCKS}/fclk}}" if window else f"{last + SHORT_US:.4f}u")
    return params


def main(argv):
    names = argv[1:] or list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        raise RunError(f"no pin sequence {', '.join(unknown)}; known: {', '.join(CASES)}")
    folder = signoff_env("SIGNOFF_DIR")
    jobs = {name: (os.path.join(folder, name), count_deck(f"pin sequence {name}", deck_params(*CASES[name])))
            for name in names}
    failures = []
    results = run_all(jobs, failures=failures)
    for name in names:
        if name not in results:
            continue
        figures = results[name]
        if figures.get("window_closed") == 1 and "count" in figures and "pass" in figures:
            print(f"count_{name} = {figures['count']:.0f}")
            print(f"pass_{name} = {figures['pass']:.0f}")
        elif figures.get("window_closed") == 0 and not CASES[name][1]:
            print(f"ran_{name} = 1")
        else:
            failures.append(f"{name}: no count, pass or window flag printed")
    if failures:
        raise RunError("; ".join(failures))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RunError as error:
        sys.stderr.write(f"pinseq_bench.py: {error}\n")
        sys.exit(2)
