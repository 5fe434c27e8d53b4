"""Coherent tone amplitudes from non-uniform transient records."""

import numpy as np


class WindowError(Exception):
    """The record is too short for the window, or a tone is not coherent with it."""


def uniform_window(time, values, window, step):
    """Resample the last `window` seconds of a record onto a uniform grid.

    Returns (t, x) with t starting at zero and len(t) = window / step; the end
    point is left out so the grid holds a whole number of periods.
    """
    time = np.asarray(time, dtype=float)
    points = int(round(window / step))
    if abs(points * step - window) > 1e-6 * step:
        raise WindowError(f"window {window:g} s is not a whole number of {step:g} s steps")
    start = time[-1] - window
    if start < time[0] - 1e-6 * step:
        raise WindowError(f"record of {time[-1] - time[0]:g} s is shorter than the window {window:g} s")

    grid = start + step * np.arange(points)
    samples = np.interp(grid, time, np.asarray(values, dtype=float))
    return grid - start, samples


def _check_coherent(frequency, window):
    cycles = frequency * window
    if abs(cycles - round(cycles)) > 1e-6:
        raise WindowError(f"{frequency:g} Hz makes {cycles:g} cycles in the window, not a whole number")


def complex_phasor(t, z, frequency):
    """Complex amplitude of z = I + jQ at a signed frequency offset."""
    window = len(t) * (t[1] - t[0])
    _check_coherent(frequency, window)
    return np.mean(np.asarray(z) * np.exp(-2j * np.pi * frequency * t))


def real_phasor(t, x, frequency):
    """Peak phasor of a real tone, x = |P| cos(2 pi f t + arg P)."""
    if frequency <= 0:
        raise WindowError("a real tone needs a positive frequency")
    return 2.0 * complex_phasor(t, x, frequency)
