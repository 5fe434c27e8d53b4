"""Merge the finger-by-finger MOS of an extracted netlist into one device a group.

Magic extracts every finger of a multi-finger MOS as a device of its own, which makes the
receiver's transients several times slower than the schematic's. Fingers that share model,
length, gate, bulk and the pair of source and drain nets are one device: the merged line
keeps the first finger's terminal order and sums w, ng and the junction areas and perimeters.
Every other line passes through unchanged.

usage: merge_fingers.py EXTRACTED MERGED
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")


class MergeError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line):
    """(name, [d, g, s, b], model, {parameter: text}) of one MOS line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"unexpected field {field!r} in: {line}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"no {key}= in: {line}")
    return fields[0], fields[1:5], fields[5], parameters


def merge(lines):
    """Merged lines, and the number of MOS lines before and after."""
    groups = {}
    order = []
    for index, line in enumerate(lines):
        mos = parse_mos(line)
        if mos is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = mos
        key = (model, parameters["l"], gate, bulk, frozenset((drain, source)))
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError(f"{argv[0]} holds no subcircuit")
        if any(line.startswith("+") for line in lines):
            raise MergeError(f"{argv[0]} has continuation lines, which this merge does not read")
        merged, before, after = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {before} MOS fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
