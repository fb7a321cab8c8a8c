# ----------------------------------------------------------------------------
# test_datasheet.py  Known answers and bad inputs for the datasheet tools
# ----------------------------------------------------------------------------
import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet  # noqa: E402
import op_points  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
THERMAL_27C = 0.0258649


def one_length_table(n, i0_na, device="pmos", length=1.0):
    return [{"device": device, "l_um": length, "n": n, "i0_na": i0_na}]


# ----------------------------------------------------------------------------
# gm/ID and GBW
# ----------------------------------------------------------------------------
def test_gm_over_id_known_answers():
    # IC = 0.75 makes the root 1, so gm/ID = 1/(1.5 n U_T)
    table = one_length_table(1.25, 200.0)
    assert datasheet.predicted_gm_over_id(table, "pmos", 0.75, 1.0) == pytest.approx(
        1 / (1.5 * 1.25 * THERMAL_27C), rel=1e-4)
    # weak inversion tends to 1/(n U_T)
    assert datasheet.predicted_gm_over_id(table, "pmos", 0.0, 1.0) == pytest.approx(30.930, rel=1e-3)
    # strong inversion: four times the IC halves gm/ID
    high = datasheet.predicted_gm_over_id(table, "pmos", 400.0, 1.0)
    assert datasheet.predicted_gm_over_id(table, "pmos", 100.0, 1.0) / high == pytest.approx(2.0, rel=0.03)


def test_gm_over_id_of_ota1_pair_from_the_project_table():
    # the value that bench/ota1_loop.sp carries as gmid
    table = datasheet.ekv.load_table()
    assert datasheet.predicted_gm_over_id(table, "pmos", 0.53, 1.0) == pytest.approx(22.84, abs=0.02)


def test_predicted_gbw_known_answer():
    table = one_length_table(1.25, 200.0)
    pair = {"type": "pmos", "ic": 0.75, "l_um": 1.0, "id_ua": 20.0}
    gm = 20e-6 / (1.5 * 1.25 * THERMAL_27C)
    assert datasheet.predicted_gbw(table, pair, 3.3e-12) == pytest.approx(gm / (2 * math.pi * 3.3e-12), rel=1e-4)


def test_ic_from_width():
    table = one_length_table(1.25, 200.0)
    device = {"type": "pmos", "l_um": 1.0, "w_um": 50.0, "id_ua": 5.0}
    assert datasheet.ic_from_width(table, device) == pytest.approx(0.5)


def test_device_reasons():
    device = {"ic": 2.0, "l_um": 0.13}
    assert datasheet.device_reason(device, 0.05, 2.0) == "within 10 %"
    assert "IC = 83" in datasheet.device_reason(device, -0.7, 83.0)
    assert "L = 0.13" in datasheet.device_reason({"ic": 80.0, "l_um": 0.13}, -0.15, 80.0)
    stacked = {"ic": 2.0, "l_um": 1.0, "note": "mirror unit (stack of 5: IC=10, L=5)"}
    assert "series stack" in datasheet.device_reason(stacked, -0.4, 2.0)
    assert datasheet.device_reason(stacked, 0.05, 2.0) == "within 10 %"
    assert datasheet.device_reason({"ic": 2.0, "l_um": 1.0, "note": "mirror"}, -0.4, 2.0) == "beyond 10 %, cause not traced"


# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------
ROWS = {"sndr": {"min": 80}, "ota1_pm": {"min": 60}, "ota1_offset": {"max": 3}}


def test_values_read():
    figures = datasheet.read_values(os.path.join(CASES, "values_good.csv"), ROWS)
    assert figures[("sndr", "tt")] == (87.03, "schematic")
    assert figures[("ota1_pm", "slow")][0] == 85.2


def test_values_samples_give_the_worst(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "ota1_pm,slow temp=-40 vdd=1.08 sample 1,63.5,deg,configured\n"
                    "ota1_pm,slow temp=85 vdd=1.08 sample 2,61.25,deg,configured\n"
                    "ota1_pm,slow temp=85 vdd=1.08 sample 3,62.0,deg,configured\n"
                    "ota1_offset,\"tt, sigma of 30 samples\",0.5,mV,extracted\n"
                    "ota1_offset,fast,0.25,mV,extracted\n"
                    "ota1_offset,fast,0.75,mV,extracted\n")
    figures = datasheet.read_values(str(path), ROWS)
    assert figures[("ota1_pm", "slow")] == (61.25, "configured")
    assert figures[("ota1_offset", "tt")] == (0.5, "extracted")
    assert figures[("ota1_offset", "fast")][0] == 0.75


def test_values_two_sided_row_gives_the_value_nearest_a_limit(tmp_path):
    rows = {"offset": {"min": -20, "max": 20}}
    for first, second in (("-17.4", "16.8"), ("16.8", "-17.4")):
        path = tmp_path / "values.csv"
        path.write_text("row,where,value,unit,netlist\n"
                        f"offset,\"tt, 3sigma of 30 samples\",{first},mV,schematic\n"
                        f"offset,\"tt, 3sigma of 30 samples\",{second},mV,schematic\n")
        assert datasheet.read_values(str(path), rows)[("offset", "tt")][0] == -17.4
    path.write_text("row,where,value,unit,netlist\n"
                    "offset,tt,-3,mV,schematic\n"
                    "offset,tt,19,mV,schematic\n")
    assert datasheet.read_values(str(path), rows)[("offset", "tt")][0] == 19


def test_values_missing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(tmp_path / "values.csv"), ROWS)


def test_values_garbled_fails():
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_values(os.path.join(CASES, "values_garbled.csv"), ROWS)


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nsndr,tt,87\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nsndr,tt,87.03,dB\n",
    "row,where,value,unit,netlist\nsndr,typical,87.03,dB,schematic\n",
    "row,where,value,unit,netlist\nsnr,tt,87.03,dB,schematic\n",
    "row,where,value,unit,netlist\nsndr,tt,nan,dB,schematic\n",
    "row,where,value,unit,netlist\nsndr,tt,87.03,dB,drawn\n",
    "row,where,value,unit,netlist\nsndr,slowest,87.03,dB,schematic\n",
])
def test_values_bad_forms_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(path), ROWS)


def test_extracted_cells_named_as_source(tmp_path):
    bench = tmp_path / "spec" / "settling" / "tt"
    bench.mkdir(parents=True)
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nsettling,tt,111.9,ns,schematic\n")
    (bench / "cells.spice").write_text("* The cells of bench settling\n* integ1, extracted by Magic\n* bias\n")
    run = datasheet.Run("dsm", str(tmp_path), "signoff sim")
    run.id = "R1"
    specs = [{"config": "dsm", "name": "settling", "figure": "settling.t_settle_ns", "max": 160}]
    assert datasheet.gather(specs, [run], {})[("dsm", "settling", "tt")] == (111.9, "extracted integ1", "R1")
    (bench / "cells.spice").write_text("* The cells of bench settling\n* bias\n")
    assert datasheet.gather(specs, [run], {})[("dsm", "settling", "tt")] == (111.9, "schematic", "R1")


def test_run_without_values_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.Run("dsm", str(tmp_path), "signoff run signoff/dsm.toml")


def test_run_figures_override_baseline(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(os.path.join(CASES, "values_good.csv"), tmp_path / "spec" / "values.csv")
    run = datasheet.Run("dsm", str(tmp_path), "signoff sim")
    run.id = "R1"
    specs = [{"config": "dsm", "name": "sndr", "figure": "model.sndr_db"},
             {"config": "dsm", "name": "ota1_pm", "figure": "ota1_loop.pm_deg"}]
    baseline = {"figure": [{"config": "dsm", "item": "sndr", "values": {"tt": 80.0, "slow": 88.59},
                            "source": "model", "run": "CI"}]}
    figures = datasheet.gather(specs, [run], baseline)
    assert figures[("dsm", "sndr", "tt")] == (87.03, "model", "R1")
    assert figures[("dsm", "sndr", "slow")] == (88.59, "model", "CI")
    assert figures[("dsm", "ota1_pm", "tt")] == (74.5936, "schematic", "R1")


# ----------------------------------------------------------------------------
# Status
# ----------------------------------------------------------------------------
SNDR = {"config": "dsm", "name": "sndr", "min": 80}


def test_status_met_and_not_met():
    figures = {("dsm", "sndr", c): (v, "model", "R1") for c, v in (("tt", 87.0), ("slow", 79.0), ("fast", 90.0))}
    assert datasheet.row_status(SNDR, figures, {}) == "not met at slow"
    figures[("dsm", "sndr", "slow")] = (80.0, "model", "R1")
    assert datasheet.row_status(SNDR, figures, {}) == "met"


def test_status_missing_corner_is_never_met():
    figures = {("dsm", "sndr", "tt"): (87.0, "model", "R1")}
    assert datasheet.row_status(SNDR, figures, {}) == "no figure at slow, fast"


def test_status_pending_is_never_met():
    figures = {("dsm", "sndr", c): (87.0, "model", "R1") for c in datasheet.CORNERS}
    status = datasheet.row_status(SNDR, figures, {"dsm:spec:sndr": "not measured in CI"})
    assert status == "pending: not measured in CI"


def test_status_window_and_stretch():
    row = {"config": "dsm", "name": "test_count_stretch", "min": 157, "max": 163, "stretch": True,
           "corners": ["tt"]}
    assert datasheet.row_status(row, {("dsm", "test_count_stretch", "tt"): (164, "s", "R")}, {}) == \
        "stretch, not met at tt"
    assert datasheet.row_status(row, {("dsm", "test_count_stretch", "tt"): (156, "s", "R")}, {}) == \
        "stretch, not met at tt"


def test_table_refuses_blank_cells():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.simple_table(["a", "b", "c"], [["1", "", "3"]])


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def test_devices_garbled_fails(tmp_path):
    path = tmp_path / "devices.csv"
    path.write_text(",".join(datasheet.DEVICE_COLUMNS) + "\n"
                    "ota1,ota1_core,xm1,pmos,180,1,20,0.53,20,op_ota1,,455,0.29,0.116,pair\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_devices(str(path))
    path.write_text("block,device\nota1,xm1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_devices(str(path))


def test_device_comments_parsed(tmp_path):
    (tmp_path / "cell.spice").write_text(
        ".subckt cell a b vdd vss k=2\n"
        "xm1  a b vdd vdd sg13_lv_pmos w=180u l=1u ng=20 ; IC=0.53 L=1 ID=20u, pair\n"
        "xn1  a b vss vss sg13_lv_nmos w={1u*k} l=0.13u $ IC 26.1  L 0.13  ID 31u  input stage\n"
        ".ends cell\n")
    devices = op_points.read_devices(str(tmp_path))
    assert [(d["device"], d["ic"], d["l_um"], d["id_ua"]) for d in devices] == [
        ("xm1", 0.53, 1.0, 20.0), ("xn1", 26.1, 0.13, 31.0)]
    assert devices[0]["ng"] == 20 and devices[1]["w_um"] == pytest.approx(2.0)


def test_device_without_sizing_comment_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell a b vss\nxm1 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(op_points.OpError):
        op_points.read_devices(str(tmp_path))


def test_device_length_must_match_comment(tmp_path):
    (tmp_path / "cell.spice").write_text(
        ".subckt cell a b vss\nxm1 a b vss vss sg13_lv_nmos w=1u l=0.5u ; IC=2 L=1 ID=1u\n.ends\n")
    with pytest.raises(op_points.OpError):
        op_points.read_devices(str(tmp_path))


# ----------------------------------------------------------------------------
# Loop table
# ----------------------------------------------------------------------------
def test_loop_table_garbled_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency tdb tph\n" + "1e3 57.0 x\n" * 12)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_loop(str(path))
    path.write_text(" frequency tdb\n" + "1e3 57.0\n" * 12)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_loop(str(path))


def test_sources_by_corner():
    assert datasheet.by_corner([("tt", "model"), ("slow", "model")]) == "model"
    assert datasheet.by_corner([("tt", "R5"), ("slow", "CI"), ("fast", "CI")]) == "R5 (tt); CI (slow, fast)"
