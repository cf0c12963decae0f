# wiring capacitance of net pairs

import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts", "net_capacitance.py")
sys.path.insert(0, os.path.dirname(SCRIPT))

import net_capacitance  # noqa: E402

NETLIST = """* pair, extracted
.subckt pair a_p a_n vss
X0 a_p g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a_p vss 2f
C1 a_n vss 1.5e-15
C2 a_p a_n 0.5f
C3 a_n b 250a
.ends
"""


def run(tmp_path, text, *pairs):
    path = tmp_path / "pair.spice"
    path.write_text(text)
    arguments = [sys.executable, SCRIPT, str(path)] + [f"--pair={pair}" for pair in pairs]
    return subprocess.run(arguments, capture_output=True, text=True)


def test_couplings_add_up_on_both_nets():
    coupling = net_capacitance.read_capacitors_text(NETLIST)
    assert sum(coupling["a_p"].values()) == pytest.approx(2.5e-15)
    assert sum(coupling["a_n"].values()) == pytest.approx(2.25e-15)
    assert coupling["a_n"]["a_p"] == pytest.approx(0.5e-15)


@pytest.mark.parametrize("pair, difference", [("a_p:a_n", "0.25"), ("a_n:a_p", "-0.25")])
def test_difference_keeps_its_sign(tmp_path, pair, difference):
    result = run(tmp_path, NETLIST, pair)
    assert result.returncode == 0, result.stderr
    row = [line for line in result.stdout.splitlines() if line.startswith(pair.split(":")[0])][0]
    assert row.split()[-1] == difference


@pytest.mark.parametrize("text, pair", [
    (NETLIST, "a_p:missing"),
    (NETLIST.replace("2f", "2x"), "a_p:a_n"),
    (NETLIST, "a_p"),
])
def test_missing_or_garbled_input_fails(tmp_path, text, pair):
    assert run(tmp_path, text, pair).returncode != 0


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode != 0
