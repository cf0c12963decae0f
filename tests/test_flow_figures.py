# figures of the sequencer flow

import os
import subprocess

import pytest

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow", "figures.sh")

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0199]   Number of violations = {route}.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found 0 pin violations.
"""


def make_run(folder, route=0, antenna=0, drc="0", slacks=None):
    logs = folder / "logs"
    reports = folder / "reports"
    logs.mkdir(parents=True)
    reports.mkdir()
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(route=route, antenna=antenna))
    (reports / "5_route_drc.rpt").write_text("violation type: Short\n\tsrcs: a b\n" * route)
    (reports / "6_drc_count.rpt").write_text(drc + "\n")
    if slacks is None:
        slacks = {"setup slow": "1.5000", "hold slow": "0.2500", "setup fast": "3.0000", "hold fast": "0.1000"}
    timing = folder / "timing.log"
    timing.write_text("".join(f"slack {name} = {value}\n" for name, value in slacks.items()))
    return [str(logs), str(reports), str(timing)]


def run(arguments):
    return subprocess.run(["bash", SCRIPT, *arguments], capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line and not line.startswith("flow:"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_clean_run(tmp_path):
    result = run(make_run(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"violations": 0, "slack": 0.1}


def test_violations_add_up(tmp_path):
    result = run(make_run(tmp_path, route=2, antenna=1, drc="4"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["violations"] == 7


@pytest.mark.parametrize("worst", ["setup slow", "hold slow", "setup fast", "hold fast"])
def test_worst_slack_in_each_place(tmp_path, worst):
    slacks = {"setup slow": "2.0000", "hold slow": "0.3000", "setup fast": "0.6000", "hold fast": "1.2000"}
    slacks[worst] = "-0.0500"
    result = run(make_run(tmp_path, slacks=slacks))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["slack"] == -0.05


def test_unequal_slacks_in_both_orders(tmp_path):
    first = {"setup slow": "0.2000", "hold slow": "0.4000", "setup fast": "0.8000", "hold fast": "1.6000"}
    second = dict(zip(first, reversed(list(first.values()))))
    for name, slacks in (("first", first), ("second", second)):
        result = run(make_run(tmp_path / name, slacks=slacks))
        assert result.returncode == 0, result.stderr
        assert figures(result.stdout)["slack"] == 0.2


@pytest.mark.parametrize("missing", ["logs/5_2_route.log", "reports/5_route_drc.rpt", "reports/6_drc_count.rpt", "timing.log"])
def test_missing_report_fails(tmp_path, missing):
    arguments = make_run(tmp_path)
    os.remove(tmp_path / missing)
    result = run(arguments)
    assert result.returncode != 0
    assert "violations =" not in result.stdout


def test_garbled_slack_fails(tmp_path):
    slacks = {"setup slow": "1.5000", "hold slow": "n/a", "setup fast": "3.0000", "hold fast": "0.1000"}
    result = run(make_run(tmp_path, slacks=slacks))
    assert result.returncode != 0
    assert "slack =" not in result.stdout


def test_untimed_slack_fails(tmp_path):
    slacks = {"setup slow": "1.5000", "hold slow": "1000000000000000019884624838656.0000",
              "setup fast": "3.0000", "hold fast": "0.1000"}
    result = run(make_run(tmp_path, slacks=slacks))
    assert result.returncode != 0


def test_garbled_drc_count_fails(tmp_path):
    result = run(make_run(tmp_path, drc=""))
    assert result.returncode != 0


def test_route_report_against_log_fails(tmp_path):
    arguments = make_run(tmp_path, route=2)
    (tmp_path / "reports" / "5_route_drc.rpt").write_text("violation type: Short\n")
    result = run(arguments)
    assert result.returncode != 0
