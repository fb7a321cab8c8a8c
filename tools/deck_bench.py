#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# deck_bench.py  Run one bench deck on signoff's header and cells
# ----------------------------------------------------------------------------
"""deck_bench.py DECK: run DECK as a command bench and print its figures.

The deck is run in $SIGNOFF_DIR with signoff's header and cell netlist in
front of it and $ROOT set to the project, as signoff runs a plain deck.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_run import RunError, bench_deck, run_all, signoff_env  # noqa: E402


def main(argv):
    if len(argv) != 2:
        raise RunError(__doc__)
    folder = os.path.join(signoff_env("SIGNOFF_DIR"), "deck")
    results = run_all({"deck": (folder, bench_deck(argv[1]))})["deck"]
    if not results:
        raise RunError("the deck printed no figure")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RunError as error:
        sys.stderr.write(f"deck_bench.py: {error}\n")
        sys.exit(2)
