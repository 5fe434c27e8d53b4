import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "tests" / "cases" / "model_tt.params"


def blocker(params):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is needed to build the model benches")
    return subprocess.run(["bash", "model/build.sh", "blocker", str(params)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def improvement(result):
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"^model_improvement_db = (\S+)$", result.stdout, re.M)
    assert match, result.stdout
    return float(match.group(1))


def edited(tmp_path, name, value=None):
    """The typical file with one parameter's line replaced, or removed when value is None."""
    lines = []
    for line in TYPICAL.read_text().splitlines():
        if line.split() and line.split()[0] == name:
            if value is None:
                continue
            line = f"{name} {value}"
        lines.append(line)
    path = tmp_path / "edited.params"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def typical_improvement():
    return improvement(blocker(TYPICAL))


def test_typical_improvement(typical_improvement):
    assert math.isfinite(typical_improvement)
    assert typical_improvement > 3.0


def test_missing_parameter_fails(tmp_path):
    result = blocker(edited(tmp_path, "hpf_r2"))
    assert result.returncode != 0
    assert "hpf_r2" in result.stdout + result.stderr


def test_own_side_aux_wiring_loses_improvement(tmp_path, typical_improvement):
    fault = improvement(blocker(edited(tmp_path, "aux_cross0", 0)))
    assert fault < typical_improvement
