# ----------------------------------------------------------------------------
# test_model_bench.py  Known answers for the model bench
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_bench as bench  # noqa: E402
import spice_run  # noqa: E402

SAMPLES  = bench.SAMPLES
BAND_BIN = 128
CASES    = Path(__file__).parent / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CAP_LIB  = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib")


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------
def tone(amplitude, bin_=32):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(SAMPLES) / SAMPLES)


def test_sndr_of_tone_in_white_noise():
    # 118 noise bins of 32768 hold 118/32768 of the noise power
    amplitude, sigma = 0.5, 0.01
    noise = np.random.default_rng(7).normal(0.0, sigma, SAMPLES)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 118 / (SAMPLES / 2)))
    measured = bench.sndr_db(tone(amplitude) + noise, 32, BAND_BIN)
    assert abs(measured - expected) < 1.0


def test_sndr_leaves_out_dc_and_counts_harmonics():
    noise = np.random.default_rng(3).normal(0.0, 0.01, SAMPLES)
    base = bench.sndr_db(tone(0.5) + noise, 32, BAND_BIN)
    assert abs(bench.sndr_db(tone(0.5) + noise + 0.3, 32, BAND_BIN) - base) < 0.05
    third = bench.sndr_db(tone(0.5) + tone(0.005, 96), 32, BAND_BIN)
    assert abs(third - 40.0) < 0.5


def test_sndr_rejects_garbled_records():
    values = tone(0.5)
    values[100] = np.nan
    with pytest.raises(bench.BenchError):
        bench.sndr_db(values, 32, BAND_BIN)
    with pytest.raises(bench.BenchError):
        bench.sndr_db(tone(0.5)[:256], 32, BAND_BIN)


def test_read_bits(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1\n0\n" * (SAMPLES // 2))
    assert bench.read_bits(good).sum() == SAMPLES // 2
    bad = tmp_path / "bad.txt"
    bad.write_text("1\n2\n" * (SAMPLES // 2))
    with pytest.raises(bench.BenchError):
        bench.read_bits(bad)
    short = tmp_path / "short.txt"
    short.write_text("1\n" * 100)
    with pytest.raises(bench.BenchError):
        bench.read_bits(short)


# ----------------------------------------------------------------------------
# Capacitors and figures
# ----------------------------------------------------------------------------
def test_cmim_geometry():
    line = "xcsp5 tpp  bp5  cap_cmim w=14.9u l=14.9u m=5"
    assert bench.cmim_geometry(line) == (pytest.approx(14.9e-6), pytest.approx(14.9e-6), 5)
    with pytest.raises(bench.BenchError):
        bench.cmim_geometry("xc a b cap_cmim w=14.9u")
    with pytest.raises(bench.BenchError):
        bench.cmim_geometry("xc a b swnand w=14.9u l=14.9u")


def test_loop_capacitors_found_by_kind():
    # each capacitor is picked by name and kind
    geometries, wires = bench.capacitor_instances()
    assert geometries["cdac2"] == [(pytest.approx(9.12e-6), pytest.approx(9.12e-6), 1)]
    assert [g[2] for g in geometries["cs1"]] == [5, 1]
    assert wires["cp1"] == pytest.approx(50e-15)


def test_cmim_simulated_by_corner(tmp_path, monkeypatch):
    # cap_cmim is CJ*w*l + CJSW*2*(w + l) in um, with CJSW = 40 aF/um and CJ
    # the corner's cap_carea; the header sets no temperature, so TNOM holds.
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    geometry = bench.cmim_geometry("xcsp5 tpp  bp5  cap_cmim w=14.9u l=14.9u m=5")
    expected, jobs = {}, {}
    for section, density in (("cap_typ", 1.5e-15), ("cap_bcs", 1.35e-15), ("cap_wcs", 1.65e-15)):
        header = tmp_path / f"{section}.spice"
        header.write_text(f".lib {CAP_LIB} {section}\n")
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        corner = {"name": section, "dir": tmp_path / section}
        jobs.update({section: job for job in bench.cmim_jobs(corner, {"cs": [geometry]}).values()})
        expected[section] = 5 * (density * 14.9 ** 2 + 40e-18 * 4 * 14.9)
    results = spice_run.run_all(jobs, at_once=2, strict=True)
    for section, value in expected.items():
        assert results[section]["c_ff"] * 1e-15 == pytest.approx(value, rel=1e-6)


def test_parse_figures():
    figures = spice_run.parse_figures("gain_db = 61.5\nnoise\n gbw_mhz = 2.0e1\n")
    assert figures == {"gain_db": 61.5, "gbw_mhz": 20.0}
    with pytest.raises(spice_run.RunError):
        spice_run.parse_figures("gain_db = abc\n")
    with pytest.raises(bench.BenchError):
        bench.require(spice_run.parse_figures("gain_db = nan\n"), ["gain_db"], "deck")
    with pytest.raises(bench.BenchError):
        bench.require({}, ["gain_db"], "deck")


def test_noise_fit(tmp_path):
    white, corner = 1e-16, 2e4
    frequency = np.logspace(1, 7, 121)
    density = np.sqrt(white * (1 + corner / frequency))
    path = tmp_path / "noise.txt"
    np.savetxt(path, np.column_stack([frequency, density]))
    found_white, found_corner = bench.noise_fit(path, band_low=125.0)
    assert found_white == pytest.approx(white, rel=0.03)
    assert found_corner == pytest.approx(corner, rel=0.05)
    np.savetxt(path, np.column_stack([frequency, -density]))
    with pytest.raises(bench.BenchError):
        bench.noise_fit(path, band_low=125.0)


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------
def figures(white=0.0, corner_hz=0.0):
    ota = {"gain_db": 62.0, "offset": 0.0, "gbw": 20e6, "beta": 0.75, "ugf": 14e6, "white": 0.0,
           "corner_hz": 0.0}
    return {
        "capacitors": {"cs1": 2.0e-12, "cdac1": 2.0e-12 * 5 / 6, "cint1": 10e-12,
                       "cs2": 375e-15, "cdac2": 125e-15, "cint2": 625e-15},
        "ota1": dict(ota, white=white, corner_hz=corner_hz),
        "ota2": dict(ota, beta=0.47),
        "test_ratio": 19 / 24,
        "comparator_offset": 0.0,
        "comparator_delay": 20e-9,
        "transfer": 235e-9,
        "fclk": 2.048e6,
        "vref": 0.6,
        "temp": 27.0,
    }


STIMULUS = {"VCM": 0.6, "VREF": 0.6}


def model_sndr(folder, block):
    values = dict(bench.model_parameters(block, noise=True), **STIMULUS,
                  AMPLITUDE=0.5 * 10 ** (-6 / 20), WARMUP=bench.WARMUP, SAMPLES=SAMPLES, SIGNAL_BIN=32)
    bench.run_model(folder, bench.RTL / "tb" / "model_sndr_tb.sv", bench.parameter_file(values))
    return bench.sndr_db(2.0 * bench.read_bits(folder / "sndr_bits.txt") - 1.0, 32, BAND_BIN)


def test_model_count_of_test_input(tmp_path):
    # +0.25 FS gives 128*(1 + 0.25) = 160 over the window, and the residue
    # of the integrators moves it by one count at most
    values = dict(bench.model_parameters(figures(), noise=False), **STIMULUS)
    assert abs(bench.model_count(tmp_path, values) - 160) <= 1


def test_model_count_follows_divider_and_offset(tmp_path):
    # a tap at half of VREF gives 0.3 V, 0.6 FS and 128*1.6 = 204.8 counts;
    # an OTA1 that balances at +50 mV of input takes 0.1 FS (12.8 counts) off 160
    block = figures()
    block["test_ratio"] = 0.5
    values = dict(bench.model_parameters(block, noise=False), **STIMULUS)
    assert abs(bench.model_count(tmp_path / "divider", values) - 204.8) <= 1.2
    block = figures()
    block["ota1"]["offset"] = 0.05
    values = dict(bench.model_parameters(block, noise=False), **STIMULUS)
    assert abs(bench.model_count(tmp_path / "offset", values) - 147.2) <= 1.2


def test_model_ktc_noise(tmp_path):
    # 4kT/(Cs1*OSR) = 3.2e-11 V^2 and about 4e-12 of quantisation below a
    # 31.4e-3 V^2 sine
    expected = 10 * math.log10(31.4e-3 / (3.24e-11 + 3.9e-12))
    assert abs(model_sndr(tmp_path, figures()) - expected) < 1.0


def test_model_flicker_noise(tmp_path):
    # 1e-16*1e6*ln(32) = 3.5e-10 V^2 of flicker between 125 Hz and 4 kHz
    expected = 10 * math.log10(31.4e-3 / (3.47e-10 + 3.24e-11 + 9.2e-13 + 3.9e-12))
    assert abs(model_sndr(tmp_path, figures(white=1e-16, corner_hz=1e6)) - expected) < 1.0


# ----------------------------------------------------------------------------
# Model equations
# ----------------------------------------------------------------------------
# Low gains and GBWs make the leak and the settling error large enough to
# read. With T = 235 ns:
#   OTA1  A = 100, beta = 0.5, GBW = 1 MHz, Cs/Cint = 0.2
#         tau = 318.3 ns, settle = 0.522062006, g = 0.511825496, p = 0.998976349
#   OTA2  A = 50, beta = 0.4, GBW = 2 MHz, Cs/Cint = 0.6
#         tau = 198.9 ns, settle = 0.693101694, g = 0.660096852, p = 0.992078838
# A tau of 1/(pi*beta*GBW) would give settle = 0.771 for OTA1, and a leak
# of the wrong sign p = 1.001023.
KNOWN = {
    "settle1": 0.522062006, "g1": 0.511825496, "p1": 0.998976349,
    "settle2": 0.693101694, "g2": 0.660096852, "p2": 0.992078838,
}


def equation_values():
    block = figures()
    block["capacitors"].update(cdac1=5 / 3 * 1e-12)
    block["ota1"].update(gain_db=40.0, beta=0.5, gbw=1e6)
    block["ota2"].update(gain_db=20 * math.log10(50), beta=0.4, gbw=2e6)
    return dict(bench.model_parameters(block, noise=False), **STIMULUS, VDIFF=0.1, STEPS=24)


def test_model_coefficients_and_steps(tmp_path):
    values = equation_values()
    output = bench.run_model(tmp_path, CASES / "model_equations_tb.sv", bench.parameter_file(values))
    found = spice_run.parse_figures(output)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, abs=2e-9), name
    assert 1 - found["p1"] == pytest.approx(1.023651e-3, rel=1e-5)
    assert 1 - found["p2"] == pytest.approx(7.921162e-3, rel=1e-5)

    steps = [[float(field) for field in line.split()[1:]] for line in output.splitlines()
             if line.startswith("step ")]
    assert len(steps) == values["STEPS"]
    fs1 = values["CDAC1"] / values["CS1"] * values["VREF"]
    for y1_last, y2_last, y1, y2, d in steps:
        assert d in (-1.0, 1.0)
        want1 = KNOWN["p1"] * y1_last + KNOWN["g1"] * 0.2 * (values["VDIFF"] - d * fs1)
        want2 = KNOWN["p2"] * y2_last + KNOWN["g2"] * (0.6 * y1_last - 0.2 * d * values["VREF"])
        assert y1 == pytest.approx(want1, abs=1e-8)
        assert y2 == pytest.approx(want2, abs=1e-8)
    assert {d for *_, d in steps} == {-1.0, 1.0}


def test_garbled_parameter_file_fails(tmp_path):
    text = (CASES / "garbled_model_params.svh").read_text()
    with pytest.raises(bench.BenchError):
        bench.run_model(tmp_path, bench.RTL / "tb" / "model_count_tb.sv", text)
    assert not (tmp_path / "model_count_tb.log").exists()


def test_missing_or_unusable_parameter_fails(tmp_path):
    values = dict(bench.model_parameters(figures(), noise=False), **STIMULUS)
    del values["COMPARATOR_DELAY"]
    with pytest.raises(bench.BenchError):
        bench.model_count(tmp_path, values)
    values = dict(bench.model_parameters(figures(), noise=False), **STIMULUS)
    values["OTA1_GBW"] = float("nan")
    with pytest.raises(bench.BenchError):
        bench.parameter_file(values)
