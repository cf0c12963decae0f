# row bench tables

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import row_ramp  # noqa: E402
from datasheet_plots import RecordError  # noqa: E402

RECORDS = os.path.join(CASES, "row_ramp")
BAD = os.path.join(CASES, "row_ramp_bad")


def shift_runs():
    return row_ramp.read_runs(os.path.join(RECORDS, "shift", "spec", "row_ramp"), row_ramp.SHIFT_FIGURES)


def tight_runs():
    return row_ramp.read_runs(os.path.join(RECORDS, "tight", "spec", "row_ramp"), row_ramp.SHIFT_FIGURES)


# run folders

def test_run_folder_name():
    corner, parameters = row_ramp.run_point("ss_cold_cramp_0.5p_rramp_2.1k_vcm_0.45")
    assert corner == "ss_cold"
    assert parameters == pytest.approx({"cramp": 0.5e-12, "rramp": 2.1e3, "vcm": 0.45})


def test_tight_run_folder_name():
    corner, parameters = row_ramp.run_point(
        "tt_chgtol_1e-17_cramp_0.5p_maxstep_10p_reltol_1e-06_rramp_2k_vcm_0.15")
    assert corner == "tt"
    assert parameters["reltol"] == pytest.approx(1e-6)
    assert parameters["maxstep"] == pytest.approx(10e-12)
    assert parameters["chgtol"] == pytest.approx(1e-17)


def test_garbled_folder_name_fails():
    with pytest.raises(RecordError):
        row_ramp.run_point("tt_rsource_q_10k_vcm_0.15")
    with pytest.raises(RecordError):
        row_ramp.run_point("slow_vcm_0.15")


# shifts

def test_shift_table_keeps_sign_and_takes_worst_in_size():
    table = row_ramp.by_point(shift_runs(), "row_shift", row_ramp.row_point)
    assert table[(2e3, 0.5e-12, 0.15)]["tt"] == pytest.approx(0.2)
    assert table[(2e3, 0.5e-12, 0.45)]["ff_hot"] == pytest.approx(-0.3)
    assert row_ramp.worst(table[(2e3, 0.5e-12, 0.45)]) == ("ff_hot", pytest.approx(-0.3))
    text = row_ramp.format_shifts(shift_runs())
    assert "| 2 kOhm | 0.5 pF | 0.15 V | +200.0 | +250.0 | +250.0 (ff_hot) |" in text
    assert "| 2 kOhm | 0.5 pF | 0.45 V | -150.0 | -300.0 | -300.0 (ff_hot) |" in text


def test_ratio_of_row_shift_to_ramp_shift():
    text = row_ramp.format_details(shift_runs())
    assert "| 2 kOhm | 0.5 pF | 0.15 V | tt | -450.0 | +450.0 | 0.44 | +11.50 | 38.0 |" in text


def test_target_against_the_worst_shift():
    verdict, held = row_ramp.target_verdict(shift_runs(), 2e3, 0.023)
    assert not held
    assert "-300.0 uV at ff_hot, pixel at 0.45 V" in verdict
    assert row_ramp.target_verdict(shift_runs(), 2e3, 0.5)[1]
    with pytest.raises(RecordError):
        row_ramp.target_verdict(shift_runs(), 10e3, 0.023)


def test_line_sweep_takes_the_main_run_at_its_point():
    line = row_ramp.read_runs(os.path.join(RECORDS, "line", "spec", "row_ramp"), row_ramp.SHIFT_FIGURES)
    same = row_ramp.same_line(shift_runs(), line)
    assert sorted(row_ramp.row_point(run[1])[2] for run in same) == [0.15, 0.45]
    assert all(run[0] == "tt" for run in same)


# tolerances

def test_tolerance_change_against_the_bench_run():
    changes = row_ramp.tolerance_changes(shift_runs(), tight_runs())
    assert len(changes) == 1
    corner, point, tolerances, bench, tight = changes[0]
    assert (corner, point) == ("tt", (2e3, 0.5e-12, 0.15))
    assert tight - bench == pytest.approx(0.003)
    text, held = row_ramp.format_tolerances(changes, 0.005)
    assert held
    assert "reltol 1e-06, chgtol 1e-17, maxstep 10 ps | +200.0 | +203.0 | +3.0 |" in text
    assert not row_ramp.format_tolerances(changes, 0.002)[1]


def test_tight_run_without_bench_run_fails():
    with pytest.raises(RecordError):
        row_ramp.tolerance_changes(shift_runs()[:1], tight_runs())


# capacitance of inn

def test_load_table_and_largest():
    runs = row_ramp.read_runs(os.path.join(RECORDS, "load", "spec", "ramp_load"), row_ramp.LOAD_FIGURES)
    text, largest = row_ramp.format_load(runs)
    assert largest == pytest.approx(31.0)
    assert "| 1.5 | soft reset | 0.15 V | 31.00 |" in text
    assert "| 0.5 | reset | 0.15 V | 15.00 |" in text


def test_unsettled_probe_fails():
    runs = row_ramp.read_runs(os.path.join(BAD, "unsettled", "spec", "ramp_load"), row_ramp.LOAD_FIGURES)
    with pytest.raises(RecordError):
        row_ramp.format_load(runs)


def test_drifting_baseline_fails():
    runs = [("tt", {"step_tick": 1.5, "vcm": 0.15}, {"inn_capacitance": 31.0, "drift": 0.5, "settled_fraction": 1.0},
             "tt_step_tick_1.5_vcm_0.15")]
    with pytest.raises(RecordError):
        row_ramp.format_load(runs)


# missing or wrong inputs

def test_garbled_figure_fails():
    with pytest.raises(RecordError):
        row_ramp.read_runs(os.path.join(BAD, "garbled", "spec", "row_ramp"), row_ramp.SHIFT_FIGURES)


def test_missed_search_fails():
    with pytest.raises(RecordError):
        row_ramp.read_runs(os.path.join(BAD, "missed", "spec", "row_ramp"), row_ramp.SHIFT_FIGURES)


def test_whole_record_and_missing_record(tmp_path, capsys):
    assert row_ramp.main(["--records", RECORDS]) == 0
    printed = capsys.readouterr().out
    assert "extracted qcc_pair and sa_latch" in printed
    assert "not met" in printed
    assert row_ramp.main(["--records", RECORDS, "--tolerance-limit", "0.002"]) == 1
    assert row_ramp.main(["--records", str(tmp_path)]) == 1
