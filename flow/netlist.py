#!/usr/bin/env python3
# ============================================================================
# netlist.py    Sequencer gate netlist to SPICE
# ============================================================================

import argparse
import json
import os
import re
import sys

TOP = "scull_seq"

SUBCKT_PORTS = [
    "VDDD", "VSS", "CLK", "EN", "GAIN0", "GAIN1", "GAIN2", "GAIN3",
    "BIAS_EN", "STEER1", "STEER2", "STEER3", "STEER4", "READY",
]
SUPPLY_PORTS = ["VDDD", "VSS"]

SUPPLY_PINS = {
    "VPWR": "VDDD",
    "VPB":  "VDDD",
    "VGND": "VSS",
    "VNB":  "VSS",
}
CONSTANT_NETS = {"0": "VSS", "1": "VDDD"}

CELL_PREFIX = "sky130_fd_sc_hd__"
WEAK_DRIVE  = re.compile(r"_[01]$")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_design(path):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")

    try:
        modules = design["modules"]
        module  = modules[TOP]
        module["ports"], module["cells"], module["netnames"]
    except (KeyError, TypeError):
        raise NetlistError(f"{path} holds no usable module {TOP}")

    # pin directions of the library cells, including pins left open
    library = {}
    for name, entry in modules.items():
        if name != TOP and isinstance(entry, dict):
            library[name] = {pin: port.get("direction")
                             for pin, port in entry.get("ports", {}).items()}
    return module, library


def read_kit(path, wanted):
    """Port order of each wanted subckt in the kit SPICE."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")

    # join continuation lines
    text = re.sub(r"\n\+", " ", text)

    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] in wanted:
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]

    missing = sorted(set(wanted) - set(pins))
    if missing:
        raise NetlistError(f"cells missing from {path}: {', '.join(missing)}")
    return pins


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def port_nets(module):
    """Bit number to subckt port name, with the port set checked."""
    names = {}
    for port, entry in module["ports"].items():
        bits   = entry.get("bits", [])
        offset = entry.get("offset", 0)
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{offset + index}"
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is tied to constant {bit!r}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} are shorted")
            names[bit] = name

    found    = sorted(names.values())
    expected = sorted(set(SUBCKT_PORTS) - set(SUPPLY_PORTS))
    if found != expected:
        raise NetlistError(
            f"module ports {' '.join(found)} differ from {' '.join(expected)}")
    return names


def internal_nets(module, taken):
    """Bit number to a readable net name for every non-port bit."""
    names = {}
    used  = set(taken.values()) | set(SUPPLY_PORTS)
    items = sorted(module["netnames"].items(),
                   key=lambda item: (item[1].get("hide_name", 1), item[0]))

    for net, entry in items:
        bits   = entry.get("bits", [])
        offset = entry.get("offset", 0)
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in taken or bit in names:
                continue
            if entry.get("hide_name", 1):
                name = f"n{bit}"
            else:
                name = spice_name(net if len(bits) == 1 else f"{net}_{offset + index}")
            if name in used:
                name = f"{name}_{bit}"
            names[bit] = name
            used.add(name)

    # bits that no netname lists
    for cell in module["cells"].values():
        for bits in cell.get("connections", {}).values():
            for bit in bits:
                if isinstance(bit, int) and bit not in taken and bit not in names:
                    name = f"n{bit}" if f"n{bit}" not in used else f"n{bit}_{bit}"
                    names[bit] = name
                    used.add(name)
    return names


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def build_instances(module, library, kit_pins, nets):
    instances = []
    drivers   = {}
    readers   = {}

    for cell_name, cell in module["cells"].items():
        kind        = cell.get("type", "")
        connections = cell.get("connections", {})
        directions  = dict(library.get(kind, {}))
        directions.update(cell.get("port_directions", {}))
        if not kind.startswith(CELL_PREFIX):
            raise NetlistError(f"cell {cell_name} has unmapped type {kind}")

        extra = sorted(set(connections) - set(kit_pins[kind]))
        if extra:
            raise NetlistError(
                f"cell {cell_name} ({kind}) has pins {', '.join(extra)} not in the kit subckt")

        pins = []
        for pin in kit_pins[kind]:
            if pin in SUPPLY_PINS:
                pins.append((pin, SUPPLY_PINS[pin], "supply"))
                continue

            direction = directions.get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(
                    f"cell {cell_name} ({kind}) pin {pin} is unconnected and of unknown direction")

            bits = connections.get(pin, [])
            if len(bits) > 1:
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} is {len(bits)} bits wide")
            if not bits:
                if direction == "input":
                    raise NetlistError(f"cell {cell_name} ({kind}) input {pin} is unconnected")
                pins.append((pin, None, direction))
                continue

            bit = bits[0]
            if isinstance(bit, int):
                if direction == "output":
                    drivers.setdefault(bit, []).append(f"{cell_name}.{pin}")
                else:
                    readers.setdefault(bit, []).append(f"{cell_name}.{pin}")
                pins.append((pin, nets[bit], direction))
            elif bit in CONSTANT_NETS and direction == "input":
                pins.append((pin, CONSTANT_NETS[bit], direction))
            else:
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} is tied to {bit!r}")

        instances.append({"name": cell_name, "type": kind, "pins": pins})

    return instances, drivers, readers


def check_nets(module, nets, drivers, readers):
    inputs  = set()
    outputs = set()
    for entry in module["ports"].values():
        target = inputs if entry["direction"] == "input" else outputs
        target.update(bit for bit in entry["bits"] if isinstance(bit, int))

    for bit, pins in drivers.items():
        if len(pins) > 1 or bit in inputs:
            raise NetlistError(f"net {nets[bit]} has more than one driver: {', '.join(pins)}")

    for bit in inputs:
        if bit not in readers:
            raise NetlistError(f"input port {nets[bit]} is unconnected")

    for bit in outputs:
        if bit not in drivers:
            raise NetlistError(f"output port {nets[bit]} is not driven by a cell")

    for bit, pins in readers.items():
        if bit not in drivers and bit not in inputs:
            raise NetlistError(f"net {nets[bit]} is undriven, read by {', '.join(pins)}")


def check_port_drive(module, ports, drivers):
    """Every output port must come from a cell of drive strength 2 or more."""
    types = {name: cell["type"] for name, cell in module["cells"].items()}
    for bit, name in ports.items():
        if bit not in drivers:
            continue
        cell = drivers[bit][0].rsplit(".", 1)[0]
        if WEAK_DRIVE.search(types[cell]):
            raise NetlistError(f"output port {name} is driven by weak cell {types[cell]}")


def name_instances(instances):
    """Name each instance after the first net it drives."""
    used = set()
    for number, instance in enumerate(instances):
        outputs = [net for _, net, direction in instance["pins"]
                   if direction == "output" and net is not None]
        base = "X" + (outputs[0] if outputs else f"cell{number}")
        name = base if base not in used else f"{base}_{number}"
        used.add(name)
        instance["spice"] = name

        # open outputs, such as the unused side of a tie cell
        for index, (pin, net, direction) in enumerate(instance["pins"]):
            if net is None:
                instance["pins"][index] = (pin, f"{name[1:]}_{pin}_open", direction)


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def source_file(module):
    source = module.get("attributes", {}).get("src", "")
    return source.split(":", 1)[0] or "rtl/scull_seq.sv"


def write_spice(path, module, instances):
    rule = "* " + "=" * 76
    lines = [
        rule,
        f"* {os.path.basename(path)}    Generated by flow/netlist.py from {source_file(module)}",
        rule,
        "",
        ".subckt " + TOP + " " + " ".join(SUBCKT_PORTS),
    ]
    for instance in sorted(instances, key=lambda item: item["spice"]):
        nets = " ".join(net for _, net, _ in instance["pins"])
        lines.append(f"{instance['spice']} {nets} {instance['type']}")
    lines += [".ends " + TOP, ""]

    directory = os.path.dirname(path) or "."
    partial = path + ".partial"
    try:
        os.makedirs(directory, exist_ok=True)
        with open(partial, "w") as handle:
            handle.write("\n".join(lines))
        os.replace(partial, path)
    except OSError as error:
        raise NetlistError(f"cannot write {path}: {error.strerror}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit_default = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd",
                               "spice", "sky130_fd_sc_hd.spice")

    parser = argparse.ArgumentParser(description="Write the sequencer SPICE netlist.")
    parser.add_argument("design", nargs="?", default="build/seq/scull_seq.json")
    parser.add_argument("-o", "--output", default="build/seq/scull_seq.spice")
    parser.add_argument("--kit", default=kit_default)
    options = parser.parse_args()

    try:
        module, library = read_design(options.design)
        ports     = port_nets(module)
        nets      = dict(ports)
        nets.update(internal_nets(module, ports))
        wanted    = {cell.get("type", "") for cell in module["cells"].values()}
        unmapped  = sorted(kind for kind in wanted if not kind.startswith(CELL_PREFIX))
        if unmapped:
            raise NetlistError(f"unmapped cell types: {', '.join(unmapped)}")
        kit_pins  = read_kit(options.kit, wanted)

        instances, drivers, readers = build_instances(module, library, kit_pins, nets)
        check_nets(module, nets, drivers, readers)
        check_port_drive(module, ports, drivers)
        name_instances(instances)
        write_spice(options.output, module, instances)
    except NetlistError as error:
        sys.exit(f"netlist.py: error: {error}")
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        sys.exit(f"netlist.py: error: malformed design in {options.design}: {error!r}")

    print(f"netlist.py: {len(instances)} cells written to {options.output}")


if __name__ == "__main__":
    main()
