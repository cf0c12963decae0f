# rodqcc model and fit helpers

import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_fit as fit  # noqa: E402

NOMINAL = os.path.join(ROOT, "tests", "cases", "model_params_nominal.txt")
SOURCES = [os.path.join(ROOT, "rtl", "rodqcc_sequencer.sv"),
           os.path.join(ROOT, "model", "rodqcc_model.sv"),
           os.path.join(ROOT, "model", "rodqcc_model_column.sv"),
           os.path.join(ROOT, "model", "rodqcc_model_gain_tb.sv")]
TICK = 6.25e-9


def read_nominal():
    values = {}
    with open(NOMINAL) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                name, value = line.split()
                values[name] = float(value)
    return values


def expected_gain(values):
    """Small-signal gain of the model's equations for the sequencer's tick table."""
    rate = 1 + values["drain_feedback"] * values["sampling_capacitance"] / values["output_capacitance"]
    amplify = 4 * TICK - values["own_input_delay"]
    age = (values["cs_reset_delay"] - values["soft_reset_origin"]
           + 2 * TICK + values["out_reset_delay"] - values["transfer_on_delay"]
           + rate * (values["own_input_delay"] - values["out_reset_delay"]))
    return 2 * values["sampling_capacitance"] / values["output_capacitance"] * amplify / (age + rate * amplify)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    binary = str(tmp_path_factory.mktemp("model") / "gain_tb.vvp")
    print("compiling the model gain testbench", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", binary] + SOURCES,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return binary


def run_bench(binary, parameters, *extra):
    print(f"running the model with {os.path.basename(parameters)} {' '.join(extra)}", flush=True)
    result = subprocess.run(["vvp", "-n", binary, f"+rodqcc_params={parameters}", "+vcm=0.15",
                             "+source_time_constant=0", *extra], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figures(log):
    decisions = [int(value) for value in re.findall(r"^decision_\d+ = (\d)", log, re.M)]
    gains = {name: float(value) for name, value in re.findall(r"^(model_gain_\w+) = (\S+)", log, re.M)}
    return decisions, gains


def write_parameters(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value!r}\n")


# model

def test_known_input_gives_known_decision_and_gain(bench):
    code, log = run_bench(bench, NOMINAL)
    assert code == 0, log
    decisions, gains = figures(log)
    assert decisions == [1, 0, 1, 0]
    gain = expected_gain(read_nominal())
    assert 4.5 < gain < 5.0
    assert gains["model_gain_small"] == pytest.approx(gain, rel=0.005)
    assert gains["model_gain_large"] == pytest.approx(gain, rel=0.005)


def test_without_drain_feedback_the_ideal_formula_holds(bench, tmp_path):
    values = read_nominal()
    values["drain_feedback"] = 0.0
    path = tmp_path / "no_feedback.txt"
    write_parameters(path, values)
    code, log = run_bench(bench, str(path))
    assert code == 0, log
    _, gains = figures(log)
    amplify = 4 * TICK - values["own_input_delay"]
    age = (values["cs_reset_delay"] - values["soft_reset_origin"] + 2 * TICK + values["own_input_delay"]
           - values["transfer_on_delay"])
    ideal = fit.ideal_gain(values["sampling_capacitance"], values["output_capacitance"], amplify / age)
    assert gains["model_gain_small"] == pytest.approx(ideal, rel=0.005)
    assert gains["model_gain_small"] > expected_gain(read_nominal()) * 1.05


def test_swapped_inputs_flip_the_decisions(bench):
    code, log = run_bench(bench, NOMINAL, "+swap=1")
    assert code == 0, log
    decisions, gains = figures(log)
    assert decisions == [0, 1, 0, 1]
    assert gains["model_gain_small"] == pytest.approx(expected_gain(read_nominal()), rel=0.005)


def test_missing_parameter_file_fails(bench, tmp_path):
    code, log = run_bench(bench, str(tmp_path / "absent.txt"))
    assert code != 0
    assert "cannot open parameter file" in log


def test_missing_parameter_fails(bench, tmp_path):
    values = read_nominal()
    del values["output_capacitance"]
    path = tmp_path / "short.txt"
    write_parameters(path, values)
    code, log = run_bench(bench, str(path))
    assert code != 0
    assert "output_capacitance missing" in log


def test_garbled_parameter_line_fails(bench, tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(open(NOMINAL).read() + "slope_factor\n")
    code, log = run_bench(bench, str(path))
    assert code != 0
    assert "unreadable line" in log


# waveform helpers

RAMP_TIMES = [index * 1e-9 for index in range(11)]
RAMP = [0.1 * index for index in range(11)]
TRIANGLE = [0.1 * index for index in range(6)] + [0.1 * (10 - index) for index in range(6, 11)]


def test_crossing_of_a_ramp():
    assert fit.crossing(RAMP_TIMES, RAMP, 0.45, "rise") == pytest.approx(4.5e-9)
    with pytest.raises(fit.MeasureError):
        fit.crossing(RAMP_TIMES, RAMP, 0.45, "fall")


def test_crossing_tells_the_edges_apart():
    assert fit.crossing(RAMP_TIMES, TRIANGLE, 0.25, "rise") == pytest.approx(2.5e-9)
    assert fit.crossing(RAMP_TIMES, TRIANGLE, 0.25, "fall") == pytest.approx(7.5e-9)
    with pytest.raises(fit.MeasureError):
        fit.crossing(RAMP_TIMES, TRIANGLE, 0.25, "rise", after=3e-9)
    with pytest.raises(fit.MeasureError):
        fit.crossing(RAMP_TIMES, TRIANGLE, 0.25, "fall", before=6e-9)


def test_value_at_and_outside():
    assert fit.value_at(RAMP_TIMES, RAMP, 2.25e-9) == pytest.approx(0.225)
    with pytest.raises(fit.MeasureError):
        fit.value_at(RAMP_TIMES, RAMP, 11e-9)


def test_integral_of_a_ramp():
    # 0.1 V/ns from 2 to 6 ns: a mean of 0.4 V over 4 ns
    assert fit.integral(RAMP_TIMES, RAMP, 2e-9, 6e-9) == pytest.approx(1.6e-9)
    assert fit.integral(RAMP_TIMES, RAMP, 2.5e-9, 3e-9) == pytest.approx(0.1375e-9)
    with pytest.raises(fit.MeasureError):
        fit.integral(RAMP_TIMES, RAMP, 6e-9, 2e-9)


def test_slope_has_its_sign():
    assert fit.slope(RAMP_TIMES, RAMP, 1e-9, 5e-9) == pytest.approx(1e8)
    assert fit.slope(RAMP_TIMES, TRIANGLE, 6e-9, 10e-9) == pytest.approx(-1e8)


def test_read_waves():
    text = "time v(a) i(vsense_p)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n"
    waves = fit.read_waves(text)
    assert fit.column(waves, "V(A)") == [1.0, 3.0, 5.0]
    assert fit.column(waves, "time") == [0.0, 1e-9, 2e-9]


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n0 1\n",
    "time v(a)\n0 1\n1e-9 x\n",
    "time v(a)\n0 1\n1e-9\n",
    "time v(a)\n0 1\n0 2\n",
    "time v(a)\n0 1\n1e-9 nan\n",
    "time v(a) v(a)\n0 1 1\n1e-9 2 2\n",
])
def test_garbled_waves_fail(text):
    with pytest.raises(fit.MeasureError):
        fit.read_waves(text)


def test_missing_column_fails():
    waves = fit.read_waves("time v(a)\n0 1\n1e-9 2\n")
    with pytest.raises(fit.MeasureError):
        fit.column(waves, "v(b)")


# fit arithmetic

def test_age_from_held_charge():
    # q' = Cs*T/(age + T): 250 fF, 25 ns and 12.5 ns give 166.7 fF
    charge_slope = 250e-15 * 25e-9 / (12.5e-9 + 25e-9)
    assert fit.age_at_gate(charge_slope, 250e-15, 25e-9) == pytest.approx(12.5e-9)
    with pytest.raises(fit.MeasureError):
        fit.age_at_gate(300e-15, 250e-15, 25e-9)
    with pytest.raises(fit.MeasureError):
        fit.age_at_gate(-1e-15, 250e-15, 25e-9)


def test_drain_feedback_from_two_levels():
    slope_voltage = 0.04
    lead = 0.3e-9
    base = 12e-9
    ages = [base * math.exp(0.05 * level / slope_voltage) + lead for level in (0.05, 0.25)]
    assert fit.drain_feedback(ages, (0.05, 0.25), lead, slope_voltage) == pytest.approx(0.05)
    assert fit.drain_feedback(ages[::-1], (0.05, 0.25), lead, slope_voltage) == pytest.approx(-0.05)
    with pytest.raises(fit.MeasureError):
        fit.drain_feedback(ages, (0.1, 0.1), lead, slope_voltage)
    with pytest.raises(fit.MeasureError):
        fit.drain_feedback([0.1e-9, 1e-9], (0.05, 0.25), lead, slope_voltage)


def test_ideal_gain():
    assert fit.ideal_gain(225e-15, 60e-15, 2.0) == pytest.approx(5.0)


def test_gain_error_is_relative_to_the_transistors():
    assert fit.gain_error(4.4, 4.0) == pytest.approx(10.0)
    assert fit.gain_error(3.6, 4.0) == pytest.approx(10.0)
    assert fit.gain_error(4.0, 4.4) == pytest.approx(9.0909, rel=1e-4)
    with pytest.raises(fit.MeasureError):
        fit.gain_error(4.0, 0.0)
    with pytest.raises(fit.MeasureError):
        fit.gain_error(float("nan"), 4.0)


def test_parameter_file_lists_every_parameter():
    values = read_nominal()
    text = fit.format_parameters(values, "test")
    assert text.splitlines()[0] == "# test"
    assert len(text.splitlines()) == len(fit.MODEL_PARAMETERS) + 1
    del values["slope_factor"]
    with pytest.raises(fit.MeasureError):
        fit.format_parameters(values, "test")
    values = read_nominal()
    values["output_capacitance"] = float("inf")
    with pytest.raises(fit.MeasureError):
        fit.format_parameters(values, "test")


def test_nominal_file_holds_every_parameter():
    assert set(read_nominal()) == set(fit.MODEL_PARAMETERS)


# held top level

def test_held_top_level_brings_out_three_ports():
    ports = fit.estimate.parse_subcircuits(fit.estimate.top_level_subcircuit())["rodqcc"][0]
    held = fit.estimate.parse_subcircuits(fit.held_top_level())["rodqcc_held"][0]
    assert "vpre" in ports
    assert held == ports + ["vout_p", "vout_n", "out_reset_d"]


def test_held_ports_follow_a_continued_header(monkeypatch):
    top = ".subckt rodqcc vdd vss inp inn\n+ vpre out\nXa vdd vss a\n.ends rodqcc\n"
    monkeypatch.setattr(fit.estimate, "top_level_subcircuit", lambda: top)
    held = fit.estimate.parse_subcircuits(fit.held_top_level())["rodqcc_held"][0]
    assert held == ["vdd", "vss", "inp", "inn", "vpre", "out", "vout_p", "vout_n", "out_reset_d"]


def test_held_deck_wires_every_port():
    held = fit.estimate.parse_subcircuits(fit.held_top_level())["rodqcc_held"][0]
    deck = fit.estimate.read(os.path.join(ROOT, "benches", "model_held.sp"))
    lines = [line.split() for line in fit.estimate.netlist_lines(deck)]
    instance = next(fields for fields in lines if fields[0].lower() == "xdut")
    nodes = instance[1:-1]
    assert instance[-1] == "rodqcc_held"
    assert len(nodes) == len(held)
    assert nodes[held.index("vpre")] == "copy"


def test_held_top_level_without_rodqcc_fails(monkeypatch):
    monkeypatch.setattr(fit.estimate, "top_level_subcircuit", lambda: ".subckt other a b\n.ends other\n")
    with pytest.raises(fit.NgspiceError):
        fit.held_top_level()


# latch timing

def latch_waves(delays, inverted=False):
    """Waves of the latch deck with out moving a given delay after each latch crossing."""
    points = {0.0: (0.0, 0.0), 150e-9: (0.0, 0.0)}
    level = 0.0
    edges = []
    for index in range(5):
        start = 10e-9 + index * 25e-9
        points[start] = (0.0, None)
        points[start + 0.1e-9] = (1.8, None)
        points[start + 6.25e-9] = (1.8, None)
        points[start + 6.35e-9] = (0.0, None)
        if index:
            edges.append((start + 0.05e-9 + delays[index - 1], index % 2 == 1))
    times = sorted(set(points) | {edge + shift for edge, _ in edges for shift in (-0.05e-9, 0.05e-9)})
    latch = [value_at_points(points, moment) for moment in times]
    output = []
    for moment in times:
        level = 0.0
        for edge, rising in edges:
            if moment >= edge + 0.05e-9:
                level = 1.8 if rising else 0.0
            elif moment > edge - 0.05e-9:
                fraction = (moment - edge + 0.05e-9) / 0.1e-9
                level = 1.8 * fraction if rising else 1.8 * (1 - fraction)
        output.append(1.8 - level if inverted else level)
    return {"time": times, "v(latch)": latch, "v(out)": output}


def value_at_points(points, moment):
    known = sorted((time, value[0]) for time, value in points.items())
    for (t0, v0), (t1, v1) in zip(known, known[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    raise AssertionError("outside")


def test_latch_delay_and_regeneration():
    waves = latch_waves([1.0e-9, 1.0e-9, 0.8e-9, 0.8e-9])
    timing = fit.measure_latch(waves, 1.8)
    assert timing["latch_delay"] == pytest.approx(0.8e-9, rel=1e-3)
    assert timing["latch_regeneration"] == pytest.approx(0.2e-9 / math.log(10), rel=1e-3)


def test_inverted_latch_output_fails():
    with pytest.raises(fit.MeasureError):
        fit.measure_latch(latch_waves([1.0e-9, 1.0e-9, 0.8e-9, 0.8e-9], inverted=True), 1.8)


def test_latch_slower_at_the_large_input_fails():
    with pytest.raises(fit.MeasureError):
        fit.measure_latch(latch_waves([0.8e-9, 0.8e-9, 1.0e-9, 1.0e-9]), 1.8)
