"""Input-referred sensitivity of the amplifier's offset to each device's threshold and current factor."""
from dataclasses import dataclass
from pathlib import Path

from model import spice
from model.netlist import DESIGN, ModelError, design_parameters, nominal, probe

AMPLIFIER = "sense_amp"
LOADS = ("output_latch", "sg13g2_buf_4", "sg13g2_inv_1")
# Each copy's inputs sit on the read path's own column: the mux with column 0
# selected as test mode holds it, its precharge and the write driver off, and
# four bitline pairs. Kickback moves that network unlike a lumped capacitor:
# on a lumped 22.5 fF the latch NMOS share at ff_hot was 0.755 against 0.667
# on the read slice (doc/failures/model-lumped-amplifier-inputs.md).
COLUMN = ("column_mux", "precharge", "write_driver")
BITLINE_LOAD = "{4f+8f*wire}"   # as the read slice: 16 access junctions and 40 um of Metal2

# Each probed device stands for its pair: the device on the inp side is
# moved, and its partner on the inn side has the same sensitivity with the
# opposite sign. The internal reset PMOS and the test gate NMOS moved the flip
# point by less than 0.002 mV a mV at tt on a lumped input, so they are left out.
PAIRS = {
    "xinp": ("xinn", "input pair"),
    "xlnp": ("xlnn", "latch NMOS"),
    "xlpp": ("xlpn", "latch PMOS"),
    "xrop": ("xron", "output reset PMOS"),
    "xfp": ("xfn", "fixed trim bank"),
    "xtpp": ("xtnp", "test gate PMOS"),
}
CURRENT_FACTOR = ("xinp",)

VIN = 1e-3        # differential of the reference copies, either sign
GROWTH = 0.05     # fraction of VDD the reference's output difference grows to
T_RISE = 5e-9     # SAE rises after the inputs have settled
T_STOP = (200e-9, 400e-9)   # warm, cold
R_ANALOG = "1k"


@dataclass
class Copy:
    name: str
    vin: float
    common: str            # "vpre" or "vdd"
    parameter: str = ""    # dv_DEVICE=... or db_DEVICE=...
    trims: str = "trim trim trim trim trim"   # trim4 (sign) to trim0


def copies(spreads, at_vdd=False):
    """SPREADS gives each probed device's threshold spread and, for CURRENT_FACTOR, its current-factor spread.

    Every device is moved by one spread either way. The output reset PMOS
    moved the flip point by +0.14 mV for +1 mV and by -0.17 mV for +8 mV, so
    a slope taken at 1 mV overstates its share ten times, and the slope over
    plus and minus one spread is the one the offset spread sees.
    """
    found = [Copy("ref_p", VIN, "vpre"), Copy("ref_m", -VIN, "vpre")]
    for device in PAIRS:
        shift = spreads[device][0]
        found += [Copy(f"vt_{device}_p", 0.0, "vpre", f"dv_{device}={shift:.6g}"),
                  Copy(f"vt_{device}_m", 0.0, "vpre", f"dv_{device}={-shift:.6g}")]
    for device in CURRENT_FACTOR:
        factor = spreads[device][1]
        found += [Copy(f"beta_{device}_p", 0.0, "vpre", f"db_{device}={factor:.6g}"),
                  Copy(f"beta_{device}_m", 0.0, "vpre", f"db_{device}={-factor:.6g}")]
    # Code +1: sign 0 and the smallest unit switched on.
    found.append(Copy("trim_step", 0.0, "vpre", trims="trim trim trim trim vdd"))
    # The latch NMOS share with the inputs at VDD, as in the paper's
    # comparison of input common modes, only where asked for.
    if at_vdd:
        shift = spreads["xlnp"][0]
        found += [Copy("ref_p_at_vdd", VIN, "vdd"), Copy("ref_m_at_vdd", -VIN, "vdd"),
                  Copy("vt_xlnp_p_at_vdd", 0.0, "vdd", f"dv_xlnp={shift:.6g}"),
                  Copy("vt_xlnp_m_at_vdd", 0.0, "vdd", f"dv_xlnp={-shift:.6g}")]
    return found


def column(tag, inp, inn):
    """The read column on an amplifier's inputs, as test mode holds it; needs a vpre node and COLUMN's nominal cells."""
    bitlines = " ".join(f"bl{c}_{tag} blb{c}_{tag}" for c in range(4))
    lines = []
    for c in range(4):
        lines += [f"cbl{c}_{tag} bl{c}_{tag} 0 {BITLINE_LOAD}", f"cblb{c}_{tag} blb{c}_{tag} 0 {BITLINE_LOAD}"]
        if c:
            # Unselected columns hold VPRE, as their precharge does in the slice.
            lines += [f"rbl{c}_{tag} bl{c}_{tag} vpre 1g", f"rblb{c}_{tag} blb{c}_{tag} vpre 1g"]
    # Column 0 selected (SEL0 high, SEL0_N low), PRE_N and the write enable off.
    return lines + [f"xmux_{tag} {bitlines} vdd 0 0 0 0 vdd vdd vdd {inp} {inn} vdd vpre vdd 0 column_mux_nominal",
                    f"xpre_{tag} bl0_{tag} blb0_{tag} vdd vpre vdd precharge_nominal",
                    f"xwrite_{tag} {inp} {inn} 0 0 vdd 0 write_driver_nominal"]


def deck(header_text, netlist_text, vdd, dvpre, cold, spreads, at_vdd=False, design=DESIGN):
    parameters = design_parameters(design)
    lines = ["* sense amplifier sensitivities", header_text, f".include {design}",
             probe(netlist_text, AMPLIFIER, list(PAIRS), parameters)]
    lines += [nominal(netlist_text, load) for load in LOADS + COLUMN]
    lines += [".option method=gear reltol=1e-3", "",
              "vdd vdd 0 {vdd}", f"vvpre vpre 0 {vdd - dvpre:.9f}", "vtm_b tm_b 0 {vdd}", "vtm_n tm_n 0 0", "vtrim trim 0 0",
              f"vsae sae_raw 0 pwl(0 0 {T_RISE:.4g} 0 {T_RISE + 1e-9:.4g} {{vdd}})"]
    saved = []
    for copy in copies(spreads, at_vdd):
        common = vdd - dvpre if copy.common == "vpre" else vdd
        n = copy.name
        lines += column(n, f"inp_{n}", f"inn_{n}")
        lines += [f"vtp_{n} tp_{n}_src 0 {common + copy.vin / 2:.9f}", f"rtp_{n} tp_{n}_src tp_{n} {R_ANALOG}",
                  f"vtn_{n} tn_{n}_src 0 {common - copy.vin / 2:.9f}", f"rtn_{n} tn_{n}_src tn_{n} {R_ANALOG}",
                  f"xbuf_{n} sae_{n} sae_raw vdd 0 sg13g2_buf_4_nominal",
                  f"xamp_{n} inp_{n} inn_{n} tp_{n} tn_{n} outp_{n} outn_{n} sae_{n} {copy.trims} "
                  f"tm_b tm_n vdd 0 {AMPLIFIER}_probe {copy.parameter}".rstrip(),
                  f"xlatch_{n} outp_{n} outn_{n} q_{n} vdd 0 output_latch_nominal",
                  f"xload_{n} qload_{n} q_{n} vdd 0 sg13g2_inv_1_nominal"]
        saved.append(f"v(outp_{n}) v(outn_{n})")
    # The latches start in their hold state, never at the operating point's
    # metastable one.
    held = (f"v(xlatch_{copy.name}.q_b)={vdd} v(xlatch_{copy.name}.q_i)=0" for copy in copies(spreads, at_vdd))
    lines.append(".nodeset " + " ".join(held))
    differences = " ".join(f"v(outp_{c.name})-v(outn_{c.name})" for c in copies(spreads, at_vdd))
    lines += [f".save {' '.join(saved)}", ".control",
              # The run ends once the reference copy has decided.
              f"stop when v(outn_ref_p) < {0.2 * vdd:.4f}", f"stop when v(outp_ref_p) < {0.2 * vdd:.4f}",
              f"tran 20p {T_STOP[cold]:.4g} 0 0.2n", f"wrdata differences.txt {differences}", "echo run_done = 1",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def crossing(times, values, level):
    for k in range(1, len(times)):
        if values[k - 1] < level <= values[k]:
            return k
    return None


def sensitivities(rows, vdd, spreads, at_vdd=False):
    """Flip-point shift per unit of each probe, read while the latch still grows linearly.

    The reference pair's output difference, per volt of input, is the gain
    at that moment. Each probe's pair of copies, read at the moment the
    reference's difference has grown to GROWTH of VDD, differ by that gain
    times the input-referred shift of their two moves.
    """
    found_copies = copies(spreads, at_vdd)
    times = [row[0] for row in rows]
    column = {copy.name: [row[2 * k + 1] for row in rows] for k, copy in enumerate(found_copies)}
    found = {}
    for suffix in ("", "_at_vdd") if at_vdd else ("",):
        half = [(a - b) / 2 for a, b in zip(column["ref_p" + suffix], column["ref_m" + suffix])]
        k = crossing(times, half, GROWTH * vdd)
        if k is None:
            raise ModelError(f"the reference copies{suffix.replace('_', ' ')} never parted by {GROWTH} of VDD")
        weight = (GROWTH * vdd - half[k - 1]) / (half[k] - half[k - 1])

        def at_crossing(name):
            return column[name][k - 1] + weight * (column[name][k] - column[name][k - 1])

        gain = (at_crossing("ref_p" + suffix) - at_crossing("ref_m" + suffix)) / (2 * VIN)
        middle = (at_crossing("ref_p" + suffix) + at_crossing("ref_m" + suffix)) / 2
        for copy in found_copies:
            if copy.name == "trim_step" and not suffix:
                # A positive code moves the flip point negative by one step.
                found["trim_step"] = (at_crossing(copy.name) - middle) / gain
            elif copy.parameter and copy.name.endswith("_p" + suffix):
                name = copy.name[:-len("_p" + suffix)]
                kind, device = name.split("_", 1)
                move = spreads[device][0 if kind == "vt" else 1]
                difference = at_crossing(copy.name) - at_crossing(f"{name}_m{suffix}")
                found[name + suffix] = -difference / (2 * move) / gain
        found["time" + suffix] = times[k - 1] + weight * (times[k] - times[k - 1])
    return found


def measure(header_text, netlist_text, vdd, dvpre, cold, spreads, folder, at_vdd=False, design=DESIGN):
    text = spice.run(deck(header_text, netlist_text, vdd, dvpre, cold, spreads, at_vdd, design), folder,
                     "sensitivity")
    # The stop ends the transient with these two lines and nothing else does.
    stopped = "condition met: stop"
    if stopped not in text:
        raise ModelError(f"the reference copies never decided within {T_STOP[cold] * 1e9:.0f} ns")
    head, tail = text.split(stopped, 1)
    tail = tail.replace("doAnalyses: Too many iterations without convergence", "", 1)
    tail = tail.replace("tran simulation interrupted", "", 1)
    spice.figures(head + tail, ["run_done"])
    rows = spice.table(Path(folder) / "differences.txt", 2 * len(copies(spreads, at_vdd)))
    return sensitivities(rows, vdd, spreads, at_vdd)
