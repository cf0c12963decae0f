# summary of the sequencer bench and reset test

import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = "tests/sequencer/rodqcc_sequencer_tb.sv"


def make_copy(tmp_path):
    for folder in ("rtl", "model", "tests/sequencer", "tests/cases"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    return tmp_path


def run(copy):
    return subprocess.run(["bash", "tests/sequencer/run.sh"], cwd=copy, capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        if line.startswith(("failures = ", "unknown_outputs = ")):
            name, value = line.split(" = ")
            values[name] = int(value)
    return values


def test_clean_copy_prints_each_figure_once(tmp_path):
    result = run(make_copy(tmp_path))
    assert result.returncode == 0, result.stderr
    assert sorted(figures(result.stdout)) == ["failures", "unknown_outputs"]


def test_missing_model_fails(tmp_path):
    copy = make_copy(tmp_path)
    os.remove(copy / "model/rodqcc_model.sv")
    result = run(copy)
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_compile_error_fails(tmp_path):
    copy = make_copy(tmp_path)
    with open(copy / "rtl/rodqcc_sequencer.sv", "a") as source:
        source.write("module broken (\n")
    result = run(copy)
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_missing_summary_fails(tmp_path):
    copy = make_copy(tmp_path)
    text = (copy / BENCH).read_text()
    (copy / BENCH).write_text(text.replace('$display("failures = %0d", failures);', ""))
    result = run(copy)
    assert result.returncode != 0
    assert "failures = " not in result.stdout
