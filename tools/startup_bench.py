#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup_bench.py  Start-up from either rail, two runs side by side
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from spice_run import RunError, bench_deck, run_all, signoff_env  # noqa: E402

STARTS = {"high": "{vdd}", "low": "0"}
T_PD = 1e-6


def main():
    folder = signoff_env("SIGNOFF_DIR")
    vdd = float(signoff_env("SIGNOFF_VDD"))
    jobs = {}
    for name, level in STARTS.items():
        deck = bench_deck("bench/startup.sp", {".param start_level = {vdd}": f".param start_level = {level}"})
        jobs[name] = (os.path.join(folder, name), deck)
    results = run_all(jobs)
    worst = 0.0
    for name in STARTS:
        figures = results[name]
        for level in ("cm1_at_pd", "cm2_at_pd"):
            if level not in figures:
                raise RunError(f"{name} start: {level} not printed")
            print(f"{level}_{name} = {figures[level]:.4f}")
        try:
            times, columns = measure.read_wrdata(os.path.join(folder, name, "startup.txt"), 6)
            clock, vref, cm1, cm2, vx1, vx2 = columns
            offsets = measure.end_offsets(times, clock, vref, [cm1, cm2], vdd)
            for label, offset in zip(("cm1", "cm2"), offsets):
                print(f"{label}_offset_mv_{name} = {offset * 1e3:.2f}", flush=True)
            ready = measure.ready_time(times, clock, vref, [cm1, cm2], [vx1, vx2], T_PD, vdd)
        except measure.MeasureError as error:
            raise RunError(f"{name} start: {error}")
        print(f"t_ready_{name}_us = {ready * 1e6:.3f}")
        worst = max(worst, ready)
    print(f"t_ready_us = {worst * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.stderr.write(f"startup_bench.py: {error}\n")
        sys.exit(2)
