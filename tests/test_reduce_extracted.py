import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "fingers.spice"

spec = importlib.util.spec_from_file_location("reduce_extracted", ROOT / "layout" / "reduce_extracted.py")
reduce_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce_extracted)


def devices(lines):
    return {fields[0]: fields for fields in (line.split() for line in lines) if fields and fields[0].startswith("X")}


def parameters(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def test_fingers_of_one_device_merge():
    merged, before, after = reduce_extracted.merge(CASE.read_text().splitlines())
    assert (before, after) == (5, 3)
    switch = parameters(devices(merged)["X1"])
    assert float(switch["w"]) == pytest.approx(15e-6)
    assert switch["ng"] == "3"
    assert float(switch["ad"]) == pytest.approx(3.4e-12)
    assert float(switch["pd"]) == pytest.approx(16.76e-6)
    assert switch["l"] == "0.13u"
    assert switch["pre_layout"] == "0"
    assert devices(merged)["X1"][1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]


def test_other_gate_or_length_stays_apart():
    merged, _, _ = reduce_extracted.merge(CASE.read_text().splitlines())
    found = devices(merged)
    assert set(found) == {"X1", "X4", "X5", "X6"}
    assert parameters(found["X4"])["w"] == "5e-06"
    assert parameters(found["X5"])["l"] == "0.25u"
    assert "Cw1 a vss 1.5e-15" in merged


def test_order_of_fingers_does_not_matter():
    lines = CASE.read_text().splitlines()
    body = [line for line in lines if line.startswith("X")]
    reordered = [lines[0], lines[1]] + body[::-1] + lines[len(body) + 2:]
    forward = parameters(devices(reduce_extracted.merge(lines)[0])["X1"])
    backward = parameters(devices(reduce_extracted.merge(reordered)[0])["X3"])
    assert float(forward["w"]) == pytest.approx(float(backward["w"]))
    assert float(forward["ad"]) == pytest.approx(float(backward["ad"]))


def test_a_device_without_width_fails():
    with pytest.raises(reduce_extracted.ReduceError):
        reduce_extracted.merge(["X1 a g b vss sg13_lv_nmos l=0.13u"])


def test_a_garbled_number_fails():
    with pytest.raises(reduce_extracted.ReduceError):
        reduce_extracted.merge(["X1 a g b vss sg13_lv_nmos w=5x l=0.13u",
                             "X2 a g b vss sg13_lv_nmos w=5u l=0.13u"])


def test_small_couplings_go_to_ground_at_both_nets():
    lines = [".subckt cell a b vss", "Cw1 a b 5e-17", "Cw2 a b 2e-16", "Cw3 a vss 1e-15", "Cw4 b a 3e-17", ".ends cell"]
    reduced, moved = reduce_extracted.ground_small_couplings(lines, "vss")
    assert moved == 2
    assert "Cw2 a b 2e-16" in reduced and "Cw3 a vss 1e-15" in reduced
    grounded = {line.split()[1]: float(line.split()[3]) for line in reduced if line.startswith("Cground")}
    assert grounded == {"a": pytest.approx(8e-17), "b": pytest.approx(8e-17)}
    assert reduced[-1] == ".ends cell"


def test_a_coupling_outside_a_subcircuit_fails():
    with pytest.raises(reduce_extracted.ReduceError):
        reduce_extracted.ground_small_couplings(["Cw1 a b 5e-17"], "vss")


def test_a_file_with_no_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    assert reduce_extracted.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_a_missing_file_fails(tmp_path):
    assert reduce_extracted.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1


def test_fingers_of_two_subcircuits_stay_apart():
    lines = [".subckt one a g b vss", "X1 a g b vss sg13_lv_nmos w=5u l=0.13u", ".ends one",
             ".subckt two a g b vss", "X1 a g b vss sg13_lv_nmos w=5u l=0.13u", ".ends two"]
    merged, before, after = reduce_extracted.merge(lines)
    assert (before, after) == (2, 2)
