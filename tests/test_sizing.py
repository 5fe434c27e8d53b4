import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "sizing" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def size():
    module = load("size")
    if not all((module.TABLES / f"{c}_{d}.csv").exists() for c in module.CORNERS for d in ("nmos", "pmos")):
        subprocess.run([sys.executable, str(ROOT / "sizing" / "gmid.py")], check=True, capture_output=True,
                       timeout=600)
    return module


def test_netlists_hold_the_sized_widths(size):
    _, _, widths = size.all_widths()
    netlist = size.netlist_widths()
    assert widths
    for key, width in widths.items():
        assert key in netlist, f"{key} is sized but not in the netlists"
        assert netlist[key] == pytest.approx(width, rel=size.TOLERANCE), key


def test_density_lookup_against_a_known_row(size):
    table = size.load_table("tt", "nmos")
    rows = size.curve(table, 0.13)
    row = rows[len(rows) * 2 // 3]
    assert size.density_at_gm_id(table, 0.13, row["gm_id"]) == pytest.approx(row["id_per_um"], rel=0.02)


def test_target_outside_the_table_fails(size):
    with pytest.raises(size.SizingError):
        size.density_at_gm_id(size.load_table("tt", "nmos"), 0.13, 80.0)


def test_missing_table_fails(size, tmp_path, monkeypatch):
    monkeypatch.setattr(size, "TABLES", tmp_path)
    with pytest.raises(size.SizingError):
        size.load_table("tt", "nmos")


def test_a_doubled_width_falls_outside_the_tolerance(size):
    _, _, widths = size.all_widths()
    netlist = size.netlist_widths()
    key = ("lnta", "XMN")
    assert netlist[key] == pytest.approx(widths[key], rel=size.TOLERANCE)
    assert 2 * netlist[key] != pytest.approx(widths[key], rel=size.TOLERANCE)
