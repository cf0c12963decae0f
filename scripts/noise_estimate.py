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

RELEASE = 50e-9
LEAD_DECISIONS = 6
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


PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
PREAMP = "qcc_pair"
PREAMP_PORTS = ("vdd", "vss", "inp", "inn", "vr", "cs_reset_b", "out_reset_d", "transfer_d",
                "sel_own", "sel_other", "vout_p", "vout_n", "vpre")


def netlist_lines(text):
    """Logical lines of a SPICE netlist, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NgspiceError(f"continuation without a line: {stripped}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_subcircuits(text):
    """Subcircuits as {name: (ports, instances)}, each instance (name, nodes, cell, parameters)."""
    subcircuits = {}
    current = None
    for line in netlist_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise NgspiceError(f"unnamed subcircuit: {line}")
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            current = (fields[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NgspiceError(f".ends without .subckt: {line}")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and keyword.startswith("x"):
            positional = [field for field in fields[1:] if "=" not in field]
            if len(positional) < 2:
                raise NgspiceError(f"instance without nodes: {line}")
            parameters = {}
            for field in fields[1:]:
                key, separator, value = field.partition("=")
                if separator:
                    parameters[key.lower()] = value
            current[2].append((keyword, [node.lower() for node in positional[:-1]],
                               positional[-1].lower(), parameters))
    if current is not None:
        raise NgspiceError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def flatten(subcircuits, top):
    """Primitive instances below top, with their paths and nets named as ngspice names them.

    Nets of the top cell keep their names. An inner net of instance x1 becomes
    x1.net, the name that ngspice probes.
    """
    if top not in subcircuits:
        raise NgspiceError(f"no subcircuit {top} in the netlist")
    devices = []

    def expand(cell, prefix, mapping, depth):
        if depth > 20:
            raise NgspiceError(f"subcircuit {cell} nests too deep")
        ports, instances = subcircuits[cell]
        for name, nodes, child, parameters in instances:
            nets = [mapping.get(node, prefix + node) for node in nodes]
            if child in subcircuits:
                child_ports = subcircuits[child][0]
                if len(child_ports) != len(nets):
                    raise NgspiceError(f"{prefix}{name} has {len(nets)} nodes for {child}'s {len(child_ports)} ports")
                expand(child, f"{prefix}{name}.", dict(zip(child_ports, nets)), depth + 1)
            else:
                devices.append((prefix + name, nets, child, parameters))

    expand(top, "", {port: port for port in subcircuits[top][0]}, 0)
    return devices


def spice_number(text):
    """A SPICE number with its scale suffix, such as 650000u or 4."""
    match = re.fullmatch(r"(" + NUMBER + r")(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise NgspiceError(f"not a number: {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def find_input_devices(netlist_text):
    """Min's fingers of each preamp half, found by their connections.

    Min is the only PMOS of the pair whose well is tied to one of its own
    diffusions (cs_top) rather than to vdd, so the search holds for the schematic
    and for an extracted netlist, whose devices are renumbered. A half is the
    positive one when its Min gate reaches inp through a switch gated by sel_own.
    Returns {"p": half, "n": half}, each half a dict with the nets source, gate
    and drain and the list fingers of (path, parameters).
    """
    subcircuits = parse_subcircuits(netlist_text)
    if PREAMP not in subcircuits:
        raise NgspiceError(f"no subcircuit {PREAMP} in the netlist")
    found_ports = subcircuits[PREAMP][0]
    if len(found_ports) != len(PREAMP_PORTS):
        raise NgspiceError(f"{PREAMP} has {len(found_ports)} ports, not {len(PREAMP_PORTS)}")

    # take the ports by name where the labels carry them, as an extraction may reorder them
    if set(found_ports) == set(PREAMP_PORTS):
        ports = {port: port for port in PREAMP_PORTS}
    else:
        ports = dict(zip(PREAMP_PORTS, found_ports))
    devices = flatten(subcircuits, PREAMP)

    groups = {}
    for path, nets, cell, parameters in devices:
        if cell != PFET or len(nets) != 4:
            continue
        drain, gate, source, body = nets
        if body == ports["vdd"] or body not in (drain, source):
            continue
        if drain == body:
            drain, source = source, drain
        if "w" not in parameters or "l" not in parameters:
            raise NgspiceError(f"input device {path} has no w or l")
        group = groups.setdefault(source, {"source": source, "gate": gate, "drain": drain, "fingers": []})
        if (group["gate"], group["drain"]) != (gate, drain):
            raise NgspiceError(f"fingers on {source} do not share gate and drain")
        group["fingers"].append((path, parameters))
    if len(groups) != 2:
        raise NgspiceError(f"found {len(groups)} input devices with their well on a diffusion, not 2")

    halves = {}
    for group in groups.values():
        for path, nets, cell, parameters in devices:
            if cell != NFET or len(nets) != 4 or nets[1] != ports["sel_own"]:
                continue
            if {nets[0], nets[2]} == {group["gate"], ports["inp"]}:
                side = "p"
            elif {nets[0], nets[2]} == {group["gate"], ports["inn"]}:
                side = "n"
            else:
                continue
            if side in halves:
                raise NgspiceError(f"two input devices reach {side} through sel_own")
            halves[side] = group
    if set(halves) != {"p", "n"}:
        raise NgspiceError("cannot tell the halves apart: no sel_own switch from Min's gate to inp and inn")
    return halves


def total_width(half):
    return sum(spice_number(parameters["w"]) for _, parameters in half["fingers"])


def device_probe(path, quantity):
    return f"@m.{path}.m{PFET}[{quantity}]"


def probe_sum(paths, quantity):
    return " + ".join(device_probe(path, quantity) for path in paths)


def transient_probes(halves, instance="xdut.xpreamp"):
    """Save and naming lines of the transient deck for Min's nets and currents."""
    save = []
    name = []
    for side in ("p", "n"):
        half = halves[side]
        paths = [f"{instance}.{path}" for path, _ in half["fingers"]]
        nets = {role: f"v({instance}.{half[role]})" for role in ("source", "gate", "drain")}
        save.append("save " + " ".join(nets.values()))
        save.append("save " + " ".join(device_probe(path, "id") for path in paths))
        name.append(f"let current_{side} = {probe_sum(paths, 'id')}")
        for role, vector in nets.items():
            name.append(f"let {role}_{side} = {vector}")
    return "\n".join(save), "\n".join(name)


def device_fingers(half):
    """Instance lines of the device deck, one a finger of Min, with its own parameters."""
    lines = []
    for index, (_, parameters) in enumerate(half["fingers"]):
        values = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"xmin{index} drain gate source source {PFET} {values}")
    paths = [f"xmin{index}" for index in range(len(lines))]
    return "\n".join(lines), {quantity: probe_sum(paths, quantity) for quantity in ("id", "gm", "gds")}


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

def run_transient(folder, header, netlist, halves, vcm):
    if not os.path.exists(SEQUENCER):
        raise NgspiceError(f"sequencer not built: {SEQUENCER}")
    drive = read(os.path.join(ROOT, "benches", "sequencer_drive.inc")).replace("$ROOT", ROOT)
    save_min, name_min = transient_probes(halves)
    deck = fill(read(os.path.join(ROOT, "benches", "noise_transient.sp")),
                header=header, netlist=netlist, top=top_level_subcircuit(),
                drive=drive, vcm=vcm, release=RELEASE, lead=LEAD_DECISIONS,
                save_min=save_min, name_min=name_min)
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


def run_device(folder, name, header, netlist, half, bias):
    source, gate, drain = bias
    spectrum_path = os.path.join(folder, name + ".dat")
    fingers, probes = device_fingers(half)
    deck = fill(read(os.path.join(ROOT, "benches", "noise_device.sp")),
                header=header, netlist=netlist, fingers=fingers,
                current=probes["id"], gm=probes["gm"], gds=probes["gds"],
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

    # find Min in the netlist
    halves = find_input_devices(read(netlist))
    half = halves["p"]
    print(f"step 1 of 5: Min is {len(half['fingers'])} finger(s), w={total_width(half):g} in all, "
          f"l={half['fingers'][0][1]['l']}", flush=True)

    # take the operating points from two decisions
    point = run_transient(folder, header, netlist, halves, vcm)
    gain = point["gain"]
    if gain <= 0:
        raise NgspiceError(f"preamp gain {gain:.3g} is not positive")
    print(f"step 2 of 5: transient done, gain {gain:.3f}, Cs {point['cs']*1e15:.1f} fF, "
          f"Cout {point['cout']*1e15:.1f} fF, window {point['window']*1e9:.2f} ns", flush=True)

    # find the slope factor at the end of the soft reset
    soft = run_device(folder, "min_soft_reset", header, netlist, half, point["soft_bias"])
    slope_factor = soft["current"] / (soft["gm"] * thermal_voltage(kelvin))
    print(f"step 3 of 5: soft-reset bias, Id {soft['current']*1e6:.3f} uA "
          f"(transient {point['soft_current']*1e6:.3f} uA), m {slope_factor:.3f}", flush=True)

    # integrate Min's channel noise over the amplify window
    middle = run_device(folder, "min_amplify", header, netlist, half, point["mid_bias"])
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
