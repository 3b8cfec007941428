import math
from pathlib import Path

from model import spice
from model.netlist import DESIGN, ModelError, nominal
from model.sensitivity import AMPLIFIER, COLUMN, LOADS, R_ANALOG, column

T_RISE = 5e-9         # SAE rises after the operating point has settled
T_STOP = 40e-9
T_STEP = 50e-12       # largest step of the firing transient
HOLD = "1G"           # H, a short at DC and open above a millihertz
F_START = 1.0         # Hz
F_STOP = 100e9
POINTS = 20           # a decade
BALANCE = 1e-3        # V, largest difference allowed between the two sides in the op
OPERATING_POINT = {"outp": "v(outp)", "outn": "v(outn)", "xp": "v(xamp.xp)", "xn": "v(xamp.xn)",
                   "sae": "v(sae)", "inp": "v(inp)", "inn": "v(inn)"}


def deck(header_text, netlist_text, vdd, dvpre, hold=None, design=DESIGN):
    """The amplifier with its loads, fired from reset, or with hold set, held in its integration phase for .noise."""
    vpre = vdd - dvpre
    lines = ["* sense amplifier noise", header_text, f".include {design}", nominal(netlist_text, AMPLIFIER)]
    lines += [nominal(netlist_text, load) for load in LOADS + COLUMN]
    lines += [".option method=gear reltol=1e-3", ""]

    # SUPPLIES AND STATIC PINS
    lines += ["vdd vdd 0 {vdd}", "vtm_b tm_b 0 {vdd}", "vtm_n tm_n 0 0", "vtrim trim 0 0"]

    # DIFFERENTIAL INPUT
    # The bench resistors stand for the source and are kept out of the noise.
    lines += [f"vcm cm 0 {vpre:.6f}", "vin diff 0 dc 0 ac 1",
              "etp tp_src cm diff 0 0.5", "etn tn_src cm diff 0 -0.5",
              f"rtp tp_src tp {R_ANALOG} noisy=0", f"rtn tn_src tn {R_ANALOG} noisy=0"]
    lines += [f"vvpre vpre 0 {vpre:.6f}"] + column("read", "inp", "inn")

    # AMPLIFIER AND LOADS
    if hold is None:
        lines.append(f"vsae sae_raw 0 pwl(0 0 {T_RISE:.4g} 0 {T_RISE + 1e-9:.4g} {vdd})")
    else:
        lines.append(f"vsae sae_raw 0 {vdd}")
    lines += ["xbuf sae sae_raw vdd 0 sg13g2_buf_4_nominal",
              f"xamp inp inn tp tn outp outn sae trim trim trim trim trim tm_b tm_n vdd 0 {AMPLIFIER}_nominal",
              "xlatch outp outn q vdd 0 output_latch_nominal",
              "xload qload q vdd 0 sg13g2_inv_1_nominal",
              # Both outputs start from their reset level. Without that the op
              # at ff_hot came out decided, one output at VDD.
              f".nodeset v(xlatch.q_b)={vdd} v(xlatch.q_i)=0 v(outp)={vdd} v(outn)={vdd}"]

    # INTERNAL NODE HOLD
    # Left free with SAE high, the internal nodes settle within a few mV of
    # ground, where the input pair is deep in triode and has almost no gain.
    # A decision never sees that point, because the input pair does its work
    # while the nodes fall. The inductors hold them at a level of that fall
    # for the operating point and let them move freely at every noise frequency.
    if hold is not None:
        lines += [f"vhold hold 0 {hold:.6f}", f"lhold_p hold xamp.xp {HOLD}", f"lhold_n hold xamp.xn {HOLD}"]

    # ANALYSES
    # The noise is read across the internal nodes, on which the input pair
    # integrates. At the held point the outputs have already fallen to where
    # the latch conducts, a bias that comes only after the integration.
    lines.append(".control")
    if hold is None:
        lines += [f"tran 20p {T_STOP:.4g} 0 {T_STEP:.4g}",
                  "wrdata firing.txt v(sae) v(xamp.xp) v(xamp.xn) v(outp) v(outn)"]
    else:
        lines.append("op")
        for name, vector in OPERATING_POINT.items():
            lines += [f"let op_{name} = {vector}", f"print op_{name}"]
        lines += [f"noise v(xamp.xp,xamp.xn) vin dec {POINTS} {F_START:.4g} {F_STOP:.4g}",
                  "setplot noise1", "wrdata noise.txt onoise_spectrum inoise_spectrum"]
    lines += ["echo run_done = 1", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# LOG AND TABLE READING

def check_solver(text):
    # KLU gives wrong .noise results, so a run that used it is not read.
    if "Using KLU" in text:
        raise ModelError("the noise run used the KLU solver")


def operating_point(text, vdd, vpre):
    """The held operating point from the log, which must be balanced with SAE high and both inputs at VPRE."""
    check_solver(text)
    found = spice.figures(text, ["run_done"] + [f"op_{name}" for name in OPERATING_POINT])
    point = {name: found[f"op_{name}"] for name in OPERATING_POINT}
    if abs(point["outp"] - point["outn"]) > BALANCE:
        raise ModelError(f"outputs not balanced in the op: outp {point['outp']:.6f} V, outn {point['outn']:.6f} V")
    if abs(point["xp"] - point["xn"]) > BALANCE:
        raise ModelError(f"internal nodes not balanced in the op: xp {point['xp']:.6f} V, xn {point['xn']:.6f} V")
    if point["sae"] < 0.9 * vdd:
        raise ModelError(f"sae_int is {point['sae']:.4f} V in the op, not high")
    for name in ("inp", "inn"):
        if abs(point[name] - vpre) > BALANCE:
            raise ModelError(f"{name} is {point[name]:.6f} V in the op, not at VPRE {vpre:.6f} V")
    return point


def spectrum(path):
    """Frequency, output density and input-referred density (V/sqrt(Hz)) from the noise run's wrdata file."""
    rows = []
    for frequency, output, repeat, density in spice.table(path, 4):
        if frequency != repeat:
            raise ModelError(f"{path}: the two frequency columns differ at {frequency:.6g} Hz")
        if not all(map(math.isfinite, (frequency, output, density))) or frequency <= 0 or output < 0 or density <= 0:
            raise ModelError(f"{path}: not a noise density at {frequency:.6g} Hz")
        if rows and frequency <= rows[-1][0]:
            raise ModelError(f"{path}: frequencies do not rise at {frequency:.6g} Hz")
        rows.append((frequency, output, density))
    return rows


def crossing(times, values, level, rising, start=0):
    for k in range(max(start, 1), len(times)):
        before, after = values[k - 1], values[k]
        if (before < level <= after) if rising else (before > level >= after):
            weight = (level - before) / (after - before)
            return k, times[k - 1] + weight * (times[k] - times[k - 1])
    return None, None


def integration_window(rows, vdd):
    """Integration time of the input pair and the internal node level halfway through it, from the firing run.

    The window is the fall of the internal nodes from 90% to 10% of VDD,
    over which the input pair discharges them in saturation. Below that it
    drops into triode and the latch takes over.
    """
    times = [row[0] for row in rows]
    internal = [(row[3] + row[5]) / 2 for row in rows]
    k, opened = crossing(times, internal, 0.9 * vdd, rising=False)
    if k is None:
        raise ModelError("the internal nodes never fall through 90% of VDD in the firing run")
    k, closed = crossing(times, internal, 0.1 * vdd, rising=False, start=k)
    if k is None:
        raise ModelError(f"the internal nodes never fall through 10% of VDD within {T_STOP * 1e9:.0f} ns of the firing run")
    middle = (opened + closed) / 2
    k = next(k for k in range(1, len(times)) if times[k] >= middle)
    weight = (middle - times[k - 1]) / (times[k] - times[k - 1])
    level = internal[k - 1] + weight * (internal[k] - internal[k - 1])
    return closed - opened, level


# INTEGRATION

def integrate(rows, high):
    """Mean square of a density table (frequency, V/sqrt(Hz)) from its first frequency to HIGH.

    Between two points the density squared is taken as a power of frequency,
    which is exact for white and for flicker noise.
    """
    if high <= rows[0][0] or high > rows[-1][0]:
        raise ModelError(f"{high:.4g} Hz is outside the noise sweep, {rows[0][0]:.4g} to {rows[-1][0]:.4g} Hz")
    total = 0.0
    for (f1, d1), (f2, d2) in zip(rows, rows[1:]):
        if f1 >= high:
            break
        s1, s2 = d1 * d1, d2 * d2
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        top = min(f2, high)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(top / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((top / f1) ** (slope + 1) - 1)
    return total


def input_noise(header_text, netlist_text, vdd, dvpre, folder, design=DESIGN):
    """The comparator's input-referred rms noise in V, and the figures it was made from."""
    folder = Path(folder)
    vpre = vdd - dvpre

    # INTEGRATION WINDOW
    text = spice.run(deck(header_text, netlist_text, vdd, dvpre, design=design), folder, "firing")
    spice.figures(text, ["run_done"])
    window, level = integration_window(spice.table(folder / "firing.txt", 10), vdd)

    # HELD NOISE RUN
    text = spice.run(deck(header_text, netlist_text, vdd, dvpre, hold=level, design=design), folder, "noise")
    point = operating_point(text, vdd, vpre)
    rows = spectrum(folder / "noise.txt")

    # The input pair integrates its noise current on the internal nodes for
    # the window, as it does the signal. That is a sinc-shaped filter whose
    # noise bandwidth is 1/(2 T), so the input-referred density is integrated
    # from the sweep's start to there. Flicker noise slower than 1 Hz is a
    # drift of the offset over seconds, which the read failure model leaves out.
    bandwidth = 1 / (2 * window)
    density = [(frequency, referred) for frequency, _, referred in rows]
    rms = math.sqrt(integrate(density, bandwidth))
    band = [referred for frequency, _, referred in rows if frequency <= bandwidth]
    figures = {"integration_time": window, "bandwidth": bandwidth, "hold_level": level,
               "density_floor": min(band), "density_start": rows[0][2],
               "gain_start": rows[0][1] / rows[0][2], **{f"op_{name}": value for name, value in point.items()}}
    return rms, figures
