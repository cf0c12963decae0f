# datasheet curve measurements

import math
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet_plots as plots  # noqa: E402

RUN_LOG = os.path.join(CASES, "run_small.log")
ENERGY_RECORDS = os.path.join(CASES, "energy_records")


# printed figures

def test_printed_values_in_order():
    assert plots.printed_values(RUN_LOG, "delay") == [1.8059, 3.27, 1.9038]
    assert plots.printed_value(RUN_LOG, "offset") == pytest.approx(-1.0226975)


def test_printed_value_is_not_taken_from_a_longer_name():
    assert plots.printed_value(RUN_LOG, "vr_final") == pytest.approx(1.666372)
    with pytest.raises(plots.RecordError):
        plots.printed_value(RUN_LOG, "final")


def test_missing_figure_fails():
    with pytest.raises(plots.RecordError):
        plots.printed_values(RUN_LOG, "energy_total")


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.RecordError):
        plots.printed_values(str(tmp_path / "run.log"), "delay")


def test_tagged_rows():
    rows = plots.tagged_rows(RUN_LOG, "soft_end", 3)
    assert rows[0] == [1.27246e-06, 1.66543, -0.939]
    assert len(rows) == 2
    assert len(plots.tagged_rows(RUN_LOG, "curve", 3)) == 3


def test_tagged_rows_with_wrong_width_fail():
    with pytest.raises(plots.RecordError):
        plots.tagged_rows(RUN_LOG, "curve", 2)
    with pytest.raises(plots.RecordError):
        plots.tagged_rows(RUN_LOG, "sample", 3)


# run folders

def test_run_folder_names():
    assert plots.parse_point("ss_cold_vcm_0.15_vstep_0.1m") == ("ss_cold", {"vcm": "0.15", "vstep": "0.1m"}, None)
    assert plots.parse_point("tt_vcm_0.45_sample_12") == ("tt", {"vcm": "0.45"}, 12)
    assert plots.parse_point("tt_searches_13.0_vcm_0.15") == ("tt", {"searches": "13.0", "vcm": "0.15"}, None)
    assert plots.parse_point("ss_cold_searches_13.0_vcm_0.45") == ("ss_cold", {"searches": "13.0", "vcm": "0.45"}, None)


def test_garbled_run_folder_name_fails():
    with pytest.raises(plots.RecordError):
        plots.parse_point("tt_0.45")
    with pytest.raises(plots.RecordError):
        plots.parse_point("tt_cline_p_2p_ripple_tick_3_vcm_0.15")


def test_scale_suffixes():
    assert plots.si_value("0.3m") == pytest.approx(3e-4)
    assert plots.si_value("10m") == pytest.approx(1e-2)
    assert plots.si_value("0.45") == 0.45
    with pytest.raises(plots.RecordError):
        plots.si_value("1mm")


def test_netlist_kind(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench power\n* qcc_pair, extracted by Magic\n"
                                          "* sa_latch, extracted by Magic\n.subckt refgen vdd vss vr\n")
    assert plots.netlist_kind(str(tmp_path)) == "extracted qcc_pair and sa_latch, other blocks schematic"
    (tmp_path / "cells.spice").write_text("* The cells of bench power\n.subckt refgen vdd vss vr\n")
    assert plots.netlist_kind(str(tmp_path)) == "schematic"


def test_missing_record_fails(tmp_path):
    with pytest.raises(plots.RecordError):
        plots.bench_runs(str(tmp_path), "offset_spread", "offset")


# measurements

def test_sigma_of_known_samples():
    # sqrt(4/3) with n - 1, against 1 with n
    assert plots.sample_sigma([1, -1, 1, -1]) == pytest.approx(math.sqrt(4 / 3))
    assert plots.sample_sigma([2, 4, 4, 4, 5, 5, 7, 9]) == pytest.approx(2.138, rel=1e-3)


def test_sigma_ignores_mean_and_sign():
    assert plots.sample_sigma([11, 9, 11, 9]) == pytest.approx(plots.sample_sigma([-1, 1, -1, 1]))


def test_sigma_rejects_bad_input():
    with pytest.raises(plots.RecordError):
        plots.sample_sigma([1.0])
    with pytest.raises(plots.RecordError):
        plots.sample_sigma([1.0, float("nan"), 2.0])


def test_worst_delay_in_both_orders():
    assert plots.worst_delay([1.2, 3.27, 1.9]) == 3.27
    assert plots.worst_delay([3.27, 1.9, 1.2]) == 3.27


def test_worst_delay_rejects_bad_input():
    with pytest.raises(plots.RecordError):
        plots.worst_delay([])
    with pytest.raises(plots.RecordError):
        plots.worst_delay([1.5, -0.2])


def test_settling_time_of_a_decay():
    # 100 mV decaying with a 100 ns time constant is within 1 mV from 100 ns * ln(100) = 460.5 ns
    times = [step * 10e-9 for step in range(200)]
    levels = [1.7 - 0.1 * math.exp(-time / 100e-9) for time in times]
    assert plots.settling_time(times, levels, 1.7, 1e-3) == pytest.approx(470e-9)


def test_settling_time_ignores_order_and_sees_a_late_excursion():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    levels = [0.0, 1.0, 1.0, 0.5, 1.0]
    assert plots.settling_time(times, levels, 1.0, 0.01) == 4.0
    assert plots.settling_time(times[::-1], levels[::-1], 1.0, 0.01) == 4.0


def test_settling_time_that_never_settles_fails():
    with pytest.raises(plots.RecordError):
        plots.settling_time([0.0, 1.0], [0.0, 0.5], 1.0, 0.01)
    with pytest.raises(plots.RecordError):
        plots.settling_time([0.0, 1.0], [0.0], 1.0, 0.01)


def test_energy_total():
    energies = {"energy_refgen": 0.4, "energy_preamp": 0.7, "energy_drivers": 0.6,
                "energy_strongarm": 0.2, "energy_output": 0.1}
    assert plots.energy_total(energies) == pytest.approx(2.0)
    del energies["energy_output"]
    with pytest.raises(plots.RecordError):
        plots.energy_total(energies)


def test_column_energy_adds_the_pins():
    assert plots.column_energy(1.62, 0.05) == pytest.approx(1.67)
    assert plots.column_energy(1.0, 0.5) == pytest.approx(1.5)


def test_column_energy_rejects_bad_input():
    for pins in (-0.05, 0.0, float("nan")):
        with pytest.raises(plots.RecordError):
            plots.column_energy(1.62, pins)
    with pytest.raises(plots.RecordError):
        plots.column_energy(0.0, 0.05)


def test_energy_record_gives_the_pins(tmp_path):
    split, bench, pins = plots.plot_energy(ENERGY_RECORDS, str(tmp_path))
    point = ("tt", 0.15)
    assert plots.energy_total(split[point]) == pytest.approx(1.5)
    assert bench[point] == pytest.approx(1.5)
    assert pins[point] == pytest.approx(0.05)
    assert (tmp_path / "energy_split.png").stat().st_size > 5000


def energy_log(records):
    return os.path.join(records, "energy_split", "spec", "energy_split", "tt_vcm_0.15", "run.log")


def test_energy_record_without_the_pins_fails(tmp_path):
    records = str(tmp_path / "records")
    shutil.copytree(ENERGY_RECORDS, records)
    with open(energy_log(records)) as log:
        lines = [line for line in log if not line.startswith("energy_pins")]
    with open(energy_log(records), "w") as log:
        log.writelines(lines)
    with pytest.raises(plots.RecordError):
        plots.plot_energy(records, str(tmp_path))


def test_energy_record_with_negative_pins_fails(tmp_path):
    records = str(tmp_path / "records")
    shutil.copytree(ENERGY_RECORDS, records)
    with open(energy_log(records)) as log:
        text = log.read().replace("energy_pins = 5.000000e-02", "energy_pins = -5.000000e-02")
    with open(energy_log(records), "w") as log:
        log.write(text)
    with pytest.raises(plots.RecordError):
        plots.plot_energy(records, str(tmp_path))


# transfer curve

def test_split_sum_against_the_power_bench():
    energies = {"energy_refgen": 0.4, "energy_preamp": 0.7, "energy_drivers": 0.6,
                "energy_strongarm": 0.2, "energy_output": 0.1}
    assert plots.check_split_sum(("tt", 0.15), energies, 2.004) == pytest.approx(2.0)
    for bench in (4.0, 1.0, 2.1, 1.9):
        with pytest.raises(plots.RecordError):
            plots.check_split_sum(("tt", 0.15), energies, bench)
    with pytest.raises(plots.RecordError):
        plots.check_split_sum(("tt", 0.15), energies, 0.0)


def test_transfer_fit_of_half_millivolt_steps():
    rows = plots.read_transfer(os.path.join(CASES, "transfer_small.csv"))
    assert len(rows) == 8
    slope, intercept = plots.transfer_fit(rows)
    assert slope == pytest.approx(2000)
    assert intercept == pytest.approx(-299.5)


def test_transfer_fit_sign_follows_the_codes():
    rows = [(voltage, seed, -code) for voltage, seed, code in
            plots.read_transfer(os.path.join(CASES, "transfer_small.csv"))]
    assert plots.transfer_fit(rows)[0] == pytest.approx(-2000)


@pytest.mark.parametrize("name", ["transfer_bad_header.csv", "transfer_garbled.csv", "transfer_missing.csv"])
def test_bad_transfer_file_fails(name):
    with pytest.raises(plots.RecordError):
        plots.read_transfer(os.path.join(CASES, name))


def test_transfer_plot_is_written(tmp_path):
    slope, _ = plots.plot_transfer(os.path.join(CASES, "transfer_small.csv"), str(tmp_path))
    assert slope == pytest.approx(2000)
    assert (tmp_path / "transfer.png").stat().st_size > 5000


def test_missing_transfer_file_fails_the_script(tmp_path):
    status = plots.main(["--records", str(tmp_path), "--out", str(tmp_path), "transfer"])
    assert status == 1
