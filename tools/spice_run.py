#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spice_run.py  Count decks for command benches, run side by side
# ----------------------------------------------------------------------------
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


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


def count_deck(title, params):
    """A count-bench deck on signoff's header and cells, as bench/testmode.sp is."""
    lines = [title,
             f".include {signoff_env('SIGNOFF_HEADER')}",
             f".include {signoff_env('SIGNOFF_NETLIST')}"]
    lines += [f".param {name} = {value}" for name, value in dict({"t_ramp": "1u"}, **params).items()]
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


def netlist_cells(path=None):
    """Names of the subcircuits that signoff's cell netlist defines, lowercased."""
    path = path or signoff_env("SIGNOFF_NETLIST")
    try:
        with open(path) as handle:
            return {m.group(1).lower() for m in map(SUBCKT.match, handle) if m}
    except OSError as error:
        raise RunError(f"cannot read the cell netlist {path}: {error}") from error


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


def figures(folder):
    found = {}
    with open(os.path.join(folder, "run.log")) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def run_all(jobs):
    """Run {name: (folder, deck)} side by side and return {name: figures}."""
    running = {}
    for name, (folder, deck) in jobs.items():
        prepare(folder, deck)
        running[name] = (folder, start(folder))
    results, failed = {}, []
    for name, (folder, process) in running.items():
        if process.wait() != 0:
            failed.append(f"{name} (exit {process.returncode}, see {folder}/run.log)")
            continue
        results[name] = figures(folder)
    if failed:
        raise RunError("ngspice failed: " + ", ".join(failed))
    return results
