#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# op_points.py  Device operating points for the EKV table
# ----------------------------------------------------------------------------
"""op_points.py [--corner tt] [--out build/op]

Runs bench/op_*.sp and a sizing-point deck in plain ngspice and writes
OUT/CORNER/devices.csv: every transistor of spice/ with the IC, L and I_D
of its comment and the I_D and gm simulated for it.

A device is read at its block's operating point when an op deck holds it
conducting at least a tenth of its stated I_D. Every other device (switches, logic, and the
devices of blocks without an op deck) is read at its sizing point: alone,
gate tied to drain, carrying the I_D of its comment.
"""
import csv
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE = os.path.join(ROOT, "spice")
BENCH = os.path.join(ROOT, "bench")
OP_DECKS = ["op_bias.sp", "op_ota1.sp", "op_ota2.sp"]
CORNERS = {
    "tt":   {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.2,  "temp": 27},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.08, "temp": -40},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.32, "temp": 85},
}
COLUMNS = ["block", "subckt", "device", "type", "w_um", "l_um", "ng", "ic", "id_ua",
           "where", "id_sim_ua", "gm_us", "vds_v", "vdsat_v", "note"]

# A device must carry this share of its stated I_D to be read at the
# block's operating point.
BIASED_SHARE = 0.1


class OpError(Exception):
    pass


# ----------------------------------------------------------------------------
# Devices of spice/
# ----------------------------------------------------------------------------
MOS = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_(nmos|pmos)\s+(.*)$", re.I)
SIZING = re.compile(r"IC\s*[= ]\s*([0-9.]+)\s+L\s*[= ]\s*([0-9.]+)\s+ID\s*[= ]\s*([0-9.]+)([munp]?)", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.I)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def spice_value(text, params):
    """A SPICE number or a braced expression of the subcircuit's parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        body = re.sub(r"(\d+\.?\d*)([munpf])\b", lambda m: f"({m.group(1)}*{SCALE.get(m.group(2), 1e-15)})",
                      text[1:-1])
        try:
            return float(eval(body, {"__builtins__": {}, "sqrt": math.sqrt}, dict(params)))
        except Exception as error:
            raise OpError(f"cannot evaluate {text}: {error}")
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([munpf]?)", text, re.I)
    if not match:
        raise OpError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1e-15)


def read_devices(folder=SPICE):
    devices = []
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".spice"):
            continue
        block = name[:-len(".spice")]
        subckt, params = None, {}
        with open(os.path.join(folder, name)) as handle:
            for number, line in enumerate(handle, 1):
                head = SUBCKT.match(line.strip())
                if head:
                    subckt = head.group(1).lower()
                    params = {k: float(v) for k, v in re.findall(r"(\w+)=([0-9.]+)", head.group(2))}
                    continue
                parts = re.split(r"[;$]", line, maxsplit=1)
                code, comment = parts[0], parts[1] if len(parts) > 1 else ""
                match = MOS.match(code.strip())
                if not match:
                    continue
                where = f"spice/{name}:{number}"
                sizing = SIZING.search(comment)
                if not sizing:
                    raise OpError(f"{where}: {match.group(1)} has no IC, L and ID in its comment")
                fields = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match.group(7)))
                width = spice_value(fields["w"], params) * 1e6
                length = spice_value(fields["l"], params) * 1e6
                if abs(length - float(sizing.group(2))) > 1e-3 * length:
                    raise OpError(f"{where}: L = {length:g} um, comment says {sizing.group(2)}")
                note = comment[sizing.end():].strip(" ,\n")
                devices.append({
                    "block": block, "subckt": subckt, "device": match.group(1).lower(),
                    "type": match.group(6).lower(), "w_um": width, "l_um": length,
                    "ng": int(fields.get("ng", 1)), "ic": float(sizing.group(1)),
                    "id_ua": float(sizing.group(3)) * SCALE[sizing.group(4).lower()] * 1e6,
                    "note": note,
                })
    if not devices:
        raise OpError(f"no transistor found in {folder}")
    return devices


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def header(corner):
    setting = CORNERS[corner]
    return "\n".join([
        f".lib cornerMOSlv.lib {setting['mos']}",
        f".lib cornerRES.lib {setting['res']}",
        f".lib cornerCAP.lib {setting['cap']}",
        ".option method=gear reltol=1e-4",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
        ".param vref=0.6",
        ".param ibias=50e-6",
        ".param fclk=2.048e6",
    ])


def instance_name(path, kind):
    return f"@n.{path}.nsg13_lv_{kind}"


def reads(name):
    return f"print {name}[ids] {name}[gm] {name}[vds] {name}[vdss]"


READS = re.compile(r"^\*\s*reads:\s*(.*)$", re.M)


def op_deck(path, corner, devices):
    """The deck with its header and the reads of every device it names."""
    with open(path) as handle:
        lines = handle.read().replace("$ROOT", ROOT).splitlines()
    if not lines:
        raise OpError(f"{path} is empty")
    text = "\n".join([lines[0], header(corner)] + lines[1:]) + "\n"
    marker = READS.search(text)
    if not marker:
        raise OpError(f"{path}: no '* reads:' line")
    targets, block_reads = {}, []
    for entry in marker.group(1).split():
        subckt, _, prefix = entry.partition("=")
        chosen = [d for d in devices if d["subckt"] == subckt.lower()]
        if not prefix or not chosen:
            raise OpError(f"{path}: no transistor of {entry}")
        for device in chosen:
            name = instance_name(f"{prefix}.{device['device']}", device["type"])
            targets[name] = device
            block_reads.append(reads(name))
    return text[:marker.start()] + "\n".join(block_reads) + text[marker.end():], targets


def sizing_deck(corner, devices):
    lines = ["sizing points of switching devices", header(corner)]
    for index, device in enumerate(devices):
        node = f"d{index}"
        current = f"{device['id_ua']:.6g}u"
        if device["type"] == "nmos":
            lines.append(f"i{index} 0 {node} {current}")
        else:
            lines.append(f"i{index} {node} 0 {current}")
        lines.append(f"x{index} {node} {node} 0 0 sg13_lv_{device['type']} "
                     f"w={device['w_um']:.6g}u l={device['l_um']:.6g}u ng={device['ng']}")
    lines += [".control", "set num_threads=1", "op", 'echo "op_ok = 1"']
    targets = {}
    for index, device in enumerate(devices):
        name = instance_name(f"x{index}", device["type"])
        targets[name] = device
        lines.append(reads(name))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", targets


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def run_deck(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0:
        raise OpError(f"ngspice {name} exited with {done.returncode}, see {folder}/{name}.log")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "simulation(s) aborted" in lowered:
            raise OpError(f"ngspice {name}: {line.strip()}")
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if values.get("op_ok") != 1:
        raise OpError(f"{name}: operating point not landed (op_ok is {values.get('op_ok')})")
    return values


def quantities(values, name, deck):
    read = []
    for quantity in ("ids", "gm", "vds", "vdss"):
        key = f"{name}[{quantity}]".lower()
        if key not in values or not math.isfinite(values[key]):
            raise OpError(f"{deck}: no value for {key}")
        read.append(values[key])
    return read


def biased(device, ids):
    return abs(ids) >= BIASED_SHARE * device["id_ua"] * 1e-6


def record(device, where, ids, gm, vds, vdsat):
    device.update({"where": where, "id_sim_ua": abs(ids) * 1e6, "gm_us": abs(gm) * 1e6,
                   "vds_v": abs(vds), "vdsat_v": abs(vdsat)})


def collect(corner, out):
    folder = os.path.join(out, corner)
    os.makedirs(folder, exist_ok=True)
    spiceinit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice",
                             ".spiceinit")
    shutil.copy(spiceinit, folder)
    devices = read_devices()

    for deck in OP_DECKS:
        name = deck[:-len(".sp")]
        text, targets = op_deck(os.path.join(BENCH, deck), corner, devices)
        values = run_deck(folder, name, text)
        for instance, device in targets.items():
            ids, gm, vds, vdsat = quantities(values, instance, name)
            if biased(device, ids):
                record(device, name, ids, gm, vds, vdsat)

    rest = [d for d in devices if "where" not in d]
    text, targets = sizing_deck(corner, rest)
    values = run_deck(folder, "sizing", text)
    for instance, device in targets.items():
        ids, gm, vds, vdsat = quantities(values, instance, "sizing")
        record(device, "sizing", ids, gm, vds, vdsat)

    path = os.path.join(folder, "devices.csv")
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by tools/op_points.py, corner {corner}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for device in devices:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in device.items()})
    return path, devices


def main(argv):
    corner = argv[argv.index("--corner") + 1] if "--corner" in argv else "tt"
    out = argv[argv.index("--out") + 1] if "--out" in argv else os.path.join(ROOT, "build", "op")
    if corner not in CORNERS:
        raise OpError(f"unknown corner {corner}")
    path, devices = collect(corner, out)
    at_op = sum(1 for d in devices if d["where"] != "sizing")
    print(f"{len(devices)} devices, {at_op} at their block's operating point, written to {path}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except OpError as error:
        sys.stderr.write(f"op_points.py: {error}\n")
        sys.exit(2)
