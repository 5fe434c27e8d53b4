"""Model bench: block parameters from ngspice, the model's blocker improvement against the transistors'."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from isaro import rx
from isaro.raw import RawFileError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
RX_DECK = ROOT / "benches" / "rx.sp"
MODEL_RUN = ROOT / "model" / "build.sh"

LO = 800e6
SOURCE_R = 50.0
DC_BLOCK = 470e-12
HARMONICS = (3, 5, 7, 9)
CONDUCTANCE_TERMS = 16
NODE_HARMONICS = (1, 2, 3, 4)
MIXER_STEP = 0.01
MIXER_RECORD = (10e-9, 20e-9)
BLOCKER_OFFSET = rx.BLOCKER - rx.LO

# fit ranges
TIA_BAND = (2e6, 500e6)
TIA_LAGS = np.logspace(np.log10(0.3e-9), np.log10(1e-6), 241)
TIA_ONE_LAG = 1e-3
HPF_BAND = (5e6, 300e6)
GM_BAND = (5e6, 200e6)
X_BAND = (20e6, 200e6)

# large-signal TIA deck: differential half currents into three pairs at the blocker's offset
SWING_FREQUENCY = 80e6
SWING_LEVELS = (40e-6, 130e-6, 220e-6)
SWING_RECORD = (72e-9, 122e-9)
SWING_PHASES = 64


class BenchError(Exception):
    pass


# Decks

def subckt_nets(netlist_text, name):
    """Every token of one subcircuit's body, so that inner nets can be looked up."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return set(re.findall(r"[\w.]+", match.group(0).lower()))


def prepare(source, target, header, netlist, control=None):
    """Write a runnable copy of a bench deck with the sign-off models and cells.

    The deck's own includes of cell files are dropped, other includes get absolute
    paths, inner probes of the core follow the extracted net names where the
    netlist has them, and the control section can be replaced.
    """
    source = Path(source)
    netlist_text = Path(netlist).read_text()
    cells = set(re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.M | re.I))
    core_nets = subckt_nets(netlist_text, "core") if "core" in cells else set()

    lines = source.read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            path = (source.parent / match.group(1)).resolve()
            if path.parent == ROOT / "spice" and path.stem in cells:
                continue
            line = f".include {path}"
        out.append(line)
    text = "\n".join(out) + "\n"

    # extracted core: x.y.n is the net y_n
    def inner(match):
        flat = f"{match.group(2)}_{match.group(3)}"
        return f"{match.group(1)}.{flat}" if flat.lower() in core_nets else match.group(0)
    text = re.sub(r"\b(xcore)\.(x\w+)\.(\w+)", inner, text, flags=re.I)

    if control is not None:
        text, count = re.subn(r"^\.control\s*$.*?^\.endc\s*$", control.strip(), text,
                              count=1, flags=re.M | re.S | re.I)
        if count != 1:
            raise BenchError(f"{source.name}: no control section")
    Path(target).write_text(text)


def spawn(deck, directory):
    log = open(Path(directory) / (Path(deck).stem + ".log"), "w")
    return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=directory, stdout=log,
                            stderr=subprocess.STDOUT), log


def finish(job, deck):
    process, log = job
    code = process.wait()
    log.close()
    text = Path(log.name).read_text()
    if code != 0 or re.search(r"^\s*error", text, re.M | re.I):
        raise BenchError(f"ngspice failed on {Path(deck).name} (exit {code}), see {log.name}")
    return text


def stop(jobs):
    """Kill the decks of (job, deck) pairs that still run, and close their logs."""
    for (process, log), _ in jobs:
        if process.poll() is None:
            process.kill()
            process.wait()
        log.close()


def run(deck, directory):
    return finish(spawn(deck, directory), deck)


def printed(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise BenchError(f"no line '{name} = ...' in the log")
    return float(match.group(1))


def wrdata(path, count):
    """Frequency and complex columns of an ngspice wrdata file with count vectors."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * count:
        raise BenchError(f"{Path(path).name}: {data.shape[1]} columns, {3 * count} expected")
    frequency = data[:, 0]
    columns = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]
    return frequency, columns


# Fits

def least_squares(rows, rhs):
    """Real least squares over complex equations, columns scaled to unit norm."""
    matrix = np.vstack([np.concatenate([np.real(r), np.imag(r)]) for r in rows]).T
    vector = np.concatenate([np.real(rhs), np.imag(rhs)])
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0) or not np.all(np.isfinite(matrix)):
        raise BenchError("degenerate fit")
    solution = np.linalg.lstsq(matrix / scale, vector, rcond=None)[0] / scale
    residual = np.linalg.norm(matrix @ solution - vector) / np.linalg.norm(vector)
    return solution, residual


def fit_tia(frequency, admittance, lags=TIA_LAGS):
    """TIA pair as a two-port, Y(s) = G + s C + L / (1 + s tau) + L2 / (1 + s tau2), all 2 x 2 and real.

    G holds the feedback conductance and the amplifier's direct gm and output
    conductance, C the capacitances, and L the part that arrives through one lag: the
    AC-coupled pMOS gates of an inverter amplifier, or the first-stage pole of a
    two-stage one. A two-stage amplifier whose preamplifier drives the AC-coupled pMOS
    gates has both, so a second lag is kept when one leaves more than 0.1% and the second
    more than halves it. For
    fixed lags the fit is linear, so the lags are searched on a grid and refined. Each
    element is weighted by its own size.
    """
    jw = 2j * np.pi * frequency

    def solve(taus):
        columns = [np.ones_like(jw), jw] + [1.0 / (1.0 + jw * tau) for tau in taus]
        values = {}
        residual = 0.0
        norm = 0.0
        for i, row in enumerate("xy"):
            for k, column in enumerate("xy"):
                y = admittance[:, i, k]
                weight = 1.0 / np.abs(y)
                matrix = np.vstack([np.concatenate([np.real(weight * c), np.imag(weight * c)])
                                    for c in columns]).T
                vector = np.concatenate([np.real(weight * y), np.imag(weight * y)])
                solution = np.linalg.lstsq(matrix, vector, rcond=None)[0]
                residual += float(np.sum((matrix @ solution - vector) ** 2))
                norm += float(np.sum(vector ** 2))
                values[f"tia_g_{row}{column}"] = float(solution[0])
                values[f"tia_c_{row}{column}"] = float(solution[1])
                values[f"tia_lag_{row}{column}"] = float(solution[2])
                values[f"tia_lag2_{row}{column}"] = float(solution[3]) if len(taus) > 1 else 0.0
        return math.sqrt(residual / norm), values

    def refine(error, low, high):
        """Golden section on log tau between two grid points."""
        low, high = math.log(low), math.log(high)
        ratio = (math.sqrt(5.0) - 1.0) / 2.0
        for _ in range(40):
            a = high - ratio * (high - low)
            b = low + ratio * (high - low)
            if error(math.exp(a)) < error(math.exp(b)):
                high = b
            else:
                low = a
        return math.exp((low + high) / 2)

    if not np.all(np.isfinite(admittance)) or np.any(np.abs(admittance) == 0):
        raise BenchError("degenerate TIA two-port")

    # one lag
    errors = [solve([tau])[0] for tau in lags]
    best = int(np.argmin(errors))
    tau = refine(lambda t: solve([t])[0], lags[max(best - 1, 0)], lags[min(best + 1, len(lags) - 1)])
    residual, values = solve([tau])
    values["tia_tau"] = values["tia_tau2"] = tau

    # two lags, at least a factor of two apart, on every fourth grid point
    coarse = lags[::4]
    pairs = [(a, b) for a in range(len(coarse)) for b in range(a + 1, len(coarse))
             if coarse[b] >= 2.0 * coarse[a]]
    errors = [solve([coarse[a], coarse[b]])[0] for a, b in pairs]
    a, b = pairs[int(np.argmin(errors))]
    taus = [coarse[a], coarse[b]]
    for _ in range(4):
        for k, index in enumerate((a, b)):
            def error(t, k=k):
                trial = list(taus)
                trial[k] = t
                return solve(trial)[0]
            taus[k] = refine(error, coarse[max(index - 1, 0)], coarse[min(index + 1, len(coarse) - 1)])
    two, two_values = solve(taus)
    if residual > TIA_ONE_LAG and two < residual / 2 and max(taus) >= 1.5 * min(taus):
        residual, values = two, two_values
        values["tia_tau"], values["tia_tau2"] = taus
    return values, residual


def tia_admittance(values, frequency):
    """The fitted two-port at each frequency, shape (n, 2, 2)."""
    jw = 2j * np.pi * np.asarray(frequency)
    lag = 1.0 / (1.0 + jw * values["tia_tau"])
    lag2 = 1.0 / (1.0 + jw * values.get("tia_tau2", values["tia_tau"]))
    result = np.zeros((len(jw), 2, 2), dtype=complex)
    for i, row in enumerate("xy"):
        for k, column in enumerate("xy"):
            name = f"{row}{column}"
            result[:, i, k] = (values[f"tia_g_{name}"] + jw * values[f"tia_c_{name}"]
                               + values[f"tia_lag_{name}"] * lag
                               + values.get(f"tia_lag2_{name}", 0.0) * lag2)
    return result


def swing_gains(directory):
    """Transimpedance of the three pairs of the swing deck at the drive frequency."""
    data = np.loadtxt(directory / "tia_swing", ndmin=2)
    if data.shape[1] != 4 * len(SWING_LEVELS):
        raise BenchError(f"tia_swing: {data.shape[1]} columns, {4 * len(SWING_LEVELS)} expected")
    time = np.arange(*SWING_RECORD, 10e-12)
    if data[0, 0] > time[0] + 1e-12 or data[-1, 0] < time[-1] - 1e-12:
        raise BenchError("tia_swing misses its record window")
    rotation = np.exp(-2j * np.pi * SWING_FREQUENCY * time)
    gains = []
    for k, level in enumerate(SWING_LEVELS):
        plus = np.interp(time, data[:, 4 * k], data[:, 4 * k + 1])
        minus = np.interp(time, data[:, 4 * k + 2], data[:, 4 * k + 3])
        gains.append(abs(2.0 * np.mean((plus - minus) / 2 * rotation)) / level)
    return np.array(gains)


def model_swing_gains(values, saturation):
    """The same transimpedances from the fitted two-port, whose forward conductance falls as
    1/(1 + tia_sat Y^2), solved for the fundamental by harmonic balance."""
    jw = 2j * np.pi * SWING_FREQUENCY
    admittance = tia_admittance(values, [SWING_FREQUENCY])[0]
    admittance[0, 0] += 1.0 / (300.0 + 1.0 / (jw * 10e-6))
    admittance[1, 1] += jw * 1e-12
    forward = (values["tia_g_yx"] + values["tia_lag_yx"] / (1.0 + jw * values["tia_tau"])
               + values.get("tia_lag2_yx", 0.0)
               / (1.0 + jw * values.get("tia_tau2", values["tia_tau"])))
    linear = admittance.copy()
    linear[1, 0] -= forward
    phase = np.exp(1j * np.linspace(0.0, 2.0 * np.pi, SWING_PHASES, endpoint=False))
    gains = []
    for level in SWING_LEVELS:
        state = np.linalg.solve(admittance, [level, 0.0])
        for _ in range(500):
            current = np.real(forward * state[0] * phase)
            output = np.real(state[1] * phase)
            fundamental = 2.0 * np.mean(current / (1.0 + saturation * output ** 2) / phase)
            update = np.linalg.solve(linear, [level, -fundamental])
            if np.max(np.abs(update - state)) < 1e-9:
                state = update
                break
            state = (state + update) / 2
        else:
            raise BenchError("the TIA swing balance did not converge")
        gains.append(abs(state[1]) / level)
    return np.array(gains)


def fit_swing(values, measured):
    """tia_sat from the transimpedance drops against the smallest level, in dB."""
    target = 20.0 * np.log10(measured[1:] / measured[0])

    def error(saturation):
        gains = model_swing_gains(values, saturation)
        return float(np.sum((20.0 * np.log10(gains[1:] / gains[0]) - target) ** 2))

    # golden section over 0 to 100 per square volt, which spans no drop to about 5 dB
    low, high = 0.0, 100.0
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    error_left, error_right = error(left), error(right)
    while high - low > 1e-3:
        if error_left < error_right:
            high, right, error_right = right, left, error_left
            left = high - ratio * (high - low)
            error_left = error(left)
        else:
            low, left, error_left = left, right, error_right
            right = low + ratio * (high - low)
            error_right = error(right)
    saturation = (low + high) / 2
    gains = model_swing_gains(values, saturation)
    residual = float(np.max(np.abs(20.0 * np.log10(gains[1:] / gains[0]) - target)))
    return saturation, residual


HPF_ELEMENTS = ("hpf_c1", "hpf_r1", "hpf_c2", "hpf_r2", "hpf_cg", "hpf_rs",
                "aux_cc", "aux_rp", "aux_cp")

# Rs is held at 10 ohm or more. Below that it changes the input current by under 2.5% in the
# band, and it would set the model's fastest mode (Rs with C1 in series with the gate side,
# 2.7 ps at 10 ohm) too close to its 0.5 ps time step.
HPF_RS_FLOOR = 10.0


def hpf_response(values, frequency):
    """Gate h, pMOS gate p and input current of one network and aux gate, input at 1 V.

    C1 from the input to a through the code switch's Rs, R1 from a to ground, C2 from a to
    h, R2 from h to the quiet vb, Cg the nMOS gate at h, and the pMOS gate p coupled from h
    through Cc and fed through Rp, with its own Cp.
    """
    c1, r1, c2, r2, cg, rs, cc, rp, cp = (values[name] for name in HPF_ELEMENTS)
    h, p, current = [], [], []
    for f in np.asarray(frequency):
        s = 2j * np.pi * f
        y1 = s * c1 / (1 + s * rs * c1)
        matrix = np.array([[y1 + s * c2 + 1 / r1, -s * c2, 0],
                           [-s * c2, s * (c2 + cg + cc) + 1 / r2, -s * cc],
                           [0, -s * cc, s * (cc + cp) + 1 / rp]])
        a, gate, pgate = np.linalg.solve(matrix, [y1, 0, 0])
        h.append(gate)
        p.append(pgate)
        current.append(y1 * (1 - a))
    return np.array(h), np.array(p), np.array(current)


def fit_hpf(frequency, h, p, current, known=None):
    """Elements of one high-pass network and its aux gate from h, p and the input current.

    A linear start: p/h gives the pMOS gate's feed corner (Rp Cc and Cp/Cc). With the
    pMOS branch folded into the gate's capacitance, the input current and the gate's node
    equation are linear in G1, G1/C1, G2, Cg, C2, C2 Rs and C2/C1 (Rs in the current's
    equation only scales it, so it is left out there). Cc cannot be told
    from Cg there, because above the feed corner both load the gate as a capacitance, so
    the start gives them half each. Then Levenberg-Marquardt on the logarithms of all nine
    elements, so every element stays positive, on the relative errors of h, p and the
    current. Given the known elements of the same network, only C1 and Rs are fitted
    (another capacitor code).
    """
    jw = 2j * np.pi * frequency
    zero = np.zeros_like(h)
    (u, w), _ = least_squares([p, jw * p], -jw * (p - h))
    rows = [np.concatenate([np.ones_like(h), zero]),
            np.concatenate([-current / jw, zero]),
            np.concatenate([h, h]),
            np.concatenate([jw * h, jw * h]),
            np.concatenate([zero, jw * (h - 1)]),
            np.concatenate([zero, jw * current]),
            np.concatenate([zero, current])]
    (g1, q, g2, load, c2, c2rs, _), _ = least_squares(rows, np.concatenate([current, zero]))
    c1 = abs(g1 / q)
    rs = max(abs(c2rs / c2), 2 * HPF_RS_FLOOR)
    cg = abs(load) / 2
    cc = cg * (1 + abs(w)) / abs(w)
    start = [c1, abs(1 / g1), abs(c2), abs(1 / g2), cg, rs, cc, 1 / abs(u * cc), abs(w * cc)]
    free = list(HPF_ELEMENTS)
    if known is not None:
        free = ["hpf_c1", "hpf_rs"]
        start = [start[0], start[5]]
    floor = np.array([math.log(HPF_RS_FLOOR) if name == "hpf_rs" else -np.inf for name in free])

    def errors(logs):
        values = dict(known or {})
        values.update(zip(free, np.exp(np.maximum(logs, floor))))
        model_h, model_p, model_i = hpf_response(values, frequency)
        error = np.concatenate([(model_h - h) / np.abs(h), (model_p - p) / np.abs(p),
                                (model_i - current) / np.abs(current)])
        return np.concatenate([np.real(error), np.imag(error)])

    # An element that stops mattering (Rs at its floor) leaves its column at zero, so the
    # damped step is solved as least squares, which gives that element no step.
    logs = np.log(start)
    error = errors(logs)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(300):
        jacobian = np.empty((len(error), len(logs)))
        for k in range(len(logs)):
            shifted = logs.copy()
            shifted[k] += 1e-6
            jacobian[:, k] = (errors(shifted) - error) / 1e-6
        scale = np.sqrt(np.sum(jacobian ** 2, axis=0))
        while True:
            damped = np.vstack([jacobian, np.diag(math.sqrt(damping) * scale)])
            step = np.linalg.lstsq(damped, np.concatenate([-error, np.zeros(len(logs))]),
                                   rcond=None)[0]
            trial = errors(logs + step)
            trial_cost = float(trial @ trial)
            if trial_cost < cost:
                break
            damping *= 4
            if damping > 1e12:
                break
        if trial_cost >= cost:
            break
        logs, error, improvement = np.maximum(logs + step, floor), trial, cost - trial_cost
        cost = trial_cost
        damping /= 3
        if improvement < 1e-12 * cost:
            break
    values = dict(known or {})
    values.update({name: float(v) for name, v in zip(free, np.exp(np.maximum(logs, floor)))})
    residual = math.sqrt(cost / (3 * len(frequency)))
    return values, residual


def band(frequency, low, high):
    return (frequency >= low) & (frequency <= high)


# Blocks

def tia_parameters(directory):
    """Two-port of one TIA pair in differential mode from a current into its inputs and
    then into its outputs, less the bench's 300 ohm and 10 uF shunt on each input."""
    frequency, inputs = wrdata(directory / "tia_in", 4)
    other, outputs = wrdata(directory / "tia_out", 4)
    if len(frequency) != len(other) or not np.allclose(frequency, other):
        raise BenchError("TIA sweeps differ")
    keep = band(frequency, *TIA_BAND)
    if np.count_nonzero(keep) < 10:
        raise BenchError("TIA sweep misses the fit band")
    jw = 2j * np.pi * frequency[keep]
    # 0.5 A into each side, so the differential half current is 0.5 A
    impedance = np.empty((len(jw), 2, 2), dtype=complex)
    for k, run in enumerate((inputs, outputs)):
        x0, x2, y0, y2 = (column[keep] for column in run)
        impedance[:, 0, k] = (x0 - x2) / 2 / 0.5
        impedance[:, 1, k] = (y0 - y2) / 2 / 0.5
    admittance = np.linalg.inv(impedance)
    admittance[:, 0, 0] -= 1.0 / (300.0 + 1.0 / (jw * 10e-6))
    return fit_tia(frequency[keep], admittance)


def lnta_parameters(directory):
    f1, (va1, vb1, is1, is2) = wrdata(directory / "lnta_port1.txt", 4)
    f2, (va2, vb2, js1, js2) = wrdata(directory / "lnta_port2.txt", 4)
    if not np.allclose(f1, f2):
        raise BenchError("LNTA sweeps differ")
    result = {}
    zh = {}
    for k, frequency in enumerate(f1):
        voltage = np.array([[va1[k], va2[k]], [vb1[k], vb2[k]]])
        # ngspice gives a source's current into its + node, so a port's current is -i
        current = -np.array([[is1[k], js1[k]], [is2[k], js2[k]]])
        y = current @ np.linalg.inv(voltage)
        harmonic = round(frequency / LO)
        if abs(frequency - harmonic * LO) > 1e3:
            continue
        if harmonic == 1:
            result.update(complex_pair("lnta_gin", y[0, 0] + y[0, 1]))
            result.update(complex_pair("lnta_gf", -y[0, 1]))
            result.update(complex_pair("lnta_gm", y[1, 0] - y[0, 1]))
            result.update(complex_pair("lnta_gout", y[1, 1] + y[0, 1]))
        if harmonic in HARMONICS:
            source = 1.0 / (SOURCE_R + 1.0 / (2j * np.pi * frequency * DC_BLOCK))
            zh[harmonic] = 1.0 / (y[1, 1] - y[0, 1] * y[1, 0] / (y[0, 0] + source))
    missing = [n for n in (1, *HARMONICS) if n != 1 and n not in zh] + \
        ([] if "lnta_gm_re" in result else [1])
    if missing:
        raise BenchError(f"LNTA sweep lacks harmonics {missing}")
    for n, z in zh.items():
        result.update(complex_pair(f"lnta_zh{n}", z))
    return result


def complex_pair(name, value):
    return {f"{name}_re": float(np.real(value)), f"{name}_im": float(np.imag(value))}


def split_gm(frequency, into_x, h, p):
    """nMOS and pMOS transconductance of one aux stage from its gate, pMOS gate and output."""
    keep = band(frequency, *GM_BAND)
    (gmn, gmp), residual = least_squares([h[keep], p[keep]], -into_x[keep])
    return gmn, gmp, residual


def core_parameters(directory):
    """Aux wiring, the high-pass networks and aux stages, the core at x."""
    result = {}
    transfer = {}
    for j in range(4):
        frequency, columns = wrdata(directory / f"core_y{j}", 9)
        for k in range(4):
            transfer[j, k] = columns[k]
    near = int(np.argmin(abs(frequency - BLOCKER_OFFSET)))

    # which output each phase reads: the single-ended drive that moves its x most
    readers = {j: [] for j in range(4)}
    for k in range(4):
        j = max(range(4), key=lambda n: abs(transfer[n, k][near]))
        if j == (k + 2) % 4:
            result[f"aux_cross{k}"] = 1.0
        elif j == k:
            result[f"aux_cross{k}"] = 0.0
        else:
            raise BenchError(f"aux stage {k} reads y{j}, neither its own nor the opposite output")
        readers[j].append(k)

    # networks in the antiphase runs; an output read by one phase alone gives that
    # network's input current
    fits, residuals = [], []
    for name, pair in (("core_dm_i", (0, 2)), ("core_dm_q", (1, 3))):
        frequency, columns = wrdata(directory / name, 14)
        keep = band(frequency, *HPF_BAND)
        for side, (j, drive) in enumerate(zip(pair, (1.0, -1.0))):
            if len(readers[j]) != 1:
                continue
            k = readers[j][0]
            current = -columns[4 + side] / drive
            values, residual = fit_hpf(frequency[keep], columns[6 + k][keep] / drive,
                                       columns[10 + k][keep] / drive, current[keep])
            fits.append(values)
            residuals.append(residual)
    if not fits:
        raise BenchError("no high-pass network could be fitted")
    for name in HPF_ELEMENTS:
        if name not in ("hpf_c1", "hpf_rs"):
            result[name] = float(np.mean([fit[name] for fit in fits]))
    result["hpf_fit_residual"] = max(residuals)
    known = {name: result[name] for name in HPF_ELEMENTS if name not in ("hpf_c1", "hpf_rs")}

    # phase 1 at each code, read from y3 in antiphase with y1; C1 and the code switches'
    # Rs move with the capacitor code
    gm_residuals, code_residuals = [], []
    for code in range(4):
        frequency, (into_x, from_y, h, p) = wrdata(directory / f"core_gm{code}", 4)
        gmn, gmp, residual = split_gm(frequency, into_x, h, p)
        result[f"aux_gmn_code{code}"] = float(gmn)
        result[f"aux_gmp_code{code}"] = float(gmp)
        gm_residuals.append(residual)
        frequency, (into_x, from_y, h, p) = wrdata(directory / f"core_cap{code}", 4)
        keep = band(frequency, *HPF_BAND)
        values, residual = fit_hpf(frequency[keep], -h[keep], -p[keep], from_y[keep], known)
        result[f"hpf_c1_code{code}"] = values["hpf_c1"]
        result[f"hpf_rs_code{code}"] = values["hpf_rs"]
        code_residuals.append(residual)
    result["hpf_code_fit_residual"] = max(code_residuals)
    result["aux_gm_fit_residual"] = max(gm_residuals)

    # x0 against x2 in antiphase, aux on and off
    for state in ("on", "off"):
        frequency, (current, h, p) = wrdata(directory / f"core_x_{state}", 3)
        keep = band(frequency, *X_BAND)
        gm = (result["aux_gmn_code2"], result["aux_gmp_code2"]) if state == "on" else (0.0, 0.0)
        network = dict(result, hpf_c1=result["hpf_c1_code2"], hpf_rs=result["hpf_rs_code2"])
        x = fit_x_node(frequency[keep], -current[keep], h[keep], p[keep], network, *gm)
        result[f"core_gx_{state}"] = x["core_gx"]
        if state == "on":
            result.update({name: x[name] for name in ("core_cx", "aux_cgdn", "aux_cgdp")})
            result["x_fit_residual"] = x["residual"]
    return result


def fit_x_node(frequency, admittance, h, p, network, gmn, gmp):
    """Conductance and capacitance at x, and the aux stage's gate-drain capacitances.

    With x driven and every y held, each gate moves only through its own Cgd, and the
    stage's current from that motion returns into x. So the admittance at x is
    G + s C + s Cgdn (1 - h) + s Cgdp (1 - p) + gmn h + gmp p. The Cgd come from the
    gates' node equations, with the network's elements, where they are the only source.
    """
    jw = 2j * np.pi * frequency
    c1, r1, c2, r2, cg, rs, cc, rp, cp = (network[name] for name in HPF_ELEMENTS)
    y1 = jw * c1 / (1 + jw * rs * c1)
    a = jw * c2 * h / (y1 + jw * c2 + 1 / r1)
    (cgdn,), _ = least_squares([jw], jw * c2 * (h - a) + h / r2 + jw * cg * h + jw * cc * (h - p))
    (cgdp,), _ = least_squares([jw], jw * cc * (p - h) + p / rp + jw * cp * p)
    rest = admittance - (jw * cgdn * (1 - h) + jw * cgdp * (1 - p) + gmn * h + gmp * p)
    (conductance, capacitance), residual = least_squares([np.ones_like(jw), jw], rest)
    return {"core_gx": float(conductance), "core_cx": float(capacitance),
            "aux_cgdn": float(cgdn), "aux_cgdp": float(cgdp), "residual": residual}


def mixer_parameters(directory):
    """Fourier terms of one switch's conductance over the LO period.

    Each phase's series is turned so that its fundamental is real, which puts the
    window's centre at phase zero, and the four phases are averaged.
    """
    step = np.loadtxt(directory / "mixer_step", ndmin=2)
    level = np.loadtxt(directory / "mixer_level", ndmin=2)
    if step.shape[1] != 8 or level.shape[1] != 8:
        raise BenchError("mixer runs lack a switch current")
    start, stop = MIXER_RECORD
    period = 1.0 / LO
    time = np.arange(start, stop, period / 2500)
    terms = np.zeros(CONDUCTANCE_TERMS + 1)
    for k in range(4):
        conductance = (np.interp(time, step[:, 0], step[:, 2 * k + 1])
                       - np.interp(time, level[:, 0], level[:, 2 * k + 1])) / MIXER_STEP
        series = [np.mean(conductance * np.exp(-2j * np.pi * n * LO * time))
                  for n in range(CONDUCTANCE_TERMS + 1)]
        turn = np.angle(series[1])
        terms += np.real([series[n] * np.exp(-1j * n * turn) for n in range(len(series))]) / 4
    if terms[0] <= 0:
        raise BenchError("the switches never conduct")
    return {f"mix_g{n}": float(terms[n]) for n in range(CONDUCTANCE_TERMS + 1)}


def node_parameters(directory):
    """Admittance of a TIA input at the LO harmonics: odd ones in common mode, even
    ones in differential mode, as the four phases put them."""
    result = {}
    for mode, harmonics in (("cm", (1, 3)), ("dm", (2, 4))):
        frequency, (x0, x2) = wrdata(directory / f"xnode_{mode}", 2)
        admittance = 1e-3 / x0
        for m in harmonics:
            target = m * LO
            if not frequency[0] <= target <= frequency[-1]:
                raise BenchError(f"x node sweep misses {target / 1e9:g} GHz")
            value = (np.interp(target, frequency, admittance.real)
                     + 1j * np.interp(target, frequency, admittance.imag))
            result.update(complex_pair(f"xnode_y{m}", value))
    return result


# Transistor blocker runs, as in the rx bench

def blocker_control(aux):
    rx_text = RX_DECK.read_text()
    match = re.search(r"alterparam\s+blocker\s*=\s*(\S+)", rx_text)
    if not match:
        raise BenchError("rx.sp names no blocker level")
    run = rx.AUX_ON_RUN if aux else rx.AUX_OFF_RUN
    vectors = " ".join(rx.VECTORS[1:])
    tran = re.search(r"^tran\s.*$", rx_text, re.M)
    if not tran:
        raise BenchError("rx.sp has no transient")
    return f""".control
set num_threads=1
alterparam blocker={match.group(1)}
alterparam aux={aux}
reset
save {vectors}
{tran.group(0)}
write {run} {vectors}
.endc"""


# Model

def write_parameters(path, values, corner):
    lines = [f"# model parameters at {corner}, extracted by isaro.model_bench"]
    lines += [f"{name} {value:.6g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


MODEL_NAMES = (
    ["f_lo", "src_r", "src_c"]
    + [f"lnta_{n}_{p}" for n in ("gin", "gf", "gm", "gout") for p in ("re", "im")]
    + [f"lnta_zh{n}_{p}" for n in HARMONICS for p in ("re", "im")]
    + [f"mix_g{n}" for n in range(CONDUCTANCE_TERMS + 1)]
    + [f"xnode_y{m}_{p}" for m in NODE_HARMONICS for p in ("re", "im")]
    + [f"tia_{kind}_{pair}" for kind in ("g", "c", "lag", "lag2") for pair in ("xx", "xy", "yx", "yy")]
    + ["tia_tau", "tia_tau2", "tia_sat"]
    + [f"hpf_{kind}_code{c}" for kind in ("c1", "rs") for c in range(4)]
    + [name for name in HPF_ELEMENTS if name not in ("hpf_c1", "hpf_rs")]
    + [f"aux_{kind}_code{c}" for kind in ("gmn", "gmp") for c in range(4)]
    + [f"aux_cross{k}" for k in range(4)]
    + ["core_gx_on", "core_gx_off", "core_cx", "aux_cgdn", "aux_cgdp"])


def model_figures(parameters, directory):
    result = subprocess.run(["bash", str(MODEL_RUN), "blocker", str(parameters)], cwd=ROOT,
                            capture_output=True, text=True)
    (Path(directory) / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model run failed (exit {result.returncode}), see model.log")
    return {name: printed(result.stdout, f"model_{name}")
            for name in ("improvement_db", "gain_db", "inband_loss_db")}


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    if not (directory.is_dir() and header and netlist):
        print("isaro.model_bench: run by signoff (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST)",
              file=sys.stderr)
        return 2

    jobs = []
    try:
        # the two long transients run beside the block decks
        for aux in (1, 0):
            deck = directory / f"blocker_aux{aux}.sp"
            prepare(RX_DECK, deck, header, netlist, blocker_control(aux))
            jobs.append((spawn(deck, directory), deck))

        for name in ("tia", "tia_swing", "lnta", "core", "xnode", "mixer"):
            prepare(DECKS / f"{name}.sp", directory / f"{name}.sp", header, netlist)
            run(directory / f"{name}.sp", directory)

        values = {"f_lo": LO, "src_r": SOURCE_R, "src_c": DC_BLOCK}
        values.update(lnta_parameters(directory))
        values.update(mixer_parameters(directory))
        values.update(node_parameters(directory))
        tia, tia_residual = tia_parameters(directory)
        values.update(tia)
        swing = swing_gains(directory)
        values["tia_sat"], swing_residual = fit_swing(values, swing)
        core = core_parameters(directory)
        values.update(core)
        missing = [name for name in MODEL_NAMES if name not in values]
        if missing:
            raise BenchError(f"parameters not extracted: {missing}")
        bad = [name for name, value in values.items() if not math.isfinite(value)]
        if bad:
            raise BenchError(f"parameters not finite: {bad}")
        parameters = directory / "model.params"
        write_parameters(parameters, {name: values[name] for name in MODEL_NAMES}, corner)
        model = model_figures(parameters, directory)

        for job, deck in jobs:
            finish(job, deck)
        aux_on = rx.Run(directory / rx.AUX_ON_RUN)
        aux_off = rx.Run(directory / rx.AUX_OFF_RUN)
        transistors = 20.0 * math.log10(aux_off.baseband(rx.BLOCKER) / aux_on.baseband(rx.BLOCKER))
        # the wanted tone in the blocker runs: gain with the aux on, and its fall when the
        # aux is turned on, as the model bench measures both
        transistors_gain = aux_on.gain_db()
        transistors_inband = aux_off.gain_db() - transistors_gain
    except (BenchError, RawFileError, ValueError, OSError, np.linalg.LinAlgError) as error:
        print(f"isaro.model_bench: {error}", file=sys.stderr)
        return 1
    finally:
        # a failure before the transients were collected must not leave them running
        stop(jobs)

    figures = {
        "agreement_db": abs(model["improvement_db"] - transistors),
        "improvement_model_db": model["improvement_db"],
        "improvement_transistors_db": transistors,
        "gain_model_db": model["gain_db"],
        "gain_transistors_db": transistors_gain,
        "gain_difference_db": model["gain_db"] - transistors_gain,
        "inband_loss_model_db": model["inband_loss_db"],
        "inband_loss_transistors_db": transistors_inband,
        "inband_loss_difference_db": model["inband_loss_db"] - transistors_inband,
        "tia_fit_residual": tia_residual,
        "tia_swing_drop_db": 20.0 * math.log10(swing[-1] / swing[0]),
        "tia_swing_fit_db": swing_residual,
        "hpf_fit_residual": values["hpf_fit_residual"],
        "hpf_code_fit_residual": values["hpf_code_fit_residual"],
        "aux_gm_fit_residual": values["aux_gm_fit_residual"],
        "x_fit_residual": values["x_fit_residual"],
    }
    # the main parameters, in the units of the field
    derived = dict(values)
    derived["tia_rf"] = -1.0 / values["tia_g_xy"]
    derived["tia_gm"] = values["tia_g_yx"] - values["tia_g_xy"]
    for name, scale, unit in (("mix_g0", 1e3, "ms"), ("mix_g1", 1e3, "ms"),
                              ("tia_rf", 1e-3, "kohm"), ("tia_gm", 1e3, "ms"),
                              ("tia_lag_yx", 1e3, "ms"), ("tia_tau", 1e9, "ns"),
                              ("tia_lag2_yx", 1e3, "ms"), ("tia_tau2", 1e9, "ns"),
                              ("tia_sat", 1.0, "per_v2"),
                              ("aux_gmn_code2", 1e3, "ms"), ("aux_gmp_code2", 1e3, "ms"),
                              ("hpf_c1_code2", 1e12, "pf"), ("hpf_rs_code2", 1.0, "ohm"),
                              ("hpf_r1", 1e-3, "kohm"),
                              ("hpf_c2", 1e12, "pf"), ("hpf_r2", 1e-3, "kohm"),
                              ("hpf_cg", 1e12, "pf"), ("aux_cc", 1e12, "pf"),
                              ("aux_rp", 1e-3, "kohm")):
        figures[f"{name}_{unit}"] = derived[name] * scale
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
