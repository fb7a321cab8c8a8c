# ----------------------------------------------------------------------------
# test_spice_run.py  Decks of the command benches: which block copies they keep
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import spice_run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = spice_run.ROOT
TOP = f".include {ROOT}/bench/dsm_top.inc"


def includes(text):
    return [line.split()[1] for line in text.splitlines() if line.lower().startswith(".include")]


def test_netlist_cells_reads_every_subcircuit_lowercased():
    cells = spice_run.netlist_cells(os.path.join(CASES, "cells_netlist.spice"))
    assert cells == {"integ1", "swinv", "swinv_helper"}


def test_listed_block_is_dropped_and_the_others_kept_absolute():
    found = includes(spice_run.expand(TOP, ROOT, {"integ1"}))
    assert os.path.join(ROOT, "spice", "integ1.spice") not in found
    assert os.path.join(ROOT, "spice", "integ2.spice") in found
    assert os.path.join(ROOT, "spice", "ota1.spice") in found
    assert all(os.path.isabs(path) for path in found)


def test_no_listed_block_keeps_all_five_and_writes_the_bench_file_in():
    text = spice_run.expand(TOP, ROOT, set())
    found = includes(text)
    assert [os.path.basename(path) for path in found] == [
        "ota1.spice", "ota2.spice", "integ1.spice", "integ2.spice", "dsm_core.spice"]
    assert "vrs   vrefs 0" in text and "dsm_top.inc" not in " ".join(found)


def test_missing_bench_include_fails():
    with pytest.raises(spice_run.RunError):
        spice_run.expand(f".include {ROOT}/bench/no_such_file.inc", ROOT, set())


def test_missing_netlist_fails():
    with pytest.raises(spice_run.RunError):
        spice_run.netlist_cells(os.path.join(CASES, "no_such_netlist.spice"))
