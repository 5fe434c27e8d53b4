"""Performance table of doc/datasheet.md from a sign-off run's values.

Usage: performance.py RUN, where RUN names the run (for example "CI run of commit abc1234").
Reads build/signoff/isaro and build/signoff/core as `signoff run` left them and replaces the
table between the two markers in doc/datasheet.md.
"""

import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DATASHEET = ROOT / "doc" / "datasheet.md"
RUNS = {"isaro": ROOT / "build" / "signoff" / "isaro", "core": ROOT / "build" / "signoff" / "core"}
BEGIN = "<!-- performance table, written by doc/tables/performance.py -->"
END = "<!-- end of performance table -->"
CORNERS = ("tt", "slow", "fast")

# row, configuration, what is simulated, limit as printed, format
EXTRACTED = "extracted core"
ROWS = [
    ("function_typical", "isaro", EXTRACTED, "≥ 6 dB", "{:.1f} dB"),
    ("cancellation", "isaro", EXTRACTED, "≥ 6 dB", "{:.1f} dB"),
    ("gain", "isaro", EXTRACTED, "≥ 22 dB", "{:.1f} dB"),
    ("s11_820", "isaro", EXTRACTED, "≤ −7 dB", "{:.1f} dB"),
    ("s11_880", "isaro", EXTRACTED, "≤ −7 dB", "{:.1f} dB"),
    ("blocker_tolerance", "isaro", EXTRACTED, "≤ 1 dB", "{:.2f} dB"),
    ("supply_current", "isaro", EXTRACTED, "≤ 22 mA", "{:.1f} mA"),
    ("mismatch", "isaro", EXTRACTED, "≥ 4 dB, every sample", "{:.2f} dB"),
    ("loop_suppression", "isaro", EXTRACTED, "≥ 6 dB", "{:.1f} dB"),
    ("loop_phase_margin", "isaro", EXTRACTED, "≥ 45°", "{:.1f}°"),
    ("tia_phase_margin", "isaro", EXTRACTED, "≥ 45°", "{:.1f}°"),
    ("lnta_phase_margin", "isaro", EXTRACTED, "≥ 45°", "{:.1f}°"),
    ("startup", "isaro", EXTRACTED, "≤ 500 ns", "{:.0f} ns"),
    ("bias_slow_ramp", "isaro", "schematic", "40 to 60 µA", "{:.1f} µA"),
    ("lo_frequency", "isaro", EXTRACTED, "799.5 to 800.5 MHz", "{:.2f} MHz"),
    ("lo_nonoverlap", "isaro", EXTRACTED, "≥ 0 ps", "{:.1f} ps"),
    ("tia_cm_transimpedance", "isaro", "schematic", "≤ 200 Ω", "{:.1f} Ω"),
    ("hpf_corner", "core", "extracted", "20 to 80 MHz", "{:.1f} MHz"),
    ("model_agreement", "isaro", "model against extracted core", "≤ 1.5 dB", "{:.2f} dB"),
    ("ctrl_bench", "isaro", "model and RTL", "0", "{:.0f}"),
    ("ctrl_reset", "isaro", "RTL", "0", "{:.0f}"),
    ("flow_setup_slack", "isaro", "routed, slow and fast", "≥ 0 ns", "{:.3f} ns"),
    ("flow_hold_slack", "isaro", "routed, slow and fast", "≥ 0 ns", "{:.3f} ns"),
    ("flow_violations", "isaro", "routed", "0", "{:.0f}"),
    ("inband_loss", "isaro", EXTRACTED, "≤ 1 dB (stretch)", "{:.2f} dB"),
    ("noise_figure", "isaro", EXTRACTED, "≤ 8 dB (stretch, .noise estimate)", "{:.1f} dB"),
]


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


def worst(samples, limit):
    """The worst of a corner's values: several are mismatch samples."""
    return min(samples) if limit.startswith("≥") else max(samples)


def build(run_name):
    values = {name: read_values(path) for name, path in RUNS.items()}
    lines = ["| row | limit | tt | slow | fast | simulated |", "|---|---|---|---|---|---|"]
    for row, config, simulated, limit, form in ROWS:
        if row not in values[config]:
            raise ValueError(f"{row}: no value in the {config} run")
        cells = []
        for corner in CORNERS:
            samples = values[config][row].get(corner)
            cells.append(form.format(worst(samples, limit)) if samples else "")
        lines.append(f"| {row} | {limit} | {' | '.join(cells)} | {simulated} |")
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
