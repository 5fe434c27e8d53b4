"""Port reflection from voltage and current phasors."""

import numpy as np

Z0 = 50.0


def s11(voltage, current, z0=Z0):
    """S11 from the port voltage and the current into the port (complex phasors)."""
    a = (voltage + z0 * current) / (2.0 * np.sqrt(z0))
    b = (voltage - z0 * current) / (2.0 * np.sqrt(z0))
    return b / a


def s11_db(voltage, current, z0=Z0):
    return 20.0 * np.log10(abs(s11(voltage, current, z0)))
