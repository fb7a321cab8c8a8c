#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_bench.py  Logic and reset testbenches in Icarus
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

BENCHES = [
    ("dsm_logic_tb", "failures"),
    ("dsm_reset_tb", "unknown_outputs"),
]


class BenchError(Exception):
    pass


def run_bench(folder, top, figure):
    binary = folder / f"{top}.vvp"
    sources = [RTL / "dsm_model.sv", RTL / "dsm_test.sv", RTL / "tb" / f"{top}.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary)] + [str(s) for s in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog {top}: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp {top} exited with {run.returncode}")
    for line in run.stdout.splitlines():
        if line.startswith("FAIL:") or line.startswith("unknown output"):
            print(f"{top}: {line}")
    match = re.search(rf"^{figure} = (\d+)$", run.stdout, re.M)
    if not match:
        raise BenchError(f"{top} printed no {figure}")
    return int(match.group(1))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            Path(folder).mkdir(parents=True, exist_ok=True)
            results = [run_bench(Path(folder), top, figure) for top, figure in BENCHES]
        else:
            with tempfile.TemporaryDirectory() as scratch:
                results = [run_bench(Path(scratch), top, figure) for top, figure in BENCHES]
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for (top, figure), value in zip(BENCHES, results):
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
