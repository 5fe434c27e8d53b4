"""Performance table of doc/datasheet.md from a sign-off run's values.

Usage: performance.py RUN, where RUN names the run (for example "CI run of commit abc1234").
Reads build/signoff/isaro, core, lo_gen and bias as `signoff run` left them and replaces the
table between the two markers in doc/datasheet.md.
"""

import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DATASHEET = ROOT / "doc" / "datasheet.md"
RUNS = {name: ROOT / "build" / "signoff" / name for name in ("isaro", "core", "lo_gen", "bias")}
BEGIN = "<!-- performance table, written by doc/tables/performance.py -->"
END = "<!-- end of performance table -->"
CORNERS = ("tt", "slow", "fast")

# row, what it measures, configuration, what is simulated, limit as printed, format
EXTRACTED = "drawn blocks extracted"
ROWS = [
    ("function_typical", "blocker cancellation at 80 MHz offset, aux on against off", "isaro", EXTRACTED, "≥ 6 dB", "{:.1f} dB"),
    ("cancellation", "the same at every corner", "isaro", EXTRACTED, "≥ 6 dB", "{:.1f} dB"),
    ("gain", "conversion gain at 20 MHz offset", "isaro", EXTRACTED, "≥ 22 dB", "{:.1f} dB"),
    ("s11_820", "S11 at 820 MHz, LO running", "isaro", EXTRACTED, "≤ −7 dB", "{:.1f} dB"),
    ("s11_880", "S11 at 880 MHz, LO running", "isaro", EXTRACTED, "≤ −7 dB", "{:.1f} dB"),
    ("blocker_tolerance", "gain lost to the −25 dBm blocker", "isaro", EXTRACTED, "≤ 1 dB", "{:.2f} dB"),
    ("supply_current", "supply current, LO generator included", "isaro", EXTRACTED, "≤ 22 mA", "{:.1f} mA"),
    ("mismatch", "80 MHz suppression of the aux loop, worst of 20 mismatch samples", "isaro", EXTRACTED, "≥ 4 dB", "{:.2f} dB"),
    ("loop_suppression", "80 MHz suppression of the aux loop, nominal", "isaro", EXTRACTED, "≥ 6 dB", "{:.1f} dB"),
    ("loop_phase_margin", "aux loop phase margin, smaller of DM and CM", "isaro", EXTRACTED, "≥ 45°", "{:.1f}°"),
    ("tia_phase_margin", "TIA phase margin, aux off", "isaro", EXTRACTED, "≥ 45°", "{:.1f}°"),
    ("lnta_phase_margin", "LNTA phase margin", "isaro", EXTRACTED, "≥ 45°", "{:.1f}°"),
    ("startup", "supply ramp to every self-biased node settled", "isaro", EXTRACTED, "≤ 500 ns", "{:.0f} ns"),
    ("bias_startup", "reference current after a 1 ms ramp, no clock, reference alone", "bias", "extracted", "40 to 60 µA", "{:.1f} µA"),
    ("lo_frequency", "LO frequency", "isaro", EXTRACTED, "799.5 to 800.5 MHz", "{:.2f} MHz"),
    ("lo_nonoverlap", "LO gap between phases", "isaro", EXTRACTED, "≥ 0 ps", "{:.1f} ps"),
    ("lo_gen_nonoverlap", "LO gap between phases, LO generator alone", "lo_gen", "extracted", "≥ 0 ps", "{:.1f} ps"),
    ("lo_stop_phase_changes_high", "LO phase changes in 2 µs with the clock stopped high", "isaro", EXTRACTED, "0", "{:.0f}"),
    ("lo_stop_phase_changes_low", "LO phase changes in 2 µs with the clock stopped low", "isaro", EXTRACTED, "0", "{:.0f}"),
    ("lo_stop_current_high", "LO generator current, clock stopped high", "isaro", EXTRACTED, "≤ 20 µA", "{:.2f} µA"),
    ("lo_stop_current_low", "LO generator current, clock stopped low", "isaro", EXTRACTED, "≤ 20 µA", "{:.2f} µA"),
    ("tia_cm_transimpedance", "TIA common-mode transimpedance, 40 to 200 MHz", "isaro", "schematic", "≤ 200 Ω", "{:.1f} Ω"),
    ("hpf_corner", "high-pass natural frequency, one phase driven alone, worst phase", "core", "extracted", "20 to 80 MHz", "{:.1f} MHz"),
    ("model_agreement", "blocker improvement, model against transistors", "isaro", "model against the extracted blocks", "≤ 1.5 dB", "{:.2f} dB"),
    ("ctrl_bench", "failed checks of the register's bench", "isaro", "model and RTL", "0", "{:.0f}"),
    ("ctrl_reset", "outputs unknown after reset", "isaro", "RTL", "0", "{:.0f}"),
    ("flow_setup_slack", "register's worst setup slack, 5% derate", "isaro", "routed, slow and fast", "≥ 0 ns", "{:.3f} ns"),
    ("flow_hold_slack", "register's worst hold slack, 5% derate", "isaro", "routed, slow and fast", "≥ 0 ns", "{:.3f} ns"),
    ("flow_pulse_width", "register's worst minimum-pulse-width slack, lo_clk from lo_mon", "isaro", "routed, slow and fast", "≥ 0 ns", "{:.3f} ns"),
    ("flow_violations", "register's routing violations", "isaro", "routed", "0", "{:.0f}"),
    ("inband_loss", "wanted gain lost by turning the aux on (stretch)", "isaro", EXTRACTED, "≤ 1 dB", "{:.2f} dB"),
    ("noise_figure", "noise figure, .noise estimate (stretch)", "isaro", EXTRACTED, "≤ 8 dB", "{:.1f} dB"),
]
MODEL_FIGURES = (("improvement_model_db", "model"), ("improvement_transistors_db", "transistors"))


def read_values(run):
    path = run / "spec" / "values.csv"
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for record in reader:
            corner = record["where"].split()[0].rstrip(",")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return values


def minus(text):
    return text.replace("-", "−")


def model_lines():
    """The two blocker improvements behind model_agreement, from the model bench's logs."""
    lines = ["| blocker improvement at 80 MHz | tt | slow | fast |", "|---|---|---|---|"]
    for name, label in MODEL_FIGURES:
        cells = []
        for corner in CORNERS:
            log = RUNS["isaro"] / "spec" / "model" / corner / "command.log"
            match = re.search(rf"^{name} = (\S+)$", log.read_text(), re.M)
            if not match:
                raise ValueError(f"{log}: no {name}")
            cells.append(f"{float(match.group(1)):.2f} dB")
        lines.append(f"| {label} | {' | '.join(cells)} |")
    return lines


def worst(samples, limit):
    """The worst of a corner's values: several are mismatch samples."""
    return min(samples) if limit.startswith("≥") else max(samples)


def build(run_name):
    values = {name: read_values(path) for name, path in RUNS.items()}
    lines = ["| row | figure | limit | tt | slow | fast | simulated |", "|---|---|---|---|---|---|---|"]
    for row, label, config, simulated, limit, form in ROWS:
        if row not in values[config]:
            raise ValueError(f"{row}: no value in the {config} run")
        cells = []
        for corner in CORNERS:
            samples = values[config][row].get(corner)
            cells.append(minus(form.format(worst(samples, limit))) if samples else "")
        lines.append(f"| {row} | {label} | {limit} | {' | '.join(cells)} | {simulated} |")
    lines.append("")
    lines += model_lines()
    lines.append("")
    lines.append(f"Figures from the {run_name}.")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: performance.py RUN")
    try:
        table = build(argv[0])
        text = DATASHEET.read_text()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"performance: {error}")
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit("performance: the datasheet lacks the table's markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    DATASHEET.write_text(f"{head}{BEGIN}\n{table}\n{END}{tail}")
    print(f"performance: wrote the table of {len(ROWS)} rows into {DATASHEET}")


if __name__ == "__main__":
    main(sys.argv[1:])
