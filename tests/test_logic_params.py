# ----------------------------------------------------------------
# test_logic_params.py
# Parameter reader of the real-number model
# ----------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    binary = tmp_path_factory.mktemp("logic_params") / "model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "rangegate_model", "-o", str(binary),
                            str(ROOT / "model" / "rangegate_model.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, f"iverilog failed: {build.stderr.strip()}"
    return binary


def read_params(binary, path):
    assert path.is_file(), f"no parameter file {path}"
    return subprocess.run(["vvp", "-n", str(binary), f"+params={path}"],
                          capture_output=True, text=True, timeout=60)


def test_committed_set_accepted(model_binary):
    run = read_params(model_binary, ROOT / "tb" / "params" / "tt.params")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FATAL" not in run.stdout + run.stderr


@pytest.mark.parametrize("name, message", [
    ("logic_missing_repeated.params", "parameter fixed_ns given twice"),
    ("logic_missing_name.params", "parameter missing: overhead_ns"),
])
def test_bad_set_refused(model_binary, name, message):
    run = read_params(model_binary, CASES / name)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr
