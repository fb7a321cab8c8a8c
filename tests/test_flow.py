# ----------------------------------------------------------------------------
# test_flow.py  Slack read-back of the flow's timing run
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run_flow  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "sta_derated.log")


def derated_log():
    with open(CASE) as handle:
        return handle.read()


def test_reads_derated_and_underated_slack():
    assert run_flow.slacks(derated_log(), CASE) == (193.0393, 0.4226, 193.0823, 0.4488)


def test_setup_and_hold_are_not_swapped():
    text = derated_log().replace("slack hold 0.4226", "slack hold 0.3000")
    setup, hold, _, _ = run_flow.slacks(text, CASE)
    assert (setup, hold) == (193.0393, 0.3)


def test_derate_without_effect_fails():
    text = derated_log().replace("slack underated hold 0.4488", "slack underated hold 0.4226")
    with pytest.raises(run_flow.FlowError, match="derate"):
        run_flow.slacks(text, CASE)


def test_derate_that_raises_slack_fails():
    text = derated_log().replace("slack underated setup 193.0823", "slack underated setup 192.0000")
    with pytest.raises(run_flow.FlowError, match="derate"):
        run_flow.slacks(text, CASE)


def test_missing_underated_slack_fails():
    text = derated_log().replace("slack underated setup 193.0823\n", "")
    with pytest.raises(run_flow.FlowError, match="underated setup"):
        run_flow.slacks(text, CASE)


def test_garbled_slack_fails():
    text = derated_log().replace("slack setup 193.0393", "slack setup 193.0x93")
    with pytest.raises(run_flow.FlowError):
        run_flow.slacks(text, CASE)


def test_unconstrained_design_fails():
    text = derated_log().replace("slack setup 193.0393", "slack setup 1e+30")
    with pytest.raises(run_flow.FlowError, match="constrained"):
        run_flow.slacks(text, CASE)
