#!/usr/bin/env python3

import argparse
import math
import re
import sys

import numpy as np
from scipy.interpolate import CubicSpline

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# fewer raw points than this a period cannot resolve a third harmonic
DENSITY = 8


class Failure(Exception):
    pass


def whole_periods(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    if not math.isfinite(value) or value <= 0 or value != int(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive whole number of periods")
    return int(value)


def read_waveform(path):
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise Failure(f"{path}: {(error.strerror or str(error)).lower()}")

    times = []
    values = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not all(NUMBER.fullmatch(field) for field in fields):
            raise Failure(f"{path}:{number}: expected a time and a voltage, found '{line.strip()}'")
        time, value = float(fields[0]), float(fields[1])
        if not math.isfinite(time) or not math.isfinite(value):
            raise Failure(f"{path}:{number}: '{line.strip()}' is out of range")
        if times and time < times[-1]:
            raise Failure(f"{path}:{number}: time goes back from {times[-1]:.9g} to {time:.9g} s")

        # ngspice writes a breakpoint twice, and the later value holds
        if times and time == times[-1]:
            values[-1] = value
            continue
        times.append(time)
        values.append(value)

    if not times:
        raise Failure(f"{path}: no time points")
    return np.array(times), np.array(values)


def measure(path, start, periods, f0, rl, points, crest=None):
    times, values = read_waveform(path)
    period = 1.0 / f0
    end = start + periods * period
    # ngspice writes times to 9 digits, so a late window end is rounded by
    # more than 1e-6 of a period
    tolerance = max(1e-6 * period, 1e-8 * abs(end))

    if times[0] > start + tolerance:
        raise Failure(f"{path}: starts at {times[0]:.12g} s, after the window start {start:.12g} s")
    if times[-1] < end - tolerance:
        raise Failure(f"{path}: ends at {times[-1]:.12g} s, before the window end {end:.12g} s")
    inside = np.count_nonzero((times >= start - tolerance) & (times < end - tolerance))
    if inside < DENSITY * periods:
        raise Failure(f"{path}: {inside} time points in {periods} periods, "
                      f"fewer than {DENSITY} a period")

    # a period of raw points either side gives the spline support at the edges
    first = max(np.searchsorted(times, start - period, side="right") - 1, 0)
    last = min(np.searchsorted(times, end + period, side="left") + 1, len(times))
    spline = CubicSpline(times[first:last], values[first:last])

    count = periods * points
    grid = start + np.arange(count) * (period / points)
    samples = spline(grid)

    spectrum = np.fft.rfft(samples)
    amplitudes = 2 * np.abs(spectrum[[periods, 3 * periods]]) / count
    fundamental, third = amplitudes
    pload = np.mean(samples ** 2) / rl

    # the spline's end conditions leak near 1e-8 of the waveform into every
    # bin, so a fundamental under 1e-6 of it is taken as none
    if not fundamental > 1e-6 * math.sqrt(np.mean(samples ** 2)):
        raise Failure(f"{path}: no fundamental at {f0:g} Hz in the window")

    pout_dbm = 10 * math.log10(fundamental ** 2 / (2 * rl) / 1e-3)
    pload_dbm = 10 * math.log10(pload / 1e-3)
    with np.errstate(divide="ignore"):
        hd3 = 20 * np.log10(third / fundamental)
    figures = [
        ("pout_dbm", pout_dbm),
        ("pload_dbm", pload_dbm),
        ("pout_fft_err_db", pout_dbm - pload_dbm),
        ("hd3_dbc", hd3),
    ]

    # the bin's angle is the fundamental's phase at the window start, so its
    # crest lies at start - angle / w, and a crest before the given time leads
    if crest is not None:
        angle = np.angle(spectrum[periods]) + 2 * math.pi * f0 * (crest - start)
        lead = math.degrees(math.remainder(angle, 2 * math.pi))
        figures.append(("lead_deg", 180.0 if lead == -180.0 else lead))
    return figures


def main():
    parser = argparse.ArgumentParser(prog="fft.py")
    parser.add_argument("file")
    parser.add_argument("--start", type=float, required=True, help="window start in s")
    parser.add_argument("--periods", type=whole_periods, required=True)
    parser.add_argument("--f0", type=float, default=2.45e9, help="fundamental in Hz")
    parser.add_argument("--rl", type=float, default=100.0, help="differential load in ohm")
    parser.add_argument("--points", type=int, default=256, help="samples a period")
    parser.add_argument("--crest", type=float, help="time in s against which the fundamental's lead is printed")
    arguments = parser.parse_args()

    if not math.isfinite(arguments.start):
        parser.error("--start must be a finite time")
    if not (math.isfinite(arguments.f0) and arguments.f0 > 0):
        parser.error("--f0 must be a positive frequency")
    if not (math.isfinite(arguments.rl) and arguments.rl > 0):
        parser.error("--rl must be a positive resistance")
    if arguments.points < 8:
        parser.error("--points must be 8 or more to hold a third harmonic")
    if arguments.crest is not None and not math.isfinite(arguments.crest):
        parser.error("--crest must be a finite time")

    try:
        figures = measure(arguments.file, arguments.start, arguments.periods,
                          arguments.f0, arguments.rl, arguments.points, arguments.crest)
    except Failure as failure:
        print(f"fft.py: {failure}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
