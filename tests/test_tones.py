import numpy as np
import pytest

from isaro.tones import WindowError, complex_phasor, real_phasor, uniform_window
from rawwriter import uneven_time

WINDOW = 100e-9
STEP = 10e-12


def test_complex_tone_sign_and_amplitude():
    time = uneven_time(150e-9)
    z = 0.37 * np.exp(1j * (2 * np.pi * 20e6 * time + 0.4)) + 0.05 * np.exp(-2j * np.pi * 80e6 * time)
    t, real = uniform_window(time, z.real, WINDOW, STEP)
    _, imag = uniform_window(time, z.imag, WINDOW, STEP)
    z = real + 1j * imag

    assert abs(complex_phasor(t, z, 20e6)) == pytest.approx(0.37, rel=1e-3)
    assert abs(complex_phasor(t, z, -20e6)) < 1e-4
    assert abs(complex_phasor(t, z, -80e6)) == pytest.approx(0.05, rel=1e-3)
    assert abs(complex_phasor(t, z, 80e6)) < 1e-4


@pytest.mark.parametrize("frequency", [820e6, 880e6])
def test_real_tone(frequency):
    time = uneven_time(150e-9, seed=2)
    t, x = uniform_window(time, 0.2 + 0.01 * np.cos(2 * np.pi * frequency * time - 1.0), WINDOW, STEP)
    phasor = real_phasor(t, x, frequency)
    assert abs(phasor) == pytest.approx(0.01, rel=1e-2)
    other = 880e6 if frequency == 820e6 else 820e6
    assert abs(real_phasor(t, x, other)) < 1e-4


def test_window_is_the_record_end():
    time = uneven_time(150e-9)
    t, x = uniform_window(time, time, WINDOW, STEP)
    assert len(t) == 10000
    assert x[0] == pytest.approx(50e-9)
    assert x[-1] == pytest.approx(150e-9 - STEP)


def test_incoherent_tone_and_short_record():
    time = uneven_time(150e-9)
    t, x = uniform_window(time, np.zeros_like(time), WINDOW, STEP)
    with pytest.raises(WindowError):
        complex_phasor(t, x, 25e6)
    with pytest.raises(WindowError):
        uniform_window(time[time < 80e-9], np.zeros(np.sum(time < 80e-9)), WINDOW, STEP)
