import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "design.spice"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class ModelError(RuntimeError):
    """A bench that could not run, or a log or netlist the model cannot read."""


@dataclass
class Device:
    name: str
    nodes: list[str]      # drain gate source bulk
    model: str
    width: float          # m
    length: float         # m

    @property
    def polarity(self):
        return "pmos" if "pmos" in self.model else "nmos"


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([fpnumk]?)", text.strip())
    if not match:
        raise ModelError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def design_parameters(path=DESIGN):
    return {name: number(value) for name, value in
            re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", Path(path).read_text(), re.M)}


def evaluate(text, parameters):
    """A size as written on a device line: a number or a braced expression of design parameters."""
    text = text.strip()
    if not text.startswith("{"):
        return number(text)
    expression = text.strip("{}")
    names = set(re.findall(r"[A-Za-z_]\w*", expression))
    unknown = names - set(parameters)
    if unknown:
        raise ModelError(f"size {text} uses unknown parameters {sorted(unknown)}")
    return float(eval(expression, {"__builtins__": {}}, dict(parameters)))


def subcircuit(netlist_text, name):
    """The ports and body lines of one .subckt, continuation lines joined and comments dropped."""
    lines = []
    for raw in netlist_text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line.strip())
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            for end in range(start + 1, len(lines)):
                if lines[end].lower().startswith(".ends"):
                    return words[2:], lines[start + 1:end]
            raise ModelError(f"subcircuit {name} has no .ends")
    raise ModelError(f"the netlist has no subcircuit {name}")


def devices(body, parameters):
    """The kit MOS devices of a subcircuit body, with their sizes."""
    found = {}
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x") or len(words) < 6 or not words[5].startswith("sg13_lv_"):
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise ModelError(f"device {words[0]} has no w or l")
        found[words[0]] = Device(words[0], words[1:5], words[5], evaluate(sizes["w"], parameters),
                                 evaluate(sizes["l"], parameters))
    return found


def _kit_device(words):
    return words[0].lower().startswith("x") and len(words) > 5 and words[5].startswith("sg13_lv_")


def nominal(netlist_text, name, suffix="_nominal"):
    """A copy of a subcircuit whose kit devices draw no mismatch."""
    ports, body = subcircuit(netlist_text, name)
    lines = [f".subckt {name}{suffix} {' '.join(ports)}"]
    for line in body:
        lines.append(line + " mm_ok=0" if _kit_device(line.split()) else line)
    return "\n".join(lines + [".ends", ""])


def probe(netlist_text, name, probed, parameters):
    """The amplifier without mismatch, each probed device with a threshold shift and a width factor.

    dv_DEVICE makes the device weaker by that much threshold (a source in
    series with its gate), db_DEVICE scales its width by 1 + db, which
    stands for a current-factor change.
    """
    ports, body = subcircuit(netlist_text, name)
    found = devices(body, parameters)
    missing = [device for device in probed if device not in found]
    if missing:
        raise ModelError(f"{name} has no devices {missing}")
    defaults = " ".join(f"dv_{device}=0 db_{device}=0" for device in probed)
    lines = [f".subckt {name}_probe {' '.join(ports)} params: {defaults}"]
    for line in body:
        words = line.split()
        if not _kit_device(words):
            lines.append(line)
            continue
        if words[0] in probed:
            device = found[words[0]]
            gate = words[2]
            shifted = f"g_{device.name}"
            # An NMOS is weaker with its gate lower, a PMOS with its gate higher.
            sign = "-" if device.polarity == "nmos" else ""
            lines.append(f"v{device.name}_dv {shifted} {gate} {{{sign}dv_{device.name}}}")
            rest = [word for word in words[6:] if not word.startswith(("w=", "l="))]
            words = [words[0], words[1], shifted, *words[3:6],
                     f"w={{{device.width:.6e}*(1+db_{device.name})}}", f"l={device.length:.6e}", *rest]
        lines.append(" ".join(words) + " mm_ok=0")
    return "\n".join(lines + [".ends", ""])
