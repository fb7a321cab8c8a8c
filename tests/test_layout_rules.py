# ----------------------------------------------------------------------------
# test_layout_rules.py  Known answers for the layout rule script
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import layout_rules  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "layout_rules.py")


def write_gds(path, shapes, top_name="top"):
    """Write boxes given as (layer name, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    for name, x0, y0, x1, y1 in shapes:
        layer = layout.layer(*layout_rules.LAYERS[name])
        top.shapes(layer).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


def check(path, top_name="top"):
    result = subprocess.run([sys.executable, TOOL, path, top_name], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line and line.split()[0].endswith("violations"):
            name, value = line.split(" = ")
            figures[name.strip()] = int(value)
    return result, figures


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def tie(x0=0.0, y0=0.0, contacted=True):
    shapes = [("Activ", x0, y0, x0 + 1.0, y0 + 1.0), ("pSD", x0 - 0.2, y0 - 0.2, x0 + 1.2, y0 + 1.2)]
    if contacted:
        shapes.append(("Cont", x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58))
    return shapes


def n_plus(far_edge):
    """N+ box 2 um long whose far edge lies far_edge um right of the tie."""
    return [("Activ", far_edge - 1.0, 0.0, far_edge + 1.0, 1.0)]


def test_tie_19um_passes(tmp_path):
    result, figures = check(write_gds(tmp_path / "a.gds", tie() + n_plus(19.0)))
    assert result.returncode == 0
    assert figures["lu_b_violations"] == 0


def test_tie_21um_fails(tmp_path):
    result, figures = check(write_gds(tmp_path / "a.gds", tie() + n_plus(21.0)))
    assert result.returncode == 1
    assert figures["lu_b_violations"] == 1
    assert "LU.b" in result.stdout
    assert "x = 21.500 um" in result.stdout


def test_tie_on_the_left_counts_the_same(tmp_path):
    result, figures = check(write_gds(tmp_path / "a.gds", tie(21.0) + [("Activ", -1.0, 0.0, 1.0, 1.0)]))
    assert figures["lu_b_violations"] == 1
    result, figures = check(write_gds(tmp_path / "b.gds", tie(19.0) + [("Activ", 1.0, 0.0, 3.0, 1.0)]))
    assert figures["lu_b_violations"] == 0


def test_tie_without_contact_does_not_count(tmp_path):
    result, figures = check(write_gds(tmp_path / "a.gds", tie(contacted=False) + n_plus(10.0)))
    assert figures["lu_b_violations"] == 1


def test_tie_inside_nwell_does_not_count(tmp_path):
    shapes = tie() + n_plus(10.0) + [("NWell", -1.0, -1.0, 2.0, 2.0)]
    result, figures = check(write_gds(tmp_path / "a.gds", shapes))
    assert figures["lu_b_violations"] == 1


def test_n_plus_inside_nwell_needs_no_tie(tmp_path):
    shapes = n_plus(40.0) + [("NWell", 37.0, -2.0, 43.0, 3.0)]
    result, figures = check(write_gds(tmp_path / "a.gds", shapes))
    assert result.returncode == 0
    assert figures["lu_b_violations"] == 0


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------
def pair(layer, width, space, run, neighbour=0.2, length=None):
    """A wide line and a neighbour above it sharing `run` um of their length."""
    length = length or run
    return [(layer, 0.0, 0.0, length, width),
            (layer, 0.0, width + space, run, width + space + neighbour)]


@pytest.mark.parametrize("space, run, count", [(0.21, 2.0, 1), (0.23, 2.0, 0), (0.21, 0.9, 0)])
def test_metal1_wide_line(tmp_path, space, run, count):
    result, figures = check(write_gds(tmp_path / "a.gds", pair("Metal1", 0.5, space, run, length=2.0)))
    assert figures["wide_space_violations"] == count
    assert result.returncode == (1 if count else 0)
    if count:
        assert "M1.e wide-line space 0.210 um" in result.stdout


def test_metal1_narrow_lines_pass(tmp_path):
    result, figures = check(write_gds(tmp_path / "a.gds", pair("Metal1", 0.3, 0.19, 5.0)))
    assert figures["wide_space_violations"] == 0


@pytest.mark.parametrize("width, run, space, rules", [
    (11.0, 12.0, 0.59, {"M1.f"}),
    (11.0, 12.0, 0.61, set()),
    (11.0, 9.0, 0.3, set()),
    (9.0, 12.0, 0.3, set()),
])
def test_metal1_ten_micron_lines(tmp_path, width, run, space, rules):
    shapes = pair("Metal1", width, space, run, neighbour=width)
    result, figures = check(write_gds(tmp_path / "a.gds", shapes))
    found = {line.split()[0] for line in result.stdout.splitlines() if "wide-line" in line}
    assert found == rules
    assert figures["wide_space_violations"] == len(rules)


@pytest.mark.parametrize("width, space, count", [(0.5, 0.23, 1), (0.5, 0.25, 0), (0.35, 0.23, 0)])
def test_metal2_wide_line(tmp_path, width, space, count):
    result, figures = check(write_gds(tmp_path / "a.gds", pair("Metal2", width, space, 2.0)))
    assert figures["wide_space_violations"] == count
    if count:
        assert "M2.e wide-line space 0.230 um" in result.stdout


@pytest.mark.parametrize("space, run, count", [(4.5, 60.0, 1), (5.5, 60.0, 0), (4.5, 40.0, 0)])
def test_topmetal2_wide_line(tmp_path, space, run, count):
    shapes = pair("TopMetal2", 6.0, space, run, neighbour=2.0, length=60.0)
    result, figures = check(write_gds(tmp_path / "a.gds", shapes))
    assert figures["wide_space_violations"] == count
    if count:
        assert "TM2.bR wide-line space 4.500 um" in result.stdout


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    result, figures = check(str(tmp_path / "none.gds"))
    assert result.returncode == 2
    assert figures == {}


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 10)
    result, figures = check(str(path))
    assert result.returncode == 2
    assert figures == {}


def test_missing_top_cell_fails(tmp_path):
    result, figures = check(write_gds(tmp_path / "a.gds", tie()), top_name="integ1")
    assert result.returncode == 2
    assert "no top cell integ1" in result.stderr
