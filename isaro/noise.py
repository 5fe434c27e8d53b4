"""Noise figure estimate: frozen-phase baseband noise referred through the running receiver."""

import math
import os
import re
import sys
from pathlib import Path

from isaro import rx
from isaro.model_bench import BenchError, finish, prepare, printed, spawn, stop
from isaro.raw import RawFileError, read_raw
from isaro.tones import WindowError, complex_phasor, real_phasor, uniform_window

ROOT = Path(__file__).resolve().parent.parent
FROZEN_DECK = ROOT / "benches" / "noise.sp"
RUNNING_DECK = ROOT / "benches" / "noise_run.sp"

OFFSET = rx.WANTED - rx.LO
GAIN_RUN = "noise_gain.raw"
TRANSIMPEDANCE_RUN = "noise_zt.raw"
EMF = "v(wanted)"
PORT = "v(port)"
OUTPUTS = ("v(y0)", "v(y1)", "v(y2)", "v(y3)")
INJECTION = "i(vinj)"
VECTORS = ("time", EMF, PORT, *OUTPUTS, INJECTION)


def record(path):
    """The saved vectors over the record window, on a uniform grid."""
    vectors = read_raw(path, VECTORS)
    time = vectors["time"]
    window = {name: uniform_window(time, vectors[name], rx.WINDOW, rx.STEP)[1]
              for name in VECTORS[1:]}
    t = uniform_window(time, time, rx.WINDOW, rx.STEP)[0]
    y0, y1, y2, y3 = (window[name] for name in OUTPUTS)
    # bb_ip, bb_in, bb_qp, bb_qn are y0, y2, y3, y1
    return t, window, y0 - y2, y3 - y1


def running_gain(path):
    """I output per volt of EMF, and the rx bench's gain from the port voltage."""
    t, window, i_out, q_out = record(path)
    emf = abs(real_phasor(t, window[EMF], rx.WANTED))
    port = abs(real_phasor(t, window[PORT], rx.WANTED))
    i_amplitude = abs(real_phasor(t, i_out, OFFSET))
    complex_amplitude = abs(complex_phasor(t, i_out + 1j * q_out, OFFSET))
    if emf == 0 or port == 0:
        raise ValueError("no wanted tone at the port")
    return i_amplitude / emf, complex_amplitude / port, emf / port


def running_transimpedance(path):
    """I output per ampere of baseband current into x0 and out of x2."""
    t, window, i_out, _ = record(path)
    current = abs(real_phasor(t, window[INJECTION], OFFSET))
    if current == 0:
        raise ValueError("no baseband test current")
    return abs(real_phasor(t, i_out, OFFSET)) / current


def noise_factor(f_rf, s_bb, current_per_emf, source_psd):
    """F = F_rf + S_bb / (2 I_N^2 4kT Rs).

    The source's noise at both sidebands lands on I, hence the factor 2.
    """
    if current_per_emf <= 0 or source_psd <= 0 or s_bb < 0 or f_rf < 1:
        raise ValueError("noise referral needs F_rf >= 1, S_bb >= 0 and positive I_N and 4kTRs")
    return f_rf + s_bb / (2.0 * current_per_emf ** 2 * source_psd)


def figures(frozen_log, gain_raw, transimpedance_raw):
    f_rf = printed(frozen_log, "f_rf")
    s_bb = printed(frozen_log, "s_bb")
    source_psd = printed(frozen_log, "source_psd")
    zt_frozen = printed(frozen_log, "zt_frozen_ohm")

    gain_i, gain_port, emf_per_port = running_gain(gain_raw)
    zt_running = running_transimpedance(transimpedance_raw)
    current_per_emf = gain_i / zt_running
    factor = noise_factor(f_rf, s_bb, current_per_emf, source_psd)

    result = {
        "nf_db": 10.0 * math.log10(factor),
        "nf_rf_db": 10.0 * math.log10(f_rf),
        "noise_current_pa": 1e12 * math.sqrt(s_bb),
        "current_per_emf_ma_v": 1e3 * current_per_emf,
        "zt_running_ohm": zt_running,
        "zt_frozen_ohm": zt_frozen,
        # the gain of the running transient, and the one that the referral implies
        # through the frozen pair's own transimpedance
        "gain_db": 20.0 * math.log10(gain_port),
        "gain_implied_db": 20.0 * math.log10(current_per_emf * zt_frozen * emf_per_port),
    }
    bad = [name for name, value in result.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"figures {bad} are not finite")
    return result


def set_aux(deck, aux):
    text, count = re.subn(r"^(\.param\b.*\baux=)\S+", rf"\g<1>{aux}", deck.read_text(),
                          count=1, flags=re.M)
    if count != 1:
        raise BenchError(f"{deck.name} has no aux parameter")
    deck.write_text(text)


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (directory.is_dir() and header and netlist):
        print("isaro.noise: run by signoff (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST)",
              file=sys.stderr)
        return 2
    aux = os.environ.get("SIGNOFF_AUX", "1")

    jobs = []
    try:
        for source in (RUNNING_DECK, FROZEN_DECK):
            deck = directory / source.name
            prepare(source, deck, header, netlist)
            set_aux(deck, aux)
            jobs.append((spawn(deck, directory), deck))
        logs = [finish(job, deck) for job, deck in jobs]
        result = figures(logs[1], directory / GAIN_RUN, directory / TRANSIMPEDANCE_RUN)
    except (BenchError, RawFileError, WindowError, ValueError, OSError) as error:
        print(f"isaro.noise: {error}", file=sys.stderr)
        return 1
    finally:
        stop(jobs)

    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
