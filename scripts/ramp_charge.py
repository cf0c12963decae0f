#!/usr/bin/env python3
# rodqcc charge into the ramp

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from model_fit import MeasureError, integral  # noqa: E402

COUNTED = 4
LEAD = 8
SETTLE = 4
SMALLEST_MOVE = 0.05
STEADY_SPREAD_FC = 0.2


class ChargeError(RuntimeError):
    pass


def read_waves(path):
    """Time, latch, pixel source and meter current from ngspice's wrdata file."""
    if not os.path.isfile(path):
        raise ChargeError(f"no waveform file {path}")
    times, latch, pixel, current = [], [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ChargeError(f"{path}:{number}: not a row of numbers") from None
            if len(values) != 6 or not all(math.isfinite(value) for value in values):
                raise ChargeError(f"{path}:{number}: expected six numbers, got {len(values)}")
            if len({values[0], values[2], values[4]}) != 1:
                raise ChargeError(f"{path}:{number}: the three columns disagree on the time")
            if times and values[0] <= times[-1]:
                raise ChargeError(f"{path}:{number}: time does not increase")
            times.append(values[0])
            latch.append(values[1])
            pixel.append(values[3])
            current.append(values[5])
    if len(times) < 2:
        raise ChargeError(f"{path}: fewer than two time points")
    return times, latch, pixel, current


def rising_crossings(times, values, level):
    crossings = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            fraction = (level - before) / (after - before)
            crossings.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return crossings


def decision_charges(times, current, rises):
    """Charge in fC that the source gives in each decision between successive latch rises."""
    return [integral(times, current, start, end) * 1e15 for start, end in zip(rises, rises[1:])]


def charge_slope(times, latch, pixel, current):
    """Charges a decision at both pixel levels, and their change per volt of the move."""
    half = (max(latch) + min(latch)) / 2
    rises = rising_crossings(times, latch, half)
    near_level, far_level = pixel[0], pixel[-1]
    move = far_level - near_level
    if abs(move) < SMALLEST_MOVE:
        raise ChargeError(f"the pixel moves by {move * 1e3:.1f} mV, under {SMALLEST_MOVE * 1e3:.0f} mV")
    move_time = next(time for time, level in zip(times, pixel) if abs(level - near_level) > abs(move) / 2)

    before = [rise for rise in rises if rise < move_time]
    after = [rise for rise in rises if rise > move_time]
    if len(before) < LEAD + COUNTED + 1:
        raise ChargeError(f"{len(before)} latch rises before the move, {LEAD + COUNTED + 1} needed")
    if len(after) < SETTLE + COUNTED:
        raise ChargeError(f"{len(after)} latch rises after the move, {SETTLE + COUNTED} needed")

    near = decision_charges(times, current, before[-1 - COUNTED:])
    far = decision_charges(times, current, after[-1 - COUNTED:])
    for name, charges in (("near", near), ("far", far)):
        spread = max(charges) - min(charges)
        if spread > STEADY_SPREAD_FC:
            raise ChargeError(f"the {name} decisions differ by {spread:.3f} fC, so the charge is not steady")
    near_charge = sum(near) / COUNTED
    far_charge = sum(far) / COUNTED
    return near_charge, far_charge, (far_charge - near_charge) / move, move


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder holding ramp_charge.data")
    options = parser.parse_args(arguments)
    path = os.path.join(options.folder, "ramp_charge.data")
    try:
        times, latch, pixel, current = read_waves(path)
        near, far, slope, move = charge_slope(times, latch, pixel, current)
    except (ChargeError, MeasureError) as error:
        print(f"ramp_charge: {error}", file=sys.stderr)
        return 1
    print(f"ramp_charge: pixel moved by {move * 1e3:+.1f} mV, {COUNTED} decisions counted at each level")
    print(f"charge_near = {near:.5f}")
    print(f"charge_far = {far:.5f}")
    print(f"charge_slope_signed = {slope:.5f}")
    print(f"charge_slope = {abs(slope):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
