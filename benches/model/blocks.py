# ============================================================================
# blocks.py    Block simulations that set the model's parameters
# ============================================================================

import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import rf  # noqa: E402

Z0 = 50.0
CODES = range(16)
BAND_POINTS = 10
SETTLE_TOLERANCE = 0.02
FINAL_WINDOW = (1.6e-6, 1.95e-6)
IDLE_WINDOW = (10e-9, 90e-9)

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)


class BlockError(Exception):
    pass


# ----------------------------------------------------------------------------
# Running a block deck
# ----------------------------------------------------------------------------

def compose(fragment, folder, params=None):
    """A deck in folder that holds the corner's models, the cells and one fragment."""
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not os.path.isfile(path):
            raise BlockError(f"{name} does not name a file")
    name = os.path.splitext(os.path.basename(fragment))[0]
    lines = [f"* model block {name} at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}",
             f".include {header}", f".include {netlist}"]
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value}")
    lines += [f".include {os.path.join(HERE, fragment)}", ".end", ""]
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines))
    return deck


def run(deck, folder):
    """Run ngspice on deck in folder; its log, or BlockError on any error."""
    log_path = deck[:-3] + ".log"
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    with open(log_path) as handle:
        text = handle.read()
    bad = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if status != 0 or bad:
        reason = bad[0].strip() if bad else f"exit status {status}"
        raise BlockError(f"{os.path.basename(deck)}: {reason} (log {log_path})")
    return text


def spice_value(text):
    """A SPICE number with its scale suffix, such as 25f or 1.2meg."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise BlockError(f"not a SPICE number: {text}")
    scale = {None: 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
             "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match.group(2)]
    return float(match.group(1)) * scale


def instance_value(block, instance, field):
    """A value of one instance in a block's netlist: its 4th word, or key=value."""
    path = os.path.join(ROOT, "spice", f"{block}.spice")
    with open(path) as handle:
        for line in handle:
            words = line.split("$")[0].split()
            if not words or words[0].lower() != instance.lower():
                continue
            if isinstance(field, int):
                return spice_value(words[field])
            for word in words:
                if word.lower().startswith(field + "="):
                    return spice_value(word.split("=", 1)[1])
    raise BlockError(f"{path}: no {field} of {instance}")


def block_params():
    """Values the decks copy from the product's netlists, read from them.

    The tank deck places scull_analog's wire load at RFOUT, and the input
    stage's bias tee feeds TANK through a copy of Ld, for its DC drop.
    """
    return {"cw_rfout": instance_value("scull_analog", "Cw_rfout", 3),
            "ld": instance_value("scull_tank", "XLd", "l")}


# ----------------------------------------------------------------------------
# Reading the block results
# ----------------------------------------------------------------------------

def points(folder, stem):
    """Band points then the 2.44 GHz point of one pair of wrdata files."""
    band = rf.read_table(os.path.join(folder, stem.format(part="band")))
    centre = rf.read_table(os.path.join(folder, stem.format(part="centre")))
    frequency = np.concatenate((np.real(band["frequency"]), np.real(centre["frequency"])))
    if frequency.size != BAND_POINTS + 1:
        raise BlockError(f"{stem}: {frequency.size} points, not {BAND_POINTS + 1}")
    return frequency, {name: np.concatenate((band[name], centre[name]))
                       for name in band if name != "frequency"}


def two_port(folder, code):
    """Y-parameters of the input stage at one code, from its two drives.

    Forward: the source EMF is 1 behind 50 Ohm and port 2 is shorted.
    Reverse: port 2 is driven with 1 and the source is 50 Ohm to ground.
    Port currents flow into the stage.
    """
    frequency, forward = points(folder, f"forward_{{part}}_{code}.txt")
    _, reverse = points(folder, f"reverse_{{part}}_{code}.txt")
    v1_forward = forward["v(rfin)"]
    i1_forward = (1 - v1_forward) / Z0
    i2_forward = -forward["i(vport)"]
    v1_reverse = reverse["v(rfin)"]
    i1_reverse = -v1_reverse / Z0
    i2_reverse = -reverse["i(vport)"]
    if np.any(np.abs(v1_forward) == 0):
        raise BlockError(f"code {code}: no voltage at RFIN")
    y11 = i1_forward / v1_forward
    y21 = i2_forward / v1_forward
    y12 = i1_reverse - y11 * v1_reverse
    y22 = i2_reverse - y21 * v1_reverse
    return frequency, y11, y12, y21, y22


def noise_current(folder, stem):
    frequency, table = points(folder, stem)
    density = np.real(table["onoise_spectrum"])
    if np.any(density <= 0):
        raise BlockError(f"{stem}: noise density is not positive")
    return frequency, density ** 2


def op_currents(folder):
    """Supply plus reference current of each code at its operating point."""
    currents = {}
    for code in CODES:
        path = os.path.join(folder, f"current_{code}.txt")
        table = rf.read_table(path)
        supply = np.real(rf.column(table, "i(vsupply)", path))
        reference = np.real(rf.column(table, "i(vmeter_r)", path))
        if supply.size != 1 or reference.size != 1:
            raise BlockError(f"{path}: not one operating point")
        currents[code] = float(reference[0] - supply[0])
    return currents


def startup(folder):
    """Final, idle and settling figures of the supply current after BIAS_EN."""
    path = os.path.join(folder, "startup.txt")
    table = rf.read_table(path)
    time = rf.column(table, "time", path)
    enable = rf.column(table, "v(bias_en)", path)
    current = rf.column(table, "i(lfeed)", path) + rf.column(table, "i(vmeter_r)", path)
    edge = rf.crossing(time, enable, float(enable.max()) / 2)
    final = rf.window_mean(time, current, edge + FINAL_WINDOW[0], edge + FINAL_WINDOW[1])
    idle = rf.window_mean(time, current, IDLE_WINDOW[0], IDLE_WINDOW[1])
    if final <= 0:
        raise BlockError("final supply current is not positive")
    half = rf.crossing(time[time >= edge], current[time >= edge], final / 2) - edge
    settle = rf.settle_time(time, current, edge, final, SETTLE_TOLERANCE)
    if settle <= half:
        raise BlockError(f"current settles ({settle:.3g} s) before it reaches half ({half:.3g} s)")
    return {"final": final, "idle": idle, "half": half, "settle": settle}


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def simulate(folder):
    """Run the three block decks in folder and return the model's parameters."""
    params = block_params()
    for fragment in ("input_stage.spice", "tank.spice", "startup.spice"):
        run(compose(fragment, folder, params), folder)

    parameters = {"corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
                  "vdd": float(os.environ.get("SIGNOFF_VDD", "nan")),
                  "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
                  "codes": {}}

    for code in CODES:
        frequency, y11, y12, y21, y22 = two_port(folder, code)
        noise_frequency, isc2 = noise_current(folder, f"noise_{{part}}_{code}.txt")
        if not np.allclose(noise_frequency, frequency, rtol=1e-9):
            raise BlockError(f"code {code}: noise and AC points differ")
        parameters["codes"][code] = {"y11": y11, "y12": y12, "y21": y21, "y22": y22, "isc2": isc2}
    parameters["frequency"] = frequency

    tank_frequency, tank = points(folder, "tank_{part}.txt")
    _, tank_noise = noise_current(folder, "tank_noise_{part}.txt")
    if not np.allclose(tank_frequency, frequency, rtol=1e-9):
        raise BlockError("tank and input stage points differ")
    parameters["yt"] = -tank["i(vport)"]
    parameters["ht"] = tank["v(rfout)"]
    parameters["it2"] = tank_noise

    operating = op_currents(folder)
    start = startup(folder)
    # The transient sets the level (an operating point can hide a failed
    # convergence); the operating points give only each code's ratio to code 0.
    parameters["idd"] = {code: start["final"] * operating[code] / operating[0] for code in CODES}
    parameters["idd_op_error_pct"] = 100 * (operating[0] / start["final"] - 1)
    parameters["idd_idle"] = start["idle"]
    tau = (start["settle"] - start["half"]) / math.log(1 / (2 * SETTLE_TOLERANCE))
    parameters["startup_tau"] = tau
    parameters["startup_delay"] = start["half"] - tau * math.log(2)
    parameters["startup_settle"] = start["settle"]
    return parameters


def write(parameters, path):
    frequency = parameters["frequency"]
    lines = ["# scull_model.params    generated by benches/model/blocks.py from block simulations",
             f"corner {parameters['corner']}",
             f"vdd {parameters['vdd']:.6g}",
             f"temp {parameters['temp']:.6g}",
             f"points {frequency.size}",
             f"centre {frequency.size - 1}"]
    lines += [f"freq {point} {value:.9e}" for point, value in enumerate(frequency)]
    for code, block in parameters["codes"].items():
        for name in ("y11", "y12", "y21", "y22"):
            lines += [f"{name} {code} {point} {value.real:.9e} {value.imag:.9e}"
                      for point, value in enumerate(block[name])]
        lines += [f"isc2 {code} {point} {value:.9e}" for point, value in enumerate(block["isc2"])]
    for name in ("yt", "ht"):
        lines += [f"{name} {point} {value.real:.9e} {value.imag:.9e}"
                  for point, value in enumerate(parameters[name])]
    lines += [f"it2 {point} {value:.9e}" for point, value in enumerate(parameters["it2"])]
    lines += [f"idd {code} {value:.9e}" for code, value in parameters["idd"].items()]
    for name in ("idd_idle", "startup_delay", "startup_tau"):
        lines.append(f"{name} {parameters[name]:.9e}")
    lines.append("end")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: blocks.py FOLDER")
    folder = os.path.abspath(argv[1])
    os.makedirs(folder, exist_ok=True)
    try:
        parameters = simulate(folder)
        write(parameters, os.path.join(folder, "scull_model.params"))
    except (BlockError, rf.MeasureError) as error:
        raise SystemExit(f"blocks: {error}")
    print(f"startup_settle_ns = {parameters['startup_settle'] * 1e9:.6g}")
    print(f"idd_op_error_pct = {parameters['idd_op_error_pct']:.6g}")


if __name__ == "__main__":
    main(sys.argv)
