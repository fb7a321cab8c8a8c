#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spice_run.py  Decks, ngspice runs and figures for the command benches
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class RunError(Exception):
    pass


def signoff_env(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set: run this from a signoff command bench")
    return value


# ngspice lowercases the netlist, model strings too, so the compiled logic is
# linked into each run folder and named there without a path.
LOGIC = os.path.join(ROOT, "build", "rtl", "dsm_test")
LOGIC_ARG = "$ROOT/build/rtl/dsm_test"


# PD falls, and RST_N is low for two clocks, once the supply is up.
PIN_TIMES = {"t_pd": "1.2u", "t_rst": "1.4u", "t_rel": "2.4u"}

# The count is latched 324 clocks after the RST_N release (2 to synchronise,
# 64 of hold, 2 to arm, 256 counted), and a count run ends two clocks later.
COUNT_CLOCKS = 326


def count_deck(title, params):
    """A count-bench deck on signoff's header and cells, as bench/convert.sp is."""
    lines = [title,
             f".include {signoff_env('SIGNOFF_HEADER')}",
             f".include {signoff_env('SIGNOFF_NETLIST')}"]
    values = dict({"t_ramp": "1u", "duty": "0.5", "need_window": "1"}, **params)
    values.setdefault("t_stop", f"{{t_rel + {COUNT_CLOCKS}/fclk}}")
    lines += [f".param {name} = {value}" for name, value in values.items()]
    lines += ['.model dsm_logic d_cosim simulation="ivlng" sim_args=["./dsm_test"]',
              expand(f".include {ROOT}/bench/dsm_top.inc", ROOT, netlist_cells()),
              f".include {ROOT}/bench/count_readout.inc",
              ".end"]
    return "\n".join(lines) + "\n"


def bench_deck(path, replace=None):
    """A plain bench deck on signoff's header and cells, with lines replaced."""
    with open(os.path.join(ROOT, path)) as handle:
        text = handle.read().replace(LOGIC_ARG, "./dsm_test").replace("$ROOT", ROOT)
    for old, new in (replace or {}).items():
        if old not in text:
            raise RunError(f"{path}: no line '{old}' to replace")
        text = text.replace(old, new)
    lines = text.splitlines()
    if not lines:
        raise RunError(f"{path} is empty")
    lines[1:] = expand("\n".join(lines[1:]), os.path.join(ROOT, "bench"), netlist_cells()).splitlines()
    deck = [lines[0],
            f".include {signoff_env('SIGNOFF_HEADER')}",
            f".include {signoff_env('SIGNOFF_NETLIST')}"] + lines[1:]
    return "\n".join(deck) + "\n"


# ----------------------------------------------------------------------------
# Blocks that signoff supplies
# ----------------------------------------------------------------------------
SUBCKT  = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def subcircuits(text):
    return {m.group(1).lower() for m in map(SUBCKT.match, text.splitlines()) if m}


def netlist_cells(path=None):
    """Names of the subcircuits that signoff's cell netlist defines, lowercased."""
    path = path or signoff_env("SIGNOFF_NETLIST")
    try:
        with open(path) as handle:
            return subcircuits(handle.read())
    except OSError as error:
        raise RunError(f"cannot read the cell netlist {path}: {error}") from error


def block_includes(cells):
    """Include lines for signoff's header and cells, and for every block of
    spice/ that the cells use and the cell netlist does not hold."""
    header, netlist = signoff_env("SIGNOFF_HEADER"), signoff_env("SIGNOFF_NETLIST")
    defined = netlist_cells(netlist)
    library = {}
    for name in sorted(os.listdir(os.path.join(ROOT, "spice"))):
        if name.endswith(".spice"):
            path = os.path.join(ROOT, "spice", name)
            with open(path) as handle:
                library.update((cell, path) for cell in subcircuits(handle.read()))

    lines = [f".include {header}", f".include {netlist}"]
    pending = [cell.lower() for cell in cells]
    included = set()
    while pending:
        cell = pending.pop(0)
        if cell in defined:
            continue
        if cell not in library:
            raise RunError(f"no subcircuit {cell} in the cell netlist or in spice/")
        path = library[cell]
        if path in included:
            continue
        included.add(path)
        lines.append(f".include {path}")
        with open(path) as handle:
            text = handle.read()
        defined |= subcircuits(text)
        used = {fields[-1] for fields, _ in netlist_elements(text) if fields[0].startswith("x")}
        pending += sorted(name for name in used if name in library and name not in defined)
    return lines


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")
SCALE  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, None: 1.0}


def spice_number(text):
    """A SPICE number with an optional scale suffix (1.5f, 10u, 2meg)."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise RunError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def netlist_elements(text):
    """Every element line of a netlist as (fields, parameters), in order.

    Names, nodes and model names are lowercased; fields leave out the
    key=value parameters, which keep their text.
    """
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith(("*", ".")):
            lines.append(line)
    elements = []
    for line in lines:
        parameters = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
        fields = [field.lower() for field in re.sub(r"\w+\s*=\s*\S+", " ", line).split()]
        elements.append((fields, parameters))
    return elements


def expand(text, base, cells):
    """Deck text with the bench's own includes written in and block copies dropped.

    An include of the project's bench/ folder is written in line by line, its
    own includes resolved against its folder; an include of spice/NAME.spice
    is dropped where the cell netlist defines NAME (signoff's copy, drawn or
    schematic, stands in for it, as it does in a plain deck); every other
    include keeps its absolute path.
    """
    out = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        path = os.path.normpath(os.path.join(base, match.group(1).replace("$ROOT", ROOT)))
        name, ext = os.path.splitext(os.path.basename(path))
        if os.path.dirname(path) == os.path.join(ROOT, "spice") and name.lower() in cells:
            out.append(f"* {name}: the copy in signoff's cell netlist")
        elif os.path.dirname(path) == os.path.join(ROOT, "bench"):
            try:
                with open(path) as handle:
                    inner = handle.read()
            except OSError as error:
                raise RunError(f"cannot read {path}: {error}") from error
            out.append(expand(inner, os.path.dirname(path), cells))
        else:
            out.append(f".include {path}")
    return "\n".join(out)


OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def spiceinit():
    """The kit's device models and the run settings that signoff's own decks get.

    The simulator options come with signoff's header, from signoff/dsm.toml.
    """
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in OSDI]
    return "\n".join(lines) + "\n"


def prepare(folder, deck):
    os.makedirs(folder, exist_ok=True)
    if "./dsm_test" in deck:
        if not os.path.exists(LOGIC):
            raise RunError(f"{LOGIC} is missing: run make rtl first")
        link = os.path.join(folder, "dsm_test")
        if not os.path.lexists(link):
            os.symlink(LOGIC, link)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)


def start(folder):
    env = dict(os.environ, PDK="ihp-sg13g2")
    log = open(os.path.join(folder, "run.log"), "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            stdout=log, stderr=subprocess.STDOUT)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def parse_figures(text):
    """Every "name = value" line of a log. A value that is not a number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise RunError(f"figure {match.group(1)} is not a number: {match.group(2)}") from None
    return found


def figures(folder):
    with open(os.path.join(folder, "run.log")) as handle:
        return parse_figures(handle.read())


def log_error(folder):
    """The first line of the log that reports an ngspice error, or None."""
    with open(os.path.join(folder, "run.log")) as handle:
        for line in handle:
            lowered = line.lower()
            if lowered.startswith("error") or "fatal" in lowered or "simulation(s) aborted" in lowered:
                return line.strip()
    return None


def run_all(jobs, at_once=None, strict=False, failures=None):
    """Run {name: (folder, deck)} side by side and return {name: figures}.

    at_once caps the number of ngspice processes; strict also fails a run
    whose log reports an error, since ngspice can exit 0 after one. Where a
    list is given as failures, failed runs are added to it and left out of
    the result instead of raising.
    """
    pending = list(jobs.items())
    limit = at_once or len(pending) or 1
    running, finished = {}, {}
    while pending or running:
        while pending and len(running) < limit:
            name, (folder, deck) = pending.pop(0)
            prepare(folder, deck)
            running[name] = (folder, start(folder))
        done = [name for name, (_, process) in running.items() if process.poll() is not None]
        if not done:
            time.sleep(0.05)
        for name in done:
            finished[name] = running.pop(name)

    results, failed = {}, []
    for name in jobs:
        folder, process = finished[name]
        if process.returncode != 0:
            failed.append(f"{name} (exit {process.returncode}, see {folder}/run.log)")
            continue
        error = log_error(folder) if strict else None
        if error:
            failed.append(f"{name} ({error}, see {folder}/run.log)")
            continue
        results[name] = figures(folder)
    if failed and failures is None:
        raise RunError("ngspice failed: " + ", ".join(failed))
    if failed:
        failures.extend(failed)
    return results
