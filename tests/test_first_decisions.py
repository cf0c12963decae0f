# first decisions after reset and standby

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import first_decisions  # noqa: E402
from datasheet_plots import RecordError  # noqa: E402

SOURCE = ("10k", "1k")


def point(case):
    return first_decisions.exit_folder(os.path.join(CASES, case), SOURCE, "tt", "0.15")


# known answers

def test_a_decision_is_right_only_when_right_in_both_polarities():
    merged = first_decisions.merge(first_decisions.read_point(point("first_decisions")))
    assert [d["right"] for d in merged["reset"][:2]] == [0, 1]
    assert [d["right"] for d in merged["standby"]] == [0, 1, 0, 1]


def test_shift_is_the_mean_of_the_polarities():
    merged = first_decisions.merge(first_decisions.read_point(point("first_decisions")))
    assert merged["reset"][0]["shift"] == pytest.approx(5.9)
    assert merged["reset"][0]["vr_error"] == pytest.approx(90.0)
    assert merged["reset"][0]["error_p"] == pytest.approx(-4.55)


def test_hold_counts_up_to_the_last_wrong_decision():
    merged = first_decisions.merge(first_decisions.read_point(point("first_decisions")))
    assert first_decisions.hold(merged["reset"]) == 1
    assert first_decisions.hold(merged["standby"]) == 3
    assert first_decisions.hold([{"index": 0, "right": 1}, {"index": 1, "right": 1}]) == 0
    record = {"a": merged, "b": {"reset": merged["reset"][1:], "standby": merged["standby"][3:]}}
    assert first_decisions.record_hold(record) == {"reset": 1, "standby": 3}


def test_settled_trip_point_of_the_search():
    records = os.path.join(CASES, "first_decisions")
    assert first_decisions.settled_trip(records, SOURCE, "tt", "0.15") == pytest.approx(-0.038916)


def test_table_marks_the_wrong_decisions():
    merged = first_decisions.merge(first_decisions.read_point(point("first_decisions")))
    table = first_decisions.exit_table({(SOURCE, "tt", "0.15"): merged}, "standby")
    assert "| tt | 0.15 V | 10 kOhm, 1 kOhm | 0, 2 | +5.90 |" in table


def test_every_case_runs_in_both_polarities(monkeypatch):
    commands = []
    monkeypatch.setattr(first_decisions, "signoff", lambda arguments, dry_run: commands.append(arguments))
    first_decisions.run_record("config.toml", "records", 2, dry_run=True)
    searches = [c for c in commands if c[1] == "offset"]
    exits = [c for c in commands if c[1] == "first_decisions"]
    assert len(searches) == len(first_decisions.SOURCES)
    assert len(exits) == len(first_decisions.SOURCES)*3*2 + 2
    assert all("polarity=1,-1" in c for c in exits)
    assert all("-j" in c and c[c.index("-j") + 1] == "2" for c in commands)


# missing or wrong inputs

def test_missing_polarity_fails():
    with pytest.raises(RecordError):
        first_decisions.read_point(point("first_decisions_one_polarity"))


def test_decision_line_short_of_a_column_fails():
    with pytest.raises(RecordError):
        first_decisions.read_point(point("first_decisions_garbled"))


def test_settled_decision_wrong_fails():
    merged = first_decisions.merge(first_decisions.read_point(point("first_decisions_off_centre")))
    with pytest.raises(RecordError):
        first_decisions.check_settled(merged, "off centre")


def test_missing_search_fails():
    with pytest.raises(RecordError):
        first_decisions.settled_trip(os.path.join(CASES, "first_decisions"), SOURCE, "ff_hot", "0.15")


def test_missing_record_fails():
    assert first_decisions.main(["report", "--records", os.path.join(CASES, "no_such_record")]) == 1


def test_summary_keeps_the_largest_shift_in_size_and_sign():
    merged = first_decisions.merge(first_decisions.read_point(point("first_decisions")))
    negative = {exit_name: [dict(d, shift=-2*d["shift"]) for d in decisions] for exit_name, decisions in merged.items()}
    record = {(SOURCE, "tt", "0.15"): merged, (SOURCE, "ff_hot", "0.15"): negative}
    rows = first_decisions.summary_table(record).splitlines()[2:]
    assert len(rows) == 1
    cells = [cell.strip() for cell in rows[0].strip("|").split("|")]
    assert cells[:3] == ["10 kOhm, 1 kOhm", "0, 2", "-11.80"]
