"""Threshold spread and subthreshold slope of each probed device size, from many instances in one run."""
import math
import statistics
from pathlib import Path

from model import spice
from model.netlist import ModelError

INSTANCES = 50        # drawn devices of each size; every one is a separate instance
VDS = 0.05
# Constant-current threshold criterion, times W/L. At 100 nA the 0.13 um
# reset PMOS never reached it within VDD at ss_cold.
I_UNIT = 10e-9
STEP = 0.005


def label(device):
    return f"{device.polarity}_{device.width * 1e6:.3g}x{device.length * 1e6:.3g}".replace(".", "p")


def sizes(probed):
    """One entry per distinct polarity and size."""
    found = {}
    for device in probed:
        found.setdefault(label(device), device)
    return found


def deck(header_text, probed, vdd):
    lines = ["* threshold spread of the amplifier's device sizes", header_text, "",
             "vdd vdd 0 {vdd}", "vg g 0 0",
             # A PMOS sees the same gate drive below VDD as an NMOS above 0.
             "egp gp 0 vdd g 1", f"vdn dn 0 {VDS}", f"vdp dp 0 {vdd - VDS:.4f}"]
    columns = []
    for name, device in sizes(probed).items():
        size = f"w={device.width:.4e} l={device.length:.4e}"
        for k in range(INSTANCES + 1):
            # Instance 0 draws no mismatch and gives the slope.
            extra = " mm_ok=0" if k == 0 else ""
            node = f"d_{name}_{k}"
            if device.polarity == "nmos":
                lines += [f"v{node} dn {node} 0", f"x{node} {node} g 0 0 sg13_lv_nmos {size}{extra}"]
            else:
                lines += [f"v{node} {node} dp 0", f"x{node} {node} gp vdd vdd sg13_lv_pmos {size}{extra}"]
            columns.append(f"abs(i(v{node}))")
    lines += [".control", f"dc vg 0 {vdd:.4f} {STEP}", f"wrdata currents.txt {' '.join(columns)}",
              "echo run_done = 1", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def crossing(voltages, currents, level):
    """The gate voltage where the current reaches LEVEL, interpolated in log current."""
    for k in range(1, len(currents)):
        if currents[k - 1] < level <= currents[k]:
            a, b = math.log(currents[k - 1]), math.log(currents[k])
            return voltages[k - 1] + (math.log(level) - a) / (b - a) * (voltages[k] - voltages[k - 1])
    raise ModelError(f"current never reaches {level:.3g} A in the gate sweep")


def steepest(voltages, currents):
    """The subthreshold slope: the fewest volts a decade of current anywhere in the sweep."""
    slopes = [(voltages[k] - voltages[k - 1]) / math.log10(currents[k] / currents[k - 1])
              for k in range(1, len(currents)) if currents[k] > currents[k - 1] > 1e-15]
    if not slopes:
        raise ModelError("the current never rises in the gate sweep")
    return min(slopes)


def analyse(rows, probed):
    """Threshold sigma (V) and subthreshold slope (V a decade) of each size."""
    voltages = [row[0] for row in rows]
    found = {}
    column = 0
    for name, device in sizes(probed).items():
        level = I_UNIT * device.width / device.length
        thresholds = []
        for k in range(INSTANCES + 1):
            currents = [max(row[2 * column + 1], 1e-30) for row in rows]
            column += 1
            if k == 0:
                slope = steepest(voltages, currents)
                nominal = crossing(voltages, currents, level)
            else:
                thresholds.append(crossing(voltages, currents, level))
        found[name] = {"sigma_vt": statistics.stdev(thresholds), "slope": slope, "vt": nominal}
    return found


def measure(header_text, probed, vdd, folder):
    text = spice.run(deck(header_text, probed, vdd), folder, "devices")
    spice.figures(text, ["run_done"])
    columns = sum(INSTANCES + 1 for _ in sizes(probed))
    return analyse(spice.table(Path(folder) / "currents.txt", 2 * columns), probed)
