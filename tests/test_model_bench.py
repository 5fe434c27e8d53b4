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


# TIA half circuit

TIA = {"tia_gm": 9.7e-3, "tia_go": 0.96e-3, "tia_rf": 2130.0, "tia_cf": 0.41e-12,
       "tia_cin": 0.63e-12, "tia_cout": 1.25e-12}


def tia_response(values, frequency, current):
    jw = 2j * np.pi * frequency
    gf = 1 / values["tia_rf"] + jw * values["tia_cf"]
    x, y = [], []
    for k in range(len(frequency)):
        matrix = np.array([[jw[k] * values["tia_cin"] + gf[k], -gf[k]],
                           [values["tia_gm"] - gf[k], values["tia_go"] + jw[k] * values["tia_cout"] + gf[k]]])
        answer = np.linalg.solve(matrix, [current[k], 0.0])
        x.append(answer[0])
        y.append(answer[1])
    return np.array(x), np.array(y)


def test_tia_fit_recovers_a_known_amplifier():
    current = np.full(len(FREQUENCY), 0.5 + 0j)
    x, y = tia_response(TIA, FREQUENCY, current)
    values, residual = mb.fit_tia(FREQUENCY, x, y, current)
    assert residual < 1e-9
    for name, value in TIA.items():
        assert values[name] == pytest.approx(value, rel=1e-6), name


def test_tia_fit_sees_input_and_output_swapped():
    current = np.full(len(FREQUENCY), 0.5 + 0j)
    x, y = tia_response(TIA, FREQUENCY, current)
    values, _ = mb.fit_tia(FREQUENCY, y, x, current)
    # the swap fits exactly, but only with a negative feedback resistor
    assert values["tia_rf"] < 0


def test_tia_parameters_read_the_sweep(tmp_path):
    frequency = np.logspace(np.log10(5e6), 9, 25)
    jw = 2j * np.pi * frequency
    # with the bench's 300 ohm and 10 uF shunt: the amplifier's own current depends on X
    shunt = 1 / (300.0 + 1 / (jw * 10e-6))
    gf = 1 / TIA["tia_rf"] + jw * TIA["tia_cf"]
    x, y = [], []
    for k in range(len(frequency)):
        matrix = np.array([[jw[k] * TIA["tia_cin"] + gf[k] + shunt[k], -gf[k]],
                           [TIA["tia_gm"] - gf[k], TIA["tia_go"] + jw[k] * TIA["tia_cout"] + gf[k]]])
        answer = np.linalg.solve(matrix, [0.5, 0.0])
        x.append(answer[0])
        y.append(answer[1])
    x, y = np.array(x), np.array(y)
    write_wrdata(tmp_path / "tia_ac.txt", frequency, [0.5 + x, 0.5 - x, 0.5 + y, 0.5 - y])
    values, residual = mb.tia_parameters(tmp_path)
    assert values["tia_rf"] == pytest.approx(TIA["tia_rf"], rel=1e-6)
    assert values["tia_gm"] == pytest.approx(TIA["tia_gm"], rel=1e-6)


# High-pass network

HPF = {"hpf_c1": 1.17e-12, "hpf_r1": 3100.0, "hpf_c2": 1.48e-12, "hpf_r2": 1530.0, "hpf_cg": 0.34e-12}


def hpf_response(values, frequency):
    jw = 2j * np.pi * frequency
    zg = 1 / (1 / values["hpf_r2"] + jw * values["hpf_cg"])
    zb = 1 / (jw * values["hpf_c2"]) + zg
    za = 1 / (1 / values["hpf_r1"] + 1 / zb)
    zin = 1 / (jw * values["hpf_c1"]) + za
    return (za / zin) * (zg / zb), 1 / zin


def test_hpf_fit_recovers_a_known_network():
    h, current = hpf_response(HPF, FREQUENCY)
    values, residual = mb.fit_hpf(FREQUENCY, h, current)
    assert residual < 1e-9
    for name, value in HPF.items():
        assert values[name] == pytest.approx(value, rel=1e-6), name


def test_hpf_fit_tells_the_two_resistors_apart():
    other = dict(HPF, hpf_r1=HPF["hpf_r2"], hpf_r2=HPF["hpf_r1"])
    h, current = hpf_response(other, FREQUENCY)
    values, _ = mb.fit_hpf(FREQUENCY, h, current)
    assert values["hpf_r1"] == pytest.approx(HPF["hpf_r2"], rel=1e-6)
    assert values["hpf_r2"] == pytest.approx(HPF["hpf_r1"], rel=1e-6)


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
    (tmp_path / "tia_ac.txt").write_text("1e6 0.1 0.2\n2e6 0.1\n")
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
