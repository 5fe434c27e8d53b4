import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "tests" / "cases" / "model_tt.params"


def blocker(params):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is needed to build the model benches")
    return subprocess.run(["bash", "model/build.sh", "blocker", str(params)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def figure(result, name):
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(rf"^model_{name} = (\S+)$", result.stdout, re.M)
    assert match, result.stdout
    return float(match.group(1))


def improvement(result):
    return figure(result, "improvement_db")


def typical_value(name):
    for line in TYPICAL.read_text().splitlines():
        if line.split() and line.split()[0] == name:
            return line.split()[1]
    raise KeyError(name)


def edited(tmp_path, name, value=None, **more):
    """The typical file with parameters' lines replaced, or one removed when value is None."""
    changes = {name: value, **more}
    lines = []
    for line in TYPICAL.read_text().splitlines():
        key = line.split()[0] if line.split() else None
        if key in changes:
            if changes[key] is None:
                continue
            line = f"{key} {changes[key]}"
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


def test_aux_without_gm_or_load_changes_nothing(tmp_path):
    # both aux states then differ in nothing, so the wanted gain and the blocker stay put
    params = edited(tmp_path, "aux_gmn_code2", 0, aux_gmp_code2=0,
                    core_gx_on=typical_value("core_gx_off"))
    result = blocker(params)
    assert abs(figure(result, "inband_loss_db")) < 1e-6
    assert abs(figure(result, "improvement_db")) < 1e-6



# Frequency-domain reference of the model's equations, for one tone at a time

def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if len(words) == 2:
            values[words[0]] = float(words[1])
    return values


def harmonic_transfer(v, source, baseband):
    """Ix and the port voltage for a source and a baseband X, as the model solves them."""
    rf_order, bb_order = (-7, -3, 1, 5, 9), 4
    g = lambda n: v[f"mix_g{abs(n)}"]
    pair = lambda name: v[f"{name}_re"] + 1j * v[f"{name}_im"]
    harmonic = lambda name, n: pair(f"{name}{abs(n)}") if n > 0 else np.conj(pair(f"{name}{abs(n)}"))
    rf = {n: 1 + k for k, n in enumerate(rf_order)}
    bb = {m: 1 + len(rf_order) + k for k, m in enumerate([m for m in range(-bb_order, bb_order + 1) if m])}
    size = 1 + len(rf) + len(bb)
    zs = v["src_r"] - 1j / (2 * np.pi * v["f_lo"] * v["src_c"])
    gin, gf, gm, gout = (pair(f"lnta_{name}") for name in ("gin", "gf", "gm", "gout"))
    matrix = np.zeros((size, size), dtype=complex)
    rhs = np.zeros(size, dtype=complex)
    x0 = baseband / 2
    matrix[0, 0] = 1 / zs + gin + gf
    matrix[0, rf[1]] = -2 * gf
    rhs[0] = source / zs
    for n, row in rf.items():
        scale = 1 if n == 1 else harmonic("lnta_zh", n)
        for q, column in rf.items():
            matrix[row, column] += 4 * g(n - q) * scale
        for m, column in bb.items():
            matrix[row, column] -= 4 * g(n - m) * scale
        rhs[row] = 4 * g(n) * scale * x0
        if n == 1:
            matrix[row, 0] += (gm - gf) / 2
            matrix[row, row] += gout + gf
        else:
            matrix[row, row] += 1
    for m, row in bb.items():
        for q, column in rf.items():
            matrix[row, column] = g(m - q)
        for c, column in bb.items():
            matrix[row, column] = -g(m - c)
        matrix[row, row] -= harmonic("xnode_y", m)
        rhs[row] = g(m) * x0
    answer = np.linalg.solve(matrix, rhs)
    total = (-g(0) * x0 + sum(g(-q) * answer[column] for q, column in rf.items())
             - sum(g(-m) * answer[column] for m, column in bb.items()))
    return 2 * total, source - v["src_r"] * (source - answer[0]) / zs


def reference_gain_db(v, offset, aux, code=2):
    """2 Y over the port for one pair, read from the state equations in isaro_model.sv."""
    kappa, port_source = harmonic_transfer(v, 1, 0)
    lam, port_x = harmonic_transfer(v, 0, 1)
    s = 2j * np.pi * offset
    c1 = v[f"hpf_c1_code{code}"]
    rs = v[f"hpf_rs_code{code}"]
    gmn = v[f"aux_gmn_code{code}"] if aux else 0.0
    gmp = v[f"aux_gmp_code{code}"] if aux else 0.0
    # X, Y, then b, a, g, p of one side; the other side is its mirror (s = -k for cross wiring)
    y = np.zeros((6, 6), dtype=complex)
    lag = 1 / (1 + s * v["tia_tau"])
    lag2 = 1 / (1 + s * v["tia_tau2"])
    for r, row in enumerate("xy"):
        for k, column in enumerate("xy"):
            name = f"{row}{column}"
            y[r, k] = (v[f"tia_g_{name}"] + s * v[f"tia_c_{name}"] + v[f"tia_lag_{name}"] * lag
                       + v[f"tia_lag2_{name}"] * lag2)
    cgdn, cgdp = v["aux_cgdn"], v["aux_cgdp"]
    y[0, 0] += (v["core_gx_on"] if aux else v["core_gx_off"]) + s * (v["core_cx"] + cgdn + cgdp) - lam
    # both sides together: the side read with sign -1 folds into one network driven by -Y
    y[1, 1] += 1 / rs
    y[1, 2] += 1 / rs
    y[2, 1] += 1 / rs
    y[2, 2] += 1 / rs + s * c1
    y[2, 3] -= s * c1
    y[3, 2] -= s * c1
    y[3, 3] += s * (c1 + v["hpf_c2"]) + 1 / v["hpf_r1"]
    y[3, 4] -= s * v["hpf_c2"]
    y[4, 3] -= s * v["hpf_c2"]
    y[4, 4] += s * (v["hpf_c2"] + v["hpf_cg"] + v["aux_cc"]) + 1 / v["hpf_r2"]
    y[4, 5] -= s * v["aux_cc"]
    y[5, 4] -= s * v["aux_cc"]
    y[5, 5] += s * (v["aux_cc"] + v["aux_cp"]) + 1 / v["aux_rp"]
    y[0, 4] += gmn - s * cgdn
    y[0, 5] += gmp - s * cgdp
    y[4, 0] -= s * cgdn
    y[5, 0] -= s * cgdp
    answer = np.linalg.solve(y, [kappa, 0, 0, 0, 0, 0])
    return 20 * np.log10(abs(2 * answer[1] / (port_source + port_x * answer[0])))


def test_wanted_gain_matches_the_frequency_domain_solution(tmp_path):
    # the blocker compresses the wanted tone through tia_sat, so the linear check runs without it
    params = edited(tmp_path, "tia_sat", 0)
    v = read_parameters(params)
    result = blocker(params)
    gain_on = reference_gain_db(v, 20e6, True)
    gain_off = reference_gain_db(v, 20e6, False)
    assert figure(result, "gain_db") == pytest.approx(gain_on, abs=0.02)
    assert figure(result, "inband_loss_db") == pytest.approx(gain_off - gain_on, abs=0.02)


def test_tia_saturation_compresses_the_aux_off_blocker(tmp_path):
    compressed = blocker(TYPICAL)
    linear = blocker(edited(tmp_path, "tia_sat", 0))
    assert float(typical_value("tia_sat")) > 0
    off_drop = figure(linear, "blocker_off_db") - figure(compressed, "blocker_off_db")
    on_drop = figure(linear, "blocker_on_db") - figure(compressed, "blocker_on_db")
    # the tt parameters of the single-stage TIA compress the aux-off blocker by about 0.33 dB
    assert off_drop > 0.25
    assert abs(on_drop) < 0.1
    assert improvement(compressed) < improvement(linear)
