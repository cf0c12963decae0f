# trip shift against the source impedance

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import trip_shift  # noqa: E402
from datasheet_plots import RecordError  # noqa: E402

SWEEP = os.path.join(CASES, "trip_shift", "inp", "spec", "offset")
MISSED = os.path.join(CASES, "trip_shift_missed", "inp", "spec", "offset")
GARBLED = os.path.join(CASES, "trip_shift_garbled", "inp", "spec", "offset")


# run folders

def test_run_folder_name():
    corner, parameters = trip_shift.run_point("ss_cold_cline_n_2p_rsource_n_30k_rsource_p_1k_vcm_0.15")
    assert corner == "ss_cold"
    assert parameters == {"cline_n": "2p", "rsource_n": "30k", "rsource_p": "1k", "vcm": "0.15"}


def test_garbled_folder_name_fails():
    with pytest.raises(RecordError):
        trip_shift.run_point("tt_cline_p_2p_ripple_tick_3_vcm_0.15")
    with pytest.raises(RecordError):
        trip_shift.run_point("slow_vcm_0.15")


# shifts

def test_shift_against_the_reference_of_each_corner():
    table = trip_shift.shifts(trip_shift.read_sweep(SWEEP, "p"))
    assert table[(10e3, 0.5e-12)]["tt"] == pytest.approx(0.20)
    assert table[(10e3, 0.5e-12)]["ff_hot"] == pytest.approx(-0.70)
    assert table[(100e3, 0.5e-12)]["ff_hot"] == pytest.approx(-2.00)
    assert table[(1e3, 0.5e-12)]["tt"] == 0


def test_worst_is_the_largest_in_size_in_either_order():
    assert trip_shift.worst({"tt": 0.3, "ff_hot": -0.7}) == ("ff_hot", -0.7)
    assert trip_shift.worst({"tt": -0.7, "ff_hot": 0.3}) == ("tt", -0.7)


def test_largest_resistance_under_the_limit():
    table = trip_shift.shifts(trip_shift.read_sweep(SWEEP, "p"))
    assert trip_shift.largest_resistance(table, 0.5e-12, 0.5) == 1e3
    assert trip_shift.largest_resistance(table, 0.5e-12, 1.0) == 10e3
    assert trip_shift.largest_resistance(table, 0.5e-12, 0.1) == 1e3


# missing or wrong inputs

def test_missed_search_reads_as_missed_and_over_any_limit():
    table = trip_shift.shifts(trip_shift.read_sweep(MISSED, "p"))
    assert table[(10e3, 0.5e-12)]["tt"] is None
    assert trip_shift.worst(table[(10e3, 0.5e-12)]) == ("tt", None)
    assert trip_shift.largest_resistance(table, 0.5e-12, 100.0) == 1e3
    assert "| 10 kOhm | 0.5 pF | missed | missed (tt) |" in trip_shift.format_table(table, ["tt"])


def test_log_without_offset_or_miss_fails():
    with pytest.raises(RecordError):
        trip_shift.read_sweep(GARBLED, "p")


def test_missed_reference_fails():
    with pytest.raises(RecordError):
        trip_shift.shifts({"tt": {(1e3, 0.5e-12): None, (10e3, 0.5e-12): 0.3}})


def test_other_side_not_swept_fails():
    with pytest.raises(RecordError):
        trip_shift.read_sweep(SWEEP, "n")


def test_missing_reference_fails():
    sweep = {"tt": {(10e3, 0.5e-12): 0.3}}
    with pytest.raises(RecordError):
        trip_shift.shifts(sweep)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        trip_shift.read_sweep(str(tmp_path / "offset"), "p")
    assert trip_shift.main(["--records", str(tmp_path)]) == 1
