# noise estimate arithmetic

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import noise_estimate as estimate  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
WINDOW = 25e-9
WHITE = 1e-24


# kT/C terms

def test_ktc_of_one_picofarad():
    assert estimate.ktc_noise(1e-12, 300) == pytest.approx(64.4e-6, rel=2e-3)


def test_soft_reset_noise_of_pair():
    # sqrt(1.5 * kT / (4 * 225 fF)) at 300 K
    assert estimate.soft_reset_noise(225e-15, 1.5, 300) == pytest.approx(83.1e-6, rel=2e-3)


def test_output_reset_noise_of_pair():
    # sqrt(2 * kT / 60 fF) / 4.5 at 300 K
    assert estimate.output_reset_noise(60e-15, 4.5, 300) == pytest.approx(82.6e-6, rel=2e-3)


def test_ktc_rejects_bad_capacitance():
    with pytest.raises(ValueError):
        estimate.ktc_noise(0, 300)


def test_thermal_voltage():
    assert estimate.thermal_voltage(300.15) == pytest.approx(25.865e-3, rel=1e-3)


# window weight

def test_weight_at_zero_frequency_is_window_squared():
    assert estimate.window_weight(0, WINDOW) == pytest.approx(WINDOW ** 2)
    assert estimate.window_weight(1e-3, WINDOW) == pytest.approx(WINDOW ** 2, rel=1e-6)


def test_weight_has_its_first_null_at_one_over_window():
    assert estimate.window_weight(1 / WINDOW, WINDOW) < 1e-12 * WINDOW ** 2
    assert estimate.window_weight(0.5 / WINDOW, WINDOW) == pytest.approx((2 * WINDOW / math.pi) ** 2, rel=1e-9)


def test_loop_weight_tends_to_plain_weight():
    for frequency in (1e5, 7e6, 3e7, 2e8):
        plain = estimate.window_weight(frequency, WINDOW)
        slow = estimate.window_weight(frequency, WINDOW, loop_time=1e-3)
        assert slow == pytest.approx(plain, rel=1e-3, abs=1e-6 * WINDOW ** 2)


# weighted integral

def test_white_noise_integrates_to_half_window():
    total = estimate.weighted_integral(lambda frequency: WHITE, WINDOW)
    assert total == pytest.approx(WHITE * WINDOW / 2, rel=0.02)


def test_white_noise_from_sampled_spectrum():
    points = [(frequency, WHITE) for frequency in estimate.log_grid(1e3, 100e9, 50)]
    total = estimate.weighted_integral(points, WINDOW)
    assert total == pytest.approx(WHITE * WINDOW / 2, rel=0.02)


def test_white_noise_with_loop():
    loop_time = 10e-9
    expected = WHITE * loop_time * (1 - math.exp(-2 * WINDOW / loop_time)) / 4
    total = estimate.weighted_integral(lambda frequency: WHITE, WINDOW, loop_time=loop_time)
    assert total == pytest.approx(expected, rel=0.02)


def test_weighted_integral_scales_with_window():
    short = estimate.weighted_integral(lambda frequency: WHITE, 71e-12)
    assert short == pytest.approx(WHITE * 71e-12 / 2, rel=0.02)


def test_spectrum_outside_its_range_raises():
    points = [(1e6, WHITE), (1e9, WHITE)]
    with pytest.raises(ValueError):
        estimate.weighted_integral(points, WINDOW)


def test_log_interpolation_of_power_law():
    points = [(1e3, 1e-20), (1e5, 1e-22)]
    assert estimate.interpolate_log(points, 1e4) == pytest.approx(1e-21, rel=1e-9)


# root sum of squares

def test_root_sum_square():
    assert estimate.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    assert estimate.root_sum_square([-3.0, 4.0]) == pytest.approx(5.0)


@pytest.mark.parametrize("terms", [[], [1.0, float("nan")], [1.0, None], [float("inf")]])
def test_root_sum_square_rejects_bad_terms(terms):
    with pytest.raises(ValueError):
        estimate.root_sum_square(terms)


# ngspice output

TRANSIENT_LOG = """
t_start             =  1.022536e-06
vdiff_end = 9.9e-03
results
vdiff_end_d0 = 1.0000000000e-02
vdiff_end_d1 = -8.0000000000e-03
charge_p_d0 = -1.5e-14 from= 1e-06 to= 2e-06
gain = 4.5
"""


def test_values_after_marker():
    values = estimate.parse_values(TRANSIENT_LOG, after="results")
    assert values["vdiff_end_d0"] == pytest.approx(0.01)
    assert values["vdiff_end_d1"] == pytest.approx(-0.008)
    assert "t_start" not in values
    assert "charge_p_d0" not in values


def test_missing_marker_raises():
    with pytest.raises(estimate.NgspiceError):
        estimate.parse_values("gain = 4.5\n", after="results")


def test_conflicting_values_raise():
    with pytest.raises(estimate.NgspiceError):
        estimate.parse_values("gain = 4.5\ngain = 4.6\n")


def test_missing_or_garbled_value_raises():
    values = estimate.parse_values("gain = nan\ncs = 2.2x-13\nslope = 1.4\n")
    assert estimate.require(values, "slope") == pytest.approx(1.4)
    for name in ("gain", "cs", "cout"):
        with pytest.raises(estimate.NgspiceError):
            estimate.require(values, name)


def test_spectrum_is_squared():
    points = estimate.parse_spectrum(" 1.0e+03  2.0e-12 \n 1.0e+04  1.0e-12 \n")
    assert points == [(1e3, pytest.approx(4e-24)), (1e4, pytest.approx(1e-24))]


@pytest.mark.parametrize("text", [
    "",
    " 1.0e+03  2.0e-12 \n",
    " 1.0e+03  2.0e-12 \n 1.0e+04 \n",
    " 1.0e+03  2.0e-12 \n 1.0e+04  garbage \n",
    " 1.0e+03  2.0e-12 \n 1.0e+04  -1.0e-12 \n",
    " 1.0e+03  2.0e-12 \n 1.0e+04  nan \n",
])
def test_bad_spectrum_raises(text):
    with pytest.raises(estimate.NgspiceError):
        estimate.parse_spectrum(text)


@pytest.mark.parametrize("log,code", [
    ("Error: no such vector v(xdut.vout_p)\n", 0),
    (" meas tran t_start when v(x)=0.9 fall=1 failed!\n", 0),
    ("doAnalyses: TRAN:  Timestep too small\n", 0),
    ("gain = 4.5\n", 1),
])
def test_log_faults_raise(log, code):
    with pytest.raises(estimate.NgspiceError):
        estimate.check_log(log, code)


def test_clean_log_passes():
    estimate.check_log("Circuit: * rodqcc noise estimate\nWarning: Dynamic gmin stepping failed\n"
                       "No. of Data Rows : 61\ngain = 4.5\n", 0)


# deck filling

SCHEMATIC = estimate.read(os.path.join(CASES, "qcc_pair_schematic.spice"))
EXTRACTED = estimate.read(os.path.join(CASES, "qcc_pair_extracted.spice"))


def test_min_found_in_schematic():
    halves = estimate.find_input_devices(SCHEMATIC)
    assert [path for path, _ in halves["p"]["fingers"]] == ["xhalf_p.xmin_a", "xhalf_p.xmin_b"]
    assert halves["p"]["source"] == "cs_top_p"
    assert halves["p"]["gate"] == "xhalf_p.gate"
    assert halves["p"]["drain"] == "xhalf_p.drain"
    assert halves["n"]["source"] == "cs_top_n"
    assert estimate.total_width(halves["p"]) == pytest.approx(8)
    assert halves["p"]["fingers"][0][1]["pd"] == "8.58"


def test_min_found_in_extracted_netlist():
    halves = estimate.find_input_devices(EXTRACTED)
    assert [path for path, _ in halves["p"]["fingers"]] == ["x3", "x4"]
    assert [path for path, _ in halves["n"]["fingers"]] == ["x1", "x2"]
    assert halves["n"]["source"] == "cs_top_n"
    assert halves["n"]["drain"] == "xhalf_n_drain"
    assert estimate.total_width(halves["n"]) == pytest.approx(8)


def test_reordered_ports_are_taken_by_name():
    reordered = EXTRACTED.replace(" vout_p vout_n vpre\n", " vpre vout_n vout_p\n").replace(
        ".subckt qcc_pair vdd vss inp inn ", ".subckt qcc_pair vss vdd inn inp ")
    halves = estimate.find_input_devices(reordered)
    assert halves["p"]["source"] == "cs_top_p"
    assert halves["n"]["source"] == "cs_top_n"


def test_halves_follow_the_inputs():
    exchanged = EXTRACTED.replace("X0 xhalf_n_gate sel_own inn", "X0 xhalf_n_gate sel_own inp")
    exchanged = exchanged.replace("X5 inp sel_own", "X5 inn sel_own")
    halves = estimate.find_input_devices(exchanged)
    assert halves["p"]["source"] == "cs_top_n"
    assert halves["n"]["source"] == "cs_top_p"


def test_probes_name_each_finger():
    save, name = estimate.transient_probes(estimate.find_input_devices(EXTRACTED))
    assert "let current_p = @m.xdut.xpreamp.x3.msky130_fd_pr__pfet_01v8[id] + " \
           "@m.xdut.xpreamp.x4.msky130_fd_pr__pfet_01v8[id]" in name
    assert "let source_n = v(xdut.xpreamp.cs_top_n)" in name
    assert "v(xdut.xpreamp.xhalf_p_drain)" in save
    fingers, probes = estimate.device_fingers(estimate.find_input_devices(SCHEMATIC)["p"])
    assert fingers.splitlines()[1].startswith("xmin1 drain gate source source sky130_fd_pr__pfet_01v8 w=4 l=0.25")
    assert probes["gm"] == "@m.xmin0.msky130_fd_pr__pfet_01v8[gm] + @m.xmin1.msky130_fd_pr__pfet_01v8[gm]"


def test_precharge_devices_are_not_taken_for_min():
    halves = estimate.find_input_devices(SCHEMATIC)
    paths = [path for side in ("p", "n") for path, _ in halves[side]["fingers"]]
    assert paths == ["xhalf_p.xmin_a", "xhalf_p.xmin_b", "xhalf_n.xmin_a", "xhalf_n.xmin_b"]
    assert halves["n"]["gate"] == "xhalf_n.gate"


@pytest.mark.parametrize("netlist", [
    SCHEMATIC.replace("XMin_a drain gate cs_top cs_top", "XMin_a drain gate cs_top vdd")
             .replace("XMin_b drain gate cs_top cs_top", "XMin_b drain gate cs_top vdd"),
    SCHEMATIC.replace(" l=0.25", ""),
    SCHEMATIC.replace(".subckt qcc_pair", ".subckt other_pair"),
    SCHEMATIC.replace("XMsel_own gate sel_own in_own", "XMsel_own gate sel_other in_own"),
    EXTRACTED.replace("X2 cs_top_n xhalf_n_gate", "X2 cs_top_n xhalf_p_gate"),
    EXTRACTED.replace(".ends", ""),
    SCHEMATIC.replace("vout_p vout_n\n+ vpre\n", "vout_p vout_n\n"),
    EXTRACTED.replace(" vout_p vout_n vpre\n", " vout_p vout_n\n"),
    "garbled text\n",
    "",
])
def test_missing_or_garbled_min_raises(netlist):
    with pytest.raises(estimate.NgspiceError):
        estimate.find_input_devices(netlist)


@pytest.mark.parametrize("text, value", [("4", 4.0), ("650000u", 0.65), ("4e+06u", 4.0), ("1.5k", 1500.0),
                                         ("2meg", 2e6), ("10f", 1e-14)])
def test_spice_numbers(text, value):
    assert estimate.spice_number(text) == pytest.approx(value)


def test_garbled_number_raises():
    with pytest.raises(estimate.NgspiceError):
        estimate.spice_number("w4")


def test_unfilled_field_raises():
    assert estimate.fill("v1 a 0 @LEVEL@", level=0.3) == "v1 a 0 0.3"
    with pytest.raises(ValueError):
        estimate.fill("v1 a 0 @LEVEL@ @OTHER@", level=0.3)


# project netlists

def instance_nodes(path, name):
    """Nodes of one instance line of a deck, continuations joined."""
    for line in estimate.netlist_lines(estimate.read(path)):
        fields = line.split()
        if fields[0].lower() == name:
            return [field for field in fields[1:-1] if "=" not in field]
    raise AssertionError(f"no instance {name} in {path}")


def test_preamp_ports_follow_the_schematic():
    subcircuits = estimate.parse_subcircuits(estimate.read(os.path.join(ROOT, "circuits", "qcc_pair.spice")))
    assert tuple(subcircuits["qcc_pair"][0]) == estimate.PREAMP_PORTS


def test_transient_deck_wires_every_port_of_the_top_level():
    ports = estimate.parse_subcircuits(estimate.top_level_subcircuit())["rodqcc"][0]
    nodes = instance_nodes(os.path.join(ROOT, "benches", "noise_transient.sp"), "xdut")
    assert len(nodes) == len(ports)
    assert nodes[ports.index("vpre")] == "copy"
