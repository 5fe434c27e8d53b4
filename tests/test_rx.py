import math

import numpy as np
import pytest

from isaro import rx
from isaro.rf import s11_db
from rawwriter import uneven_time, write_raw

WANTED_EMF = 0.632e-3
BLOCKER_EMF = 35.6e-3
SOURCE = 50.0


def bench_run(path, load=50.0, gain=20.0, blocker=0.0, blocker_gain=0.0,
              q_sign=1.0, supply=0.015, seed=1):
    """Write one rx transient of a linear model: port load, baseband gain and blocker leak."""
    time = uneven_time(150e-9, seed=seed)
    emf = WANTED_EMF * np.cos(2 * np.pi * rx.WANTED * time + 0.3) \
        + blocker * np.cos(2 * np.pi * rx.BLOCKER * time - 0.7)
    port = emf * load / (load + SOURCE)
    into_port = emf / (load + SOURCE)

    # baseband at +20 and +80 MHz from the port voltage
    scale = load / (load + SOURCE)
    z = gain * WANTED_EMF * scale * np.exp(1j * (2 * np.pi * 20e6 * time + 0.3)) \
        + blocker_gain * blocker * scale * np.exp(1j * (2 * np.pi * 80e6 * time - 0.7))
    common = 0.6
    write_raw(path, {
        "time": time,
        "v(port)": port,
        "i(vsrc)": into_port / rx.PORT_CURRENT_SIGN,
        "v(bb_ip)": common + z.real / 2,
        "v(bb_in)": common - z.real / 2,
        "v(bb_qp)": common + q_sign * z.imag / 2,
        "v(bb_qn)": common - q_sign * z.imag / 2,
        "i(vdd)": (supply + 1e-3 * np.sin(2 * np.pi * 20e6 * time)) / rx.SUPPLY_CURRENT_SIGN,
    })


def bench(directory, wanted=None, aux_on=None, aux_off=None):
    bench_run(directory / rx.WANTED_RUN, **(wanted or {}))
    bench_run(directory / rx.AUX_ON_RUN, **({"blocker": BLOCKER_EMF, "blocker_gain": 0.5} | (aux_on or {})))
    bench_run(directory / rx.AUX_OFF_RUN, **({"blocker": BLOCKER_EMF, "blocker_gain": 2.0} | (aux_off or {})))
    return rx.figures(directory)


def test_nominal_figures(tmp_path):
    figures = bench(tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(20), abs=0.02)
    assert figures["s11_820_db"] < -40
    assert figures["s11_880_db"] < -40
    assert figures["cancel_db"] == pytest.approx(20 * math.log10(4), abs=0.02)
    assert figures["compression_db"] == pytest.approx(0, abs=0.01)
    assert figures["inband_loss_db"] == pytest.approx(0, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(15.0, rel=1e-3)
    assert figures["image_rejection_db"] > 60


def test_mismatched_load(tmp_path):
    figures = bench(tmp_path, wanted={"load": 100.0}, aux_on={"load": 100.0})
    assert figures["s11_820_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)
    assert figures["s11_880_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)


def test_port_current_sign():
    # the current into a 100 ohm port, taken with the wrong sign, reads as 1/S11
    assert rx.PORT_CURRENT_SIGN == -1.0
    voltage, current = 2.0 / 3.0, 1.0 / 150.0
    assert s11_db(voltage, current) == pytest.approx(-9.542, abs=1e-3)
    assert s11_db(voltage, -current) == pytest.approx(9.542, abs=1e-3)


def test_swapped_iq_sign(tmp_path):
    nominal = bench(tmp_path)["gain_db"]
    swapped = bench(tmp_path, wanted={"q_sign": -1.0})
    assert swapped["gain_db"] < nominal - 30
    assert swapped["image_rejection_db"] < -30


def test_gain_expansion_prints_negative(tmp_path):
    expanded = 20 * 10 ** (0.3 / 20)
    figures = bench(tmp_path, aux_on={"gain": expanded})
    assert figures["compression_db"] == pytest.approx(-0.3, abs=0.005)
    assert figures["inband_loss_db"] == pytest.approx(-0.3, abs=0.005)


def test_compression_and_loss(tmp_path):
    figures = bench(tmp_path, aux_on={"gain": 20 * 10 ** (-0.5 / 20)})
    assert figures["compression_db"] == pytest.approx(0.5, abs=0.005)
    assert figures["inband_loss_db"] == pytest.approx(0.5, abs=0.005)


def test_supply_current_prints_positive(tmp_path, capsys):
    bench(tmp_path, wanted={"supply": 0.0183})
    assert rx.main([str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["idd_ma"]) == pytest.approx(18.3, abs=0.01)
    assert set(lines) == {"gain_db", "s11_820_db", "s11_880_db", "cancel_db", "compression_db",
                          "inband_loss_db", "idd_ma", "image_rejection_db"}


def test_signoff_dir(tmp_path, monkeypatch, capsys):
    bench(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rx.main([]) == 0
    assert "gain_db = " in capsys.readouterr().out


def cut(path):
    path.write_bytes(path.read_bytes()[:-12])


def garble(path):
    path.write_bytes(path.read_bytes().replace(b"No. Variables:", b"No Variables", 1))


def drop_supply(path):
    path.write_bytes(path.read_bytes().replace(b"i(vdd)", b"i(vxx)", 1))


@pytest.mark.parametrize("damage", [cut, garble, drop_supply])
@pytest.mark.parametrize("run", [rx.WANTED_RUN, rx.AUX_ON_RUN, rx.AUX_OFF_RUN])
def test_bad_raw_prints_nothing(tmp_path, capsys, damage, run):
    bench(tmp_path)
    damage(tmp_path / run)
    assert rx.main([str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert run in captured.err


def test_missing_file(tmp_path, capsys):
    bench(tmp_path)
    (tmp_path / rx.AUX_OFF_RUN).unlink()
    assert rx.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_module_exit_code(tmp_path):
    import subprocess
    import sys
    from pathlib import Path

    bench(tmp_path)
    cut(tmp_path / rx.WANTED_RUN)
    done = subprocess.run([sys.executable, "-m", "isaro.rx", str(tmp_path)], capture_output=True,
                          text=True, cwd=Path(__file__).resolve().parents[1])
    assert done.returncode != 0
    assert done.stdout == ""
