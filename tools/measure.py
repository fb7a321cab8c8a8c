#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py  Bench measurements from ngspice wrdata tables
# ----------------------------------------------------------------------------
"""Measurements on ngspice `wrdata` output.

  measure.py count FILE [--window 256]       ones in the count window, from the bitstream
  measure.py settle FILE STEP [--tol 1e-3]    settling time in the last phi2 of the record,
                                              which must end within 1 % of STEP from its start
  measure.py margin FILE                     unity-gain frequency and phase margin
  measure.py vx FILE T0 T1                   mean virtual ground at the ends of phi2
  measure.py ready FILE T_PD                 start-up time of common modes and virtual grounds

FILE holds wrdata pairs (x, y) per vector, as ngspice writes them. Every
command prints `name = value` lines and exits non-zero on a bad input.
"""
import cmath
import math
import sys


class MeasureError(Exception):
    pass


def read_wrdata(path, vectors):
    """Return the x column and `vectors` y columns of a wrdata file."""
    xs, columns = [], [[] for _ in range(vectors)]
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * vectors:
                raise MeasureError(f"{path}:{number}: expected {2 * vectors} columns, found {len(fields)}")
            try:
                values = [float(f) for f in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            xs.append(values[0])
            for k in range(vectors):
                columns[k].append(values[2 * k + 1])
    if len(xs) < 2:
        raise MeasureError(f"{path}: no data")
    if any(b < a for a, b in zip(xs, xs[1:])):
        raise MeasureError(f"{path}: x column not monotonic")
    return xs, columns


def crossings(times, values, level, rising):
    """Interpolated times where values cross level in one direction."""
    found = []
    for k in range(1, len(times)):
        a, b = values[k - 1] - level, values[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            found.append(times[k - 1] + (times[k] - times[k - 1]) * a / (a - b))
    return found


def sample(times, values, at):
    """Linear interpolation of values at time at."""
    if at < times[0] or at > times[-1]:
        raise MeasureError(f"time {at:g} outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        mid = (low + high) // 2
        if times[mid] <= at:
            low = mid
        else:
            high = mid
    span = times[high] - times[low]
    t = 0.0 if span == 0 else (at - times[low]) / span
    return values[low] + t * (values[high] - values[low])


def count_window(times, bitstream, int_rst, clock, vdd, window=256):
    """Ones in the window the logic counts.

    The window is the `window` falling clock edges that follow the first
    falling edge after INT_RST falls, as dsm_test counts them.
    """
    half = vdd / 2
    releases = crossings(times, int_rst, half, rising=False)
    if not releases:
        raise MeasureError("INT_RST never falls")
    release = releases[-1]
    edges = [t for t in crossings(times, clock, half, rising=False) if t > release]
    if len(edges) < window + 1:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} falling edges after release, {window} needed")
    return sum(1 for t in edges[1:window + 1] if sample(times, bitstream, t) > half)


def settling_time(times, values, t0, step, tol=1e-3, end_tol=0.01, start=None):
    """Time from t0 until values stay within tol*|step| of their final value.

    The final value is the mean of the last 5 % of the record, which must
    itself lie inside the band, and must lie within end_tol*|step| of the
    start level plus step. The start level is the value at t0 unless given.
    A 55 dB integrator in its phi2 loop (feedback factor 0.77) ends 0.23 %
    short, well inside the default 1 %.
    """
    if step == 0:
        raise MeasureError("step must not be zero")
    if start is None:
        start = sample(times, values, min(max(t0, times[0]), times[-1]))
    tail = [v for t, v in zip(times, values) if t >= times[-1] - 0.05 * (times[-1] - t0)]
    final = sum(tail) / len(tail)
    band = tol * abs(step)
    if any(abs(v - final) > band for v in tail):
        raise MeasureError("never settles within the record")
    if abs(final - (start + step)) > end_tol * abs(step):
        raise MeasureError(f"ends at {final - start:+.5g} from its start, {step:+.5g} expected")
    last_out = None
    for t, v in zip(times, values):
        if t >= t0 and abs(v - final) > band:
            last_out = t
    return 0.0 if last_out is None else last_out - t0


def last_phase(times, phase, early, vdd):
    """Start and end of the last complete phase: phase rising to early falling."""
    rises = crossings(times, phase, vdd / 2, rising=True)
    falls = crossings(times, early, vdd / 2, rising=False)
    for t0 in reversed(rises):
        ends = [t for t in falls if t > t0]
        if ends:
            return t0, ends[0]
    raise MeasureError("no complete phase in the record")


def phase_margin(freqs, real, imag):
    """Unity-gain frequency and phase margin of a loop gain T = -A*beta.

    The table holds the loop gain as returned around the loop, so a stable
    negative-feedback loop starts near 180 degrees of phase at low frequency.
    """
    gains = [complex(r, i) for r, i in zip(real, imag)]
    magnitudes = [abs(g) for g in gains]
    if magnitudes[0] <= 1:
        raise MeasureError("loop gain below unity at the lowest frequency")
    phase, phases = 0.0, []
    for g in gains:
        angle = math.degrees(cmath.phase(g))
        while angle - phase > 180:
            angle -= 360
        while angle - phase < -180:
            angle += 360
        phases.append(angle)
        phase = angle
    for k in range(1, len(freqs)):
        if magnitudes[k - 1] >= 1 > magnitudes[k]:
            a, b = math.log10(magnitudes[k - 1]), math.log10(magnitudes[k])
            t = a / (a - b)
            unity = 10 ** (math.log10(freqs[k - 1]) + t * (math.log10(freqs[k]) - math.log10(freqs[k - 1])))
            at_unity = phases[k - 1] + t * (phases[k] - phases[k - 1])
            start = phases[0]
            return unity, 180.0 - abs(at_unity - start)
    raise MeasureError("loop gain never falls to unity")


def mean_at(times, values, instants):
    if not instants:
        raise MeasureError("no sampling instants")
    return sum(sample(times, values, t) for t in instants) / len(instants)


def end_offsets(times, clock, vref, common_modes, vdd):
    """Each common mode less vref at the last end of phi2 of the record."""
    ends = [t - 2e-9 for t in crossings(times, clock, vdd / 2, rising=True)]
    if not ends:
        raise MeasureError("no clock edge in the record")
    return [sample(times, values, ends[-1]) - sample(times, vref, ends[-1]) for values in common_modes]


def ready_time(times, clock, vref, common_modes, grounds, t_pd, vdd, band=0.01, tail=10):
    """Time from t_pd until every settled level stays within band.

    Levels are sampled 2 ns before each rising clock edge (the end of phi2).
    Output common modes must sit within band of vref, virtual grounds within
    band of their own mean over the last `tail` samples.
    """
    ends = [t - 2e-9 for t in crossings(times, clock, vdd / 2, rising=True) if t > t_pd + 2e-9]
    if len(ends) < 2 * tail:
        raise MeasureError(f"only {len(ends)} clock cycles after PD falls")
    errors = [[] for _ in ends]
    for values in common_modes:
        for k, t in enumerate(ends):
            errors[k].append(abs(sample(times, values, t) - sample(times, vref, t)))
    for values in grounds:
        samples = [sample(times, values, t) for t in ends]
        final = sum(samples[-tail:]) / tail
        for k, v in enumerate(samples):
            errors[k].append(abs(v - final))
    if any(e > band for e in errors[-1]):
        raise MeasureError("levels not settled at the end of the record")
    last_bad = None
    for k, row in enumerate(errors):
        if any(e > band for e in row):
            last_bad = k
    if last_bad is None:
        return ends[0] - t_pd
    return ends[last_bad + 1] - t_pd


def main(argv):
    if len(argv) < 3:
        raise MeasureError(__doc__)
    verb, path = argv[1], argv[2]
    if verb == "count":
        window = int(argv[argv.index("--window") + 1]) if "--window" in argv else 256
        vdd = float(argv[argv.index("--vdd") + 1]) if "--vdd" in argv else 1.2
        times, (bits, rst, clock) = read_wrdata(path, 3)
        print(f"bits_count = {count_window(times, bits, rst, clock, vdd, window)}")
    elif verb == "settle" and len(argv) >= 4:
        tol = float(argv[argv.index("--tol") + 1]) if "--tol" in argv else 1e-3
        vdd = float(argv[argv.index("--vdd") + 1]) if "--vdd" in argv else 1.2
        times, (values, phi2, phi2e) = read_wrdata(path, 3)
        # The start level is the held level in the middle of the phi1 before,
        # 120 ns ahead of phi2, because the switches that open at the end of
        # phi1 kick the output for a few ns before phi2 rises. The phase is
        # cut 2 ns before phi2e's half-supply crossing, where the top-plate
        # switch starts to open.
        t0, t1 = last_phase(times, phi2, phi2e, vdd)
        t1 -= 2e-9
        start = sample(times, values, t0 - 120e-9)
        inside = [(t, v) for t, v in zip(times, values) if t0 <= t <= t1]
        if len(inside) < 10:
            raise MeasureError("too few points inside the phase")
        settle = settling_time([t for t, _ in inside], [v for _, v in inside], t0, float(argv[3]), tol,
                               start=start)
        print(f"step_v = {sample(times, values, t1) - start:.5f}")
        print(f"t_settle_ns = {settle * 1e9:.3f}")
        print(f"phase_ns = {(t1 - t0) * 1e9:.3f}")
    elif verb == "margin":
        freqs, (real, imag) = read_wrdata(path, 2)
        unity, margin = phase_margin(freqs, real, imag)
        print(f"ugf_mhz = {unity / 1e6:.4f}")
        print(f"pm_deg = {margin:.3f}")
    elif verb == "vx" and len(argv) >= 5:
        times, (vx, clock) = read_wrdata(path, 2)
        vdd = float(argv[argv.index("--vdd") + 1]) if "--vdd" in argv else 1.2
        t0, t1 = float(argv[3]), float(argv[4])
        ends = [t for t in crossings(times, clock, vdd / 2, rising=True) if t0 <= t <= t1]
        print(f"vx_v = {mean_at(times, vx, [t - 2e-9 for t in ends]):.5f}")
    elif verb == "ready" and len(argv) >= 4:
        vdd = float(argv[argv.index("--vdd") + 1]) if "--vdd" in argv else 1.2
        groups = int(argv[argv.index("--groups") + 1]) if "--groups" in argv else 1
        times, columns = read_wrdata(path, 2 + 4 * groups)
        clock, vref = columns[0], columns[1]
        common_modes, grounds = [], []
        for g in range(groups):
            cm1, cm2, vx1, vx2 = columns[2 + 4 * g: 6 + 4 * g]
            common_modes += [cm1, cm2]
            grounds += [vx1, vx2]
        t_ready = ready_time(times, clock, vref, common_modes, grounds, float(argv[3]), vdd)
        print(f"t_ready_us = {t_ready * 1e6:.3f}")
    else:
        raise MeasureError(__doc__)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        sys.stderr.write(f"measure.py: {error}\n")
        sys.exit(2)
