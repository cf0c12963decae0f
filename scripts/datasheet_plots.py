#!/usr/bin/env python3
# datasheet curves

import argparse
import csv
import glob
import math
import os
import re
import statistics
import sys

BLOCKS = [
    ("energy_refgen", "refgen divider"),
    ("energy_preamp", "preamp, Cs resets through vr"),
    ("energy_drivers", "phase drivers"),
    ("energy_strongarm", "StrongARM latch"),
    ("energy_output", "SR latch"),
]
PINS = "energy_pins"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red", 0.15: "tab:blue", 0.45: "tab:orange"}
DECISION_PERIOD = 50e-9
TRANSFER_HEADER = ["pixel_v", "seed", "code"]
PARAMETERS = r"chgtol|cline_[pn]|cramp|maxstep|rcopy|reltol|rramp|rsource_[pn]|searches|step_tick|vcm|vstep"
POINT = re.compile(rf"(?P<corner>[a-z]+(?:_[a-z]+)*?)_(?P<parameters>(?:{PARAMETERS})_.+?)(?:_sample_(?P<sample>\d+))?")
PARAMETER = re.compile(rf"({PARAMETERS})_([^_]+)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RecordError(Exception):
    pass


# read what the decks printed

def printed_values(log_path, name):
    """Every number that a run printed as 'name = number', in order."""
    if not os.path.isfile(log_path):
        raise RecordError(f"{log_path}: no run log")
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$")
    values = []
    with open(log_path) as log:
        for line in log:
            match = pattern.match(line.strip())
            if match:
                values.append(float(match.group(1)))
    if not values:
        raise RecordError(f"{log_path}: {name} was not printed")
    return values


def printed_value(log_path, name):
    """The last number printed under name."""
    return printed_values(log_path, name)[-1]


def tagged_rows(log_path, tag, columns):
    """Rows of numbers printed by echo after a leading tag."""
    if not os.path.isfile(log_path):
        raise RecordError(f"{log_path}: no run log")
    rows = []
    with open(log_path) as log:
        for line in log:
            fields = line.split()
            if not fields or fields[0] != tag:
                continue

            # skip a figure printed under the same name
            if len(fields) == 3 and fields[1] == "=":
                continue
            if len(fields) != columns + 1:
                raise RecordError(f"{log_path}: {tag} line with {len(fields) - 1} numbers, not {columns}")
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise RecordError(f"{log_path}: {tag} line is not numeric: {line.strip()}")
    if not rows:
        raise RecordError(f"{log_path}: no {tag} lines")
    return rows


def parse_point(folder_name):
    """Corner, parameters and sample of a run folder such as ss_cold_vcm_0.15_vstep_0.1m."""
    match = POINT.fullmatch(folder_name)
    if not match:
        raise RecordError(f"{folder_name}: not a run folder name")
    pieces = PARAMETER.findall(match.group("parameters"))
    if "_".join(f"{key}_{value}" for key, value in pieces) != match.group("parameters"):
        raise RecordError(f"{folder_name}: unknown parameters")
    sample = int(match.group("sample")) if match.group("sample") else None
    return match.group("corner"), dict(pieces), sample


def si_value(text):
    """A SPICE number with an optional scale suffix, such as 0.3m."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise RecordError(f"{text}: not a number")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def bench_runs(records, record, bench):
    """(corner, parameters, sample, run folder) of every run of a bench in the records that match."""
    pattern = os.path.join(records, record, "spec", bench)
    folders = sorted(glob.glob(pattern))
    if not folders:
        raise RecordError(f"{pattern}: record not found")
    runs = []
    for folder in folders:
        for name in sorted(os.listdir(folder)):
            path = os.path.join(folder, name)
            if os.path.isdir(path):
                runs.append(parse_point(name) + (path,))
    if not runs:
        raise RecordError(f"{pattern}: no runs")
    return runs


def netlist_kind(run_folder):
    """Which blocks of a run came from an extracted layout."""
    cells = os.path.join(run_folder, "cells.spice")
    if not os.path.isfile(cells):
        raise RecordError(f"{run_folder}: no cells.spice")
    extracted = []
    with open(cells) as netlist:
        for line in netlist:
            match = re.match(r"^\*\s+(\w+), extracted", line)
            if match:
                extracted.append(match.group(1))
    if not extracted:
        return "schematic"
    return "extracted " + " and ".join(sorted(extracted)) + ", other blocks schematic"


def record_kind(runs):
    kinds = {netlist_kind(run[3]) for run in runs}
    if len(kinds) != 1:
        raise RecordError("runs of one record mix netlists: " + "; ".join(sorted(kinds)))
    return kinds.pop()


# measurements

def sample_sigma(values):
    """Standard deviation of mismatch samples, with n - 1 in the denominator."""
    values = list(values)
    if len(values) < 2:
        raise RecordError("a sigma needs two samples or more")
    if any(not math.isfinite(value) for value in values):
        raise RecordError("a sample is not a finite number")
    return statistics.stdev(values)


def worst_delay(values):
    """The longest of the edges that one run timed."""
    values = list(values)
    if not values:
        raise RecordError("no delay")
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise RecordError("a delay is not a positive number")
    return max(values)


def settling_time(times, levels, final, tolerance):
    """First time after which every level lies within tolerance of final."""
    if len(times) != len(levels) or not times:
        raise RecordError("settling needs as many times as levels")
    order = sorted(range(len(times)), key=lambda index: times[index])
    settled = None
    for index in reversed(order):
        if abs(levels[index] - final) >= tolerance:
            break
        settled = times[index]
    if settled is None:
        raise RecordError("the level never settles")
    return settled


def energy_total(energies):
    """Sum of the blocks' energies per decision, each of which must be present."""
    missing = [name for name, _ in BLOCKS if name not in energies]
    if missing:
        raise RecordError("energy of " + ", ".join(missing) + " missing")
    return sum(energies[name] for name, _ in BLOCKS)


def check_split_sum(point, energies, bench_energy, tolerance=0.005):
    """The blocks of the split deck must add up to the power bench's energy.

    records/energy_split.sp wires its own copy of the rodqcc top level, so a sum that
    differs from the power bench means that the copy no longer follows circuits/rodqcc.spice.
    """
    total = energy_total(energies)
    if not bench_energy > 0:
        raise RecordError(f"energy_split: power bench energy {bench_energy} at {point} is not positive")
    if abs(total - bench_energy) > tolerance * bench_energy:
        raise RecordError(f"energy_split: the blocks add up to {total:.4f} pJ against the power bench's "
                          f"{bench_energy:.4f} pJ at {point}; records/energy_split.sp no longer follows "
                          f"circuits/rodqcc.spice")
    return total


def column_energy(bench_energy, pin_energy):
    """Energy a column causes: the power bench's figure and the charge its phase pins draw from the sequencer."""
    if not bench_energy > 0:
        raise RecordError(f"power bench energy {bench_energy} is not positive")
    if not (math.isfinite(pin_energy) and pin_energy > 0):
        raise RecordError(f"phase pin energy {pin_energy} is not a positive number")
    return bench_energy + pin_energy


def read_transfer(path):
    """Rows of pixel voltage, seed and code from the model's conversion record."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: not found")
    rows = []
    with open(path, newline="") as table:
        reader = csv.reader(table)
        header = next(reader, None)
        if header != TRANSFER_HEADER:
            raise RecordError(f"{path}: header {header}, not {TRANSFER_HEADER}")
        for line_number, row in enumerate(reader, start=2):
            if not row:
                continue
            if len(row) != 3:
                raise RecordError(f"{path}:{line_number}: {len(row)} fields")
            try:
                rows.append((float(row[0]), int(row[1]), int(row[2])))
            except ValueError:
                raise RecordError(f"{path}:{line_number}: not numeric: {row}")
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two conversions")
    return rows


def transfer_fit(rows):
    """Least-squares line through code against pixel voltage: (codes per volt, code at 0 V)."""
    voltages = [row[0] for row in rows]
    codes = [row[2] for row in rows]
    mean_voltage = statistics.fmean(voltages)
    mean_code = statistics.fmean(codes)
    spread = sum((voltage - mean_voltage) ** 2 for voltage in voltages)
    if spread == 0:
        raise RecordError("every conversion has the same pixel voltage")
    slope = sum((voltage - mean_voltage) * (code - mean_code) for voltage, code in zip(voltages, codes)) / spread
    return slope, mean_code - slope * mean_voltage


# figures

def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.grid(True, color="0.85", linewidth=0.6)
    return pyplot, figure, axes


def save(pyplot, figure, note, path):
    figure.text(0.01, 0.01, note, fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    pyplot.close(figure)
    print(f"  wrote {path} ({os.path.getsize(path) // 1024} kB)")


def plot_gain(records, out):
    runs = bench_runs(records, "gain_vcm", "gain")
    kind = record_kind(runs)
    points = {}
    for corner, parameters, _, run in runs:
        vcm = si_value(parameters["vcm"])
        log = os.path.join(run, "run.log")
        points[(corner, vcm)] = (printed_value(log, "gain_small"), printed_value(log, "gain_large"),
                                 printed_value(log, "output_common_mode"), printed_value(log, "headroom"))
    pyplot, figure, axes = new_figure()
    for corner in CORNERS:
        levels = sorted(vcm for name, vcm in points if name == corner)
        if len(levels) < 2:
            raise RecordError(f"gain_vcm: {corner} has {len(levels)} common-mode points")
        axes.plot(levels, [points[(corner, vcm)][0] for vcm in levels], "o-", color=COLOURS[corner],
                  label=f"{corner}, +-0.5 mV")
        axes.plot(levels, [points[(corner, vcm)][1] for vcm in levels], "s--", color=COLOURS[corner],
                  label=f"{corner}, +-2 mV")
    for corner, vcm in sorted(points):
        small, large, common_mode, headroom = points[(corner, vcm)]
        print(f"  gain {corner} vcm {vcm} V: {small:.3f} at 0.5 mV, {large:.3f} at 2 mV, "
              f"output common mode {common_mode:.3f} V, headroom {headroom:.3f} V")
    axes.axhline(3, color="0.3", linestyle=":", label="specification, at least 3")
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("preamp gain (V/V)")
    highest = max(max(point[0], point[1]) for point in points.values())
    axes.set_ylim(2, max(5, highest + 0.3))
    axes.set_title("Preamp gain against input common mode")
    axes.legend(fontsize=7, ncol=2, loc="lower center")
    save(pyplot, figure, f"make gain-vcm (gain bench), {kind}", os.path.join(out, "gain_vcm.png"))
    return points


def plot_offset(records, out):
    runs = bench_runs(records, "offset_spread/vcm_*", "offset")
    kind = record_kind(runs)
    offsets = {}
    for corner, parameters, sample, run in runs:
        if sample is None:
            raise RecordError(f"{run}: not a mismatch sample")
        offsets.setdefault(si_value(parameters["vcm"]), []).append(printed_value(os.path.join(run, "run.log"), "offset"))
    pyplot, figure, axes = new_figure()
    sigmas = {}
    for vcm in sorted(offsets):
        values = sorted(offsets[vcm])
        sigmas[vcm] = sample_sigma(values)
        print(f"  offset vcm {vcm} V: {len(values)} samples, mean {statistics.fmean(values):.3f} mV, "
              f"sigma {sigmas[vcm]:.3f} mV, from {values[0]:.3f} to {values[-1]:.3f} mV")
        normal = statistics.NormalDist()
        quantiles = [normal.inv_cdf((rank + 0.5) / len(values)) for rank in range(len(values))]
        mean = statistics.fmean(values)
        axes.plot([quantiles[0], quantiles[-1]], [mean + sigmas[vcm] * quantiles[0], mean + sigmas[vcm] * quantiles[-1]],
                  "--", color=COLOURS.get(vcm, "0.3"), linewidth=0.8)
        axes.plot(quantiles, values, "o", color=COLOURS.get(vcm, "0.3"), markersize=4,
                  label=f"vcm {vcm} V: {len(values)} samples, mean {statistics.fmean(values):.2f} mV, "
                        f"sigma {sigmas[vcm]:.2f} mV")
    nominal_runs = bench_runs(records, "offset_nominal", "offset")
    if record_kind(nominal_runs) != kind:
        raise RecordError("offset_nominal: another netlist than the mismatch samples")
    nominal = {}
    for corner, parameters, sample, run in nominal_runs:
        nominal[si_value(parameters["vcm"])] = printed_value(os.path.join(run, "run.log"), "offset")
    if set(nominal) != set(offsets):
        raise RecordError("offset_nominal: not run at the window ends of the samples")
    for vcm in sorted(nominal):
        print(f"  offset vcm {vcm} V without mismatch: {nominal[vcm]:.3f} mV")
        axes.axhline(nominal[vcm], color=COLOURS.get(vcm, "0.3"), linestyle=":", linewidth=1,
                     label=f"vcm {vcm} V without mismatch: {nominal[vcm]:.2f} mV")
    axes.set_xlabel("normal quantile of the sample's rank (dashed: mean + sigma x quantile)")
    axes.set_ylabel("offset (mV)")
    axes.set_title("Offset of the mismatch samples, tt")
    axes.legend(fontsize=7, loc="upper left")
    save(pyplot, figure, f"make offset-spread (offset bench), {kind}",
         os.path.join(out, "offset_spread.png"))
    return {vcm: (offsets[vcm], sigmas[vcm]) for vcm in offsets}


def plot_delay(records, out):
    runs = bench_runs(records, "delay_step", "delay")
    kind = record_kind(runs)
    delays = {}
    for corner, parameters, _, run in runs:
        if corner != "ss_cold":
            raise RecordError(f"{run}: delay record at {corner}, not ss_cold")
        key = (si_value(parameters["vcm"]), si_value(parameters["vstep"]))
        delays[key] = worst_delay(printed_values(os.path.join(run, "run.log"), "delay"))
    for vcm, step in sorted(delays):
        print(f"  delay ss_cold vcm {vcm} V, {step * 1e3:g} mV: {delays[(vcm, step)]:.3f} ns")
    pyplot, figure, axes = new_figure()
    for vcm in sorted({key[0] for key in delays}):
        steps = sorted(step for level, step in delays if level == vcm)
        axes.plot([step * 1e3 for step in steps], [delays[(vcm, step)] for step in steps], "o-",
                  color=COLOURS.get(vcm, "0.3"), label=f"vcm {vcm} V")
    axes.plot([1], [3], "kv", label="specification at 1 mV, at most 3 ns")
    axes.set_xscale("log")
    axes.set_xticks([0.1, 0.3, 1, 3, 10], ["0.1", "0.3", "1", "3", "10"])
    axes.set_xlabel("input difference (mV)")
    axes.set_ylabel("latch to valid output (ns)")
    axes.set_ylim(bottom=0)
    axes.set_title("Decision delay against input difference, ss_cold, worst edge")
    axes.legend(fontsize=7)
    save(pyplot, figure, f"make delay-step (delay bench), {kind}", os.path.join(out, "delay_step.png"))
    return delays


def plot_energy(records, out):
    runs = bench_runs(records, "energy_split", "energy_split")
    power_runs = bench_runs(records, "energy_split", "power")
    kind = record_kind(runs + power_runs)
    split = {}
    pins = {}
    for corner, parameters, _, run in runs:
        log = os.path.join(run, "run.log")
        energies = {name: printed_value(log, name) for name, _ in BLOCKS}
        energy_total(energies)
        split[(corner, si_value(parameters["vcm"]))] = energies
        pins[(corner, si_value(parameters["vcm"]))] = printed_value(log, PINS)
    bench = {}
    for corner, parameters, _, run in power_runs:
        bench[(corner, si_value(parameters["vcm"]))] = printed_value(os.path.join(run, "run.log"), "energy")
    if set(bench) != set(split):
        raise RecordError("energy_split: the power bench ran at other points")
    points = sorted(split, key=lambda point: (CORNERS.index(point[0]), point[1]))
    column = {}
    for point in points:
        check_split_sum(point, split[point], bench[point])
        column[point] = column_energy(bench[point], pins[point])
        parts = ", ".join(f"{name[7:]} {split[point][name]:.3f}" for name, _ in BLOCKS)
        print(f"  energy {point[0]} vcm {point[1]} V: {parts}, sum {energy_total(split[point]):.4f} pJ, "
              f"power bench {bench[point]:.4f} pJ, phase pins {pins[point]:.4f} pJ, "
              f"column {column[point]:.4f} pJ")

    pyplot, figure, axes = new_figure()
    positions = list(range(len(points)))
    base = [0.0] * len(points)
    for (name, label), colour in zip(BLOCKS, ["tab:purple", "tab:blue", "tab:orange", "tab:green", "tab:olive"]):
        heights = [split[point][name] for point in points]
        axes.bar(positions, heights, 0.6, bottom=base, color=colour, label=label)
        base = [low + height for low, height in zip(base, heights)]
    axes.bar(positions, [pins[point] for point in points], 0.6, bottom=base, color="white", edgecolor="0.3",
             hatch="////", label="phase pins, from the sequencer (upper figure)")
    axes.hlines([bench[point] for point in points], [position - 0.38 for position in positions],
                [position + 0.38 for position in positions], colors="k", linewidth=2,
                label="power bench, one supply (lower figure)")
    for position, point in zip(positions, points):
        axes.annotate(f"{column[point]:.2f}\n{bench[point]:.2f}", (position, column[point]),
                      textcoords="offset points", xytext=(0, 3), ha="center", fontsize=7)
    axes.axhline(1.5, color="0.3", linestyle=":", linewidth=1, label="stretch goal, 1.5 pJ")
    axes.set_xticks(positions, [f"{corner}\n{vcm} V" for corner, vcm in points], fontsize=8)
    axes.set_xlim(-0.6, len(points) - 0.4)
    axes.set_ylabel("energy per decision (pJ)")
    axes.set_ylim(0, max(column.values()) * 1.6)
    axes.set_title("Energy per decision by block at 20 MS/s")
    axes.legend(fontsize=7, loc="upper center", ncol=2)
    save(pyplot, figure, f"make energy-split (energy_split and power benches), {kind}",
         os.path.join(out, "energy_split.png"))
    return split, bench, pins


def plot_power_up(records, out):
    runs = bench_runs(records, "vr_power_up", "vr_power_up")
    kind = record_kind(runs)
    pyplot, figure, axes = new_figure()
    settling = {}
    for corner, parameters, _, run in sorted(runs, key=lambda run: CORNERS.index(run[0])):
        log = os.path.join(run, "run.log")
        curve = tagged_rows(log, "curve", 3)
        soft_ends = tagged_rows(log, "soft_end", 3)
        final = printed_value(log, "vr_final")
        settled = settling_time([row[0] for row in soft_ends], [row[1] for row in soft_ends], final, 1e-3)
        settling[corner] = (settled, final, printed_value(log, "ramp_end_us") * 1e-6)
        print(f"  vr {corner}: {final:.4f} V, within 1 mV from {settled * 1e6:.3f} us, "
              f"vdd at 90 % at {settling[corner][2] * 1e6:.3f} us")
        colour = COLOURS[corner]
        axes.plot([row[0] * 1e6 for row in curve], [row[1] for row in curve], ":", color=colour, linewidth=1)
        axes.plot([row[0] * 1e6 for row in curve], [row[2] for row in curve], "-", color=colour, linewidth=0.5,
                  alpha=0.4)
        axes.plot([row[0] * 1e6 for row in soft_ends], [row[1] for row in soft_ends], ".-", color=colour,
                  markersize=3, label=f"{corner}: vr {final:.3f} V, within 1 mV from {settled * 1e6:.2f} us")
        axes.plot([settled * 1e6], [final], "o", color=colour, markerfacecolor="none", markersize=8)
    axes.set_xlabel("time from the start of the supply ramp (us)")
    axes.set_ylabel("vdd (dotted), vr (thin), vr at soft-reset end (V)", fontsize=8)
    axes.set_ylim(bottom=0)
    axes.set_title("vr at power-up from a 1 us vdd ramp")
    axes.legend(fontsize=7, loc="lower right")
    save(pyplot, figure, f"make vr-power-up (vr_power_up bench), {kind}", os.path.join(out, "vr_power_up.png"))
    return settling


def plot_transfer(path, out, name="transfer.png"):
    rows = read_transfer(path)
    slope, intercept = transfer_fit(rows)
    print(f"  transfer: {len(rows)} conversions, {slope / 1e3:.4f} codes/mV, {intercept:.2f} codes at 0 V")
    pyplot, figure, axes = new_figure()
    figure.clear()
    upper, lower = figure.subplots(2, 1, sharex=True, height_ratios=[2, 1])
    seeds = sorted({row[1] for row in rows})
    for seed in seeds:
        own = sorted((row[0], row[2]) for row in rows if row[1] == seed)
        voltages = [point[0] for point in own]
        upper.plot(voltages, [point[1] for point in own], ".-", linewidth=0.6, markersize=3)
        lower.plot(voltages, [point[1] - (slope * point[0] + intercept) for point in own], ".-",
                   linewidth=0.6, markersize=3)
    low = min(row[0] for row in rows)
    high = max(row[0] for row in rows)
    upper.plot([low, high], [slope * low + intercept, slope * high + intercept], "k--", linewidth=0.8,
               label=f"line fit: {slope / 1e3:.3f} codes/mV")
    for axes in (upper, lower):
        axes.grid(True, color="0.85", linewidth=0.6)
    upper.set_ylabel("code")
    upper.set_title(f"Single-slope transfer, {len(seeds)} seeds")
    upper.legend(fontsize=7)
    lower.set_xlabel("pixel voltage (V)")
    lower.set_ylabel("code - fit")
    save(pyplot, figure, f"make conversion ({os.path.relpath(path)}), model", os.path.join(out, name))
    return slope, intercept


PLOTS = {
    "gain": plot_gain,
    "offset": plot_offset,
    "delay": plot_delay,
    "energy": plot_energy,
    "power_up": plot_power_up,
}


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--records", default="build/records")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--transfer", default=None, help="default RECORDS/conversion/transfer.csv")
    parser.add_argument("plots", nargs="*", default=list(PLOTS) + ["transfer"])
    options = parser.parse_args(arguments)
    transfer = options.transfer or os.path.join(options.records, "conversion", "transfer.csv")
    os.makedirs(options.out, exist_ok=True)

    failed = []
    for name in options.plots:
        print(f"== {name}")
        try:
            if name == "transfer":
                plot_transfer(transfer, options.out)
            elif name in PLOTS:
                PLOTS[name](options.records, options.out)
            else:
                raise RecordError(f"no plot named {name}")
        except RecordError as error:
            print(f"  FAILED: {error}")
            failed.append(name)
    if failed:
        print("not plotted: " + ", ".join(failed))
        return 1
    print("all plotted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
