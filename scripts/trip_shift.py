#!/usr/bin/env python3
# trip shift against the source impedance

import argparse
import os
import sys

from datasheet_plots import CORNERS, RecordError, parse_point, printed_value, si_value

REFERENCE = (1e3, 0.5e-12)
MISSED = "search did not converge"


# read the runs

def run_point(name):
    """Corner and parameters of a run folder such as tt_cline_p_2p_rsource_p_1k_vcm_0.15."""
    corner, parameters, _ = parse_point(name)
    if corner not in CORNERS:
        raise RecordError(f"{name}: corner {corner} is not one of {', '.join(CORNERS)}")
    return corner, parameters


def trip_point(log_path):
    """The offset that a run printed, or None where its search missed the trip point."""
    try:
        return printed_value(log_path, "offset")
    except RecordError:
        with open(log_path) as log:
            if MISSED in log.read():
                return None
        raise


def read_sweep(folder, side):
    """Trip point in mV for each corner and (R, C) on input side p or n."""
    if not os.path.isdir(folder):
        raise RecordError(f"{folder}: record not found")
    sweep = {}
    for name in sorted(os.listdir(folder)):
        corner, parameters = run_point(name)
        try:
            source = (si_value(parameters[f"rsource_{side}"]), si_value(parameters[f"cline_{side}"]))
        except KeyError:
            raise RecordError(f"{name}: rsource_{side} or cline_{side} not swept")
        sweep.setdefault(corner, {})[source] = trip_point(os.path.join(folder, name, "run.log"))
    if not sweep:
        raise RecordError(f"{folder}: no runs")
    return sweep


# shift against the reference source

def shifts(sweep):
    """{(R, C): {corner: shift in mV}} against the run at REFERENCE of the same corner, None where missed."""
    table = {}
    for corner, points in sweep.items():
        if points.get(REFERENCE) is None:
            raise RecordError(f"{corner}: no trip point at 1 kOhm and 0.5 pF")
        for source, trip in points.items():
            table.setdefault(source, {})[corner] = None if trip is None else trip - points[REFERENCE]
    return table


def worst(by_corner):
    """(corner, shift) of the largest shift in size, or of the first missed search."""
    missed = [name for name in by_corner if by_corner[name] is None]
    if missed:
        return missed[0], None
    corner = max(by_corner, key=lambda name: abs(by_corner[name]))
    return corner, by_corner[corner]


def largest_resistance(table, capacitance, limit):
    """Largest R at this C below which every swept R keeps the shift under limit at every corner."""
    allowed = None
    for resistance in sorted(r for r, c in table if c == capacitance):
        shift = worst(table[(resistance, capacitance)])[1]
        if shift is None or abs(shift) >= limit:
            break
        allowed = resistance
    return allowed


# report

def shift_text(shift):
    return "missed" if shift is None else f"{shift:+.2f}"


def format_table(table, corners):
    lines = ["| R | C | " + " | ".join(corners) + " | Worst |",
             "|---" * (len(corners) + 3) + "|"]
    for resistance, capacitance in sorted(table, key=lambda source: (source[1], source[0])):
        by_corner = table[(resistance, capacitance)]
        missing = [corner for corner in corners if corner not in by_corner]
        if missing:
            raise RecordError(f"{resistance:g} Ohm, {capacitance:g} F: no run at {', '.join(missing)}")
        cells = [shift_text(by_corner[corner]) for corner in corners]
        corner, shift = worst(by_corner)
        lines.append(f"| {resistance/1e3:g} kOhm | {capacitance*1e12:g} pF | " + " | ".join(cells)
                     + f" | {shift_text(shift)} ({corner}) |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--records", default="build/records/source_impedance")
    parser.add_argument("--limit", type=float, default=0.5, help="mV")
    options = parser.parse_args(arguments)

    try:
        for side, name in (("p", "inp"), ("n", "inn")):
            print(f"== source on {name}, trip shift in mV")
            table = shifts(read_sweep(os.path.join(options.records, name, "spec", "offset"), side))
            corners = [corner for corner in CORNERS if any(corner in row for row in table.values())]
            print(format_table(table, corners))
            for capacitance in sorted({c for r, c in table}):
                allowed = largest_resistance(table, capacitance, options.limit)
                reach = "none" if allowed is None else f"up to {allowed/1e3:g} kOhm"
                print(f"{name} at {capacitance*1e12:g} pF, shift under {options.limit:g} mV: {reach}")
    except RecordError as error:
        print(f"FAILED: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
