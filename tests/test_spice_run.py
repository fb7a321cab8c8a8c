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


# ----------------------------------------------------------------------------
# Runs and figures
# ----------------------------------------------------------------------------
DIVIDER = """divider {name}
vin  in  0  1
r1   in  out  1k
r2   out 0   {lower}
.control
set num_threads=1
op
let ratio = v(out)
echo "ratio = $&ratio"
{extra}
.endc
.end
"""


def test_run_all_one_at_a_time_and_strict(tmp_path):
    jobs = {name: (str(tmp_path / name), DIVIDER.format(name=name, lower=lower, extra=""))
            for name, lower in (("half", "1k"), ("third", "500"))}
    results = spice_run.run_all(jobs, at_once=1, strict=True)
    assert results["half"]["ratio"] == pytest.approx(0.5)
    assert results["third"]["ratio"] == pytest.approx(1 / 3)
    assert not os.path.lexists(tmp_path / "half" / "dsm_test")

    broken = {"broken": (str(tmp_path / "broken"), DIVIDER.format(name="broken", lower="1k",
                                                                 extra="let x = v(nowhere)"))}
    assert spice_run.run_all(broken)["broken"]["ratio"] == pytest.approx(0.5)
    with pytest.raises(spice_run.RunError):
        spice_run.run_all(broken, strict=True)


def test_parse_figures_refuses_a_word_for_a_number():
    assert spice_run.parse_figures("Doing analysis at TEMP = 27.0\ncount = 160\n") == {"count": 160.0}
    with pytest.raises(spice_run.RunError):
        spice_run.parse_figures("count = many\n")


def test_spice_number():
    assert spice_run.spice_number("14.9u") == pytest.approx(14.9e-6)
    assert spice_run.spice_number("2meg") == pytest.approx(2e6)
    assert spice_run.spice_number("30f") == pytest.approx(30e-15)
    with pytest.raises(spice_run.RunError):
        spice_run.spice_number("u14")
