"""Tests of the charge-into-the-ramp measurement."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import ramp_charge  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
PERIOD = 50e-9
STEP = 0.05e-9


def write_waves(path, near_charge, far_charge, near_level=0.15, far_level=0.45, decisions=22,
                move_after=13, wobble=0.0):
    """A run with a triangle of current in each decision, of near_charge fC before the move."""
    with open(path, "w") as handle:
        count = int(decisions * PERIOD / STEP)
        for index in range(count):
            time = index * STEP
            decision, phase = divmod(time, PERIOD)
            latch = 1.8 if 7.25e-9 <= phase < 13.5e-9 else 0.0
            rise = 7.25e-9 + move_after * PERIOD
            pixel = near_level if time < rise + 1e-9 else far_level
            charge = near_charge if time < rise else far_charge
            charge += wobble * (decision % 2)
            # triangle 4 ns wide from 20 ns into the decision, area charge (fC)
            offset = phase - 20e-9
            height = charge * 1e-15 / 2e-9
            current = height * (1 - abs(offset - 2e-9) / 2e-9) if 0 <= offset <= 4e-9 else 0.0
            handle.write(f"{time:.6e} {latch:.6e} {time:.6e} {pixel:.6e} {time:.6e} {current:.6e}\n")


def measure(path):
    return ramp_charge.charge_slope(*ramp_charge.read_waves(path))


def test_known_charge_both_levels(tmp_path):
    path = tmp_path / "ramp_charge.data"
    write_waves(path, 2.0, -1.0)
    near, far, slope, move = measure(path)
    assert near == pytest.approx(2.0, abs=1e-3)
    assert far == pytest.approx(-1.0, abs=1e-3)
    assert move == pytest.approx(0.3)
    assert slope == pytest.approx(-10.0, abs=0.01)


def test_move_down_gives_the_sign_of_the_change_per_volt(tmp_path):
    path = tmp_path / "ramp_charge.data"
    write_waves(path, 1.0, 4.0, near_level=0.45, far_level=0.15)
    near, far, slope, move = measure(path)
    assert move == pytest.approx(-0.3)
    assert slope == pytest.approx(-10.0, abs=0.01)

    write_waves(path, 4.0, 1.0, near_level=0.45, far_level=0.15)
    assert measure(path)[2] == pytest.approx(10.0, abs=0.01)


def test_main_prints_the_magnitude(tmp_path, capsys):
    write_waves(tmp_path / "ramp_charge.data", 2.0, 2.6)
    assert ramp_charge.main(["--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "charge_slope = 2.00000" in printed
    assert "charge_slope_signed = 2.00000" in printed


def test_missing_file_fails(tmp_path):
    assert ramp_charge.main(["--folder", str(tmp_path)]) == 1


def test_garbled_file_fails():
    assert ramp_charge.main(["--folder", os.path.join(CASES, "ramp_charge_garbled")]) == 1


def test_run_without_a_move_fails(tmp_path):
    path = tmp_path / "ramp_charge.data"
    write_waves(path, 2.0, 2.0, far_level=0.16)
    with pytest.raises(ramp_charge.ChargeError, match="moves by"):
        measure(path)


def test_short_lead_in_fails(tmp_path):
    path = tmp_path / "ramp_charge.data"
    write_waves(path, 2.0, 1.0, move_after=6)
    with pytest.raises(ramp_charge.ChargeError, match="before the move"):
        measure(path)


def test_unsteady_decisions_fail(tmp_path):
    path = tmp_path / "ramp_charge.data"
    write_waves(path, 2.0, 1.0, wobble=0.5)
    with pytest.raises(ramp_charge.ChargeError, match="not steady"):
        measure(path)
