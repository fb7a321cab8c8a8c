#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  Block figures, model runs and SNDR
# ----------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
RTL = ROOT / "rtl"

SAMPLES    = 65536
WARMUP     = 512
SIGNAL_BIN = 32
BAND_HZ    = 4000.0
LEVEL_DBFS = -6.0

BOLTZMANN = 1.380649e-23


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------
def corner_environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
             "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    corner = {
        "name":    os.environ["SIGNOFF_CORNER"],
        "vdd":     float(os.environ["SIGNOFF_VDD"]),
        "temp":    float(os.environ["SIGNOFF_TEMP"]),
        "dir":     Path(os.environ["SIGNOFF_DIR"]),
        "header":  Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
    }
    header = corner["header"].read_text()
    for name in ("vref", "fclk", "ibias"):
        corner[name] = header_param(header, name)
    return corner


def header_param(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M | re.I)
    if not match:
        raise BenchError(f"header has no .param {name}")
    return spice_number(match.group(1))


def spice_number(text):
    """A SPICE number with an optional scale suffix (1.5f, 10u, 2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# cap_cmim is CJ*w*l + CJSW*2*(w + l) in um, and cap_carea comes from the
# corner's section of cornerCAP.lib as the header selects it.
CMIM_PERIMETER = 40e-18


def cmim_area_density(header_text):
    match = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", header_text, re.M | re.I)
    if not match:
        raise BenchError("header selects no cornerCAP.lib section")
    library, section = Path(match.group(1)), match.group(2)
    text = library.read_text()
    block = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
    if not block:
        raise BenchError(f"{library}: no section {section}")
    value = re.search(r"^\.param\s+cap_carea\s*=\s*([0-9eE.+\-*]+)", block.group(1), re.M | re.I)
    if not value:
        raise BenchError(f"{library}: section {section} sets no cap_carea")
    factors = value.group(1).split("*")
    return math.prod(float(factor) for factor in factors)


def cmim_value(line, carea):
    fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
    try:
        width = spice_number(fields["w"]) * 1e6
        length = spice_number(fields["l"]) * 1e6
    except KeyError:
        raise BenchError(f"cap_cmim without w or l: {line.strip()}")
    multiple = float(fields.get("m", 1))
    return multiple * (carea * width * length + CMIM_PERIMETER * 2 * (width + length))


def netlist_capacitors(path, carea):
    """Capacitance of every cap_cmim and plain capacitor, by instance name."""
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].split("$")[0]
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].lower()
        if "cap_cmim" in (f.lower() for f in fields):
            values[name] = cmim_value(line, carea)
        elif name.startswith("c") and len(fields) >= 4:
            values[name] = spice_number(fields[3])
    return values


def pick(values, name, path):
    if name not in values:
        raise BenchError(f"{path}: no capacitor {name}")
    return values[name]


def loop_capacitors(carea):
    integ1 = netlist_capacitors(SPICE / "integ1.spice", carea)
    integ2 = netlist_capacitors(SPICE / "integ2.spice", carea)
    where1, where2 = "spice/integ1.spice", "spice/integ2.spice"
    return {
        "cs1":   pick(integ1, "xcsp5", where1) + pick(integ1, "xcsp1", where1),
        "cdac1": pick(integ1, "xcsp5", where1),
        "cint1": pick(integ1, "xcip", where1),
        "cp1":   pick(integ1, "cwsp", where1) + pick(integ1, "cwtp", where1),
        "cl1":   pick(integ1, "cwop", where1),
        "cs2":   pick(integ2, "xcdp", where2) + pick(integ2, "xcfp", where2),
        "cdac2": pick(integ2, "xcdp", where2),
        "cint2": pick(integ2, "xcip", where2),
        "cp2":   pick(integ2, "cwsp", where2) + pick(integ2, "cwtp", where2),
        "cl2":   pick(integ2, "cwop", where2),
    }


def refresh_capacitor(ota, carea):
    path = SPICE / f"{ota}.spice"
    return pick(netlist_capacitors(path, carea), "xcrp", f"spice/{ota}.spice")


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"figure {match.group(1)} is not a number: {match.group(2)}")
    return figures


def require(figures, names, where):
    for name in names:
        if name not in figures:
            raise BenchError(f"{where}: no figure {name}")
        if not math.isfinite(figures[name]):
            raise BenchError(f"{where}: {name} is {figures[name]}")


def run_ngspice(corner, name, deck):
    folder = corner["dir"]
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "simulation(s) aborted" in lowered:
            raise BenchError(f"ngspice {name}: {line.strip()}, see {log}")
    return text


def prepare_folder(corner):
    folder = corner["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"no {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")


def subcircuit_files():
    """Every subcircuit of spice/, by name, with its file."""
    files = {}
    for path in sorted(SPICE.glob("*.spice")):
        for name in re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I):
            files[name.lower()] = path
    return files


def instances(text):
    """Subcircuit names that the x lines of a netlist instantiate."""
    names = set()
    for line in text.splitlines():
        fields = [f for f in line.split(";")[0].split() if "=" not in f]
        if len(fields) >= 2 and fields[0].lower().startswith("x"):
            names.add(fields[-1].lower())
    return names


def cell_includes(corner, cells):
    """Includes for the cells and every subcircuit they use that the signoff
    netlist does not already hold."""
    netlist = corner["netlist"].read_text()
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I)}
    library = subcircuit_files()
    lines = [f".include {corner['header']}", f".include {corner['netlist']}"]
    pending = [cell.lower() for cell in cells]
    included = set()
    while pending:
        cell = pending.pop(0)
        if cell in defined:
            continue
        if cell not in library:
            raise BenchError(f"no subcircuit {cell} in the netlist or in spice/")
        path = library[cell]
        if path in included:
            continue
        included.add(path)
        lines.append(f".include {path}")
        text = path.read_text()
        defined |= {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
        pending += sorted(name for name in instances(text) if name in library and name not in defined)
    return "\n".join(lines)


def fill(template, **values):
    for key, value in values.items():
        template = template.replace(f"<{key}>", str(value))
    if re.search(r"<[a-z_]+>", template):
        raise BenchError("deck template left a field unfilled")
    return template


# ----------------------------------------------------------------------------
# OTA deck
# ----------------------------------------------------------------------------
# The OTA runs in its phi2 configuration with both clocks low, so every CMFB
# switch is open. As in bench/ota1_loop.sp, each refresh capacitor is
# replaced by its switched equivalent, a conductance fclk*Cr from the output
# to vcmo and from ib to cmc, which gives the floating control node cmc its
# DC level, and gshunt gives the open plates and switch internals theirs.
#
# The virtual grounds return through chokes to a linear servo that holds the
# differential output near vdm, so the gain can be read at +-0.3 V. Every
# figure is a ratio at the OTA's own pins, which the servo does not change.
# The chokes are 1 GH because 1 MH resonates with the load near 50 Hz and
# disturbs the noise read below 150 Hz.
OTA_DECK = """<title>
<includes>

.param vx  = <vx>
.param gcr = <gcr>
.param vdm = 0
.param dv  = 0
.param di  = 0

* supplies and bias
vsup  vdd  0    {vdd}
vgnd  vss  0    0
vcmo  vcmo 0    {vref}
ibs   vdd  ibias {ibias}
vpd   pd   0    0
vph1  phi1 0    0
vph2  phi2 0    0
xbias ibias pd ib1 ib2 vdd vss bias

* OTA in halves
xcore gp   gn   vop  von  <ib> cmc  vdd  vss  <ota>_core
xcmfb vop  von  <ib> vcmo cmc  phi1 phi1 phi2 vss  vdd  vss  <ota>_cmfb
bcrp  vop  vcmo i = {gcr}*(v(vop) - v(cmc) - v(vcmo) + v(<ib>))
bcrq  <ib> cmc  i = {gcr}*(v(vop) - v(cmc) - v(vcmo) + v(<ib>))
bcrn  von  vcmo i = {gcr}*(v(von) - v(cmc) - v(vcmo) + v(<ib>))
bcrm  <ib> cmc  i = {gcr}*(v(von) - v(cmc) - v(vcmo) + v(<ib>))
.option gshunt=1e-12

* phi2 load, each side, from the integrator netlist
cip   von  fp   <cint>
cin   vop  fn   <cint>
csp   fp   0    <cs>
csn   fn   0    <cs>
cpp   fp   0    <cp>
cpn   fn   0    <cp>
clp   vop  0    <cl>
cln   von  0    <cl>
<extra_load>

* Noise holds. The pair's gate current would charge the capacitive virtual
* grounds and read as 1/f^2 noise, which the switched integrator resets each
* period, so both grounds are held during the noise run only.
chgp  fp   0    1e-18
chgn  fn   0    1e-18

* DC servo through chokes
vsvp  sp   0    {vx + 0.5*vdm}
vsvn  sn   0    {vx - 0.5*vdm}
esvp  svp  sp   von  vop  0.5
esvn  svn  sn   vop  von  0.5
lbp   fp   svp  1e9
lbn   fn   svn  1e9

* loop probes, voltage and current injection
vtp   gp   fp   dc 0 ac {dv}
vtn   gn   fn   dc 0 ac {-dv}
itp   0    gp   dc 0 ac {di}
itn   0    gn   dc 0 ac {-di}

.control
set num_threads=1
set wr_singlescale

* input-referred noise, differential, grounds held
alter chgp = 1
alter chgn = 1
noise v(vop,von) vtp dec 20 10 10meg
setplot noise1
wrdata <name>_noise.txt inoise_spectrum
destroy all
alter chgp = 1e-18
alter chgn = 1e-18

* gain at both output levels
alterparam dv = 1
alterparam vdm = 0.3
reset
op
let vod_pos = v(vop) - v(von)
echo "vod_pos = $&vod_pos"
ac lin 1 0.1 0.1
let gain_pos_db = db((v(vop) - v(von))/(v(gp) - v(gn)))
echo "gain_pos_db = $&gain_pos_db"
destroy all
alterparam vdm = -0.3
reset
op
let vod_neg = v(vop) - v(von)
echo "vod_neg = $&vod_neg"
ac lin 1 0.1 0.1
let gain_neg_db = db((v(vop) - v(von))/(v(gp) - v(gn)))
echo "gain_neg_db = $&gain_neg_db"
destroy all

* voltage then current injection for Tian's loop gain
alterparam vdm = 0
reset
ac dec 20 10k 100meg
let vid = v(gp) - v(gn)
let vod = v(vop) - v(von)
wrdata <name>_voltage.txt real(vid) imag(vid) real(vod) imag(vod) real(v(gp)) imag(v(gp)) real(i(vtp)) imag(i(vtp))
destroy all
alterparam dv = 0
alterparam di = 1
reset
ac dec 20 10k 100meg
wrdata <name>_current.txt real(v(gp)) imag(v(gp)) real(i(vtp)) imag(i(vtp))
.endc
.end
"""


def ota_figures(corner, ota, capacitors, carea):
    half = ota[-1]
    if ota == "ota1":
        # virtual ground of integ1 with the normal input, from the level table
        vx = 0.35 + (1.5 - 2 * corner["vdd"]) / 6
        extra = ""
    else:
        vx = 0.25
        extra = "xcmp  vop  von  0    0    bit  bitb bstream vdd vss comparator"
    deck = fill(OTA_DECK,
                title=f"{ota} gain, loop and noise in phi2",
                includes=cell_includes(corner, ["bias", ota, "comparator"]),
                name=ota,
                vx=f"{vx:.6g}",
                gcr=f"{corner['fclk'] * refresh_capacitor(ota, carea):.6g}",
                ib=f"ib{half}",
                ota=ota,
                cint=f"{capacitors['cint' + half]:.6g}",
                cs=f"{capacitors['cs' + half]:.6g}",
                cp=f"{capacitors['cp' + half]:.6g}",
                cl=f"{capacitors['cl' + half]:.6g}",
                extra_load=extra)
    figures = parse_figures(run_ngspice(corner, ota, deck))
    require(figures, ["gain_pos_db", "gain_neg_db", "vod_pos", "vod_neg"], ota)
    for level, name in ((0.3, "vod_pos"), (-0.3, "vod_neg")):
        if abs(figures[name] - level) > 0.03:
            raise BenchError(f"{ota}: servo left the output at {figures[name]:.3f} V, not {level} V")

    folder = corner["dir"]
    loop = loop_figures(folder / f"{ota}_voltage.txt", folder / f"{ota}_current.txt")
    white, corner_hz = noise_fit(folder / f"{ota}_noise.txt", band_low=first_noise_bin_hz(corner["fclk"]))
    return {
        "gain_db":   min(figures["gain_pos_db"], figures["gain_neg_db"]),
        **loop,
        "white":     white,
        "corner_hz": corner_hz,
    }


def read_table(path, columns):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}")
    if table.shape[0] < 4 or table.shape[1] != columns:
        raise BenchError(f"{path}: expected {columns} columns and 4 rows or more, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: not a number in the table")
    return table


def interpolate_log(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:g} Hz outside the sweep")
    return float(np.interp(np.log(at), np.log(frequency), values))


def loop_figures(voltage_path, current_path, beta_at=1e5, gbw_at=1e6):
    """GBW, feedback factor and loop unity-gain frequency in phi2.

    GBW is |A|*f at 1 MHz. The loop gain T is Tian's, from a differential
    voltage injection and a current injection at the inputs, and beta is
    |T|/|A| at 100 kHz, where the OTA's input capacitance is part of it.
    """
    voltage = read_table(voltage_path, 9)
    current = read_table(current_path, 5)
    if voltage.shape[0] != current.shape[0] or not np.allclose(voltage[:, 0], current[:, 0]):
        raise BenchError(f"{voltage_path}, {current_path}: sweeps differ")
    frequency = voltage[:, 0]
    vid = voltage[:, 1] + 1j * voltage[:, 2]
    vod = voltage[:, 3] + 1j * voltage[:, 4]
    v1 = voltage[:, 5] + 1j * voltage[:, 6]
    i1 = voltage[:, 7] + 1j * voltage[:, 8]
    v2 = current[:, 1] + 1j * current[:, 2]
    i2 = current[:, 3] + 1j * current[:, 4]

    gain = np.abs(vod / vid)
    loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    magnitude = np.abs(loop)

    gbw = interpolate_log(frequency, gain, gbw_at) * gbw_at
    beta = interpolate_log(frequency, magnitude, beta_at) / interpolate_log(frequency, gain, beta_at)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) == 0:
        raise BenchError(f"{current_path}: loop gain never falls through 1")
    k = below[0]
    x0, x1 = np.log(frequency[k]), np.log(frequency[k + 1])
    y0, y1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
    ugf = float(np.exp(x0 - y0 * (x1 - x0) / (y1 - y0)))
    if not 0 < beta < 1:
        raise BenchError(f"{current_path}: feedback factor {beta:g} outside 0 to 1")
    return {"gbw": gbw, "beta": beta, "ugf": ugf}


def noise_fit(path, band_low, band_high=BAND_HZ, floor_low=1e5, floor_high=2e6):
    """White density (V^2/Hz) and an equivalent flicker corner (Hz).

    The white density is the floor of the spectrum in floor_low..floor_high.
    The flicker of the kit's devices is steeper than 1/f at low frequency, so
    the corner is chosen to give a 1/f excess with the same power as the
    measured one over the band the SNDR reads.
    """
    table = read_table(path, 2)
    if np.any(table[:, 1] <= 0):
        raise BenchError(f"{path}: noise density not positive")
    frequency, density = table[:, 0], table[:, 1] ** 2
    floor = (frequency >= floor_low) & (frequency <= floor_high)
    band = (frequency >= band_low) & (frequency <= band_high)
    if floor.sum() < 4 or band.sum() < 4:
        raise BenchError(f"{path}: too few points in the floor or the band")
    white = float(density[floor].min())
    f, excess = frequency[band], density[band] - white
    power = float(np.sum(0.5 * (excess[1:] + excess[:-1]) * np.diff(f)))
    corner = max(power, 0.0) / (white * math.log(f[-1] / f[0]))
    return white, corner


# ----------------------------------------------------------------------------
# Comparator deck
# ----------------------------------------------------------------------------
# Bisection on the differential input at the loop's common mode (VCMO), two
# decisions a run with the second read, as bench/comparator.sp does.
COMPARATOR_DECK = """comparator offset by bisection
<includes>

.param vcm   = {vref}
.param vd    = 0
.param tper  = {1/fclk}
.param tdel  = {0.5*tper}
.param pw    = {0.5*tper - 6n}

vsup  vdd   0    {vdd}
vgnd  vss   0    0
vfreq freq  0    {fclk}
vphic phic  0    pulse(0 {vdd} {tdel} 1n 1n {pw} {tper})
vrst  rst   0    0
vsp   srcp  0    {vcm + vd/2}
vsn   srcn  0    {vcm - vd/2}
rsp   srcp  inp  1k
rsn   srcn  inn  1k
xdut  inp inn phic rst bit bitb bitstream vdd vss comparator
cbit  bit       0  50f
cbitb bitb      0  50f
cbs   bitstream 0  100f

.control
set num_threads=1
let lo    = -50m
let hi    = 50m
let step  = 0
let mid   = 0
let tread = 0
let tstop = 0
let half  = 0
op
setplot const
let tread = 1.4/op1.v(freq)
let tstop = 1.5/op1.v(freq)
let half  = op1.v(vdd)/2
destroy all
while step < 16
  let mid = (lo + hi)/2
  alterparam vd = $&mid
  reset
  tran 1n $&tstop
  let bit_read = vecmax(v(bit)*(time gt tread - 20n)*(time lt tread))
  if bit_read > half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end
let offset_mv = 1000*(lo + hi)/2
let span_mv = 1000*(hi - lo)
echo "offset_mv = $&offset_mv"
echo "span_mv = $&span_mv"
.endc
.end
"""


def comparator_offset(corner):
    deck = fill(COMPARATOR_DECK, includes=cell_includes(corner, ["comparator"]))
    figures = parse_figures(run_ngspice(corner, "comparator", deck))
    require(figures, ["offset_mv", "span_mv"], "comparator")
    if abs(figures["offset_mv"]) > 49:
        raise BenchError(f"comparator: offset {figures['offset_mv']:.2f} mV at the search limit")
    return figures["offset_mv"] * 1e-3


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
# The SNDR run releases INT_RST at a rising edge, lets WARMUP cycles pass and
# then records the bit of every falling CLK edge, where the logic samples it.
SNDR_TB = """`timescale 1ns / 1ps
module sndr_tb;
    localparam real HALF = 0.5e9 / <fclk>;
    localparam real AMPLITUDE = <amplitude>;
    logic clk = 1'b0, int_rst = 1'b1;
    real  vinp = <vcm>, vinn = <vcm>, vref = <vref>;
    logic bitstream;
    integer handle, n;

    dsm_model #(<parameters>) dut (
        .clk(clk), .pd(1'b0), .int_rst(int_rst), .test_sel(1'b0),
        .vinp(vinp), .vinn(vinn), .vref(vref), .bitstream(bitstream));

    always #(HALF) clk = !clk;

    initial begin
        handle = $fopen("<bits_file>", "w");
        repeat (4) @(posedge clk);
        int_rst <= 1'b0;
        for (n = 0; n < <warmup> + <samples>; n++) begin
            vinp = <vcm> + 0.5 * AMPLITUDE * $sin(2.0 * 3.14159265358979 * <bin> * n / <samples>);
            vinn = 2.0 * <vcm> - vinp;
            @(negedge clk);
            if (n >= <warmup>) $fwrite(handle, "%0d\\n", bitstream);
        end
        $fclose(handle);
        $finish;
    end
endmodule
"""

# The count run follows the tester's order through dsm_test itself, so the
# window is the one the chip counts.
COUNT_TB = """`timescale 1ns / 1ps
module count_tb;
    localparam real HALF = 0.5e9 / <fclk>;
    logic clk = 1'b0, rst_n = 1'b1, pd = 1'b1, test_en = 1'b0;
    logic int_rst, test_sel, test_pass, bitstream;
    logic [8:0] test_count;
    real  vinp = <vcm>, vinn = <vcm>, vref = <vref>;

    dsm_model #(<parameters>) dut (
        .clk(clk), .pd(pd), .int_rst(int_rst), .test_sel(test_sel),
        .vinp(vinp), .vinn(vinn), .vref(vref), .bitstream(bitstream));
    dsm_test logic_under_test (
        .clk(clk), .rst_n(rst_n), .pd(pd), .test_en(test_en), .bitstream(bitstream),
        .int_rst(int_rst), .test_sel(test_sel), .test_count(test_count), .test_pass(test_pass));

    always #(HALF) clk = !clk;

    initial begin
        repeat (4) @(negedge clk);
        pd = 1'b0;
        test_en = 1'b1;
        repeat (2) @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (400) @(negedge clk);
        $display("count %0d pass %0d", test_count, test_pass);
        $finish;
    end
endmodule
"""


def model_parameters(figures, noise, seed=1):
    ota1, ota2, caps = figures["ota1"], figures["ota2"], figures["capacitors"]
    values = {
        "CS1": caps["cs1"], "CDAC1": caps["cdac1"], "CINT1": caps["cint1"],
        "CS2": caps["cs2"], "CDAC2": caps["cdac2"], "CINT2": caps["cint2"],
        "OTA1_GAIN": 10 ** (ota1["gain_db"] / 20), "OTA1_GBW": ota1["gbw"],
        "OTA1_BETA": ota1["beta"], "OTA1_WHITE": ota1["white"], "OTA1_CORNER": ota1["corner_hz"],
        "OTA2_GAIN": 10 ** (ota2["gain_db"] / 20), "OTA2_GBW": ota2["gbw"],
        "OTA2_BETA": ota2["beta"], "OTA2_WHITE": ota2["white"], "OTA2_CORNER": ota2["corner_hz"],
        "COMPARATOR_OFFSET": figures["comparator_offset"],
        "FCLK": figures["fclk"],
        "TEMPERATURE": figures["temp"] + 273.15,
    }
    text = [f".{name}({float(value):.9e})" for name, value in values.items()]
    text += [f".NOISE(1'b{1 if noise else 0})", f".SEED({seed})"]
    return ", ".join(text)


def run_model(folder, name, template, **fields):
    bench = folder / f"{name}.sv"
    binary = folder / f"{name}.vvp"
    bench.write_text(fill(template, **fields))
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(RTL / "dsm_model.sv"),
                            str(RTL / "dsm_test.sv"), str(bench)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog {name}: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp {name} exited with {run.returncode}")
    return run.stdout


def read_bits(path, samples=SAMPLES):
    try:
        text = Path(path).read_text().split()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}")
    if len(text) != samples or any(bit not in ("0", "1") for bit in text):
        raise BenchError(f"{path}: expected {samples} bits of 0 or 1")
    return np.array([int(bit) for bit in text])


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------
# A periodic 4-term Blackman-Harris window spreads a coherent tone over
# exactly 7 bins, so the signal is bins 32 +-3 and DC is bins 0 to 3, both
# left out of the noise. Harmonics in the band count as distortion.
DC_BINS      = 4
SIGNAL_GUARD = 3


def first_noise_bin_hz(fclk):
    return DC_BINS * fclk / SAMPLES


def blackman_harris(length):
    phase = 2 * np.pi * np.arange(length) / length
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


def sndr_db(values, signal_bin, band_bin):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 4 * band_bin or not np.all(np.isfinite(values)):
        raise BenchError("SNDR needs a finite record longer than four band widths")
    if not DC_BINS + SIGNAL_GUARD <= signal_bin <= band_bin - SIGNAL_GUARD:
        raise BenchError(f"signal bin {signal_bin} outside the band")
    power = np.abs(np.fft.rfft(values * blackman_harris(len(values)))) ** 2
    signal = power[signal_bin - SIGNAL_GUARD:signal_bin + SIGNAL_GUARD + 1].sum()
    band = power[DC_BINS:band_bin + 1].sum()
    noise = band - signal
    if signal <= 0 or noise <= 0:
        raise BenchError("SNDR: no signal or no noise in the band")
    return 10 * math.log10(signal / noise)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def block_figures(corner):
    prepare_folder(corner)
    carea = cmim_area_density(corner["header"].read_text())
    capacitors = loop_capacitors(carea)
    return {
        "capacitors":        capacitors,
        "ota1":              ota_figures(corner, "ota1", capacitors, carea),
        "ota2":              ota_figures(corner, "ota2", capacitors, carea),
        "comparator_offset": comparator_offset(corner),
        "fclk":              corner["fclk"],
        "temp":              corner["temp"],
    }


def report(figures):
    caps = figures["capacitors"]
    kt = BOLTZMANN * (figures["temp"] + 273.15)
    oversampling = figures["fclk"] / (2 * BAND_HZ)
    lines = [
        ("cs1_pf",               caps["cs1"] * 1e12),
        ("cint1_pf",             caps["cint1"] * 1e12),
        ("cs2_ff",               caps["cs2"] * 1e15),
        ("cint2_ff",             caps["cint2"] * 1e15),
        ("ktc_v2",               4 * kt / (caps["cs1"] * oversampling)),
        ("comparator_offset_mv", figures["comparator_offset"] * 1e3),
    ]
    for ota in ("ota1", "ota2"):
        block = figures[ota]
        lines += [
            (f"{ota}_gain_db",           block["gain_db"]),
            (f"{ota}_gbw_mhz",           block["gbw"] * 1e-6),
            (f"{ota}_beta",              block["beta"]),
            (f"{ota}_ugf_mhz",           block["ugf"] * 1e-6),
            (f"{ota}_white_nv",          math.sqrt(block["white"]) * 1e9),
            (f"{ota}_flicker_corner_khz", block["corner_hz"] * 1e-3),
        ]
    block = figures["ota1"]
    folded = block["white"] * 0.5 * math.pi * block["beta"] * block["gbw"] / (figures["fclk"] / 2)
    lines += [
        ("ota1_white_v2",   folded * BAND_HZ),
        ("ota1_flicker_v2", block["white"] * block["corner_hz"]
                            * math.log(BAND_HZ / first_noise_bin_hz(figures["fclk"]))),
    ]
    for name, value in lines:
        print(f"{name} = {value:.6g}")


def sndr_mode(corner, figures):
    folder = corner["dir"]
    full_scale = figures["capacitors"]["cdac1"] / figures["capacitors"]["cs1"] * corner["vref"]
    run_model(folder, "sndr_tb", SNDR_TB,
              fclk=f"{corner['fclk']:.9e}",
              amplitude=f"{full_scale * 10 ** (LEVEL_DBFS / 20):.9e}",
              vcm=f"{corner['vdd'] / 2:.6f}",
              vref=f"{corner['vref']:.6f}",
              parameters=model_parameters(figures, noise=True),
              bits_file="sndr_bits.txt",
              warmup=WARMUP, samples=SAMPLES, bin=SIGNAL_BIN)
    bits = read_bits(folder / "sndr_bits.txt")
    band_bin = int(round(BAND_HZ * SAMPLES / corner["fclk"]))
    print("note: the noise sources are estimates, kT/C from the capacitors and OTA noise from .noise")
    print(f"sndr_db = {sndr_db(2.0 * bits - 1.0, SIGNAL_BIN, band_bin):.2f}")


def count_mode(corner, figures):
    output = run_model(corner["dir"], "count_tb", COUNT_TB,
                       fclk=f"{corner['fclk']:.9e}",
                       vcm=f"{corner['vdd'] / 2:.6f}",
                       vref=f"{corner['vref']:.6f}",
                       parameters=model_parameters(figures, noise=False))
    match = re.search(r"^count (\d+) pass ([01])$", output, re.M)
    if not match:
        raise BenchError("count run printed no count")
    print("note: the model runs with its noise sources off")
    print(f"count = {int(match.group(1))}")


def main(argv):
    modes = {"sndr": sndr_mode, "count": count_mode}
    if len(argv) != 2 or argv[1] not in modes:
        print(f"usage: {argv[0]} sndr|count", file=sys.stderr)
        return 2
    try:
        corner = corner_environment()
        figures = block_figures(corner)
        report(figures)
        modes[argv[1]](corner, figures)
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
