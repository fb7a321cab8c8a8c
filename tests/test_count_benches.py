# ----------------------------------------------------------------------------
# test_count_benches.py  Stops, pin times and figures of the count benches
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pinseq_bench  # noqa: E402
import spice_run  # noqa: E402
import testmode_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
FCLK = 2.048e6


@pytest.fixture
def signoff_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", os.path.join(CASES, "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "cells_netlist.spice"))


def params(deck):
    return {line.split()[1]: line.split("=", 1)[1].strip()
            for line in deck.splitlines() if line.startswith(".param ")}


# ----------------------------------------------------------------------------
# Count decks
# ----------------------------------------------------------------------------
def test_count_run_ends_two_clocks_after_the_latched_count():
    # 2.4 us release + 324 clocks to the latch + 2 clocks = 161.58 us
    t_stop = 2.4e-6 + spice_run.COUNT_CLOCKS / FCLK
    assert t_stop == pytest.approx(161.58e-6, abs=0.01e-6)


def test_count_deck_defaults_and_given_stop(signoff_files):
    values = params(spice_run.count_deck("t", dict(spice_run.PIN_TIMES, t_ten="0", vdiff="0")))
    assert values["t_stop"] == "{t_rel + 326/fclk}"
    assert values["duty"] == "0.5" and values["need_window"] == "1"
    assert values["t_rel"] == "2.4u" and values["t_pd"] == "1.2u"
    given = params(spice_run.count_deck("t", {"t_rel": "2.4u", "t_stop": "50u"}))
    assert given["t_stop"] == "50u"


def test_count_deck_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice_run.RunError):
        spice_run.count_deck("t", {})


# ----------------------------------------------------------------------------
# Pin sequences
# ----------------------------------------------------------------------------
def test_short_sequence_stops_40_us_after_its_last_pin_event():
    values = pinseq_bench.deck_params(*pinseq_bench.CASES["ten_after_rst"])
    assert values["t_ten"] == "3.0000u" and values["t_rel"] == "2.4000u"
    assert values["t_stop"] == "43.0000u" and values["need_window"] == "0"


def test_duty_case_runs_to_its_latched_count():
    values = pinseq_bench.deck_params(*pinseq_bench.CASES["duty_45"])
    assert values["duty"] == "0.45" and values["need_window"] == "1"
    assert values["t_stop"] == "{2.4000u + 326/fclk}"


def test_pulse_lengths():
    cases = pinseq_bench.CASES
    assert cases["rst_20ns"][0]["t_rel"] - cases["rst_20ns"][0]["t_rst"] == pytest.approx(0.02)
    assert cases["rst_8_clocks"][0]["t_rel"] - cases["rst_8_clocks"][0]["t_rst"] == pytest.approx(3.906, abs=1e-3)


def test_unknown_sequence_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice_run.RunError, match="no pin sequence"):
        pinseq_bench.main(["pinseq_bench.py", "rst_2ns"])


# ----------------------------------------------------------------------------
# Test-mode figures
# ----------------------------------------------------------------------------
def test_agreement_is_the_count_difference_either_way():
    low = testmode_bench.mode_figures("count = 159\n", {"count": 160.0, "pass": 1.0, "vx1_v": 0.2})
    high = testmode_bench.mode_figures("note: x\ncount = 163\n", {"count": 160.0, "pass": 1.0})
    assert low == {"count": 160.0, "pass": 1.0, "vx1_v": 0.2, "count_model": 159.0, "count_diff": 1.0}
    assert high["count_diff"] == 3.0 and high["count_model"] == 163.0


@pytest.mark.parametrize("output, figures", [
    ("", {"count": 160.0, "pass": 1.0}),
    ("count = 159\ncount = 160\n", {"count": 160.0, "pass": 1.0}),
    ("count = 159\n", {"count": 160.0}),
    ("count = 159\n", {}),
])
def test_missing_or_doubled_figures_fail(output, figures):
    with pytest.raises(spice_run.RunError):
        testmode_bench.mode_figures(output, figures)


def test_garbled_model_count_fails():
    with pytest.raises(spice_run.RunError, match="not a number"):
        testmode_bench.mode_figures("count = many\n", {"count": 160.0, "pass": 1.0})
