# ----------------------------------------------------------------------------
# test_model_bench.py  Known answers for the model bench
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_bench as bench  # noqa: E402

SAMPLES  = bench.SAMPLES
BAND_BIN = 128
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
def test_cmim_value():
    line = "xcsp5 tpp  bp5  cap_cmim w=14.9u l=14.9u m=5"
    expected = 5 * (1.5e-15 * 14.9 ** 2 + 40e-18 * 4 * 14.9)
    assert bench.cmim_value(line, 1.5e-15) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(bench.BenchError):
        bench.cmim_value("xc a b cap_cmim w=14.9u", 1.5e-15)


@pytest.mark.skipif(not os.path.isfile(CAP_LIB), reason="the kit is not installed")
def test_cmim_density_by_corner():
    for section, density in (("cap_typ", 1.5e-15), ("cap_bcs", 1.35e-15), ("cap_wcs", 1.65e-15)):
        header = f".lib {CAP_LIB} {section}\n"
        assert bench.cmim_area_density(header) == pytest.approx(density, rel=1e-9)
    with pytest.raises(bench.BenchError):
        bench.cmim_area_density(".lib /nowhere/cornerMOSlv.lib mos_tt\n")


def test_parse_figures():
    figures = bench.parse_figures("gain_db = 61.5\nnoise\n gbw_mhz = 2.0e1\n")
    assert figures == {"gain_db": 61.5, "gbw_mhz": 20.0}
    with pytest.raises(bench.BenchError):
        bench.parse_figures("gain_db = abc\n")
    with pytest.raises(bench.BenchError):
        bench.require(bench.parse_figures("gain_db = nan\n"), ["gain_db"], "deck")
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
    ota = {"gain_db": 62.0, "gbw": 20e6, "beta": 0.75, "ugf": 14e6, "white": 0.0, "corner_hz": 0.0}
    return {
        "capacitors": {"cs1": 2.0e-12, "cdac1": 2.0e-12 * 5 / 6, "cint1": 10e-12,
                       "cs2": 375e-15, "cdac2": 125e-15, "cint2": 625e-15},
        "ota1": dict(ota, white=white, corner_hz=corner_hz),
        "ota2": dict(ota, beta=0.47),
        "comparator_offset": 0.0,
        "fclk": 2.048e6,
        "temp": 27.0,
    }


def model_sndr(folder, block):
    bench.run_model(folder, "sndr_tb", bench.SNDR_TB,
                    fclk="2.048e6", amplitude=f"{0.5 * 10 ** (-6 / 20):.9e}", vcm="0.6",
                    vref="0.6", parameters=bench.model_parameters(block, noise=True),
                    bits_file="bits.txt", warmup=bench.WARMUP, samples=SAMPLES, bin=32)
    return bench.sndr_db(2.0 * bench.read_bits(folder / "bits.txt") - 1.0, 32, BAND_BIN)


def test_model_count_of_test_input(tmp_path):
    output = bench.run_model(tmp_path, "count_tb", bench.COUNT_TB, fclk="2.048e6", vcm="0.6",
                             vref="0.6", parameters=bench.model_parameters(figures(), noise=False))
    count = int(output.split("count ")[1].split()[0])
    # +0.25 FS gives 128*(1 + 0.25) = 160 within the residue of y1
    assert 158 <= count <= 162


def test_model_ktc_noise(tmp_path):
    # 4kT/(Cs1*OSR) = 3.2e-11 V^2 and about 4e-12 of quantisation below a
    # 31.4e-3 V^2 sine
    expected = 10 * math.log10(31.4e-3 / (3.24e-11 + 3.9e-12))
    assert abs(model_sndr(tmp_path, figures()) - expected) < 1.0


def test_model_flicker_noise(tmp_path):
    # 1e-16*1e6*ln(32) = 3.5e-10 V^2 of flicker between 125 Hz and 4 kHz
    expected = 10 * math.log10(31.4e-3 / (3.47e-10 + 3.24e-11 + 9.2e-13 + 3.9e-12))
    assert abs(model_sndr(tmp_path, figures(white=1e-16, corner_hz=1e6)) - expected) < 1.0
