#!/usr/bin/env python3
# row bench tables

import argparse
import os
import sys

from datasheet_plots import CORNERS, RecordError, netlist_kind, parse_point, printed_value, si_value

TOLERANCES = ("reltol", "chgtol", "maxstep")
SHIFT_FIGURES = ("trip_uniform", "row_shift", "ramp_shift", "row_charge_bright", "charge_slope")
LOAD_FIGURES = ("inn_capacitance", "drift", "settled_fraction")
LARGEST_DRIFT = 0.1
MISSED = "did not converge"
PHASES = {0.5: "reset", 1.5: "soft reset", 4.5: "amplify", 7.5: "latch"}


# read the runs

def run_point(name):
    """Corner and parameters (as numbers) of a run folder such as tt_cramp_0.5p_rramp_2k_vcm_0.15."""
    corner, parameters, sample = parse_point(name)
    if sample is not None:
        raise RecordError(f"{name}: a row run has no mismatch sample")
    if corner not in CORNERS:
        raise RecordError(f"{name}: corner {corner} is not one of {', '.join(CORNERS)}")
    return corner, {key: si_value(value) for key, value in parameters.items()}


def read_runs(folder, figures):
    """(corner, parameters, figures, run folder) of every run in one bench folder."""
    if not os.path.isdir(folder):
        raise RecordError(f"{folder}: record not found")
    runs = []
    for name in sorted(os.listdir(folder)):
        path = os.path.join(folder, name)
        if not os.path.isdir(path):
            continue
        corner, parameters = run_point(name)
        log_path = os.path.join(path, "run.log")
        if os.path.isfile(log_path):
            with open(log_path) as log:
                if MISSED in log.read():
                    raise RecordError(f"{name}: a trip search missed")
        values = {figure: printed_value(log_path, figure) for figure in figures}
        runs.append((corner, parameters, values, path))
    if not runs:
        raise RecordError(f"{folder}: no runs")
    return runs


def row_point(parameters):
    """(N*R_b, line capacitance, vcm) of a row run, which must name all three."""
    try:
        return parameters["rramp"], parameters["cramp"], parameters["vcm"]
    except KeyError:
        raise RecordError(f"run without rramp, cramp or vcm: {sorted(parameters)}")


def same_line(shift_runs, line_runs):
    """Runs of the main sweep at the corners and resistances of the line sweep."""
    points = {(corner, row_point(parameters)[0]) for corner, parameters, _, _ in line_runs}
    return [run for run in shift_runs if (run[0], row_point(run[1])[0]) in points]


# tables

def by_point(runs, figure, key):
    """{point: {corner: figure}}, where key maps parameters to the point."""
    table = {}
    for corner, parameters, values, _ in runs:
        cells = table.setdefault(key(parameters), {})
        if corner in cells:
            raise RecordError(f"two runs at {corner} and {key(parameters)}")
        cells[corner] = values[figure]
    return table


def worst(by_corner):
    """(corner, value) of the largest value in size."""
    corner = max(by_corner, key=lambda name: abs(by_corner[name]))
    return corner, by_corner[corner]


def corners_of(table):
    present = [corner for corner in CORNERS if any(corner in cells for cells in table.values())]
    for point, cells in table.items():
        missing = [corner for corner in present if corner not in cells]
        if missing:
            raise RecordError(f"{point}: no run at {', '.join(missing)}")
    return present


def tolerance_changes(bench_runs, tight_runs):
    """[(corner, point, tolerances, bench shift, tight shift)] in mV, each tight run against the bench run at its point."""
    bench = {(corner, row_point(parameters)): values["row_shift"]
             for corner, parameters, values, _ in bench_runs
             if not any(name in parameters for name in TOLERANCES)}
    changes = []
    for corner, parameters, values, _ in tight_runs:
        point = row_point(parameters)
        tolerances = {name: parameters[name] for name in TOLERANCES if name in parameters}
        if not tolerances:
            raise RecordError(f"{corner} {point}: tight run names no tolerance")
        if (corner, point) not in bench:
            raise RecordError(f"{corner} {point}: no run at the bench's tolerances")
        changes.append((corner, point, tolerances, bench[(corner, point)], values["row_shift"]))
    return changes


# report

def microvolts(millivolts):
    return f"{millivolts*1e3:+.1f}"


def point_text(point):
    resistance, capacitance, vcm = point
    return f"{resistance/1e3:g} kOhm | {capacitance*1e12:g} pF | {vcm:g} V"


def format_shifts(runs):
    table = by_point(runs, "row_shift", row_point)
    corners = corners_of(table)
    lines = ["| N*R_b | Line C a column | Pixel | " + " | ".join(corners) + " | Worst |",
             "|---" * (len(corners) + 4) + "|"]
    for point in sorted(table, key=lambda point: (point[1], point[0], point[2])):
        cells = table[point]
        corner, shift = worst(cells)
        lines.append(f"| {point_text(point)} | " + " | ".join(microvolts(cells[name]) for name in corners)
                     + f" | {microvolts(shift)} ({corner}) |")
    return "\n".join(lines)


def format_details(runs):
    lines = ["| N*R_b | Line C a column | Pixel | Corner | Trip, uniform row (uV) | Ramp shift (uV) "
             "| Row shift over ramp shift | Other column's charge (fC) | Charge slope (fC/V) |",
             "|---" * 9 + "|"]
    ordered = sorted(runs, key=lambda run: (row_point(run[1])[1], row_point(run[1])[0], row_point(run[1])[2],
                                            CORNERS.index(run[0])))
    for corner, parameters, values, _ in ordered:
        ratio = values["row_shift"]/values["ramp_shift"] if values["ramp_shift"] else float("nan")
        lines.append(f"| {point_text(row_point(parameters))} | {corner} | {microvolts(values['trip_uniform'])} "
                     f"| {microvolts(values['ramp_shift'])} | {ratio:.2f} | {values['row_charge_bright']:+.2f} "
                     f"| {values['charge_slope']:.1f} |")
    return "\n".join(lines)


def target_verdict(runs, resistance, limit):
    """Sentence on the worst row shift at one N*R_b against the limit in mV, and whether it holds."""
    cells = {(corner, row_point(parameters)): values["row_shift"] for corner, parameters, values, _ in runs
             if row_point(parameters)[0] == resistance}
    if not cells:
        raise RecordError(f"no run at N*R_b = {resistance:g} Ohm")
    (corner, point), shift = max(cells.items(), key=lambda item: abs(item[1]))
    held = abs(shift) <= limit
    return (f"N*R_b = {resistance/1e3:g} kOhm: worst row shift {microvolts(shift)} uV at {corner}, "
            f"pixel at {point[2]:g} V, line {point[1]*1e12:g} pF, against at most {limit*1e3:g} uV: "
            + ("met" if held else "not met")), held


def format_tolerances(changes, limit):
    lines = ["| Corner | N*R_b | Line C a column | Pixel | Tight tolerances | Row shift, bench (uV) "
             "| Row shift, tight (uV) | Change (uV) |",
             "|---" * 8 + "|"]
    held = True
    for corner, point, tolerances, bench, tight in sorted(changes, key=lambda item: (item[1], CORNERS.index(item[0]))):
        change = tight - bench
        held = held and abs(change) < limit
        words = ", ".join(f"{name} {value*1e12:g} ps" if name == "maxstep" else f"{name} {value:g}"
                          for name, value in tolerances.items())
        lines.append(f"| {corner} | {point_text(point)} | {words} | {microvolts(bench)} | {microvolts(tight)} "
                     f"| {microvolts(change)} |")
    return "\n".join(lines), held


def format_load(runs):
    def key(parameters):
        try:
            return parameters["step_tick"], parameters["vcm"]
        except KeyError:
            raise RecordError(f"load run without step_tick or vcm: {sorted(parameters)}")

    for corner, parameters, values, path in runs:
        if not 0.98 <= values["settled_fraction"] <= 1.02:
            raise RecordError(f"{path}: the probe step settled to {values['settled_fraction']:.3f} of itself")
        if abs(values["drift"]) > LARGEST_DRIFT:
            raise RecordError(f"{path}: the decisions before the step differ by {values['drift']:.3f} fF")
    table = by_point(runs, "inn_capacitance", key)
    corners = corners_of(table)
    lines = ["| Tick of the step | Phase | Pixel and ramp | " + " | ".join(corners) + " |",
             "|---" * (len(corners) + 3) + "|"]
    for tick, vcm in sorted(table):
        cells = table[(tick, vcm)]
        lines.append(f"| {tick:g} | {PHASES.get(tick, '')} | {vcm:g} V | "
                     + " | ".join(f"{cells[name]:.2f}" for name in corners) + " |")
    largest = max(value for cells in table.values() for value in cells.values())
    return "\n".join(lines), largest


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--records", default="build/records/row_ramp")
    parser.add_argument("--target", type=float, default=0.023, help="largest row shift at --at-resistance, mV")
    parser.add_argument("--at-resistance", type=float, default=2e3, help="N*R_b of the target, Ohm")
    parser.add_argument("--tolerance-limit", type=float, default=0.005, help="largest change under tight tolerances, mV")
    options = parser.parse_args(arguments)

    try:
        print("== row shift in uV of inp - inn, the other column at the other end of the window")
        shift_runs = read_runs(os.path.join(options.records, "shift", "spec", "row_ramp"), SHIFT_FIGURES)
        print(f"netlist: {netlist_kind(shift_runs[0][3])}")
        print(format_shifts(shift_runs))
        verdict, _ = target_verdict(shift_runs, options.at_resistance, options.target)
        print(verdict)

        print("\n== row shift against the line capacitance")
        line_runs = read_runs(os.path.join(options.records, "line", "spec", "row_ramp"), SHIFT_FIGURES)
        print(format_shifts(line_runs + same_line(shift_runs, line_runs)))

        print("\n== each run")
        print(format_details(shift_runs + line_runs))

        print(f"\n== row shift under tight tolerances, change under {options.tolerance_limit*1e3:g} uV required")
        tight_runs = read_runs(os.path.join(options.records, "tight", "spec", "row_ramp"), SHIFT_FIGURES)
        table, held = format_tolerances(tolerance_changes(shift_runs, tight_runs), options.tolerance_limit)
        print(table)
        print("tolerances: " + ("fit" if held else "the row shift moved too far, tighten the bench"))

        print("\n== capacitance of inn in fF, from a 10 mV step of its source")
        load_runs = read_runs(os.path.join(options.records, "load", "spec", "ramp_load"), LOAD_FIGURES)
        table, largest = format_load(load_runs)
        print(table)
        print(f"largest: {largest:.2f} fF")
    except RecordError as error:
        print(f"FAILED: {error}")
        return 1
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
