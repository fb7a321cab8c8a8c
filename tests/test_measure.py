# ----------------------------------------------------------------------------
# test_measure.py  Known answers for the bench measurements
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "measure.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 488.28125e-9
VDD = 1.2


def write_wrdata(path, xs, *columns):
    with open(path, "w") as handle:
        for k, x in enumerate(xs):
            handle.write(" ".join(f"{x:.9e} {c[k]:.9e}" for c in columns) + "\n")


def count_record(ones_at, release_cycle=10, cycles=300):
    """Clock, INT_RST and bitstream with a 1 exactly in the listed cycles.

    Cycle 0 is the first falling edge after release, which the logic skips.
    """
    times, clock, rst, bits = [], [], [], []
    step = PERIOD / 40
    release = (release_cycle + 0.1) * PERIOD
    first_fall = (release_cycle + 1) * PERIOD
    for k in range(int(cycles * PERIOD / step)):
        t = k * step
        times.append(t)
        phase = (t % PERIOD) / PERIOD
        clock.append(VDD if phase < 0.5 else 0.0)
        rst.append(VDD if t < release else 0.0)
        cycle = round((t - first_fall) / PERIOD + 0.25)
        bits.append(VDD if cycle in ones_at else 0.0)
    return times, bits, rst, clock


def test_count_known_window():
    ones = set(range(1, 101)) | {0, 257}
    times, bits, rst, clock = count_record(ones)
    assert measure.count_window(times, bits, rst, clock, VDD) == 100


def test_count_last_cycle_inside():
    ones = {256}
    times, bits, rst, clock = count_record(ones)
    assert measure.count_window(times, bits, rst, clock, VDD) == 1


def test_count_too_short_fails():
    times, bits, rst, clock = count_record({1}, cycles=200)
    with pytest.raises(measure.MeasureError):
        measure.count_window(times, bits, rst, clock, VDD)


def test_count_without_release_fails():
    times, bits, rst, clock = count_record({1})
    with pytest.raises(measure.MeasureError):
        measure.count_window(times, bits, [VDD] * len(times), clock, VDD)


def test_settling_exponential():
    tau = 10e-9
    times = [k * 0.1e-9 for k in range(3000)]
    rising = [0.0 if t < 20e-9 else 0.2 * (1 - math.exp(-(t - 20e-9) / tau)) for t in times]
    falling = [-v for v in rising]
    expected = tau * math.log(1000)
    assert measure.settling_time(times, rising, 20e-9, 0.2) == pytest.approx(expected, rel=0.01)
    assert measure.settling_time(times, falling, 20e-9, -0.2) == pytest.approx(expected, rel=0.01)


def test_settling_short_step_fails():
    tau = 10e-9
    times = [k * 0.1e-9 for k in range(3000)]
    short = [0.0 if t < 20e-9 else 0.19 * (1 - math.exp(-(t - 20e-9) / tau)) for t in times]
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, short, 20e-9, 0.2)


def test_settling_still_level_fails():
    times = [k * 1e-9 for k in range(300)]
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, [-0.009] * len(times), 20e-9, 0.2)


def test_settling_wrong_sign_fails():
    tau = 10e-9
    times = [k * 0.1e-9 for k in range(3000)]
    rising = [0.0 if t < 20e-9 else 0.2 * (1 - math.exp(-(t - 20e-9) / tau)) for t in times]
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, rising, 20e-9, -0.2)


def test_settling_never_fails():
    times = [k * 1e-9 for k in range(100)]
    values = [math.sin(t * 1e8) for t in times]
    values[-1] = 5.0
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, values, 0.0, 1.0)


def two_pole(a0, p1, p2, sign):
    freqs = [10 ** (k / 50) for k in range(0, 451)]
    real, imag = [], []
    for f in freqs:
        s = 2j * math.pi * f
        gain = sign * a0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))
        real.append(gain.real)
        imag.append(gain.imag)
    return freqs, real, imag


def analytic_margin(a0, p1, p2):
    low, high = p1, p2 * 100
    for _ in range(200):
        mid = math.sqrt(low * high)
        mag = a0 / math.sqrt((1 + (mid / p1) ** 2) * (1 + (mid / p2) ** 2))
        low, high = (mid, high) if mag > 1 else (low, mid)
    return low, 180 - math.degrees(math.atan(low / p1) + math.atan(low / p2))


@pytest.mark.parametrize("sign", [1, -1])
def test_margin_two_pole(sign):
    freqs, real, imag = two_pole(1000, 1e4, 20e6, sign)
    unity, margin = measure.phase_margin(freqs, real, imag)
    expected_unity, expected_margin = analytic_margin(1000, 1e4, 20e6)
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_margin_orders_second_pole():
    low = measure.phase_margin(*two_pole(1000, 1e4, 5e6, 1))[1]
    high = measure.phase_margin(*two_pole(1000, 1e4, 50e6, 1))[1]
    assert low < high


def test_margin_below_unity_fails():
    freqs, real, imag = two_pole(0.5, 1e4, 20e6, 1)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freqs, real, imag)


def test_vx_at_phase_ends():
    times, vx, clock = [], [], []
    step = PERIOD / 400
    for k in range(int(20 * PERIOD / step)):
        t = k * step
        high = (t % PERIOD) < PERIOD / 2
        times.append(t)
        clock.append(VDD if high else 0.0)
        vx.append(0.35 if high else 0.2)
    ends = [t - 2e-9 for t in measure.crossings(times, clock, VDD / 2, rising=True)]
    assert measure.mean_at(times, vx, ends) == pytest.approx(0.2, abs=1e-3)


def run_tool(*args):
    return subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True)


def test_cli_missing_file_fails():
    assert run_tool("margin", os.path.join(CASES, "no_such_file.txt")).returncode != 0


def test_cli_garbled_file_fails():
    assert run_tool("margin", os.path.join(CASES, "garbled_wrdata.txt")).returncode != 0


def test_cli_short_row_fails():
    assert run_tool("settle", os.path.join(CASES, "short_row_wrdata.txt"), "0.2").returncode != 0


def test_cli_settle_last_phase(tmp_path):
    tau, t0, width = 8e-9, 300e-9, 230e-9
    times = [k * 0.25e-9 for k in range(2400)]
    phi2 = [VDD if t0 <= t < t0 + width + 3e-9 else 0.0 for t in times]
    phi2e = [VDD if t0 <= t < t0 + width else 0.0 for t in times]
    values = [0.1 if t < t0 else -0.1 + 0.2 * math.exp(-(t - t0) / tau) for t in times]
    path = tmp_path / "settle.txt"
    write_wrdata(path, times, values, phi2, phi2e)
    assert run_tool("settle", str(path), "0.2").returncode != 0
    done = run_tool("settle", str(path), "-0.2")
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["t_settle_ns"]) == pytest.approx(tau * math.log(1000) * 1e9, rel=0.02)
    assert float(values["step_v"]) == pytest.approx(-0.2, abs=1e-4)


def test_cli_margin_known(tmp_path):
    path = tmp_path / "loop.txt"
    freqs, real, imag = two_pole(1000, 1e4, 20e6, -1)
    write_wrdata(path, freqs, real, imag)
    done = run_tool("margin", str(path))
    assert done.returncode == 0
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["pm_deg"]) == pytest.approx(analytic_margin(1000, 1e4, 20e6)[1], abs=0.5)


def ready_record(tau_cm, tau_vx, t_pd=1e-6, cycles=120, offset_vx=0.0):
    times, clock, vref, cm, vx = [], [], [], [], []
    step = PERIOD / 50
    for k in range(int(cycles * PERIOD / step)):
        t = k * step
        times.append(t)
        clock.append(VDD if (t % PERIOD) < PERIOD / 2 else 0.0)
        vref.append(0.6)
        age = max(t - t_pd, 0.0)
        cm.append(0.6 + 0.6 * math.exp(-age / tau_cm))
        vx.append(0.2 + offset_vx + 0.3 * math.exp(-age / tau_vx))
    return times, clock, vref, cm, vx


def test_ready_slower_level_wins():
    times, clock, vref, cm, vx = ready_record(2e-6, 4e-6)
    t_fast_cm = measure.ready_time(times, clock, vref, [cm], [vx], 1e-6, VDD)
    times, clock, vref, cm2, vx2 = ready_record(4e-6, 2e-6)
    t_fast_vx = measure.ready_time(times, clock, vref, [cm2], [vx2], 1e-6, VDD)
    # cm band is 10 mV from 0.6 V start: 4 us * ln(60); vx from 0.3 V: 4 us * ln(30)
    assert t_fast_cm == pytest.approx(4e-6 * math.log(30), abs=PERIOD)
    assert t_fast_vx == pytest.approx(4e-6 * math.log(60), abs=PERIOD)


def test_ready_vx_judged_against_its_own_final():
    times, clock, vref, cm, vx = ready_record(1e-6, 1e-6, offset_vx=0.05)
    assert measure.ready_time(times, clock, vref, [cm], [vx], 1e-6, VDD) < 6e-6


def test_ready_unsettled_fails():
    times, clock, vref, cm, vx = ready_record(200e-6, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.ready_time(times, clock, vref, [cm], [vx], 1e-6, VDD)


def test_end_offsets_sign_and_order():
    times, clock, vref, cm, vx = ready_record(1e-6, 1e-6)
    high = [v + 0.022 for v in cm]
    low = [v - 0.046 for v in cm]
    first, second = measure.end_offsets(times, clock, vref, [high, low], VDD)
    assert first == pytest.approx(0.022, abs=1e-4)
    assert second == pytest.approx(-0.046, abs=1e-4)
    second, first = measure.end_offsets(times, clock, vref, [low, high], VDD)
    assert (first, second) == (pytest.approx(0.022, abs=1e-4), pytest.approx(-0.046, abs=1e-4))


def test_end_offsets_no_clock_fails():
    times = [k * 1e-9 for k in range(100)]
    flat = [0.0] * 100
    with pytest.raises(measure.MeasureError):
        measure.end_offsets(times, flat, [0.6] * 100, [[0.6] * 100], VDD)
