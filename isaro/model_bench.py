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
TIA_BAND = (20e6, 500e6)
HPF_BAND = (10e6, 300e6)
GM_BAND = (20e6, 200e6)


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


def fit_tia(frequency, x, y, current):
    """TIA half circuit: input i = jwCin X + (X - Y)(GF + jwCF),
    output 0 = gm X + (go + jwCout) Y + (Y - X)(GF + jwCF)."""
    jw = 2j * np.pi * frequency
    zero = np.zeros_like(x)
    # unknowns: cin, gf, cf, gm, go, cout
    rows = [np.concatenate([jw * x, zero]),
            np.concatenate([x - y, y - x]),
            np.concatenate([jw * (x - y), jw * (y - x)]),
            np.concatenate([zero, x]),
            np.concatenate([zero, y]),
            np.concatenate([zero, jw * y])]
    rhs = np.concatenate([current, zero])
    (cin, gf, cf, gm, go, cout), residual = least_squares(rows, rhs)
    return {"tia_gm": gm, "tia_go": go, "tia_rf": 1.0 / gf, "tia_cf": cf,
            "tia_cin": cin, "tia_cout": cout}, residual


def fit_hpf(frequency, h, current):
    """C1 from the output, R1 to ground, C2, then R2 and the gate load Cg at h.

    With the input at 1 V, h the gate voltage and i the input current, both node
    equations are linear in G1, q = G1/C1, G2, Cg, C2 and r = C2/C1:
      i = G1 - q i/jw + G2 h + Cg jw h
      0 = G2 h + Cg jw h - C2 jw (1 - h) + r i
    """
    jw = 2j * np.pi * frequency
    zero = np.zeros_like(h)
    rows = [np.concatenate([np.ones_like(h), zero]),
            np.concatenate([-current / jw, zero]),
            np.concatenate([h, h]),
            np.concatenate([jw * h, jw * h]),
            np.concatenate([zero, -jw * (1 - h)]),
            np.concatenate([zero, current])]
    rhs = np.concatenate([current, zero])
    (g1, q, g2, cg, c2, r), residual = least_squares(rows, rhs)
    return {"hpf_c1": g1 / q, "hpf_r1": 1.0 / g1, "hpf_c2": c2, "hpf_r2": 1.0 / g2,
            "hpf_cg": cg}, residual


def band(frequency, low, high):
    return (frequency >= low) & (frequency <= high)


# Blocks

def tia_parameters(directory):
    frequency, (x0, x2, y0, y2) = wrdata(directory / "tia_ac.txt", 4)
    keep = band(frequency, *TIA_BAND)
    x = (x0 - x2)[keep] / 2
    y = (y0 - y2)[keep] / 2
    jw = 2j * np.pi * frequency[keep]
    # 0.5 A into each input, less what the 300 ohm and 10 uF source shunt takes
    current = 0.5 - x / (300.0 + 1.0 / (jw * 10e-6))
    return fit_tia(frequency[keep], x, y, current)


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


def core_parameters(directory):
    """Aux wiring and gm of each phase, the high-pass networks, the core at x."""
    result = {}
    transfer = {}
    source_current = {}
    gate = {}
    for j in range(4):
        frequency, columns = wrdata(directory / f"core_y{j}", 9)
        for k in range(4):
            transfer[j, k] = columns[k]
            gate[j, k] = columns[5 + k]
        source_current[j] = -columns[4]
    near = int(np.argmin(abs(frequency - BLOCKER_OFFSET)))
    keep_gm = band(frequency, *GM_BAND)
    keep_hpf = band(frequency, *HPF_BAND)

    # which output each phase reads: the drive that moves its x most
    readers = {j: [] for j in range(4)}
    fits = []
    for k in range(4):
        j = max(range(4), key=lambda n: abs(transfer[n, k][near]))
        if j == (k + 2) % 4:
            result[f"aux_cross{k}"] = 1.0
        elif j == k:
            result[f"aux_cross{k}"] = 0.0
        else:
            raise BenchError(f"aux stage {k} reads y{j}, neither its own nor the opposite output")
        readers[j].append(k)
    residuals = []
    for j, phases in readers.items():
        # an output read by one phase alone gives that network's input current
        if len(phases) == 1:
            k = phases[0]
            values, residual = fit_hpf(frequency[keep_hpf], gate[j, k][keep_hpf],
                                       source_current[j][keep_hpf])
            fits.append(values)
            residuals.append(residual)
    if not fits:
        raise BenchError("no high-pass network could be fitted")
    for name in ("hpf_r1", "hpf_c2", "hpf_r2", "hpf_cg"):
        result[name] = float(np.mean([fit[name] for fit in fits]))
    result["hpf_fit_residual"] = max(residuals)

    for code in range(4):
        frequency, (into_x, from_y, h) = wrdata(directory / f"core_gm{code}", 3)
        result[f"aux_gm_code{code}"] = float(np.mean(np.real(-into_x[keep_gm] / h[keep_gm])))
        frequency, (into_x, from_y, h) = wrdata(directory / f"core_cap{code}", 3)
        values, residual = fit_hpf(frequency[keep_hpf], h[keep_hpf], -from_y[keep_hpf])
        result[f"hpf_c1_code{code}"] = values["hpf_c1"]

    for state in ("on", "off"):
        frequency, (current,) = wrdata(directory / f"core_x0_{state}.txt", 1)
        admittance = -current[keep_gm]
        result[f"core_gx_{state}"] = float(np.mean(np.real(admittance)))
        if state == "on":
            result["core_cx"] = float(np.mean(np.imag(admittance) / (2 * np.pi * frequency[keep_gm])))
    return result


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
    + ["tia_gm", "tia_go", "tia_rf", "tia_cf", "tia_cin", "tia_cout"]
    + [f"hpf_c1_code{c}" for c in range(4)]
    + ["hpf_r1", "hpf_c2", "hpf_r2", "hpf_cg"]
    + [f"aux_gm_code{c}" for c in range(4)]
    + [f"aux_cross{k}" for k in range(4)]
    + ["core_gx_on", "core_gx_off", "core_cx"])


def model_figures(parameters, directory):
    result = subprocess.run(["bash", str(MODEL_RUN), "blocker", str(parameters)], cwd=ROOT,
                            capture_output=True, text=True)
    (Path(directory) / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model run failed (exit {result.returncode}), see model.log")
    return (printed(result.stdout, "model_improvement_db"),
            printed(result.stdout, "model_inband_loss_db"))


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

        for name in ("tia", "lnta", "core", "xnode", "mixer"):
            prepare(DECKS / f"{name}.sp", directory / f"{name}.sp", header, netlist)
            run(directory / f"{name}.sp", directory)

        values = {"f_lo": LO, "src_r": SOURCE_R, "src_c": DC_BLOCK}
        values.update(lnta_parameters(directory))
        values.update(mixer_parameters(directory))
        values.update(node_parameters(directory))
        tia, tia_residual = tia_parameters(directory)
        values.update(tia)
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
        model, model_inband = model_figures(parameters, directory)

        for job, deck in jobs:
            finish(job, deck)
        aux_on = rx.Run(directory / rx.AUX_ON_RUN)
        aux_off = rx.Run(directory / rx.AUX_OFF_RUN)
        transistors = 20.0 * math.log10(aux_off.baseband(rx.BLOCKER) / aux_on.baseband(rx.BLOCKER))
        transistors_inband = aux_off.gain_db() - aux_on.gain_db()
    except (BenchError, RawFileError, ValueError, OSError, np.linalg.LinAlgError) as error:
        print(f"isaro.model_bench: {error}", file=sys.stderr)
        return 1
    finally:
        # a failure before the transients were collected must not leave them running
        for (process, log), deck in jobs:
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()

    figures = {
        "agreement_db": abs(model - transistors),
        "improvement_model_db": model,
        "improvement_transistors_db": transistors,
        "inband_loss_model_db": model_inband,
        "inband_loss_transistors_db": transistors_inband,
        "tia_fit_residual": tia_residual,
        "hpf_fit_residual": values["hpf_fit_residual"],
    }
    # the main parameters, in the units of the field
    for name, scale, unit in (("mix_g0", 1e3, "ms"), ("mix_g1", 1e3, "ms"), ("tia_gm", 1e3, "ms"),
                              ("tia_go", 1e3, "ms"), ("tia_rf", 1e-3, "kohm"),
                              ("tia_cf", 1e12, "pf"), ("aux_gm_code2", 1e3, "ms"),
                              ("hpf_c1_code2", 1e12, "pf"), ("hpf_r1", 1e-3, "kohm"),
                              ("hpf_c2", 1e12, "pf"), ("hpf_r2", 1e-3, "kohm"),
                              ("hpf_cg", 1e12, "pf")):
        figures[f"{name}_{unit}"] = values[name] * scale
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
