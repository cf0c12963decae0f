# hold of the valid strobe after reset and standby

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "rodqcc_sequencer.sv")
MODEL = os.path.join(ROOT, "model", "rodqcc_model.sv")
BENCH = os.path.join(ROOT, "tests", "sequencer", "rodqcc_sequencer_tb.sv")
PARAMETERS = os.path.join(ROOT, "tests", "cases", "model_params_nominal.txt")
MESSAGE = "SETTLING_DECISIONS must be at least 1"


def run_bench(tmp_path, hold=None):
    """Output of the sequencer bench, with the hold overridden where given."""
    program = str(tmp_path / "bench.vvp")
    define = [] if hold is None else [f"-DSETTLING_DECISIONS={hold}"]
    subprocess.run(["iverilog", "-g2012", "-Wall", *define, "-s", "rodqcc_sequencer_tb", "-o", program,
                    RTL, MODEL, BENCH], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", program, f"+rodqcc_params={PARAMETERS}"],
                            capture_output=True, text=True, check=True)
    return result.stdout


def summary(output):
    failures = re.findall(r"^failures = (\d+)$", output, re.MULTILINE)
    discarded = re.findall(r"(\d+) discarded", output)
    assert len(failures) == 1 and len(discarded) == 1, output
    return int(failures[0]), int(discarded[0])


def test_bench_checks_the_default_hold(tmp_path):
    default = int(re.search(r"parameter int SETTLING_DECISIONS = (\d+)", open(RTL).read()).group(1))
    output = run_bench(tmp_path)
    assert f"hold of {default} decisions" in output
    assert summary(output) == (0, 3*default)


@pytest.mark.parametrize("hold", [1, 8, 9])
def test_hold_beyond_three_bits_is_kept(tmp_path, hold):
    output = run_bench(tmp_path, hold)
    assert f"hold of {hold} decisions" in output
    assert summary(output) == (0, 3*hold)


@pytest.mark.parametrize("hold", [0, -1])
def test_hold_out_of_range_fails_elaboration_in_icarus(tmp_path, hold):
    result = subprocess.run(["iverilog", "-g2012", "-s", "rodqcc_sequencer",
                             f"-Prodqcc_sequencer.SETTLING_DECISIONS={hold}", "-o", str(tmp_path / "x.vvp"), RTL],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert MESSAGE in result.stdout + result.stderr


def test_hold_out_of_range_fails_the_bench(tmp_path):
    with pytest.raises(subprocess.CalledProcessError) as error:
        run_bench(tmp_path, 0)
    assert MESSAGE in error.value.stdout + error.value.stderr


def test_hold_out_of_range_fails_elaboration_in_yosys():
    script = f"read_slang {RTL} --top rodqcc_sequencer -G SETTLING_DECISIONS=0"
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    assert result.returncode != 0
    assert MESSAGE in result.stdout + result.stderr
