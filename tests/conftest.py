import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import shutil
import subprocess

import pytest


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Run the RC case deck in ngspice and return the folder with its raw files."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to make the RC raw files")
    folder = tmp_path_factory.mktemp("rc")
    deck = Path(__file__).parent / "cases" / "rc.sp"
    shutil.copy(deck, folder / "rc.sp")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, check=True, capture_output=True, timeout=120)
    return folder
