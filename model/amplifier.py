"""Mismatch-only offset spread of the amplifier at one corner, from its block benches."""
import re
from dataclasses import dataclass, field
from pathlib import Path

from model import devices, equations, sensitivity
from model.netlist import DESIGN, ModelError, design_parameters, subcircuit
from model.netlist import devices as amplifier_devices


@dataclass
class Prediction:
    sigma: float                      # V, mismatch only
    terms: dict = field(default_factory=dict)          # V, by pair and kind
    sensitivities: dict = field(default_factory=dict)
    thresholds: dict = field(default_factory=dict)     # devices bench, by size
    attenuation: float = 0.0          # equation 6 for the latch NMOS
    slope: float = 0.0                # V a decade, latch NMOS


def kit_statistics(header_text):
    """Current-factor, width and length spreads of the kit's MOS mismatch section, by polarity."""
    match = re.search(r"^\.lib\s+(\S+)/cornerMOSlv\.lib\s+\S+", header_text, re.M)
    if not match:
        raise ModelError("the corner header does not load the kit's cornerMOSlv.lib")
    path = Path(match.group(1)) / "sg13g2_moslv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    found = {}
    for polarity in ("nmos", "pmos"):
        values = {}
        for name in ("factuo", "dw", "dl"):
            value = re.search(rf"^\.param\s+sg13g2_lv_{polarity}_{name}_mm\s*=\s*(\S+)", text, re.M)
            if not value:
                raise ModelError(f"{path} has no sg13g2_lv_{polarity}_{name}_mm")
            values[name] = float(value.group(1))
        # factuo is per um, dw and dl are absolute in m.
        found[polarity] = (values["factuo"], values["dw"] * 1e6, values["dl"] * 1e6)
    return found


def predict(header_text, netlist_text, vdd, dvpre, cold, folder, at_vdd=False, design=DESIGN, latch="xlnp"):
    """DESIGN is the operating-point file whose sizes the amplifier's netlist refers to, LATCH its latch NMOS."""
    folder = Path(folder)
    _, body = subcircuit(netlist_text, sensitivity.AMPLIFIER)
    found = amplifier_devices(body, design_parameters(design))
    probed = [found[name] for name in sensitivity.PAIRS]
    thresholds = devices.measure(header_text, probed, vdd, folder / "devices")
    statistics = kit_statistics(header_text)
    spreads = {}
    for device in probed:
        factor, dw, dl = statistics[device.polarity]
        spreads[device.name] = (thresholds[devices.label(device)]["sigma_vt"],
                                equations.current_factor_sigma(factor, dw, dl, device.width * 1e6, device.length * 1e6))
    slopes = sensitivity.measure(header_text, netlist_text, vdd, dvpre, cold, spreads, folder / "sensitivity", at_vdd,
                                 design)

    terms = {}
    for device in probed:
        threshold, factor = spreads[device.name]
        terms[f"vt_{device.name}"] = equations.offset_term(slopes[f"vt_{device.name}"], threshold)
        if device.name in sensitivity.CURRENT_FACTOR:
            terms[f"beta_{device.name}"] = equations.offset_term(slopes[f"beta_{device.name}"], factor)
    latch = thresholds[devices.label(found[latch])]
    return Prediction(sigma=equations.root_sum(terms.values()), terms=terms, sensitivities=slopes,
                      thresholds=thresholds, attenuation=equations.latch_attenuation(dvpre, latch["slope"]),
                      slope=latch["slope"])
