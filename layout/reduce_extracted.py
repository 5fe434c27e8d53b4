"""Reduce an extracted netlist for the receiver's transients.

Magic extracts every finger of a multi-finger MOS as a device of its own, and couples the
core's nets through some 1300 capacitors, most of them under 0.1 fF. Together they make
the receiver's transients about five times slower than the schematic's. Fingers that share
model, length, gate, bulk and the pair of source and drain nets are one device: the merged
line keeps the first finger's terminal order and sums w, ng and the junction areas and
perimeters. A coupling capacitor under the threshold is returned to ground at both of its
nets, so every net keeps its total capacitance. Every other line passes through unchanged.

usage: reduce_extracted.py EXTRACTED REDUCED
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")
COUPLING_THRESHOLD = 0.1e-15


class ReduceError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ReduceError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line):
    """(name, [d, g, s, b], model, {parameter: text}) of one MOS line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise ReduceError(f"unexpected field {field!r} in: {line}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise ReduceError(f"no {key}= in: {line}")
    return fields[0], fields[1:5], fields[5], parameters


def merge(lines):
    """Merged lines, and the number of MOS lines before and after."""
    groups = {}
    order = []
    scope = None
    for line in lines:
        if line.lower().startswith(".subckt"):
            scope = line.split()[1]
        mos = parse_mos(line)
        if mos is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = mos
        key = (scope, model, parameters["l"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = (name, [drain, gate, source, bulk], model, [])
            order.append(key)
        groups[key][3].append(parameters)

    merged = []
    count = 0
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        name, nets, model, fingers = groups[item]
        totals = {key: 0.0 for key in SUMMED}
        for parameters in fingers:
            for key in SUMMED:
                if key in parameters:
                    totals[key] += value(parameters[key])
        fields = [name, *nets, model]
        for key in ("ad", "pd", "as", "ps"):
            if any(key in parameters for parameters in fingers):
                fields.append(f"{key}={totals[key]:.6g}")
        fields.append(f"w={totals['w']:.6g}")
        fields.append(f"l={fingers[0]['l']}")
        fields.append(f"ng={sum(int(p.get('ng', '1')) for p in fingers)}")
        for key, text in fingers[0].items():
            if key not in SUMMED + ("l", "ng", "m"):
                fields.append(f"{key}={text}")
        merged.append(" ".join(fields))
        count += 1
    before = sum(len(groups[item][3]) for item in order if not isinstance(item, str))
    return merged, before, count


def ground_small_couplings(lines, ground, threshold=COUPLING_THRESHOLD):
    """Lines with each coupling capacitor under threshold moved to ground at both nets,
    and the number moved."""
    kept = []
    extra = {}
    moved = 0
    for line in lines:
        fields = line.split()
        if fields and fields[0].upper().startswith("C") and len(fields) == 4 and ground not in fields[1:3]:
            capacitance = value(fields[3])
            if capacitance < threshold:
                for net in fields[1:3]:
                    extra[net] = extra.get(net, 0.0) + capacitance
                moved += 1
                continue
        if line.lower().startswith(".ends"):
            kept.extend(f"Cground{index} {net} {ground} {capacitance:.6g}"
                        for index, (net, capacitance) in enumerate(sorted(extra.items())))
            extra = {}
        kept.append(line)
    if extra:
        raise ReduceError("capacitors outside a subcircuit")
    return kept, moved


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: reduce_extracted.py EXTRACTED REDUCED", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ReduceError(f"{argv[0]} holds no subcircuit")
        if any(line.startswith("+") for line in lines):
            raise ReduceError(f"{argv[0]} has continuation lines, which this merge does not read")
        merged, before, after = merge(lines)
        reduced, moved = ground_small_couplings(merged, "vss")
    except (OSError, ReduceError) as error:
        print(f"reduce_extracted: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as handle:
        handle.write("\n".join(reduced) + "\n")
    print(f"reduce_extracted: {before} MOS fingers into {after} devices, {moved} small couplings grounded")
    return 0


if __name__ == "__main__":
    sys.exit(main())
