# ============================================================================
# fold.py    Folds extracted MOS fingers back into one instance
# ============================================================================
"""Magic extracts every finger of a MOS as its own device. Fingers that share
model, gate, body, length and the same pair of diffusion nets are one device:
their widths and junction areas are summed and nf counts them. Resistors,
capacitors and the subcircuit lines pass through unchanged."""

import argparse
import sys

MOS_KEYS = ("w", "l", "ad", "as", "pd", "ps")


class FoldError(Exception):
    pass


def logical_lines(text):
    """Joins SPICE continuation lines, keeping the line number of each start."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise FoldError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_parameters(fields, number):
    parameters = {}
    for field in fields:
        key, equals, value = field.partition("=")
        if not equals or not key:
            raise FoldError(f"line {number}: '{field}' is not key=value")
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise FoldError(f"line {number}: '{field}' has no number") from None
    return parameters


def is_mos(model):
    return "fet" in model.lower()


def fold(text):
    """Returns the folded netlist and the number of MOS lines read and written."""
    output = []
    devices = {}
    order = []
    read = 0
    for number, line in logical_lines(text):
        if not line or line.startswith("*") or line.startswith("."):
            if line.lower().startswith(".ends"):
                output.extend(("mos", key) for key in order)
                order = []
            output.append(("text", line))
            continue
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "C":
            if len(fields) != 4:
                raise FoldError(f"line {number}: a capacitor needs two nets and a value")
            try:
                float(fields[3])
            except ValueError:
                raise FoldError(f"line {number}: capacitor value '{fields[3]}' is no number") from None
            output.append(("text", line))
            continue
        if kind != "X":
            raise FoldError(f"line {number}: unexpected element '{fields[0]}'")
        model_at = next((i for i, field in enumerate(fields) if "=" in field), len(fields)) - 1
        if model_at < 2:
            raise FoldError(f"line {number}: no model name")
        model = fields[model_at]
        if not is_mos(model):
            parse_parameters(fields[model_at + 1:], number)
            output.append(("text", line))
            continue
        if model_at != 5:
            raise FoldError(f"line {number}: a MOS needs four nets, found {model_at - 1}")
        drain, gate, source, body = fields[1:5]
        parameters = parse_parameters(fields[6:], number)
        missing = [key for key in MOS_KEYS if key not in parameters]
        extra = [key for key in parameters if key not in MOS_KEYS and key != "m"]
        if missing or extra or parameters.get("m", 1) != 1:
            raise FoldError(f"line {number}: MOS parameters must be {' '.join(MOS_KEYS)}; "
                            f"missing {missing}, unexpected {extra}")
        read += 1
        key = (model, gate, body, tuple(sorted((drain, source))), parameters["l"])
        if key not in devices:
            devices[key] = {"name": fields[0], "drain": drain, "source": source,
                            "w": 0.0, "nf": 0, "area": {}, "perimeter": {}}
            order.append(key)
        device = devices[key]
        device["w"] += parameters["w"]
        device["nf"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            device["area"][net] = device["area"].get(net, 0.0) + parameters[area]
            device["perimeter"][net] = device["perimeter"].get(net, 0.0) + parameters[perimeter]
    if order:
        raise FoldError("MOS lines outside a subcircuit")

    lines = []
    for kind, item in output:
        if kind == "text":
            lines.append(item)
            continue
        device = devices[item]
        model, gate, body, _, length = item
        drain, source = device["drain"], device["source"]
        if drain == source:
            ad = device["area"][drain] / 2
            pd = device["perimeter"][drain] / 2
            source_area, source_perimeter = ad, pd
        else:
            ad, pd = device["area"][drain], device["perimeter"][drain]
            source_area, source_perimeter = device["area"][source], device["perimeter"][source]
        lines.append(f"{device['name']} {drain} {gate} {source} {body} {model} "
                     f"w={device['w']:.6g} l={length:.6g} nf={device['nf']} "
                     f"ad={ad:.6g} as={source_area:.6g} pd={pd:.6g} ps={source_perimeter:.6g}")
    return "\n".join(lines) + "\n", read, len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as handle:
            folded, read, written = fold(handle.read())
    except (OSError, FoldError) as error:
        print(f"fold: {error}", file=sys.stderr)
        return 1
    if read == 0:
        print(f"fold: {arguments.netlist} holds no MOS", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(folded)
    print(f"fold: {read} MOS fingers into {written} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
