import math

import numpy as np
import pytest

from isaro import model_bench as mb

FREQUENCY = np.logspace(np.log10(20e6), np.log10(500e6), 12)


def write_wrdata(path, frequency, columns):
    """ngspice wrdata layout: the scale, then re and im, for each complex vector."""
    rows = []
    for k, f in enumerate(frequency):
        row = []
        for column in columns:
            row += [f, column[k].real, column[k].imag]
        rows.append(row)
    np.savetxt(path, np.array(rows))


# TIA two-port

# a split-gate inverter pair: the pMOS half of gm (5 mS) arrives through its 28 ns gate coupling
TIA = {"tia_g_xx": 0.9e-3, "tia_g_xy": -0.4e-3, "tia_g_yx": 10.7e-3, "tia_g_yy": 1.6e-3,
       "tia_c_xx": 1.04e-12, "tia_c_xy": -0.33e-12, "tia_c_yx": -0.42e-12, "tia_c_yy": 1.94e-12,
       "tia_lag_xx": -0.26e-3, "tia_lag_xy": 0.0, "tia_lag_yx": -5.5e-3, "tia_lag_yy": -0.42e-3,
       "tia_tau": 28e-9}
SHUNT_R, SHUNT_C = 300.0, 10e-6


def two_stage(frequency):
    """Y of a two-stage inverter TIA, its first-stage output m eliminated: gm1 into m with
    g1 and C1 there, gm2 from m to y, Miller Cc from m to y, RF and CF from x to y."""
    gm1, g1, c1, gm2, g2, cc, gf, cf, cin, cout = (4e-3, 0.5e-3, 0.3e-12, 12e-3, 1e-3, 0.4e-12,
                                                 0.4e-3, 0.3e-12, 0.7e-12, 1.2e-12)
    result = np.zeros((len(frequency), 2, 2), dtype=complex)
    for k, f in enumerate(frequency):
        s = 2j * np.pi * f
        # rows x, y, m; columns x, y, m
        full = np.array([[gf + s * (cf + cin), -(gf + s * cf), 0],
                         [-(gf + s * cf), gf + g2 + s * (cf + cout + cc), gm2 - s * cc],
                         [gm1, -s * cc, g1 + s * (c1 + cc)]])
        result[k] = full[:2, :2] - np.outer(full[:2, 2], full[2, :2]) / full[2, 2]
    return result


def terminal_voltages(admittance, frequency):
    """Differential halves at x and y for 0.5 A into x, then into y, with the bench's shunt."""
    jw = 2j * np.pi * frequency
    runs = []
    for drive in ([0.5, 0.0], [0.0, 0.5]):
        x, y = [], []
        for k in range(len(frequency)):
            total = admittance[k].copy()
            total[0, 0] += 1 / (SHUNT_R + 1 / (jw[k] * SHUNT_C))
            answer = np.linalg.solve(total, drive)
            x.append(answer[0])
            y.append(answer[1])
        runs.append((np.array(x), np.array(y)))
    return runs


def test_tia_fit_recovers_a_split_gate_pair():
    admittance = mb.tia_admittance(TIA, FREQUENCY)
    values, residual = mb.fit_tia(FREQUENCY, admittance)
    assert residual < 1e-6
    assert values["tia_tau"] == pytest.approx(TIA["tia_tau"], rel=1e-4)
    for name, value in TIA.items():
        assert values[name] == pytest.approx(value, rel=1e-3, abs=1e-9 * abs(value) + 1e-18), name


def test_tia_fit_follows_a_two_stage_amplifier():
    frequency = np.logspace(np.log10(2e6), np.log10(500e6), 40)
    admittance = two_stage(frequency)
    values, residual = mb.fit_tia(frequency, admittance)
    assert residual < 1e-6
    # the first stage's pole, C1 + Cc over g1
    assert values["tia_tau"] == pytest.approx(0.7e-12 / 0.5e-3, rel=1e-3)
    fitted = mb.tia_admittance(values, frequency)
    assert np.max(np.abs(fitted - admittance) / np.abs(admittance)) < 1e-5


def preamplified(frequency):
    """Y of an inverter TIA whose pMOS gate is AC-coupled from x and, through a second cap,
    from a crossed preamplifier's output m: gm1 into m with g1 and C1 there, the gate gp
    fed through Rg, gmp from gp to y and gmn from x to y, RF and CF from x to y."""
    gm1, g1, c1, cb, cx, rg, cgp = 2e-3, 0.12e-3, 0.5e-12, 2e-12, 0.5e-12, 14e3, 0.4e-12
    gmn, gmp, go, gf, cf, cin, cout = 5e-3, 5.5e-3, 1.2e-3, 0.4e-3, 0.27e-12, 0.8e-12, 1.9e-12
    result = np.zeros((len(frequency), 2, 2), dtype=complex)
    for k, f in enumerate(frequency):
        s = 2j * np.pi * f
        # rows x, y, m, gp; columns x, y, m, gp (m follows x in the differential half)
        full = np.array([[gf + s * (cf + cin + cx), -(gf + s * cf), 0, -s * cx],
                         [gmn - (gf + s * cf), gf + go + s * (cf + cout), 0, gmp],
                         [-gm1, 0, g1 + s * (c1 + cb), -s * cb],
                         [-s * cx, 0, -s * cb, 1 / rg + s * (cx + cb + cgp)]])
        result[k] = (full[:2, :2]
                     - full[:2, 2:] @ np.linalg.solve(full[2:, 2:], full[2:, :2]))
    return result


def test_tia_fit_follows_a_preamplifier_into_the_coupled_gates():
    frequency = np.logspace(np.log10(2e6), np.log10(500e6), 40)
    admittance = preamplified(frequency)
    values, residual = mb.fit_tia(frequency, admittance)
    assert residual < 1e-4
    assert values["tia_tau2"] > 1.5 * values["tia_tau"]
    assert abs(values["tia_lag2_yx"]) > 1e-3
    fitted = mb.tia_admittance(values, frequency)
    assert np.max(np.abs(fitted - admittance) / np.abs(admittance)) < 1e-3


def test_tia_fit_sees_input_and_output_swapped():
    admittance = mb.tia_admittance(TIA, FREQUENCY)
    values, _ = mb.fit_tia(FREQUENCY, admittance[:, ::-1, ::-1])
    # the feedback conductance y_xy of a real TIA is negative, the forward one large
    assert values["tia_g_xy"] > 0
    assert TIA["tia_g_xy"] < 0


def test_tia_parameters_read_both_runs(tmp_path):
    frequency = np.logspace(6, 9, 61)
    admittance = mb.tia_admittance(TIA, frequency)
    (x_in, y_in), (x_out, y_out) = terminal_voltages(admittance, frequency)
    write_wrdata(tmp_path / "tia_in", frequency, [0.5 + x_in, 0.5 - x_in, 0.6 + y_in, 0.6 - y_in])
    write_wrdata(tmp_path / "tia_out", frequency, [0.5 + x_out, 0.5 - x_out, 0.6 + y_out, 0.6 - y_out])
    values, residual = mb.tia_parameters(tmp_path)
    assert residual < 1e-6
    assert values["tia_g_xy"] == pytest.approx(TIA["tia_g_xy"], rel=1e-4)
    assert values["tia_lag_yx"] == pytest.approx(TIA["tia_lag_yx"], rel=1e-3)


def test_swing_fit_recovers_the_saturation():
    gains = mb.model_swing_gains(TIA, 9.0)
    assert gains[0] > gains[1] > gains[2]
    saturation, residual = mb.fit_swing(TIA, gains)
    assert saturation == pytest.approx(9.0, rel=1e-3)
    assert residual < 1e-3


def test_swing_fit_of_a_linear_pair_is_zero():
    saturation, residual = mb.fit_swing(TIA, mb.model_swing_gains(TIA, 0.0))
    assert saturation < 1e-2
    assert residual < 1e-3


def test_swing_gains_read_each_pair(tmp_path):
    time = np.linspace(70e-9, 122e-9, 2601)
    columns = []
    for level, gain in zip(mb.SWING_LEVELS, (1500.0, 1400.0, 1200.0)):
        half = level * gain * np.sin(2 * np.pi * mb.SWING_FREQUENCY * time + 0.3)
        columns += [time, 0.6 + half, time, 0.6 - half]
    np.savetxt(tmp_path / "tia_swing", np.column_stack(columns))
    assert mb.swing_gains(tmp_path) == pytest.approx([1500.0, 1400.0, 1200.0], rel=1e-3)


def test_tia_parameters_need_the_output_run(tmp_path):
    frequency = np.logspace(6, 9, 61)
    (x_in, y_in), _ = terminal_voltages(mb.tia_admittance(TIA, frequency), frequency)
    write_wrdata(tmp_path / "tia_in", frequency, [x_in, -x_in, y_in, -y_in])
    with pytest.raises(OSError):
        mb.tia_parameters(tmp_path)


# High-pass network and aux gates

HPF = {"hpf_c1": 1.1e-12, "hpf_r1": 2650.0, "hpf_c2": 1.3e-12, "hpf_r2": 2000.0, "hpf_cg": 0.2e-12,
       "hpf_rs": 100.0, "aux_cc": 1.0e-12, "aux_rp": 29e3, "aux_cp": 0.13e-12}
# the drawn core at tt: a quarter of the impedance, the 4 pF pMOS gate coupling with its
# 7.6 kohm feed, and the code switch in series with C1
QUARTER = {"hpf_c1": 4.34e-12, "hpf_r1": 612.0, "hpf_c2": 5.55e-12, "hpf_r2": 547.0,
           "hpf_cg": 0.31e-12, "hpf_rs": 24.3, "aux_cc": 3.84e-12, "aux_rp": 7.97e3,
           "aux_cp": 0.146e-12}
HPF_FREQUENCY = np.logspace(np.log10(5e6), np.log10(300e6), 30)


def test_hpf_fit_recovers_a_known_network():
    h, p, current = mb.hpf_response(HPF, HPF_FREQUENCY)
    values, residual = mb.fit_hpf(HPF_FREQUENCY, h, p, current)
    assert residual < 1e-6
    for name, value in HPF.items():
        assert values[name] == pytest.approx(value, rel=1e-3), name


def test_hpf_fit_tells_the_two_resistors_apart():
    other = dict(HPF, hpf_r1=HPF["hpf_r2"], hpf_r2=HPF["hpf_r1"])
    h, p, current = mb.hpf_response(other, HPF_FREQUENCY)
    values, _ = mb.fit_hpf(HPF_FREQUENCY, h, p, current)
    assert values["hpf_r1"] == pytest.approx(HPF["hpf_r2"], rel=1e-3)
    assert values["hpf_r2"] == pytest.approx(HPF["hpf_r1"], rel=1e-3)


def test_hpf_fit_follows_a_quarter_impedance_network():
    h, p, current = mb.hpf_response(QUARTER, HPF_FREQUENCY)
    values, residual = mb.fit_hpf(HPF_FREQUENCY, h, p, current)
    assert residual < 1e-6
    for name, value in QUARTER.items():
        assert values[name] == pytest.approx(value, rel=1e-3), name


def test_hpf_fit_without_a_code_switch_holds_rs_at_its_floor():
    # Rs below the floor is lost in the band; the fit must neither fail nor drive Rs to zero
    h, p, current = mb.hpf_response(dict(QUARTER, hpf_rs=0.0), HPF_FREQUENCY)
    values, residual = mb.fit_hpf(HPF_FREQUENCY, h, p, current)
    assert values["hpf_rs"] == pytest.approx(mb.HPF_RS_FLOOR)
    assert residual < 0.01
    assert values["hpf_c2"] == pytest.approx(QUARTER["hpf_c2"], rel=0.02)


def test_hpf_fit_of_another_code_moves_only_c1_and_rs():
    other = dict(HPF, hpf_c1=0.35e-12, hpf_rs=60.0)
    h, p, current = mb.hpf_response(other, HPF_FREQUENCY)
    known = {name: value for name, value in HPF.items() if name not in ("hpf_c1", "hpf_rs")}
    values, residual = mb.fit_hpf(HPF_FREQUENCY, h, p, current, known)
    assert residual < 1e-6
    assert values["hpf_c1"] == pytest.approx(0.35e-12, rel=1e-4)
    assert values["hpf_rs"] == pytest.approx(60.0, rel=1e-3)
    assert values["hpf_r2"] == HPF["hpf_r2"]


def test_hpf_response_is_the_plain_network_without_the_pmos_branch():
    # Cc tiny and Rp huge: h of C1 R1 C2 R2 with Cg, as a ladder by hand
    plain = dict(HPF, aux_cc=1e-21, aux_rp=1e15, hpf_rs=0.0)
    h, _, current = mb.hpf_response(plain, HPF_FREQUENCY)
    jw = 2j * np.pi * HPF_FREQUENCY
    zg = 1 / (1 / HPF["hpf_r2"] + jw * HPF["hpf_cg"])
    zb = 1 / (jw * HPF["hpf_c2"]) + zg
    za = 1 / (1 / HPF["hpf_r1"] + 1 / zb)
    zin = 1 / (jw * HPF["hpf_c1"]) + za
    assert np.allclose(h, (za / zin) * (zg / zb), rtol=1e-6)
    assert np.allclose(current, 1 / zin, rtol=1e-6)


def test_split_gm_separates_the_two_gates():
    h, p, _ = mb.hpf_response(HPF, HPF_FREQUENCY)
    into_x = -(5.8e-3 * h + 2.6e-3 * p)
    gmn, gmp, residual = mb.split_gm(HPF_FREQUENCY, into_x, h, p)
    assert gmn == pytest.approx(5.8e-3, rel=1e-9)
    assert gmp == pytest.approx(2.6e-3, rel=1e-9)
    # the two swapped
    gmn, gmp, _ = mb.split_gm(HPF_FREQUENCY, -(2.6e-3 * h + 5.8e-3 * p), h, p)
    assert gmn == pytest.approx(2.6e-3, rel=1e-9)


def test_x_node_fit_separates_the_aux_feedback():
    # drive x with every y held: each gate moves through its Cgd alone
    cgdn, cgdp, conductance, capacitance = 25e-15, 17e-15, 0.35e-3, 0.1e-12
    gmn, gmp = 5.6e-3, 2.9e-3
    c1, r1, c2, r2, cg, rs, cc, rp, cp = (HPF[name] for name in mb.HPF_ELEMENTS)
    h, p, admittance = [], [], []
    for f in HPF_FREQUENCY:
        s = 2j * np.pi * f
        y1 = s * c1 / (1 + s * rs * c1)
        matrix = np.array([[y1 + s * c2 + 1 / r1, -s * c2, 0],
                           [-s * c2, s * (c2 + cg + cc) + 1 / r2, -s * cc],
                           [0, -s * cc, s * (cc + cp) + 1 / rp]])
        _, gate, pgate = np.linalg.solve(matrix, [0, s * cgdn, s * cgdp])
        h.append(gate)
        p.append(pgate)
        admittance.append(conductance + s * capacitance + s * cgdn * (1 - gate)
                          + s * cgdp * (1 - pgate) + gmn * gate + gmp * pgate)
    x = mb.fit_x_node(HPF_FREQUENCY, np.array(admittance), np.array(h), np.array(p), HPF, gmn, gmp)
    assert x["aux_cgdn"] == pytest.approx(cgdn, rel=1e-6)
    assert x["aux_cgdp"] == pytest.approx(cgdp, rel=1e-6)
    assert x["core_gx"] == pytest.approx(conductance, rel=1e-6)
    assert x["core_cx"] == pytest.approx(capacitance, rel=1e-6)
    # the aux current returned with the wrong sign shows up as a different conductance
    wrong = mb.fit_x_node(HPF_FREQUENCY, np.array(admittance), np.array(h), np.array(p), HPF,
                          -gmn, -gmp)
    assert abs(wrong["core_gx"] - conductance) > 0.1 * conductance


# Switch conductance

def write_mixer(directory, resistance, step=mb.MIXER_STEP, drop=False):
    period = 1 / mb.LO
    time = np.arange(9e-9, 20e-9, period / 1000)
    phase = (time / period) % 1.0
    step_columns, level_columns = [], []
    for k in range(4):
        # window of a quarter period centred on phase k, plus charge that both runs share
        distance = np.abs(((phase - k / 4 + 0.5) % 1.0) - 0.5)
        conductance = np.where(distance < 0.125, 1 / resistance, 0.0)
        injected = 1e-3 * np.sin(2 * np.pi * 4 * phase)
        step_columns += [time, conductance * step + injected]
        level_columns += [time, injected]
    if drop:
        step_columns = step_columns[:-2]
    np.savetxt(directory / "mixer_step", np.array(step_columns).T)
    np.savetxt(directory / "mixer_level", np.array(level_columns).T)


def test_ideal_quarter_window_gives_its_fourier_series(tmp_path):
    write_mixer(tmp_path, 20.0)
    values = mb.mixer_parameters(tmp_path)
    sinc = lambda x: math.sin(math.pi * x) / (math.pi * x)
    assert values["mix_g0"] == pytest.approx(0.25 / 20.0, rel=5e-3)
    assert values["mix_g1"] == pytest.approx(0.25 * sinc(0.25) / 20.0, rel=5e-3)
    assert values["mix_g2"] == pytest.approx(0.25 * sinc(0.5) / 20.0, rel=5e-3)
    assert values["mix_g4"] == pytest.approx(0.0, abs=2e-4 / 20.0)
    assert values["mix_g5"] == pytest.approx(0.25 * sinc(1.25) / 20.0, rel=2e-2)


def test_twice_the_resistance_halves_the_conductance(tmp_path):
    write_mixer(tmp_path, 20.0)
    low = mb.mixer_parameters(tmp_path)
    write_mixer(tmp_path, 40.0)
    high = mb.mixer_parameters(tmp_path)
    assert high["mix_g0"] == pytest.approx(low["mix_g0"] / 2, rel=1e-3)


def test_a_missing_switch_current_fails(tmp_path):
    write_mixer(tmp_path, 20.0, drop=True)
    with pytest.raises(mb.BenchError):
        mb.mixer_parameters(tmp_path)


# LNTA two-port

def test_lnta_admittances_split_into_the_pi_model(tmp_path):
    frequency = mb.LO * np.arange(1, 10)
    gin, gf, gm, gout = 3e-3 - 3e-3j, 3e-3 + 2e-3j, 79e-3 + 19e-3j, 8e-3 + 3e-3j
    y = np.array([[gin + gf, -gf], [gm - gf, gout + gf]])
    # port 1 driven with port 2 at 0.3 of it, then port 2 driven with port 1 at 0.2 of it
    columns = {}
    for name, drive in (("lnta_port1.txt", np.array([1.0, 0.3])), ("lnta_port2.txt", np.array([0.2, 1.0]))):
        current = y @ drive
        columns[name] = [np.full(len(frequency), drive[0] + 0j), np.full(len(frequency), drive[1] + 0j),
                         np.full(len(frequency), -current[0]), np.full(len(frequency), -current[1])]
        write_wrdata(tmp_path / name, frequency, columns[name])
    values = mb.lnta_parameters(tmp_path)
    for name, value in (("lnta_gin", gin), ("lnta_gf", gf), ("lnta_gm", gm), ("lnta_gout", gout)):
        assert values[f"{name}_re"] == pytest.approx(value.real, rel=1e-9), name
        assert values[f"{name}_im"] == pytest.approx(value.imag, rel=1e-9), name
    assert "lnta_zh9_re" in values


def test_lnta_sweep_without_harmonics_fails(tmp_path):
    frequency = np.array([mb.LO])
    ones = np.ones(1, dtype=complex)
    for name, drive in (("lnta_port1.txt", (1.0, 0.3)), ("lnta_port2.txt", (0.2, 1.0))):
        write_wrdata(tmp_path / name, frequency, [drive[0] * ones, drive[1] * ones, -ones, -0.3 * ones])
    with pytest.raises(mb.BenchError):
        mb.lnta_parameters(tmp_path)


def test_garbled_wrdata_fails(tmp_path):
    (tmp_path / "tia_in").write_text("1e6 0.1 0.2\n2e6 0.1\n")
    with pytest.raises(ValueError):
        mb.tia_parameters(tmp_path)


# Decks

def test_prepare_drops_cells_and_follows_extracted_names(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a b\nX1 a xmix_g0 b nmos\n.ends core\n.subckt tia a b\n.ends tia\n")
    deck = tmp_path / "bench.sp"
    deck.write_text(f"title\n.include {mb.ROOT}/spice/core.spice\n.include other.spice\n"
                    ".ic v(xcore.xmix.g0)=0 v(xcore.xaux0.gp)=0\n.control\nop\n.endc\n.end\n")
    out = tmp_path / "out.sp"
    mb.prepare(deck, out, tmp_path / "header.spice", netlist, control=".control\ntran 1n 2n\n.endc")
    text = out.read_text()
    assert "spice/core.spice" not in text
    assert f".include {tmp_path / 'other.spice'}" in text
    assert "v(xcore.xmix_g0)" in text
    assert "v(xcore.xaux0.gp)" in text
    assert "tran 1n 2n" in text and "\nop\n" not in text
