#!/usr/bin/env python3
# rodqcc noise estimate

import math
import os
import re
import subprocess
import sys
import time

BOLTZMANN = 1.380649e-23
ELECTRON_CHARGE = 1.602176634e-19

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEQUENCER = os.path.join(ROOT, "build", "sequencer", "rodqcc_sequencer.vvp")

RELEASE = 1e-6
INPUT_STEP = 2e-3
FREQUENCY_START = 1e3
FREQUENCY_STOP = 100e9
NOISE_POINTS_PER_DECADE = 50
GRID_POINTS_PER_DECADE = 5000
LATCH_MID_LEVELS = (0.2, 0.4)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(" + NUMBER + r")\s*$")
LOG_FAULTS = re.compile(r"error|failed|no such vector|not available|singular|timestep too small"
                        r"|aborted|unknown subckt|unable to find", re.IGNORECASE)
LOG_NOTES = re.compile(r"^\s*Warning: (Dynamic )?gmin stepping failed|^\s*Warning: source stepping failed",
                       re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


# arithmetic

def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / ELECTRON_CHARGE


def ktc_noise(capacitance, kelvin, factor=1.0):
    """Rms voltage of factor*kT/C, in volts."""
    if capacitance <= 0:
        raise ValueError(f"capacitance must be positive, got {capacitance}")
    return math.sqrt(factor * BOLTZMANN * kelvin / capacitance)


def soft_reset_noise(sampling_capacitance, slope_factor, kelvin):
    """Input-referred soft-reset noise of the pair.

    Each Cs keeps m*kT/(2*Cs) after the soft reset (charge-injection cell
    dissertation, chapter 2, soft-reset noise analysis). Each half carries half
    the differential gain, so the pair refers m*kT/(4*Cs) to its input.
    """
    return ktc_noise(sampling_capacitance, kelvin, slope_factor / 4)


def output_reset_noise(output_capacitance, gain, kelvin):
    """Input-referred noise of kT/Cout left on both outputs."""
    return ktc_noise(output_capacitance, kelvin, 2.0) / gain


def window_weight(frequency, window, loop_time=None):
    """Squared magnitude of the charge weighting over a window, in s^2.

    Without loop_time the charge is the plain integral of the current over the
    window, (sin(pi f T)/(pi f))^2. With loop_time, each current sample is
    weighted by exp(-(T - t)/loop_time), which is how the sampling capacitor
    on Min's source takes back part of a current fluctuation.
    """
    if frequency == 0:
        if loop_time is None:
            return window * window
        return (loop_time * (1 - math.exp(-window / loop_time))) ** 2
    omega = 2 * math.pi * frequency
    if loop_time is None:
        return (math.sin(math.pi * frequency * window) / (math.pi * frequency)) ** 2
    decay = math.exp(-window / loop_time)
    numerator = 1 + decay * decay - 2 * decay * math.cos(omega * window)
    return numerator / (1 / (loop_time * loop_time) + omega * omega)


def log_grid(start, stop, points_per_decade):
    if not 0 < start < stop:
        raise ValueError(f"bad frequency range {start} to {stop}")
    count = int(math.ceil(math.log10(stop / start) * points_per_decade))
    return [start * (stop / start) ** (index / count) for index in range(count + 1)]


def interpolate_log(points, frequency):
    """Log-log interpolation of a sorted (frequency, density) list."""
    low = 0
    high = len(points) - 1
    if frequency < points[0][0] * (1 - 1e-9) or frequency > points[-1][0] * (1 + 1e-9):
        raise ValueError(f"{frequency:g} Hz is outside the simulated spectrum")
    while high - low > 1:
        middle = (low + high) // 2
        if points[middle][0] <= frequency:
            low = middle
        else:
            high = middle
    (f0, s0), (f1, s1) = points[low], points[high]
    if frequency <= f0 or f1 == f0:
        return s0
    if s0 <= 0 or s1 <= 0:
        return s0 + (s1 - s0) * (frequency - f0) / (f1 - f0)
    fraction = math.log(frequency / f0) / math.log(f1 / f0)
    return s0 * (s1 / s0) ** fraction


def weighted_integral(spectrum, window, start=FREQUENCY_START, stop=FREQUENCY_STOP,
                      points_per_decade=GRID_POINTS_PER_DECADE, loop_time=None):
    """Integral of a one-sided power spectrum times the window weight, trapezoid in f.

    spectrum is a sorted list of (frequency, power density) or a function of
    frequency. The fine grid resolves the ripple of the weight up to many times 1/T.
    """
    if callable(spectrum):
        density = spectrum
    else:
        points = sorted(spectrum)
        if len(points) < 2:
            raise ValueError("spectrum needs at least two points")
        density = lambda frequency: interpolate_log(points, frequency)
    grid = log_grid(start, stop, points_per_decade)
    values = [density(f) * window_weight(f, window, loop_time) for f in grid]
    total = 0.0
    for index in range(1, len(grid)):
        total += 0.5 * (values[index] + values[index - 1]) * (grid[index] - grid[index - 1])
    return total


def root_sum_square(terms):
    terms = list(terms)
    if not terms:
        raise ValueError("no terms to add")
    for term in terms:
        if term is None or not math.isfinite(term):
            raise ValueError(f"term is not a finite number: {term}")
    return math.sqrt(sum(term * term for term in terms))


# ngspice output

def check_log(text, returncode=0):
    """Raise NgspiceError on a nonzero exit or any error line in the log."""
    # A failed gmin step is a note on the way to the operating point. If the point
    # is not found at all, ngspice reports other errors.
    faults = [line.strip() for line in text.splitlines()
              if LOG_FAULTS.search(line) and not LOG_NOTES.search(line)]
    if returncode != 0 or faults:
        detail = "; ".join(faults[:5]) or f"exit code {returncode}"
        raise NgspiceError(detail)


def parse_values(text, after=None):
    """Collect 'name = number' lines, from the line after a marker when one is given.

    A name printed twice must agree with itself.
    """
    lines = text.splitlines()
    if after is not None:
        marks = [index for index, line in enumerate(lines) if line.strip() == after]
        if not marks:
            raise NgspiceError(f"no '{after}' line in the output")
        lines = lines[marks[-1] + 1:]
    values = {}
    for line in lines:
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, number = match.group(1).lower(), float(match.group(2))
        if name in values and not math.isclose(values[name], number, rel_tol=1e-6, abs_tol=1e-30):
            raise NgspiceError(f"{name} printed as both {values[name]} and {number}")
        values[name] = number
    return values


def require(values, *names):
    found = []
    for name in names:
        number = values.get(name.lower())
        if number is None:
            raise NgspiceError(f"missing value {name}")
        if not math.isfinite(number):
            raise NgspiceError(f"{name} is not finite")
        found.append(number)
    return found if len(found) > 1 else found[0]


def parse_spectrum(text, square=True):
    """Read a wrdata file of one noise vector into (frequency, power density) pairs."""
    points = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise NgspiceError(f"unexpected spectrum line: {line.strip()}")
        try:
            frequency, density = float(fields[0]), float(fields[1])
        except ValueError:
            raise NgspiceError(f"unexpected spectrum line: {line.strip()}") from None
        if not (math.isfinite(frequency) and math.isfinite(density)) or frequency <= 0 or density < 0:
            raise NgspiceError(f"bad spectrum point: {line.strip()}")
        points.append((frequency, density * density if square else density))
    if len(points) < 2:
        raise NgspiceError("spectrum has fewer than two points")
    return sorted(points)


def device_parameters(netlist_text, name="XMin", model="sky130_fd_pr__pfet_01v8"):
    """Instance parameters of Min, as a dict that must hold w and l."""
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or fields[0].lower() != name.lower() or model not in fields:
            continue
        parameters = {}
        for field in fields[fields.index(model) + 1:]:
            key, separator, value = field.partition("=")
            if separator:
                parameters[key.lower()] = value
        if "w" in parameters and "l" in parameters:
            return parameters
    raise NgspiceError(f"no {name} line with w and l in the netlist")


# decks

def fill(template, **fields):
    text = template
    for key, value in fields.items():
        text = text.replace(f"@{key.upper()}@", str(value))
    leftover = re.findall(r"@[A-Z_]+@", text)
    if leftover:
        raise ValueError(f"unfilled fields {sorted(set(leftover))}")
    return text


def read(path):
    with open(path) as handle:
        return handle.read()


def top_level_subcircuit():
    text = read(os.path.join(ROOT, "circuits", "rodqcc.spice"))
    match = re.search(r"^\.subckt rodqcc\b.*?^\.ends rodqcc\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise NgspiceError("no rodqcc subcircuit in circuits/rodqcc.spice")
    return match.group(0)


def run_ngspice(folder, name, deck):
    deck_path = os.path.join(folder, name + ".sp")
    log_path = os.path.join(folder, name + ".log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(log)
    try:
        check_log(log, result.returncode)
    except NgspiceError as error:
        raise NgspiceError(f"{name}: {error} (see {log_path})") from None
    return log


# steps

def run_transient(folder, header, netlist, vcm):
    if not os.path.exists(SEQUENCER):
        raise NgspiceError(f"sequencer not built: {SEQUENCER}")
    drive = read(os.path.join(ROOT, "benches", "sequencer_drive.inc")).replace("$ROOT", ROOT)
    deck = fill(read(os.path.join(ROOT, "benches", "noise_transient.sp")),
                header=header, netlist=netlist, top=top_level_subcircuit(),
                drive=drive, vcm=vcm, release=RELEASE)
    values = parse_values(run_ngspice(folder, "transient", deck), after="results")

    gain = (require(values, "vdiff_end_d0") - require(values, "vdiff_end_d1")) / (2 * INPUT_STEP)
    halves = [(side, tag) for tag in ("d0", "d1") for side in ("p", "n")]

    def mean(name):
        return sum(require(values, f"{name}_{side}_{tag}") for side, tag in halves) / len(halves)

    sampling = [abs(require(values, f"charge_{side}_{tag}") / require(values, f"source_step_{side}_{tag}"))
                for side, tag in halves]
    output = [abs(require(values, f"charge_{side}_{tag}") / require(values, f"out_step_{side}_{tag}"))
              for side, tag in halves]
    loop = [abs(require(values, f"mid_current_{side}_{tag}") / require(values, f"current_slope_{side}_{tag}"))
            for side, tag in halves]

    headroom = min(require(values, f"soft_vr_{tag}")
                   - max(require(values, f"soft_source_p_{tag}"), require(values, f"soft_source_n_{tag}"))
                   for tag in ("d0", "d1"))

    return {
        "gain": gain,
        "headroom": headroom,
        "cs": sum(sampling) / len(sampling),
        "cout": sum(output) / len(output),
        "vcap_dc": mean("soft_source"),
        "soft_bias": (mean("soft_source"), mean("soft_gate"), mean("soft_drain")),
        "soft_current": abs(mean("soft_current")),
        "mid_bias": (mean("mid_source"), mean("mid_gate"), mean("mid_drain")),
        "mid_current": abs(mean("mid_current")),
        "loop_time": sum(loop) / len(loop),
        "window": (require(values, "window_d0") + require(values, "window_d1")) / 2,
        "latch_input": (require(values, "common_end_d0") + require(values, "common_end_d1")) / 2,
        "latch_time": (require(values, "latch_time_d0") + require(values, "latch_time_d1")) / 2,
    }


def run_device(folder, name, header, netlist, parameters, bias):
    source, gate, drain = bias
    spectrum_path = os.path.join(folder, name + ".dat")
    deck = fill(read(os.path.join(ROOT, "benches", "noise_device.sp")),
                header=header, netlist=netlist,
                parameters=" ".join(f"{key}={value}" for key, value in parameters.items()),
                source=f"{source:.6f}", gate=f"{gate:.6f}", drain=f"{drain:.6f}",
                points=NOISE_POINTS_PER_DECADE, fstart=f"{FREQUENCY_START:g}",
                fstop=f"{FREQUENCY_STOP:g}", spectrum=spectrum_path)
    values = parse_values(run_ngspice(folder, name, deck))
    current, gm, gds = (abs(value) for value in require(values, "current", "gm", "gds"))
    return {"current": current, "gm": gm, "gds": gds,
            "spectrum": parse_spectrum(read(spectrum_path))}


def run_latch(folder, header, netlist, level, mid):
    name = f"latch_mid_{mid:g}"
    spectrum_path = os.path.join(folder, name + ".dat")
    deck = fill(read(os.path.join(ROOT, "benches", "noise_latch.sp")),
                header=header, netlist=netlist, input=f"{level:.6f}", mid=mid,
                points=NOISE_POINTS_PER_DECADE, fstart=f"{FREQUENCY_START:g}",
                fstop=f"{FREQUENCY_STOP:g}", spectrum=spectrum_path)
    values = parse_values(run_ngspice(folder, name, deck))
    require(values, "tail")
    return parse_spectrum(read(spectrum_path))


def main():
    started = time.time()
    environment = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VCM"):
        if not os.environ.get(key):
            raise NgspiceError(f"{key} is not set")
        environment[key] = os.environ[key]
    folder = environment["SIGNOFF_DIR"]
    header = environment["SIGNOFF_HEADER"]
    netlist = environment["SIGNOFF_NETLIST"]
    kelvin = float(environment["SIGNOFF_TEMP"]) + 273.15
    vcm = float(environment["SIGNOFF_VCM"])
    os.makedirs(folder, exist_ok=True)

    # read Min's size
    parameters = device_parameters(read(netlist))
    print(f"step 1 of 5: Min is w={parameters['w']} l={parameters['l']}", flush=True)

    # take the operating points from two decisions
    point = run_transient(folder, header, netlist, vcm)
    gain = point["gain"]
    if gain <= 0:
        raise NgspiceError(f"preamp gain {gain:.3g} is not positive")
    print(f"step 2 of 5: transient done, gain {gain:.3f}, Cs {point['cs']*1e15:.1f} fF, "
          f"Cout {point['cout']*1e15:.1f} fF, window {point['window']*1e9:.2f} ns", flush=True)

    # find the slope factor at the end of the soft reset
    soft = run_device(folder, "min_soft_reset", header, netlist, parameters, point["soft_bias"])
    slope_factor = soft["current"] / (soft["gm"] * thermal_voltage(kelvin))
    print(f"step 3 of 5: soft-reset bias, Id {soft['current']*1e6:.3f} uA "
          f"(transient {point['soft_current']*1e6:.3f} uA), m {slope_factor:.3f}", flush=True)

    # integrate Min's channel noise over the amplify window
    middle = run_device(folder, "min_amplify", header, netlist, parameters, point["mid_bias"])
    window = point["window"]
    charge_held = math.sqrt(weighted_integral(middle["spectrum"], window))
    charge_loop = math.sqrt(weighted_integral(middle["spectrum"], window, loop_time=point["loop_time"]))
    noise_min = math.sqrt(2) * charge_held / (point["cout"] * gain)
    noise_min_loop = math.sqrt(2) * charge_loop / (point["cout"] * gain)
    loop_time_op = point["cs"] / (middle["gm"] + middle["gds"])
    print(f"step 4 of 5: mid-amplify bias, Id {middle['current']*1e6:.3f} uA "
          f"(transient {point['mid_current']*1e6:.3f} uA), charge noise {charge_held/ELECTRON_CHARGE:.0f} e", flush=True)

    # refer the latch noise to its input
    latch_window = point["latch_time"]
    if latch_window <= 0:
        raise NgspiceError(f"latch integration time {latch_window:.3g} is not positive")
    latch_levels = []
    for mid in LATCH_MID_LEVELS:
        spectrum = run_latch(folder, header, netlist, point["latch_input"], mid)
        latch_levels.append(math.sqrt(weighted_integral(spectrum, latch_window)) / latch_window)
    noise_latch_input = max(latch_levels)
    print(f"step 5 of 5: latch {noise_latch_input*1e6:.0f} uV rms at its input over "
          f"{latch_window*1e12:.0f} ps", flush=True)

    # add the terms
    terms = {
        "noise_soft_reset": soft_reset_noise(point["cs"], slope_factor, kelvin),
        "noise_out_reset": output_reset_noise(point["cout"], gain, kelvin),
        "noise_min": noise_min,
        "noise_latch": noise_latch_input / gain,
    }
    total = root_sum_square(terms.values())
    total_loop = root_sum_square([terms["noise_soft_reset"], terms["noise_out_reset"],
                                  noise_min_loop, terms["noise_latch"]])

    print("Estimate from .noise snapshots and kT/C, not a periodic noise analysis.")
    print(f"noise = {total*1e6:.2f}")
    for name, value in terms.items():
        print(f"{name} = {value*1e6:.2f}")
    print(f"noise_min_loop = {noise_min_loop*1e6:.2f}")
    print(f"noise_loop = {total_loop*1e6:.2f}")
    print(f"gain = {gain:.4f}")
    print(f"cs_ff = {point['cs']*1e15:.2f}")
    print(f"cout_ff = {point['cout']*1e15:.2f}")
    print(f"slope_factor = {slope_factor:.4f}")
    print(f"vcap_dc = {point['vcap_dc']:.4f}")
    print(f"headroom = {point['headroom']:.4f}")
    print(f"loop_time_ns = {point['loop_time']*1e9:.2f}")
    print(f"loop_time_op_ns = {loop_time_op*1e9:.2f}")
    print(f"latch_time_ps = {latch_window*1e12:.1f}")
    print(f"run time {time.time() - started:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (NgspiceError, ValueError, OSError) as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        sys.exit(1)
