#!/usr/bin/env python3
# rodqcc model fit

import math
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import noise_estimate as estimate  # noqa: E402
from noise_estimate import NgspiceError  # noqa: E402

ROOT = estimate.ROOT
SEQUENCER_RTL = os.path.join(ROOT, "rtl", "rodqcc_sequencer.sv")
MODEL_RTL = os.path.join(ROOT, "model", "rodqcc_model.sv")
MODEL_COLUMN = os.path.join(ROOT, "model", "rodqcc_model_column.sv")
MODEL_BENCH = os.path.join(ROOT, "model", "rodqcc_model_gain_tb.sv")

RELEASE = 50e-9
LEAD_DECISIONS = 2
DECISION_PERIOD = 50e-9
TICK = 6.25e-9
INPUT_STEP = 2e-3
HELD_LEVELS = (0.05, 0.25)
LATCH_SMALL = 1e-3
LATCH_LARGE = 10e-3
SLOPE_WINDOW = (2.5e-9, 0.5e-9)
CS_WINDOW_START = 1e-9
STEP_MARGIN = (0.2e-9, 0.3e-9)
CURRENT_WINDOW = 0.2e-9
GAIN_LEAD = 6

MODEL_PARAMETERS = (
    "temperature", "supply", "slope_factor", "sampling_capacitance", "output_capacitance",
    "drain_feedback", "soft_reset_origin", "soft_reset_vsg", "soft_reset_current", "reset_level",
    "cs_reset_delay", "own_input_delay", "other_input_delay", "out_reset_delay",
    "transfer_on_delay", "transfer_off_delay", "latch_aperture", "latch_delay",
    "latch_regeneration", "latch_reference", "latch_offset", "input_offset", "input_noise",
)


class MeasureError(ValueError):
    pass


# waveform measurements

def read_waves(text):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError("wave file has fewer than two points")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"wave file repeats a column name: {' '.join(names)}")
    columns = {name: [] for name in names}
    for fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"wave line has {len(fields)} fields, not {len(names)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"unreadable wave line: {' '.join(fields)}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise MeasureError(f"wave line is not finite: {' '.join(fields)}")
        for name, number in zip(names, numbers):
            columns[name].append(number)
    times = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("wave times do not rise")
    return columns


def column(waves, name):
    values = waves.get(name.lower())
    if values is None:
        raise MeasureError(f"no column {name} in the waves")
    return values


def value_at(times, values, moment):
    """Linear interpolation of a waveform at one moment inside it."""
    if not times[0] <= moment <= times[-1]:
        raise MeasureError(f"{moment:.4g} s is outside the waveform ({times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    fraction = (moment - times[low]) / (times[high] - times[low])
    return values[low] + fraction * (values[high] - values[low])


def crossing(times, values, level, direction, after=None, before=None):
    """First time after a moment at which a waveform crosses a level in one direction.

    direction is "rise" or "fall". Raises when there is no such crossing before the
    limit, so a missing edge never reads as a time.
    """
    if direction not in ("rise", "fall"):
        raise MeasureError(f"unknown direction {direction}")
    start = 0 if after is None else next((index for index, moment in enumerate(times) if moment >= after), None)
    if start is None:
        raise MeasureError(f"no waveform after {after:.4g} s")
    for index in range(max(start, 1), len(times)):
        first, second = values[index - 1], values[index]
        if direction == "rise" and first < level <= second or direction == "fall" and first > level >= second:
            moment = times[index - 1] + (level - first) / (second - first) * (times[index] - times[index - 1])
            if after is not None and moment < after:
                continue
            if before is not None and moment > before:
                break
            return moment
    window = f"after {after:.4g} s" if after is not None else "in the waveform"
    raise MeasureError(f"no {direction} through {level:.4g} {window}")


def integral(times, values, start, end):
    """Trapezoidal integral of a waveform between two moments inside it."""
    if not end > start:
        raise MeasureError(f"integral from {start:.4g} to {end:.4g} s is empty")
    value_at(times, values, start)
    value_at(times, values, end)
    points = [(start, value_at(times, values, start))]
    points += [(moment, value) for moment, value in zip(times, values) if start < moment < end]
    points.append((end, value_at(times, values, end)))
    return sum(0.5 * (a[1] + b[1]) * (b[0] - a[0]) for a, b in zip(points, points[1:]))


def slope(times, values, start, end):
    """Least-squares slope of a waveform over a window, in units per second."""
    points = [(moment, value) for moment, value in zip(times, values) if start <= moment <= end]
    if len(points) < 3:
        raise MeasureError(f"fewer than three points between {start:.4g} and {end:.4g} s")
    mean_time = sum(point[0] for point in points) / len(points)
    mean_value = sum(point[1] for point in points) / len(points)
    spread = sum((point[0] - mean_time) ** 2 for point in points)
    if spread <= 0:
        raise MeasureError("no time spread for a slope")
    return sum((point[0] - mean_time) * (point[1] - mean_value) for point in points) / spread


def mean(values):
    values = list(values)
    if not values:
        raise MeasureError("nothing to average")
    return sum(values) / len(values)


# fit arithmetic

def age_at_gate(held_charge_slope, sampling_capacitance, amplify_time):
    """Age of the decay when the gate steps, from the charge per volt of gate step.

    With vout held, a half delivers q' = Cs*T/(age + T) per volt of gate step over an
    amplify time T, so age = T*(Cs - q')/q'.
    """
    if not 0 < held_charge_slope < sampling_capacitance:
        raise MeasureError(f"charge slope {held_charge_slope:.4g} F is not between 0 and Cs "
                           f"{sampling_capacitance:.4g} F")
    return amplify_time * (sampling_capacitance - held_charge_slope) / held_charge_slope


def drain_feedback(ages, levels, release_lead, slope_voltage):
    """Gate step that one volt on vout acts as, from the ages at two held levels.

    The rise of vout at its release scales the age that it finds by exp(eta*V/(n*UT)),
    and the age then grows for release_lead until the gate steps.
    """
    (age_a, age_b), (level_a, level_b) = ages, levels
    if level_b == level_a:
        raise MeasureError("the two held levels are equal")
    found_a, found_b = age_a - release_lead, age_b - release_lead
    if found_a <= 0 or found_b <= 0:
        raise MeasureError(f"ages {age_a:.4g} and {age_b:.4g} s are not longer than the release lead "
                           f"{release_lead:.4g} s")
    return slope_voltage * math.log(found_b / found_a) / (level_b - level_a)


def ideal_gain(sampling_capacitance, output_capacitance, ratio):
    return 2 * sampling_capacitance / output_capacitance * ratio / (1 + ratio)


def gain_error(model_gain, transistor_gain):
    if not transistor_gain > 0:
        raise MeasureError(f"transistor gain {transistor_gain:.4g} is not positive")
    if not math.isfinite(model_gain):
        raise MeasureError("model gain is not finite")
    return abs(model_gain - transistor_gain) / transistor_gain * 100


def format_parameters(parameters, comment):
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {comment}"]
    for name in MODEL_PARAMETERS:
        value = parameters[name]
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.6e}")
    return "\n".join(lines) + "\n"


# decks

SPICE_SETTINGS = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue")


def write_spice_settings(folder):
    """ngspice start-up file of the run folder, so that every deck runs on one thread."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICE_SETTINGS) + "\n")


def held_top_level():
    """rodqcc with the preamp outputs and out_reset_d brought out as ports."""
    lines = estimate.netlist_lines(estimate.top_level_subcircuit())
    if not lines[0].lower().startswith(".subckt rodqcc "):
        raise NgspiceError("unexpected rodqcc header line")
    lines[0] = lines[0].replace(".subckt rodqcc ", ".subckt rodqcc_held ", 1) + " vout_p vout_n out_reset_d"
    text = "\n".join(lines)
    return re.sub(r"^\.ends rodqcc\b", ".ends rodqcc_held", text, flags=re.M | re.I)


def sequencer_drive():
    sequencer = os.path.join(ROOT, "build", "sequencer", "rodqcc_sequencer.vvp")
    if not os.path.exists(sequencer):
        raise NgspiceError(f"sequencer not built: {sequencer}")
    return estimate.read(os.path.join(ROOT, "benches", "sequencer_drive.inc")).replace("$ROOT", ROOT)


def run_held(folder, header, netlist, halves, vcm):
    waves_path = os.path.join(folder, "held.dat")
    save_min, name_min = estimate.transient_probes(halves)
    deck = estimate.fill(estimate.read(os.path.join(ROOT, "benches", "model_held.sp")),
                         header=header, netlist=netlist, top=held_top_level(), drive=sequencer_drive(),
                         step=f"{INPUT_STEP:g}", release=f"{RELEASE:g}", lead=LEAD_DECISIONS, vcm=vcm,
                         level_a=HELD_LEVELS[0], level_b=HELD_LEVELS[1], waves=waves_path,
                         save_min=save_min, name_min=name_min)
    log = estimate.run_ngspice(folder, "held", deck)
    if "waves written" not in log:
        raise NgspiceError("held: the waves were not written")
    return read_waves(estimate.read(waves_path))


def run_device(folder, header, netlist, half, bias):
    fingers, probes = estimate.device_fingers(half)
    source, gate, drain = bias
    deck = estimate.fill(estimate.read(os.path.join(ROOT, "benches", "model_device.sp")),
                         header=header, netlist=netlist, fingers=fingers, current=probes["id"],
                         gm=probes["gm"], source=f"{source:.6f}", gate=f"{gate:.6f}", drain=f"{drain:.6f}")
    values = estimate.parse_values(estimate.run_ngspice(folder, "device", deck))
    current, transconductance = (abs(value) for value in estimate.require(values, "current", "gm"))
    return current, transconductance


def run_latch(folder, header, netlist, level, output_capacitance):
    waves_path = os.path.join(folder, "latch.dat")
    deck = estimate.fill(estimate.read(os.path.join(ROOT, "benches", "model_latch.sp")),
                         header=header, netlist=netlist, small=f"{LATCH_SMALL:g}", large=f"{LATCH_LARGE:g}",
                         level=f"{level:.5f}", cout=f"{output_capacitance:.4e}", waves=waves_path)
    log = estimate.run_ngspice(folder, "latch", deck)
    if "waves written" not in log:
        raise NgspiceError("latch: the waves were not written")
    return read_waves(estimate.read(waves_path))


def run_transistor_gain(folder, header, netlist):
    """The gain bench itself, with the cells of this run in place of the schematics."""
    deck = estimate.read(os.path.join(ROOT, "benches", "gain.sp"))
    replacements = {
        ".include ../circuits/rodqcc.spice": f".include {header}\n.include {netlist}\n{estimate.top_level_subcircuit()}",
        ".include sequencer_drive.inc": sequencer_drive(),
        ".include headroom.inc": f".include {os.path.join(ROOT, 'benches', 'headroom.inc')}",
    }
    for old, new in replacements.items():
        if deck.count(old) != 1:
            raise NgspiceError(f"gain bench has not exactly one line {old}")
        deck = deck.replace(old, new)
    vdd, vcm = os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_VCM"]
    deck = re.sub(r"^\.param vdd=\S+ vcm=\S+", f".param vdd={vdd} vcm={vcm}", deck, count=1, flags=re.M)
    log = estimate.run_ngspice(folder, "transistor_gain", deck)
    gains = [float(match) for match in re.findall(r"^gain\s*=\s*(" + estimate.NUMBER + r")\s*$", log, re.M)]
    if len(gains) != 2:
        raise NgspiceError(f"transistor gain: {len(gains)} gain lines, not 2")
    return gains


def run_model(folder, parameter_path, vcm, vdd):
    binary = os.path.join(folder, "model_gain.vvp")
    compile_command = ["iverilog", "-g2012", "-Wall", "-o", binary, SEQUENCER_RTL, MODEL_RTL, MODEL_COLUMN, MODEL_BENCH]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise NgspiceError(f"iverilog failed: {(result.stdout + result.stderr).strip()[:500]}")
    result = subprocess.run(["vvp", "-n", binary, f"+rodqcc_params={parameter_path}", f"+vcm={vcm}",
                             f"+vdd={vdd}", f"+lead={GAIN_LEAD}"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "model_gain.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise NgspiceError(f"model run failed: {log.strip()[-500:]}")
    values = estimate.parse_values("\n".join(line for line in log.splitlines() if line.startswith("model_gain")))
    return estimate.require(values, "model_gain_small", "model_gain_large")


# measurement of the held run

def decision_edges(waves, first_latch, index, half_supply):
    """Port and driver edges of one measured decision, in seconds."""
    times = column(waves, "time")

    def edge(name, direction, after, before=None):
        return crossing(times, column(waves, name), half_supply, direction, after, before)

    sample = edge("v(latch)", "rise", first_latch + index * DECISION_PERIOD - 3e-9,
                  first_latch + index * DECISION_PERIOD + 3e-9)
    start = sample - 7 * TICK - 2e-9
    edges = {"sample": sample}
    edges["cs_reset_rise"] = edge("v(cs_reset)", "rise", start)
    edges["cs_reset_fall"] = edge("v(cs_reset)", "fall", edges["cs_reset_rise"])
    edges["cs_reset_b_rise"] = edge("v(xdut.cs_reset_b)", "rise", edges["cs_reset_fall"] - 1e-9)
    edges["transfer_rise"] = edge("v(transfer)", "rise", start)
    edges["transfer_d_rise"] = edge("v(xdut.transfer_d)", "rise", edges["transfer_rise"] - 1e-9)
    edges["out_reset_fall"] = edge("v(out_reset)", "fall", edges["cs_reset_fall"] + TICK)
    edges["out_reset_d_fall"] = edge("v(out_reset_d)", "fall", edges["out_reset_fall"] - 1e-9)
    edges["own_input_rise"] = edge("v(own_input)", "rise", edges["cs_reset_fall"] + TICK)
    edges["sel_own_rise"] = edge("v(xdut.sel_own)", "rise", edges["own_input_rise"] - 1e-9)
    edges["sel_other_fall"] = edge("v(xdut.sel_other)", "fall", edges["own_input_rise"] - 1e-9)
    edges["own_input_fall"] = edge("v(own_input)", "fall", sample - 2e-9)
    edges["sel_own_fall"] = edge("v(xdut.sel_own)", "fall", edges["own_input_fall"] - 1e-9)
    edges["transfer_fall"] = edge("v(transfer)", "fall", sample - 2e-9)
    edges["transfer_d_fall"] = edge("v(xdut.transfer_d)", "fall", edges["transfer_fall"] - 1e-9)
    edges["latch_b_fall"] = edge("v(xdut.latch_b)", "fall", sample - 1e-9)
    reset = column(waves, "v(out_reset_d)")
    supply = 2 * half_supply
    edges["hold_start"] = crossing(times, reset, 0.2 * supply, "fall", edges["out_reset_fall"] - 1e-9)
    edges["hold_end"] = crossing(times, reset, 0.05 * supply, "fall", edges["hold_start"])
    return edges


def measure_held(waves, first_latch, supply, slope_voltage_of):
    """Phase delays, decay, Cs, Cout and the charge per volt of gate step at each held level.

    slope_voltage_of maps the soft-reset bias to n*UT and Min's current by a device run, and is
    called once, with the mean bias.
    """
    times = column(waves, "time")
    half_supply = supply / 2
    decisions = [decision_edges(waves, first_latch, index, half_supply) for index in range(4)]

    delays = {
        "cs_reset_delay": mean(edges["cs_reset_b_rise"] - edges["cs_reset_fall"] for edges in decisions),
        "own_input_delay": mean(edges["sel_own_rise"] - edges["own_input_rise"] for edges in decisions),
        "other_input_delay": mean(edges["sel_own_fall"] - edges["own_input_fall"] for edges in decisions),
        "out_reset_delay": mean(edges["out_reset_d_fall"] - edges["out_reset_fall"] for edges in decisions),
        "transfer_on_delay": mean(edges["transfer_d_rise"] - edges["transfer_rise"] for edges in decisions),
        "transfer_off_delay": mean(edges["transfer_d_fall"] - edges["transfer_fall"] for edges in decisions),
        "latch_aperture": mean(edges["latch_b_fall"] - edges["sample"] for edges in decisions),
    }
    for name, value in delays.items():
        if not 0 < value < 3e-9:
            raise MeasureError(f"{name} of {value * 1e9:.3f} ns is not between 0 and 3 ns")
    for edges in decisions:
        if edges["sel_other_fall"] > edges["sel_own_rise"]:
            raise MeasureError("sel_other falls after sel_own rises")

    # take the soft-reset bias and slope just before the gate steps
    bias = []
    slopes = []
    for edges in decisions:
        window = (edges["sel_other_fall"] - SLOPE_WINDOW[0], edges["sel_other_fall"] - SLOPE_WINDOW[1])
        middle = sum(window) / 2
        for side in ("p", "n"):
            source = value_at(times, column(waves, f"source_{side}"), middle)
            gate = value_at(times, column(waves, f"gate_{side}"), middle)
            drain = value_at(times, column(waves, f"drain_{side}"), middle)
            bias.append((source, gate, drain))
            slopes.append((edges, middle, slope(times, column(waves, f"source_{side}"), *window)))
    mean_bias = tuple(mean(point[index] for point in bias) for index in range(3))
    slope_voltage, soft_current = slope_voltage_of(mean_bias)

    # find the age of the decay just before the gate step
    # This age serves as a check only. The select edges kick Min's floating gate by tens of
    # millivolts around the step, so the age that the amplify phase finds is taken from the
    # held charge below.
    decay_ages = []
    for edges, middle, rate in slopes:
        if rate >= 0:
            raise MeasureError(f"Cs does not fall in the soft reset (slope {rate:.4g} V/s)")
        decay_ages.append(slope_voltage / -rate + (edges["sel_own_rise"] - middle))

    # find Cs from the charge and the fall after the gate step
    sampling = []
    for edges in decisions:
        start, end = edges["sel_own_rise"] + CS_WINDOW_START, edges["sample"]
        for side in ("p", "n"):
            charge = integral(times, column(waves, f"i(vsense_{side})"), start, end)
            fall = value_at(times, column(waves, f"source_{side}"), start) - value_at(times, column(waves, f"source_{side}"), end)
            if fall <= 0 or charge <= 0:
                raise MeasureError(f"no charge or no fall on Cs ({charge:.4g} C, {fall:.4g} V)")
            sampling.append(charge / fall)
    sampling_capacitance = mean(sampling)

    # find Cout from the charge of the held step at each level
    step_charge = {}
    for index, edges in enumerate(decisions):
        start, end = edges["hold_start"] - STEP_MARGIN[0], edges["hold_end"] + STEP_MARGIN[1]
        for side in ("p", "n"):
            current = column(waves, f"i(vsense_{side})")
            drawn = -integral(times, current, start, end)
            later = integral(times, current, end, end + CURRENT_WINDOW) / CURRENT_WINDOW
            step_charge.setdefault(index // 2, []).append(drawn + later * (end - start))
    levels = HELD_LEVELS
    output_capacitance = (mean(step_charge[1]) - mean(step_charge[0])) / (levels[1] - levels[0])
    if output_capacitance <= 0:
        raise MeasureError(f"output capacitance {output_capacitance:.4g} F is not positive")

    # find the charge per volt of gate step at each held level
    charge_slopes = []
    for level_index in range(2):
        plus, minus = decisions[2 * level_index], decisions[2 * level_index + 1]
        charges = {}
        for name, edges in (("plus", plus), ("minus", minus)):
            difference = (value_at(times, column(waves, "v(inp)"), edges["sample"])
                          - value_at(times, column(waves, "v(inn)"), edges["sample"]))
            for side in ("p", "n"):
                charges[(name, side)] = integral(times, column(waves, f"i(vsense_{side})"),
                                                 edges["hold_start"] - STEP_MARGIN[0], edges["sample"])
            charges[(name, "difference")] = difference
        span = charges[("plus", "difference")] - charges[("minus", "difference")]
        if span <= 0:
            raise MeasureError(f"input step {span:.4g} V is not positive")
        per_p = (charges[("minus", "p")] - charges[("plus", "p")]) / span
        per_n = (charges[("plus", "n")] - charges[("minus", "n")]) / span
        charge_slopes.append((per_p + per_n) / 2)

    amplify_time = mean(edges["sample"] - edges["sel_own_rise"] for edges in decisions)
    release_lead = mean(edges["sel_own_rise"] - 0.5 * (edges["hold_start"] + edges["hold_end"]) for edges in decisions)
    held_ages = [age_at_gate(value, sampling_capacitance, amplify_time) for value in charge_slopes]
    feedback = drain_feedback(held_ages, levels, release_lead, slope_voltage)

    # take the age at the gate step with vout at ground, and its origin after the edge
    age = (held_ages[0] - release_lead) * math.exp(-feedback * levels[0] / slope_voltage) + release_lead
    origins = []
    for edges in decisions:
        conducting_from = max(edges["cs_reset_b_rise"], edges["transfer_d_rise"])
        origins.append(delays["cs_reset_delay"] + (edges["sel_own_rise"] - conducting_from) - age)

    soft_end = [value_at(times, column(waves, "v(xdut.vr)"), edges["out_reset_fall"]) for edges in decisions]
    return {
        "delays": delays,
        "slope_voltage": slope_voltage,
        "soft_current": soft_current,
        "soft_vsg": mean_bias[0] - mean_bias[1],
        "bias": mean_bias,
        "age": age,
        "decay_age": mean(decay_ages),
        "origin": mean(origins),
        "sampling_capacitance": sampling_capacitance,
        "output_capacitance": output_capacitance,
        "charge_slopes": charge_slopes,
        "held_ages": held_ages,
        "drain_feedback": feedback,
        "amplify_time": amplify_time,
        "release_lead": release_lead,
        "reset_level": mean(soft_end),
    }


def measure_latch(waves, supply):
    """Delay from latch to out and the latch's aperture, at the small and the large input."""
    times = column(waves, "time")
    latch = column(waves, "v(latch)")
    output = column(waves, "v(out)")
    half_supply = supply / 2
    delays = {}
    for index, (name, direction) in enumerate((("small", "rise"), ("small", "fall"),
                                               ("large", "rise"), ("large", "fall")), start=1):
        clock = crossing(times, latch, half_supply, "rise", 10e-9 + index * 25e-9 - 2e-9)
        edge = crossing(times, output, half_supply, direction, clock, clock + 6e-9)
        delays.setdefault(name, []).append(edge - clock)
    small, large = mean(delays["small"]), mean(delays["large"])
    if not 0 < large < small:
        raise MeasureError(f"latch delay at the large input ({large * 1e9:.3f} ns) is not below "
                           f"that at the small input ({small * 1e9:.3f} ns)")
    return {"latch_delay": large, "latch_regeneration": (small - large) / math.log(LATCH_LARGE / LATCH_SMALL)}


def output_common_mode(sampling_capacitance, output_capacitance, slope_voltage, ratio, feedback_rate):
    return (sampling_capacitance / feedback_rate * slope_voltage
            * math.log(1 + feedback_rate * ratio) / output_capacitance)


def main():
    started = time.time()
    cpu_started = os.times()
    environment = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VCM",
                "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            raise NgspiceError(f"{key} is not set")
        environment[key] = os.environ[key]
    folder = environment["SIGNOFF_DIR"]
    header = environment["SIGNOFF_HEADER"]
    netlist = environment["SIGNOFF_NETLIST"]
    kelvin = float(environment["SIGNOFF_TEMP"]) + 273.15
    vcm = float(environment["SIGNOFF_VCM"])
    supply = float(environment["SIGNOFF_VDD"])
    os.makedirs(folder, exist_ok=True)
    write_spice_settings(folder)
    thermal_voltage = estimate.thermal_voltage(kelvin)

    # find Min in the netlist
    halves = estimate.find_input_devices(estimate.read(netlist))
    print(f"step 1 of 6: Min found, {len(halves['p']['fingers'])} finger(s) a half", flush=True)

    # hold vout at two levels and measure the preamp
    waves = run_held(folder, header, netlist, halves, vcm)
    first_latch = RELEASE + TICK / 2 + 7 * TICK + LEAD_DECISIONS * DECISION_PERIOD
    device = {}

    def slope_voltage_of(bias):
        current, transconductance = run_device(folder, header, netlist, halves["p"], bias)
        device["current"], device["gm"] = current, transconductance
        return current / transconductance, current

    held = measure_held(waves, first_latch, supply, slope_voltage_of)
    slope_factor = held["slope_voltage"] / thermal_voltage
    print(f"step 2 of 6: held run done, n {slope_factor:.3f}, Cs {held['sampling_capacitance'] * 1e15:.1f} fF, "
          f"Cout {held['output_capacitance'] * 1e15:.1f} fF, age at the gate step "
          f"{held['age'] * 1e9:.2f} ns (decay before it {held['decay_age'] * 1e9:.2f} ns), "
          f"drain feedback {held['drain_feedback']:.4f}", flush=True)

    # time the latch
    ratio = held["amplify_time"] / held["age"]
    feedback_rate = 1 + held["drain_feedback"] * held["sampling_capacitance"] / held["output_capacitance"]
    level = output_common_mode(held["sampling_capacitance"], held["output_capacitance"],
                               held["slope_voltage"], ratio, feedback_rate)
    latch = measure_latch(run_latch(folder, header, netlist, level, held["output_capacitance"]), supply)
    print(f"step 3 of 6: latch delay {latch['latch_delay'] * 1e9:.3f} ns at {LATCH_LARGE * 1e3:g} mV, "
          f"regeneration {latch['latch_regeneration'] * 1e12:.1f} ps", flush=True)

    # write the parameter file
    parameters = dict(held["delays"])
    parameters.update(latch)
    parameters.update({
        "temperature": kelvin,
        "supply": supply,
        "slope_factor": slope_factor,
        "sampling_capacitance": held["sampling_capacitance"],
        "output_capacitance": held["output_capacitance"],
        "drain_feedback": held["drain_feedback"],
        "soft_reset_origin": held["origin"],
        "soft_reset_vsg": held["soft_vsg"],
        "soft_reset_current": held["soft_current"],
        "reset_level": held["reset_level"],
        "latch_reference": LATCH_LARGE,
        "latch_offset": 0.0,
        "input_offset": 0.0,
        "input_noise": 0.0,
    })
    parameter_path = os.path.join(folder, "model_params.txt")
    with open(parameter_path, "w") as handle:
        handle.write(format_parameters(parameters, f"rodqcc model parameters at {environment['SIGNOFF_CORNER']}, "
                                                   f"vcm {vcm:g} V, written by scripts/model_fit.py"))
    print(f"step 4 of 6: parameters written to {parameter_path}", flush=True)

    # run the model on the gain bench's inputs
    model_small, model_large = run_model(folder, parameter_path, vcm, supply)
    print(f"step 5 of 6: model gain {model_small:.4f} at 0.5 mV, {model_large:.4f} at 2 mV", flush=True)

    # run the gain bench on transistors, for comparison only
    transistor_small, transistor_large = run_transistor_gain(folder, header, netlist)
    print(f"step 6 of 6: transistor gain {transistor_small:.4f} at 0.5 mV, {transistor_large:.4f} at 2 mV",
          flush=True)

    errors = [gain_error(model_small, transistor_small), gain_error(model_large, transistor_large)]
    children = os.times()
    cpu = (children.children_user - cpu_started.children_user + children.children_system
           - cpu_started.children_system + children.user - cpu_started.user)

    print("Model fitted to block runs of this netlist; the transistor gain is the gain bench's.")
    print(f"gain_error = {max(errors):.3f}")
    print(f"gain_error_small = {errors[0]:.3f}")
    print(f"gain_error_large = {errors[1]:.3f}")
    print(f"model_gain = {model_small:.4f}")
    print(f"model_gain_large = {model_large:.4f}")
    print(f"transistor_gain = {transistor_small:.4f}")
    print(f"transistor_gain_large = {transistor_large:.4f}")
    print(f"ideal_gain = {ideal_gain(held['sampling_capacitance'], held['output_capacitance'], ratio):.4f}")
    print(f"slope_factor = {slope_factor:.4f}")
    print(f"cs_ff = {held['sampling_capacitance'] * 1e15:.2f}")
    print(f"cout_ff = {held['output_capacitance'] * 1e15:.2f}")
    print(f"ratio = {ratio:.4f}")
    print(f"drain_feedback = {held['drain_feedback']:.5f}")
    print(f"age_ns = {held['age'] * 1e9:.3f}")
    print(f"decay_age_ns = {held['decay_age'] * 1e9:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"run time {time.time() - started:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (NgspiceError, ValueError, OSError, KeyError) as error:
        print(f"model fit failed: {error}", file=sys.stderr)
        sys.exit(1)
