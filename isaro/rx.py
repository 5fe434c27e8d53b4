"""Figures of the rx bench from its three transient raw files."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from isaro.raw import RawFileError, read_raw
from isaro.rf import s11_db
from isaro.tones import WindowError, complex_phasor, real_phasor, uniform_window

LO = 800e6
WANTED = 820e6
BLOCKER = 880e6
WINDOW = 50e-9
STEP = 10e-12

WANTED_RUN = "rx_wanted.raw"
AUX_ON_RUN = "rx_aux_on.raw"
AUX_OFF_RUN = "rx_aux_off.raw"

TIME = "time"
PORT_VOLTAGE = "v(port)"
SOURCE_CURRENT = "i(vsrc)"
SUPPLY_CURRENT = "i(vdd)"
OUTPUTS = ("v(bb_ip)", "v(bb_in)", "v(bb_qp)", "v(bb_qn)")
VECTORS = (TIME, PORT_VOLTAGE, SOURCE_CURRENT, *OUTPUTS, SUPPLY_CURRENT)

# Sign conventions
# ngspice gives a source's current flowing from its + node through the source,
# so a source delivering power reads negative. The port source's + node feeds
# rf_in through the 50 ohm resistor, so the current into the port is -i(vsrc),
# and the supply current drawn by the IP is -i(vdd).
PORT_CURRENT_SIGN = -1.0
SUPPLY_CURRENT_SIGN = -1.0


class Run:
    """One transient resampled over the record window."""

    def __init__(self, path):
        vectors = read_raw(path, VECTORS)
        time = vectors[TIME]

        def window(name):
            return uniform_window(time, vectors[name], WINDOW, STEP)[1]

        self.t = uniform_window(time, vectors[TIME], WINDOW, STEP)[0]
        self.port_voltage = window(PORT_VOLTAGE)
        self.port_current = PORT_CURRENT_SIGN * window(SOURCE_CURRENT)
        ip, in_, qp, qn = (window(name) for name in OUTPUTS)
        self.z = (ip - in_) + 1j * (qp - qn)
        self.supply_current = SUPPLY_CURRENT_SIGN * window(SUPPLY_CURRENT)

    def baseband(self, rf_frequency):
        return abs(complex_phasor(self.t, self.z, rf_frequency - LO))

    def image(self, rf_frequency):
        return abs(complex_phasor(self.t, self.z, LO - rf_frequency))

    def port(self, frequency):
        return (real_phasor(self.t, self.port_voltage, frequency),
                real_phasor(self.t, self.port_current, frequency))

    def gain_db(self):
        return 20.0 * math.log10(self.baseband(WANTED) / abs(self.port(WANTED)[0]))

    def s11_db(self, frequency):
        return s11_db(*self.port(frequency))


def figures(directory):
    """Return the rx figures, in print order, from the raw files in directory."""
    directory = Path(directory)
    wanted = Run(directory / WANTED_RUN)
    aux_on = Run(directory / AUX_ON_RUN)
    aux_off = Run(directory / AUX_OFF_RUN)

    gain = wanted.gain_db()
    result = {
        "gain_db": gain,
        "s11_820_db": wanted.s11_db(WANTED),
        "s11_880_db": aux_on.s11_db(BLOCKER),
        "cancel_db": 20.0 * math.log10(aux_off.baseband(BLOCKER) / aux_on.baseband(BLOCKER)),
        "compression_db": gain - aux_on.gain_db(),
        "inband_loss_db": aux_off.gain_db() - aux_on.gain_db(),
        "idd_ma": 1e3 * float(np.mean(wanted.supply_current)),
        "image_rejection_db": 20.0 * math.log10(wanted.baseband(WANTED) / wanted.image(WANTED)),
    }
    bad = [name for name, value in result.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"figures {bad} are not finite")
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("isaro.rx: give the run folder as argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2

    # all figures before any output
    try:
        result = figures(directory)
    except (RawFileError, WindowError, ValueError, ZeroDivisionError, OSError) as error:
        print(f"isaro.rx: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
