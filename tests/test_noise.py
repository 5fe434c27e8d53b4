import math

import numpy as np
import pytest

from isaro import noise, rx
from isaro.raw import RawFileError
from rawwriter import uneven_time, write_raw

EMF = 0.632e-3
SOURCE_PSD = 4 * 1.380649e-23 * 300.15 * 50
FROZEN_LOG = """
source_psd = {psd:g}
zt_frozen_ohm = {zt_frozen:g}
f_rf = {f_rf:g}
s_bb = {s_bb:g}
"""


def receiver_run(path, emf=0.0, current=0.0, gain_i=10.0, zt=1000.0, q_sign=1.0, port_share=0.5):
    """One running transient of a linear receiver: an RF tone and a baseband test current."""
    time = uneven_time(200e-9)
    rf = emf * np.cos(2 * np.pi * rx.WANTED * time + 0.4)
    tone = current * np.cos(2 * np.pi * noise.OFFSET * time - 1.1)
    i_out = gain_i * emf * np.cos(2 * np.pi * noise.OFFSET * time + 0.4) + zt * tone
    q_out = q_sign * gain_i * emf * np.sin(2 * np.pi * noise.OFFSET * time + 0.4)
    write_raw(path, {
        "time": time,
        "v(wanted)": rf,
        "v(port)": port_share * rf,
        "v(y0)": 0.6 + i_out / 2,
        "v(y1)": 0.6 - q_out / 2,
        "v(y2)": 0.6 - i_out / 2,
        "v(y3)": 0.6 + q_out / 2,
        "i(vinj)": tone,
    })


def bench(tmp_path, s_bb=1e-21, f_rf=2.0, gain_i=10.0, zt=1000.0, zt_frozen=1000.0, **run):
    receiver_run(tmp_path / "gain.raw", emf=EMF, gain_i=gain_i, zt=zt, **run)
    receiver_run(tmp_path / "zt.raw", current=1e-6, gain_i=gain_i, zt=zt, **run)
    log = FROZEN_LOG.format(psd=SOURCE_PSD, zt_frozen=zt_frozen, f_rf=f_rf, s_bb=s_bb)
    return noise.figures(log, tmp_path / "gain.raw", tmp_path / "zt.raw")


def test_known_referral(tmp_path):
    figures = bench(tmp_path)
    # I_N = 10 / 1000 = 10 mA/V, both sidebands of the source noise
    expected = 2.0 + 1e-21 / (2 * 1e-4 * SOURCE_PSD)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(expected), abs=0.01)
    assert figures["current_per_emf_ma_v"] == pytest.approx(10.0, rel=1e-3)
    assert figures["zt_running_ohm"] == pytest.approx(1000.0, rel=1e-3)
    assert figures["noise_current_pa"] == pytest.approx(math.sqrt(1e-21) * 1e12, rel=1e-6)


def test_gain_from_port_and_implied(tmp_path):
    figures = bench(tmp_path, zt_frozen=500.0)
    # port at half the EMF: 20 log(10 * 2) from the port
    assert figures["gain_db"] == pytest.approx(20 * math.log10(20), abs=0.01)
    assert figures["gain_implied_db"] == pytest.approx(20 * math.log10(10), abs=0.01)


def test_transimpedance_scales_the_baseband_term(tmp_path):
    # twice the running transimpedance halves I_N and quadruples the baseband term
    low = 10 ** (bench(tmp_path, f_rf=1.0, zt=1000.0)["nf_db"] / 10) - 1
    high = 10 ** (bench(tmp_path, f_rf=1.0, zt=2000.0)["nf_db"] / 10) - 1
    assert high / low == pytest.approx(4.0, rel=2e-3)


def test_swapped_q_leaves_the_i_referral(tmp_path):
    nominal = bench(tmp_path)
    swapped = bench(tmp_path, q_sign=-1.0)
    assert swapped["nf_db"] == pytest.approx(nominal["nf_db"], abs=1e-6)
    assert swapped["gain_db"] < nominal["gain_db"] - 30


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(ValueError):
        noise.noise_factor(0.5, 1e-21, 0.01, SOURCE_PSD)
    with pytest.raises(ValueError):
        noise.noise_factor(2.0, 1e-21, 0.0, SOURCE_PSD)
    receiver_run(tmp_path / "gain.raw", emf=EMF)
    receiver_run(tmp_path / "zt.raw", current=0.0)
    with pytest.raises(ValueError):
        noise.figures(FROZEN_LOG.format(psd=SOURCE_PSD, zt_frozen=1e3, f_rf=2, s_bb=1e-21),
                      tmp_path / "gain.raw", tmp_path / "zt.raw")


def test_missing_line_and_truncated_raw_fail(tmp_path):
    receiver_run(tmp_path / "gain.raw", emf=EMF)
    receiver_run(tmp_path / "zt.raw", current=1e-6)
    with pytest.raises(noise.BenchError):
        noise.figures("f_rf = 2\nsource_psd = 1e-20\n", tmp_path / "gain.raw", tmp_path / "zt.raw")
    data = (tmp_path / "zt.raw").read_bytes()
    (tmp_path / "zt.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(RawFileError):
        noise.figures(FROZEN_LOG.format(psd=SOURCE_PSD, zt_frozen=1e3, f_rf=2, s_bb=1e-21),
                      tmp_path / "gain.raw", tmp_path / "zt.raw")
