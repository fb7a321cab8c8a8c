#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py  Datasheet tables and plots from sign-off runs
# ----------------------------------------------------------------------------
"""datasheet.py [options]

  --run CONFIG DIR COMMAND   a run folder of signoff run or signoff sim for the
                             configuration CONFIG (dsm, ota1, integ1) and the
                             command that made it; repeat for more runs, the
                             later one wins where two hold the same figure
  --baseline FILE            recorded figures shown where no run holds one
                             (doc/datasheet_baseline.toml)
  --devices FILE             devices.csv of tools/op_points.py
  --tables FILE              the reStructuredText tables to write
  --plots DIR                the folder of the PNG plots
"""
import csv
import datetime
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ekv  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
CONFIGS = {
    "dsm":    ["signoff/dsm.limits.toml", "signoff/dsm.toml"],
    "ota1":   ["signoff/ota1.toml"],
    "integ1": ["signoff/integ1.toml"],
}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TOLERANCE = 0.10
GENERATOR = "tools/datasheet.py"


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Specification rows
# ----------------------------------------------------------------------------
def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}")


def spec_rows(root=ROOT):
    """Every [[spec]] of every configuration, in file order."""
    rows = []
    for config, files in CONFIGS.items():
        for name in files:
            for spec in load_toml(os.path.join(root, name)).get("spec", []):
                if "name" not in spec or "figure" not in spec:
                    raise DatasheetError(f"{name}: a [[spec]] without name or figure")
                rows.append(dict(spec, config=config, file=name))
    if not rows:
        raise DatasheetError("no specification rows found")
    return rows


def read_pending(path):
    entries = {}
    try:
        handle = open(path)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}")
    with handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            key, _, reason = line.partition(" ")
            entries[key] = reason.strip()
    return entries


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
NETLISTS = {"schematic": "schematic", "extracted": "extracted", "layout": "extracted",
            "configured": "configured"}


def worst(spec, values):
    """The value that a row's limit judges among samples: the lowest against a min,
    the highest against a max, and the one nearest either limit for a row with both."""
    if "min" in spec and "max" in spec:
        return min(values, key=lambda value: min(value - spec["min"], spec["max"] - value))
    return min(values) if "min" in spec else max(values)


def read_values(path, specs):
    """Figures of a signoff values.csv, as {(row, corner): (value, netlist)}.

    A row with samples holds one line a sample; its figure is the worst of them.
    """
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}")
    with handle:
        lines = list(csv.reader(handle))
    if not lines or [cell.strip() for cell in lines[0]] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    samples = {}
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, found {len(line)}")
        row, where, value, _, netlist = (cell.strip() for cell in line)
        if row not in specs:
            raise DatasheetError(f"{path}:{number}: unknown row {row!r}")
        corner = re.match(r"^(tt|slow|fast)\b", where)
        if not corner:
            raise DatasheetError(f"{path}:{number}: unknown corner {where!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {value!r} is not a number")
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: value is {value}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{number}: unknown netlist {netlist!r}")
        entry = samples.setdefault((row, corner.group(1)), ([], NETLISTS[netlist]))
        entry[0].append(number_value)
    if not samples:
        raise DatasheetError(f"{path}: no figure")
    return {key: (worst(specs[key[0]], values), netlist) for key, (values, netlist) in samples.items()}


class Run:
    def __init__(self, config, folder, command):
        if config not in CONFIGS:
            raise DatasheetError(f"unknown configuration {config}")
        self.config, self.folder, self.command = config, folder, command
        self.values = os.path.join(folder, "spec", "values.csv")
        if not os.path.isfile(self.values):
            raise DatasheetError(f"{self.values}: no such file")
        stamp = os.path.getmtime(self.values)
        self.date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")
        self.id = None

    def output(self, bench, name, corner="tt"):
        path = os.path.join(self.folder, "spec", bench, corner, name)
        return path if os.path.isfile(path) else None


def extracted_cells(run, bench, corner):
    """Cells that signoff marked as extracted in a bench's cell netlists."""
    folder = os.path.join(run.folder, "spec", bench)
    cells = []
    if not os.path.isdir(folder):
        return cells
    for name in sorted(os.listdir(folder)):
        if name != corner and not name.startswith(f"{corner}_"):
            continue
        path = os.path.join(folder, name, "cells.spice")
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            for line in handle:
                match = re.match(r"^\*\s+(\w+), extracted by Magic", line)
                if match and match.group(1) not in cells:
                    cells.append(match.group(1))
    return cells


def source_of(spec, netlist, extracted=()):
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench == "logic":
        return "logic (Icarus)"
    if bench == "flow":
        return "flow (OpenROAD)"
    if spec["name"] == "agreement":
        return "model and " + (", ".join(f"extracted {cell}" for cell in extracted) or netlist)
    if extracted:
        return "extracted " + ", ".join(extracted)
    return netlist


def gather(specs, runs, baseline):
    """{(config, row, corner): (value, source, run id)}, runs over baseline."""
    figures = {}
    for figure in baseline.get("figure", []):
        for corner, value in figure["values"].items():
            figures[(figure["config"], figure["item"], corner)] = (float(value), figure["source"], figure["run"])
    for run in runs:
        rows = {spec["name"]: spec for spec in specs if spec["config"] == run.config}
        for (row, corner), (value, netlist) in read_values(run.values, rows).items():
            extracted = extracted_cells(run, rows[row]["figure"].split(".")[0], corner)
            figures[(run.config, row, corner)] = (value, source_of(rows[row], netlist, extracted), run.id)
        transfer = run.output("transfer", "command.log") if run.config == "dsm" else None
        if transfer:
            source = figures.get(("dsm", "transfer", "tt"), (None, "schematic"))[1]
            for name, value in bench_figures(transfer).items():
                if name.startswith("count_"):
                    figures[("dsm", f"transfer.{name}", "tt")] = (value, source, run.id)
    return figures


def bench_figures(path):
    """name = value lines of a bench log."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def find_output(runs, bench, name, config="dsm"):
    """The latest given run that holds a bench's output file at tt."""
    for run in reversed(runs):
        if run.config == config:
            path = run.output(bench, name)
            if path:
                return run, path
    return None, None


# ----------------------------------------------------------------------------
# Status
# ----------------------------------------------------------------------------
def limit_text(spec):
    if "min" in spec and "max" in spec:
        text = f"{fmt(spec['min'])} to {fmt(spec['max'])}"
    elif "min" in spec:
        text = f">= {fmt(spec['min'])}"
    elif "max" in spec:
        text = f"<= {fmt(spec['max'])}"
    else:
        raise DatasheetError(f"row {spec['name']} has no limit")
    if spec.get("statistic"):
        text += f", {spec['statistic']} of {spec['samples']}"
    elif spec.get("samples"):
        text += f", every one of {spec['samples']} samples"
    return text


def meets(spec, value):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def row_corners(spec):
    return spec.get("corners", CORNERS)


def row_status(spec, figures, pending):
    key = f"{spec['config']}:spec:{spec['name']}"
    if key in pending:
        return f"pending: {pending[key]}"
    missing, failing = [], []
    for corner in row_corners(spec):
        figure = figures.get((spec["config"], spec["name"], corner))
        if figure is None:
            missing.append(corner)
        elif not meets(spec, figure[0]):
            failing.append(corner)
    words = []
    if failing:
        words.append("not met at " + ", ".join(failing))
    if missing:
        words.append("no figure at " + ", ".join(missing))
    status = "; ".join(words) if words else "met"
    return f"stretch, {status}" if spec.get("stretch") else status


def fmt(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.5g}"


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------
def simple_table(header, rows):
    """A simple table; every cell but the last column's must be non-empty."""
    for row in rows:
        if len(row) != len(header):
            raise DatasheetError("table row of the wrong length")
        if any(cell == "" for cell in row[:-1]):
            raise DatasheetError(f"empty cell in table row {row}")
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def by_corner(entries):
    """'a' when every corner agrees, else 'a (tt); b (slow, fast)'."""
    groups = {}
    for corner, text in entries:
        groups.setdefault(text, []).append(corner)
    if len(groups) == 1:
        return next(iter(groups))
    return "; ".join(f"{text} ({', '.join(corners)})" for text, corners in groups.items())


def results_section(specs, figures, pending, runs_used):
    rows = []
    for spec in specs:
        cells, sources, refs = [], [], []
        for corner in CORNERS:
            figure = figures.get((spec["config"], spec["name"], corner))
            if corner not in row_corners(spec):
                cells.append(f"({fmt(figure[0])})" if figure else "not judged")
                if not figure:
                    continue
            elif figure is None:
                cells.append("none")
                continue
            else:
                cells.append(fmt(figure[0]))
            runs_used.setdefault(figure[2], None)
            sources.append((corner, figure[1]))
            refs.append((corner, figure[2]))
        unit = f" ({spec['unit']})" if spec.get("unit") else ""
        name = spec["name"] if spec["config"] == "dsm" else f"{spec['name']}, {spec['config']}"
        rows.append([name + unit, limit_text(spec)] + cells
                    + [by_corner(sources) or "none", by_corner(refs) or "none",
                       row_status(spec, figures, pending)])
    header = ["Row", "Limit", "tt", "slow", "fast", "Source", "Run", "Status"]
    return simple_table(header, rows)


# ----------------------------------------------------------------------------
# EKV table
# ----------------------------------------------------------------------------
DEVICE_COLUMNS = ["block", "subckt", "device", "type", "w_um", "l_um", "ng", "ic", "id_ua",
                  "where", "id_sim_ua", "gm_us", "vds_v", "vdsat_v", "note"]


def read_devices(path):
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}")
    reader = csv.DictReader(lines)
    if reader.fieldnames != DEVICE_COLUMNS:
        raise DatasheetError(f"{path}: columns are not those of tools/op_points.py")
    devices = []
    for number, row in enumerate(reader, 2):
        try:
            for key in ("w_um", "l_um", "ic", "id_ua", "id_sim_ua", "gm_us", "vds_v", "vdsat_v"):
                row[key] = float(row[key])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: not a number")
        if row["id_sim_ua"] <= 0 or not math.isfinite(row["gm_us"]):
            raise DatasheetError(f"{path}:{number}: no simulated current for {row['device']}")
        devices.append(row)
    if not devices:
        raise DatasheetError(f"{path}: no device")
    return devices


def predicted_gm_over_id(table, kind, ic, length_um, temp_c=27.0):
    n, _ = ekv.lookup(table, kind, length_um)
    return ekv.gm_over_id(ic, n, temp_c)


def ic_from_width(table, device):
    _, i0 = ekv.lookup(table, device["type"], device["l_um"])
    return device["id_ua"] * 1e-6 / (i0 * device["w_um"] / device["l_um"])


def device_reason(device, error, ic_width):
    if abs(error) <= TOLERANCE:
        return "within 10 %"
    if abs(ic_width / device["ic"] - 1) > 0.25:
        return f"stated IC does not follow from W/L: I_0 W/L gives IC = {ic_width:.3g}"
    if device["l_um"] <= 0.13 and device["ic"] > 10:
        return "IC above 10 at L = 0.13 um, beyond the IC = 2 point of the I_0 fit"
    if "stack of" in device.get("note", ""):
        return "unit of a series stack: the units below the top one work in triode, and the stack is sized as one device"
    return "beyond 10 %, cause not traced"


def device_rows(devices, table):
    rows = []
    for device in devices:
        predicted = predicted_gm_over_id(table, device["type"], device["ic"], device["l_um"])
        simulated = device["gm_us"] / device["id_sim_ua"]
        error = simulated / predicted - 1
        ic_width = ic_from_width(table, device)
        rows.append({"device": device, "predicted": predicted, "simulated": simulated, "error": error,
                     "ic_width": ic_width, "reason": device_reason(device, error, ic_width)})
    return rows


def device_section(rows):
    body = []
    for row in rows:
        device = row["device"]
        read_at = "sizing point" if device["where"] == "sizing" else "block op"
        body.append([device["block"], device["device"], device["type"], fmt(device["l_um"]), fmt(device["ic"]),
                     f"{row['ic_width']:.3g}", fmt(device["id_ua"]), f"{device['id_sim_ua']:.3g}",
                     f"{row['predicted']:.2f}", f"{row['simulated']:.2f}", f"{100 * row['error']:+.1f} %",
                     read_at, row["reason"]])
    header = ["Block", "Device", "Type", "L (um)", "IC", "IC (W)", "I_D (uA)", "I_D sim (uA)",
              "gm/ID pred (1/V)", "gm/ID sim (1/V)", "Error", "Read at", "Reason"]
    return simple_table(header, body)


# ----------------------------------------------------------------------------
# GBW
# ----------------------------------------------------------------------------
def compensation_capacitance(ota, folder, corner_section="cap_typ"):
    """OTA's Miller capacitor (xccp), simulated as cap_cmim at typical."""
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice",
                           "models", "cornerCAP.lib")
    path = os.path.join(ROOT, "spice", f"{ota}.spice")
    with open(path) as handle:
        lines = [line for line in handle if line.split()[:1] == ["xccp"]]
    if len(lines) != 1:
        raise DatasheetError(f"spice/{ota}.spice: no single compensation capacitor xccp")
    try:
        geometry = model_bench.cmim_geometry(lines[0])
    except model_bench.BenchError as error:
        raise DatasheetError(str(error))

    # the deck runs on a header of the typical capacitor section alone
    folder = os.path.abspath(os.path.join(folder, f"cc_{ota}"))
    os.makedirs(folder, exist_ok=True)
    header, netlist = os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice")
    with open(header, "w") as handle:
        handle.write(f".lib {library} {corner_section}\n")
    with open(netlist, "w") as handle:
        handle.write("* no cells\n")
    saved = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    os.environ.update(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist)
    try:
        corner = {"name": corner_section, "dir": model_bench.Path(folder)}
        jobs = model_bench.cmim_jobs(corner, {"cc": [geometry]})
        results = model_bench.run_all(jobs, at_once=1, strict=True)
        return model_bench.cmim_values(results, {"cc": [geometry]})["cc"]
    except (model_bench.BenchError, model_bench.RunError) as error:
        raise DatasheetError(f"{ota}: compensation capacitor: {error}")
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def predicted_gbw(table, pair, cc):
    gm = predicted_gm_over_id(table, pair["type"], pair["ic"], pair["l_um"]) * pair["id_ua"] * 1e-6
    return gm / (2 * math.pi * cc)


def gbw_rows(devices, table, runs):
    rows = []
    for ota in ("ota1", "ota2"):
        pairs = [d for d in devices if d["subckt"] == f"{ota}_core" and "pair" in d["note"]]
        if len(pairs) != 2:
            raise DatasheetError(f"{ota}: expected two pair devices, found {len(pairs)}")
        cc = compensation_capacitance(ota, os.path.join(ROOT, "build", "datasheet"))
        prediction = predicted_gbw(table, pairs[0], cc)
        simulated = []
        run, path = find_output(runs, "model", "command.log")
        if path:
            figures = bench_figures(path)
            if f"{ota}_gbw_mhz" not in figures:
                raise DatasheetError(f"{path}: no {ota}_gbw_mhz")
            simulated.append(("model bench, phi2 load", figures[f"{ota}_gbw_mhz"] * 1e6, run.id))
        run, path = find_output(runs, f"{ota}_loop", "run.log")
        if path:
            figures = bench_figures(path)
            if "gbw_mhz" not in figures:
                raise DatasheetError(f"{path}: no gbw_mhz")
            simulated.append((f"{ota}_loop", figures["gbw_mhz"] * 1e6, run.id))
        if not simulated:
            simulated.append(("not in the given runs", None, None))
        for where, value, run_id in simulated:
            rows.append({"ota": ota, "pair": pairs[0], "cc": cc, "predicted": prediction,
                         "where": where, "simulated": value, "run": run_id})
    return rows


def gbw_section(rows):
    body = []
    for row in rows:
        pair = row["pair"]
        if row["simulated"] is None:
            simulated, error, run = "none", "none", "none"
        else:
            simulated = f"{row['simulated'] / 1e6:.2f}"
            error = f"{100 * (row['simulated'] / row['predicted'] - 1):+.1f} %"
            run = row["run"]
        body.append([row["ota"], fmt(pair["ic"]), fmt(pair["l_um"]), fmt(pair["id_ua"]),
                     f"{row['cc'] * 1e12:.3f}", f"{row['predicted'] / 1e6:.2f}", simulated, error,
                     row["where"], run])
    header = ["OTA", "Pair IC", "L (um)", "I_D (uA)", "Cc (pF)", "GBW pred (MHz)", "GBW sim (MHz)",
              "Error", "Simulated in", "Run"]
    return simple_table(header, body)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def runs_section(runs, baseline, used):
    known = {run.id: (run.command, run.date) for run in runs}
    for entry in baseline.get("run", []):
        known.setdefault(entry["id"], (entry["command"], entry["date"]))
    order = [run.id for run in runs] + [entry["id"] for entry in baseline.get("run", [])]
    body = []
    for run_id in sorted(used, key=lambda name: order.index(name) if name in order else len(order)):
        if run_id not in known:
            raise DatasheetError(f"figure names run {run_id!r}, which is not described")
        command, date = known[run_id]
        body.append([run_id, date, command])
    return simple_table(["Run", "Date", "Command"], body)


def span(values, text):
    low, high = min(values), max(values)
    return text(low) if text(low) == text(high) else f"{text(low)} to {text(high)}"


def reason_rows(rows):
    groups = {}
    for row in rows:
        if abs(row["error"]) <= TOLERANCE:
            continue
        reason = row["reason"]
        if reason.startswith("stated IC"):
            reason = "stated IC does not follow from W/L"
        groups.setdefault(reason, []).append(row)
    body = []
    for reason, members in groups.items():
        blocks = []
        for row in members:
            if row["device"]["block"] not in blocks:
                blocks.append(row["device"]["block"])
        body.append([reason, str(len(members)),
                     span([row["device"]["ic"] for row in members], lambda v: f"{v:.3g}"),
                     span([row["ic_width"] for row in members], lambda v: f"{v:.3g}"),
                     span([100 * row["error"] for row in members], lambda v: f"{v:+.0f} %"),
                     ", ".join(blocks)])
    return body


def part(name, lines):
    return [f".. {name}-start", ""] + lines + ["", f".. {name}-end", ""]


def write_tables(path, specs, figures, pending, devices, table, runs, baseline, gbw, plotted):
    used = {}
    results = results_section(specs, figures, pending, used)
    for row in gbw:
        if row["run"]:
            used.setdefault(row["run"], None)
    for run_ids in plotted.values():
        for run_id in run_ids.split("; "):
            used.setdefault(run_id, None)
    device_table = device_rows(devices, table)
    beyond = [row for row in device_table if abs(row["error"]) > TOLERANCE]
    at_op = sum(1 for row in device_table if row["device"]["where"] != "sizing")
    open_items = [[key, reason] for key, reason in pending.items() if ":spec:" not in key]

    text = [f".. Generated by {GENERATOR}; do not edit. doc/datasheet.rst includes its parts.", ""]
    text += part("results", [
        "The table below gives the figure of every row at each corner, where it comes from and the run",
        "that made it. A corner at which a row is not judged shows ``not judged``, or its figure in",
        "parentheses where a run made one there, and a corner that should have a figure and has none shows",
        "``none``.",
        "Rows listed in ``signoff/pending`` are shown as pending whatever their figures.",
        "",
        results])
    text += part("runs", [
        "The runs that made the figures, tables and plots of this datasheet are listed below.",
        "",
        runs_section(runs, baseline, used)])
    text += part("open", [
        "The items below stand in ``signoff/pending`` without being rows of the specification.",
        "",
        simple_table(["Item", "Reason"], open_items) if open_items else "No such item is open."])
    misses = [f"{row['ota']} in {row['where']}" for row in gbw
              if row["simulated"] is not None and abs(row["simulated"] / row["predicted"] - 1) > TOLERANCE]
    text += part("gbw", [
        "The table below sets the GBW predicted from each OTA's input pair against the simulated one.",
        "",
        gbw_section(gbw),
        "",
        "Every simulated GBW lies within 10 % of its prediction." if not misses
        else "Beyond 10 % of the prediction: " + ", ".join(misses) + "."])
    summary = reason_rows(device_table)
    text += part("summary", [
        f"Of the {len(device_table)} transistors, {at_op} were read at their block's operating point and",
        f"{len(device_table) - at_op} at their sizing point. {len(device_table) - len(beyond)} lie within 10 % "
        f"of the prediction, and the {len(beyond)} beyond it are grouped by reason below.",
        "",
        simple_table(["Reason", "Devices", "IC", "IC (W)", "Error", "Blocks"], summary) if summary
        else "No device lies beyond 10 %."])
    text += part("devices", [
        "The table below lists every transistor of ``spice/``.",
        "",
        device_section(device_table)])
    with open(path, "w") as handle:
        handle.write("\n".join(text))
    return device_table, beyond


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
PLOT_SIZE = (6.0, 3.2)


def figure_axes(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    figure, axes = plt.subplots(rows, 1, figsize=(PLOT_SIZE[0], PLOT_SIZE[1] * (1 if rows == 1 else 1.4)),
                                sharex=True)
    return plt, figure, axes


def save(plt, figure, path, note):
    from PIL import Image
    figure.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": GENERATOR, "Description": note})
    plt.close(figure)
    with Image.open(path) as image:
        info = dict(image.info)
        image.convert("RGB").quantize(colors=32).save(path, optimize=True, pnginfo=png_info(info))


def png_info(info):
    from PIL import PngImagePlugin
    chunk = PngImagePlugin.PngInfo()
    for key in ("Software", "Description"):
        if key in info:
            chunk.add_text(key, info[key])
    return chunk


def plot_spectrum(path, bits_path, run_id, sndr_db, fclk=2.048e6):
    bits = model_bench.read_bits(bits_path)
    values = 2.0 * bits - 1.0
    window = model_bench.blackman_harris(len(values))
    spectrum = np.abs(np.fft.rfft(values * window)) / (np.sum(window) / 2)
    frequency = np.arange(len(spectrum)) * fclk / len(values)
    plt, figure, axes = figure_axes()
    axes.semilogx(frequency[1:], 20 * np.log10(spectrum[1:] + 1e-12), linewidth=0.4, color="C0")
    axes.axvspan(frequency[1], model_bench.BAND_HZ, color="C2", alpha=0.15, label="4 kHz band")
    axes.set_xlim(frequency[1], fclk / 2)
    axes.set_ylim(-180, 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output (dBFS)")
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(loc="upper left")
    axes.set_title(f"SNDR {sndr_db:.2f} dB in the band", fontsize=8)
    save(plt, figure, path, f"model, -6 dBFS, {len(values)} samples, tt; run {run_id}; {GENERATOR}")


def plot_transfer(path, figures):
    levels = [("m0p75", -0.75), ("m0p50", -0.5), ("p0p50", 0.5), ("p0p75", 0.75)]
    points, runs = [], []
    for name, level in levels:
        figure = figures.get(("dsm", f"transfer.count_{name}", "tt"))
        if figure is None:
            raise DatasheetError(f"no transfer count at {level:+.2f} FS")
        points.append((level, figure[0]))
        if figure[2] not in runs:
            runs.append(figure[2])
    plt, figure, axes = figure_axes()
    line = np.linspace(-1, 1, 3)
    axes.plot(line, 128 * (1 + line), color="0.5", linewidth=0.8, label="ideal, 128(1 + x)")
    axes.plot([p[0] for p in points], [p[1] for p in points], "o", color="C0", label="transistors")
    axes.set_xlim(-1, 1)
    axes.set_ylim(0, 256)
    axes.set_xlabel("Input (FS)")
    axes.set_ylabel("Count of 256")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left")
    save(plt, figure, path, f"schematic, tt; run {'; '.join(runs)}; {GENERATOR}")
    return runs


def read_loop(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}")
    if not lines or lines[0] != ["frequency", "tdb", "tph"]:
        raise DatasheetError(f"{path}: header is not 'frequency tdb tph'")
    try:
        table = np.array([[float(x) for x in line] for line in lines[1:]])
    except ValueError:
        raise DatasheetError(f"{path}: not a number")
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path}: expected 3 columns and 10 rows or more")
    return table


def plot_loop(path, loop_path, log_path, run_id):
    table = read_loop(loop_path)
    figures = bench_figures(log_path)
    for name in ("ugf_mhz", "pm_deg"):
        if name not in figures:
            raise DatasheetError(f"{log_path}: no {name}")
    plt, figure, (gain, phase) = figure_axes(2)
    gain.semilogx(table[:, 0], table[:, 1], color="C0", linewidth=0.9)
    gain.axhline(0, color="0.5", linewidth=0.5)
    gain.axvline(figures["ugf_mhz"] * 1e6, color="C3", linewidth=0.6, linestyle="--")
    gain.set_ylabel("Loop gain (dB)")
    gain.grid(True, linewidth=0.3)
    phase.semilogx(table[:, 0], table[:, 2], color="C1", linewidth=0.9)
    phase.axvline(figures["ugf_mhz"] * 1e6, color="C3", linewidth=0.6, linestyle="--")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.grid(True, linewidth=0.3)
    gain.set_title(f"unity gain {figures['ugf_mhz']:.2f} MHz, phase margin {figures['pm_deg']:.1f} deg",
                   fontsize=8)
    save(plt, figure, path, f"OTA1 differential loop, phi2 load, schematic, tt; run {run_id}; {GENERATOR}")


def plot_settling(path, settling_path, t_settle_ns, run_id, source, vdd=1.2):
    try:
        times, (values, phi2, phi2e) = measure.read_wrdata(settling_path, 3)
        t0, t1 = measure.last_phase(times, phi2, phi2e, vdd)
    except measure.MeasureError as error:
        raise DatasheetError(f"{settling_path}: {error}")
    span = [(t, v) for t, v in zip(times, values) if t0 - 150e-9 <= t <= t1]
    if len(span) < 10:
        raise DatasheetError(f"{settling_path}: too few points around the last phi2")
    start = measure.sample(times, values, t0 - 120e-9)
    final = sum(v for t, v in span if t >= t1 - 0.05 * (t1 - t0)) / max(1, sum(1 for t, _ in span
                                                                                 if t >= t1 - 0.05 * (t1 - t0)))
    band = 1e-3 * abs(final - start)
    plt, figure, (whole, zoom) = figure_axes(2)
    x = [(t - t0) * 1e9 for t, _ in span]
    y = [v for _, v in span]
    for axes in (whole, zoom):
        axes.plot(x, y, color="C0", linewidth=0.9)
        axes.axhspan(final - band, final + band, color="C2", alpha=0.3, label="0.1 % of the step")
        axes.axvline(t_settle_ns, color="C3", linewidth=0.6, linestyle="--", label=f"settled, {t_settle_ns:.1f} ns")
        axes.grid(True, linewidth=0.3)
        axes.set_ylabel("Output, differential (V)")
    zoom.set_ylim(final - 10 * band, final + 10 * band)
    zoom.set_xlabel("Time from phi2 rising (ns)")
    zoom.legend(loc="lower right")
    whole.set_title("whole step (top) and the final value within 1 % of the step (bottom)", fontsize=8)
    save(plt, figure, path, f"first integrator, {source}, tt; run {run_id}; {GENERATOR}")


def write_plots(folder, runs, figures):
    os.makedirs(folder, exist_ok=True)
    made = {}

    run, bits = find_output(runs, "model", os.path.join("model", "sndr_bits.txt"))
    if not bits:
        raise DatasheetError("no run holds the model bench's sndr_bits.txt")
    figure = figures.get(("dsm", "sndr", "tt"))
    if figure is None or figure[2] != run.id:
        raise DatasheetError("the SNDR at tt does not come from the run that holds sndr_bits.txt")
    plot_spectrum(os.path.join(folder, "spectrum.png"), bits, run.id, figure[0])
    made["spectrum.png"] = run.id

    made["transfer.png"] = "; ".join(plot_transfer(os.path.join(folder, "transfer.png"), figures))

    run, loop = find_output(runs, "ota1_loop", "ota1_loop_gain.txt")
    if not loop:
        raise DatasheetError("no run holds ota1_loop's ota1_loop_gain.txt")
    plot_loop(os.path.join(folder, "ota1_loop.png"), loop, run.output("ota1_loop", "run.log"), run.id)
    made["ota1_loop.png"] = run.id

    run, settling = find_output(runs, "settling", "settling.txt")
    if not settling:
        raise DatasheetError("no run holds the settling bench's settling.txt")
    figure = figures.get(("dsm", "settling", "tt"))
    if figure is None or figure[2] != run.id:
        raise DatasheetError("the settling time at tt does not come from the run that holds settling.txt")
    plot_settling(os.path.join(folder, "settling.png"), settling, figure[0], run.id, figure[1])
    made["settling.png"] = run.id
    return made


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def parse_arguments(argv):
    options = {"runs": [], "baseline": None, "devices": None,
               "tables": os.path.join(ROOT, "doc", "datasheet_tables.rst"),
               "plots": os.path.join(ROOT, "doc", "plots")}
    k = 1
    while k < len(argv):
        flag = argv[k]
        if flag == "--run" and k + 3 < len(argv):
            options["runs"].append(Run(argv[k + 1], argv[k + 2], argv[k + 3]))
            k += 4
        elif flag in ("--baseline", "--devices", "--tables", "--plots") and k + 1 < len(argv):
            options[flag[2:]] = argv[k + 1]
            k += 2
        else:
            raise DatasheetError(__doc__)
    if not options["runs"]:
        raise DatasheetError("no --run given")
    if not options["devices"]:
        raise DatasheetError("no --devices given")
    for index, run in enumerate(options["runs"], 1):
        run.id = f"R{index}"
    return options


def main(argv):
    options = parse_arguments(argv)
    specs = spec_rows()
    pending = read_pending(os.path.join(ROOT, "signoff", "pending"))
    baseline = load_toml(options["baseline"]) if options["baseline"] else {}
    figures = gather(specs, options["runs"], baseline)
    table = ekv.load_table()
    devices = read_devices(options["devices"])
    gbw = gbw_rows(devices, table, options["runs"])
    made = write_plots(options["plots"], options["runs"], figures)
    rows, beyond = write_tables(options["tables"], specs, figures, pending, devices, table,
                                options["runs"], baseline, gbw, made)
    print(f"{options['tables']}: {len(specs)} rows, {len(rows)} devices, {len(beyond)} beyond 10 %")
    for name, run_id in made.items():
        size = os.path.getsize(os.path.join(options["plots"], name))
        print(f"{options['plots']}/{name}: run {run_id}, {size} bytes")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except DatasheetError as error:
        sys.stderr.write(f"datasheet.py: {error}\n")
        sys.exit(2)
