import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SENSE_AMP = ROOT / "cells" / "sense_amp.spice"
SA_CORE = ROOT / "cells" / "sa_core.spice"
DESIGN = ROOT / "design" / "design.spice"

# LAYERS (kit layer table)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
NWELL = (31, 0)

# GEOMETRY (um)
GRID = 0.005
VIA = 0.19
STUB = 0.20             # Metal2, Metal4 and Metal5 line width
TRACK = 0.20            # Metal3 track width
TRACK_PITCH = 0.50
LANE = 0.35             # gate stub beyond the drain strip
FOOT_EXTRA = 0.60       # footprint beyond the active: gate lane and its margin
GAP = 0.30              # between device footprints
COLUMN = 0.80           # reserved column for a tap link at each slot edge
GATE_GAP = 0.20         # active edge to gate contact pad
TAP = 1.0               # ntap1 is 1 um wide for NBL.a
TAP_PITCH = 8.0
TIER_GAP = 2.0
LINK_CLEARANCE = 0.6    # from a Metal4 stub to a tier link
LINK_PITCH = 1.0
LANE_PITCH = 1.0

# MATCHING
# The input pair and the tail are split into halves on the centroid tier.
# Every other device on an amplifier's own nodes stays whole in its body,
# two bodies on the tier above the centroid tier and two below it, and the
# trim decode of each amplifier sits on an outer tier.
CENTROID_NETS = ("inp", "inn", "tail")
BODY_NETS = ("xp", "xn", "outp", "outn", "inp", "inn")
MIRRORED = ("xp", "inp", "tp", "cp0", "cp1", "cp2", "cp3", "sp0", "sp1", "sp2", "sp3")
SPLIT_MIN_HALF = 0.5    # um; narrower devices stay whole
MATCHED_PAIRS = (("inp", "inn"), ("xp", "xn"), ("outp", "outn"))
# Track stacks of the pairs whose terminals interleave, on the centroid tier
# and in a body. On the centroid tier each stack lies between VSS shields,
# because without them xn of one amplifier faced xp of the next over its
# whole span and gave the core a systematic offset. The tail lies in the
# middle, so that its swing at sense enable couples equally into both sides,
# and the inputs take the rows next to the shields, with two empty rows
# between each input and its internal node. The tail falls by some 0.4 V as
# the amplifier fires, and with the inputs beside it (about 13 fF each) it
# pulled them down and cost several ns of access time at ss_cold. Beside the
# internal nodes it falls with them.
CENTROID_STACK = (("shield", "inp", None, None, "xp", None, "tail", None, "xn", None, None, "inn",
                   "shield"),
                  (("xp", "xn"), ("inp", "inn")))
BODY_STACK = ((None, "outp", None, "outn", None), (("outp", "outn"),))
# Sense enable spans both bodies of a tier and swings fully on every read, so
# in the body channels its track keeps an empty row on either side. On the
# centroid tier it keeps the row next to the tail gates instead.
ISOLATED = ("sae_int",)
# In a body the shared row of the internal nodes keeps an empty row above
# it, so the inputs' row does not run beside it.
SPACED_PAIRS = ("xp",)
# The gate stub of an input half runs up beside the stub of its own source
# (the tail) over the whole centroid channel, so it is moved this far out.
INPUT_GATE_OFFSET = 0.6     # um
SIDE = re.compile(r"^(in|t|out|x|c|s)([pn])(\d*)$")


def snap(value):
    return round(value / GRID) * GRID


# NETLIST

def spice_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parameters():
    values = {}
    for line in spice_lines(DESIGN):
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)$", line, re.I)
        if match:
            values[match.group(1).lower()] = evaluate(match.group(2), values)
    return values


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def evaluate(text, values):
    expression = text.strip().strip("{}'")

    def number(match):
        return repr(float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0))

    def name(match):
        key = match.group(0).lower()
        if key not in values:
            raise ValueError(f"unknown parameter {match.group(0)} in {text}")
        return repr(values[key])

    expression = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[fpnumkg])?(?![\w])", number, expression, flags=re.I)
    expression = re.sub(r"\b[a-zA-Z_]\w*\b", name, expression)
    if not re.fullmatch(r"[0-9eE+\-*/(). ]+", expression):
        raise ValueError(f"cannot evaluate {text}")
    return float(eval(expression, {"__builtins__": {}}))


def subcircuits(path, values):
    circuits = {}
    current = None
    for line in spice_lines(path):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = {"ports": [t.lower() for t in tokens[2:]], "devices": [], "instances": []}
            circuits[tokens[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nets = [t.lower() for t in tokens[1:] if "=" not in t]
            settings = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
            model = nets.pop()
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                if len(nets) != 4:
                    raise ValueError(f"{path}: {tokens[0]} needs four nets")
                if "m" in settings or int(evaluate(settings.get("ng", "1"), values)) != 1:
                    raise ValueError(f"{path}: {tokens[0]}: m and ng are not drawn, repeat the device")
                current["devices"].append({"name": tokens[0].lower(), "nets": nets, "model": model,
                                           "w": evaluate(settings["w"], values), "l": evaluate(settings["l"], values)})
            else:
                current["instances"].append({"name": tokens[0].lower(), "nets": nets, "cell": model})
        elif current is not None:
            raise ValueError(f"{path}: cannot draw '{line}'")
    return circuits


# PLACEMENT PLAN

def mirror_net(net):
    match = SIDE.match(net)
    if not match:
        return net
    return match.group(1) + ("n" if match.group(2) == "p" else "p") + match.group(3)


def same_device(nets, other):
    d, g, s, b = nets
    return list(other) in ([d, g, s, b], [s, g, d, b])


def symmetric_order(pieces, lane=False):
    """Pairs of p and n counterparts placed as mirror images about the middle, others at the ends.

    A device that is its own counterpart (the tail) is not mirror-symmetric
    as drawn, so it is split once more and its halves take the middle, the
    second one mirrored. Where the middle is kept for a lane, or a half
    would be too narrow to draw, such devices go whole to the ends.
    """
    pairs, centre, ends = [], [], []
    left = list(pieces)
    while left:
        piece = left.pop(0)
        mirrored = [mirror_net(n) for n in piece["nets"]]
        if same_device(piece["nets"], mirrored):
            centre.append(piece)
            continue
        partner = next((other for other in left if other["model"] == piece["model"] and other["w"] == piece["w"]
                        and other["l"] == piece["l"] and same_device(mirrored, other["nets"])), None)
        if partner is None:
            ends.append(piece)
        else:
            left.remove(partner)
            pairs.append((piece, partner))
    if lane:
        ends, centre = ends + centre, []
    if not all(drawable(piece["w"] * 1e6 / 2) for piece in centre):
        ends, centre = ends + centre, []
    centre = [dict(piece, w=piece["w"] / 2) for piece in centre]
    half = len(ends) // 2
    order = [(piece, False) for piece in ends[:half]]
    order += [(p, False) for p, _ in reversed(pairs)]
    order += [(piece, False) for piece in centre]
    middle = len(order)
    order += [(piece, True) for piece in reversed(centre)]
    order += [(n, True) for _, n in pairs]
    order += [(piece, False) for piece in ends[half:]]
    return order, middle


def split(devices):
    """Half devices for the centroid tier, the whole devices on the amplifier's own nodes, and the trim decode."""
    half, body, decode = [], [], []
    for device in devices:
        terminals = device["nets"][:3]
        if (any(net in CENTROID_NETS for net in terminals) and device["w"] / 2 >= SPLIT_MIN_HALF * 1e-6
                and drawable(device["w"] * 1e6 / 2)):
            half.append(dict(device, w=device["w"] / 2))
        elif any(net in BODY_NETS for net in terminals):
            body.append(device)
        else:
            decode.append(device)
    return half, body, decode


def drawable(w):
    """A finger width in um that the kit PCell draws with contacts."""
    return w >= 0.15 - 1e-9 and (w >= 0.3 or abs(w * 100 - round(w * 100)) < 1e-6)


def footprint(device):
    return active_width(device) + FOOT_EXTRA + device.get("gate_offset", 0.0) + GAP


def active_width(device):
    # Source and drain strips of the kit PCell: 0.3 um contact areas beside the gate.
    l = device["l"] * 1e6
    return l + 0.68 if device["w"] * 1e6 >= 0.3 else l + 0.74


def row_width(pieces):
    return sum(footprint(p) for p in pieces) - GAP if pieces else 0.0


def height(pieces):
    return max((max(p["w"] * 1e6, 0.3) for p in pieces), default=0.0)


# DRAWING

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("sa_core")
        self.variants = {}
        self.layers = {}
        self.stubs = []      # (net, x, y, layer) of the tier being drawn
        self.tracks = {}
        self.upper_stubs = []   # drawn Metal4 stubs: net, x, bottom, top

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, spec, x, y, size):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, **settings):
        key = (name, tuple(sorted(settings.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", settings)
            if cell is None:
                raise RuntimeError(f"the kit library has no PCell {name}; is KLAYOUT_PATH set?")
            self.variants[key] = cell
        return self.variants[key]

    def device(self, piece, x0, mirrored, flipped, base, net_of):
        """A kit transistor with its gate contact and terminal vias, its active starting at x0."""
        w = piece["w"] * 1e6
        l = piece["l"] * 1e6
        if not drawable(w):
            raise ValueError(f"{piece['name']}: a {w:g} um finger is under 0.15 um or draws no contacts "
                             "(under 0.3 um it must be a multiple of 10 nm)")
        cell = self.pcell("nmos" if piece["model"].endswith("nmos") else "pmos", w=f"{w:.3f}u", l=f"{l:.3f}u")
        box = cell.dbbox_per_layer(self.layer(ACTIV))
        width = box.width()
        height = max(w, 0.3)
        sign = -1 if flipped else 1

        def at(u, v):
            x = x0 + (width - u if mirrored else u)
            return x, base + sign * v

        code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(mirrored, flipped)]
        origin = at(0, 0)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(code, db.DVector(snap(origin[0]), snap(origin[1])))))

        # gate contact above the active, its Metal1 out to the gate lane
        g = width / 2
        lane = width + LANE + piece.get("gate_offset", 0.0)
        pad = max(l, 0.3)
        y_gate = height + GATE_GAP + 0.15
        x1, y1 = at(g - l / 2, height - 0.05)
        x2, y2 = at(g + l / 2, height + GATE_GAP)
        self.box(GATPOLY, x1, y1, x2, y2)
        x1, y1 = at(g - pad / 2, height + GATE_GAP)
        x2, y2 = at(g + pad / 2, height + GATE_GAP + 0.3)
        self.box(GATPOLY, x1, y1, x2, y2)
        self.square(CONT, *at(g, y_gate), 0.16)
        x1, y1 = at(g - 0.13, y_gate - 0.13)
        x2, y2 = at(lane + 0.15, y_gate + 0.13)
        self.box(METAL1, x1, y1, x2, y2)

        # terminals: drain strip, gate lane, source strip
        drain, gate, source, _ = piece["nets"]
        terminals = [(0.15, height / 2, net_of(drain)), (width - 0.15, height / 2, net_of(source)),
                     (lane, y_gate, net_of(gate))]
        for u, v, net in terminals:
            x, y = at(u, v)
            if u != lane:
                # 0.45 um long, for the Metal1 area rule on narrow devices
                self.box(METAL1, x - 0.105, y + sign * 0.145, x + 0.105, y + sign * (0.145 - 0.45))
            self.square(VIA1, x, y, VIA)
            if flipped:
                # PMOS row: up to Metal4, which crosses the Metal3 tracks
                self.box(METAL2, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
                self.square(VIA2, x, y, VIA)
                self.box(METAL3, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
                self.square(VIA3, x, y, VIA)
                self.stubs.append((net, x, y, METAL4))
            else:
                self.stubs.append((net, x, y, METAL2))
        return width + FOOT_EXTRA

    def route(self, stubs, landings, channel_low, blocks, mirrors=(), first=()):
        """Metal3 tracks in one channel, packed left to right; returns the channel top.

        A block is a stack of track rows (None for an empty row, or a VSS
        shield) over the hull of its nets, for matched pairs whose terminals
        interleave. The stack is symmetric about its middle, so that each net
        of a pair sees the same neighbours as its partner, and every stub of
        a pair reaches the farther of its two tracks. A mirrored pair, whose
        p and n terminals lie on either side of its body's axis, shares one
        track row, each net on its own side.
        """
        spans = {}
        for net, x in [(net, x) for net, x, _, _ in stubs] + landings:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        partner = {}
        groups = []
        for stack, pairs in blocks:
            members = [net for net in stack if net not in (None, "shield")]
            if not all(net in spans for net in members):
                continue
            hull = (min(spans[n][0] for n in members), max(spans[n][1] for n in members))
            for net in members:
                spans[net] = hull
            for a, b in pairs:
                partner[a], partner[b] = b, a
            groups.append(([hull], list(stack)))
        in_blocks = {net for _, stack in groups for net in stack if net not in (None, "shield")}
        paired = []
        for a, b in mirrors:
            if a in spans and b in spans and a not in in_blocks and b not in in_blocks:
                (low_a, high_a), (low_b, high_b) = spans[a], spans[b]
                if high_a + 0.7 < low_b or high_b + 0.7 < low_a:
                    spaced = a.rsplit(".", 1)[-1] in SPACED_PAIRS
                    paired.append(([spans[a], spans[b]], [(a, b), None] if spaced else [(a, b)]))
        in_pairs = {net for _, (names, *_) in paired for net in names}
        single = [([spans[net]], [None, net, None] if net in ISOLATED and net not in first else [net])
                  for net in sorted(spans, key=lambda n: (spans[n], n)) if net not in in_blocks and net not in in_pairs]

        # Left-edge packing. The nets named first and then the matched nets
        # take the rows next to the devices, so that their stubs stay short.
        lead = [group for group in single if group[1][0] in first]
        groups = lead + paired + groups + [group for group in single if group not in lead]
        rows = []
        row_of = {}
        shields = []

        def free(row, intervals):
            return row >= len(rows) or all(high + 0.7 < a or low - 0.7 > b
                                           for low, high in intervals for a, b in rows[row])

        for intervals, group in groups:
            row = 0
            while not all(free(row + k, intervals) for k in range(len(group))):
                row += 1
            for k, name in enumerate(group):
                while len(rows) <= row + k:
                    rows.append([])
                rows[row + k].extend(intervals)
                if name == "shield":
                    shields.append((*intervals[0], row + k))
                elif isinstance(name, tuple):
                    for net in name:
                        row_of[net] = row + k
                elif name is not None:
                    row_of[name] = row + k

        def y_row(row):
            return channel_low + 0.4 + row * TRACK_PITCH

        y_of = {net: y_row(row) for net, row in row_of.items()}
        for net, (low, high) in spans.items():
            self.box(METAL3, low - 0.2, y_of[net] - TRACK / 2, high + 0.2, y_of[net] + TRACK / 2)
        for low, high, row in shields:
            self.box(METAL3, low - 0.2, y_row(row) - TRACK / 2, high + 0.2, y_row(row) + TRACK / 2)
        for net in spans:
            self.tracks.setdefault(net, (spans[net], y_of[net]))

        # The stubs of a matched pair all reach the farther of the two tracks,
        # so both nets carry the same length on every layer. VSS stubs from
        # below also land on every shield they pass under.
        tied = set()
        for net, x, y, layer in stubs:
            ends = [y_of[net]]
            if net in partner:
                pair = (y_of[net], y_of[partner[net]])
                ends.append(max(pair) if layer == METAL2 else min(pair))
            vias = [y_of[net]]
            if net == "vss" and layer == METAL2:
                landed = [k for k, (low, high, _) in enumerate(shields) if low - 0.05 <= x <= high + 0.05]
                tied.update(landed)
                vias += [y_row(shields[k][2]) for k in landed]
            ends += vias
            self.box(layer, x - STUB / 2, min(y, *ends) - 0.145, x + STUB / 2, max(y, *ends) + 0.145)
            if layer == METAL4:
                self.upper_stubs.append((net, x, min(y, *ends) - 0.145, max(y, *ends) + 0.145))
            for via in vias:
                self.square(VIA2 if layer == METAL2 else VIA3, x, via, VIA)
        if len(tied) != len(shields):
            raise RuntimeError("a VSS shield lies over no VSS stub")
        return y_row(len(rows)), y_of, partner

    def link(self, x, ends, reach):
        """A Metal5 line joining the tracks of one net on several tiers, drawn over the span reach."""
        for y in ends:
            self.square(VIA3, x, y, VIA)
            self.box(METAL4, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
            self.square(VIA4, x, y, VIA)
        self.box(METAL5, x - STUB / 2, min(reach) - 0.145, x + STUB / 2, max(reach) + 0.145)


def load_kit_library():
    """SG13_dev as klayout -zz loads it; a plain Python run imports the kit's PCell package itself."""
    if db.Library.library_by_name("SG13_dev") is not None:
        return
    base = Path(os.environ.get("KLAYOUT_PATH") or Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
    sys.path += [str(base / "python"), str(base / "python" / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError(f"no SG13_dev PCell library under {base}")


def build(output):
    load_kit_library()
    values = parameters()
    amplifier = subcircuits(SENSE_AMP, values)["sense_amp"]
    core = subcircuits(SA_CORE, values)["sa_core"]
    for device in amplifier["devices"]:
        body = device["nets"][3]
        if body != ("vss" if device["model"].endswith("nmos") else "vdd"):
            raise ValueError(f"{device['name']}: body on {body}; only the VSS substrate and one VDD well are drawn")
    instances = [i for i in core["instances"] if i["cell"] == "sense_amp"]
    if len(instances) != len(core["instances"]) or len(instances) % 2:
        raise ValueError("sa_core must hold an even number of sense_amp instances and nothing else")
    if len(core["devices"]) != 2:
        raise ValueError("sa_core must hold one end dummy at each side")

    # The channel heights are known only once the tracks are packed, so the
    # core is drawn once with room to spare and again at the packed heights.
    # The channel heights are known only once the tracks are packed, so the
    # core is drawn once with room to spare and again at the packed heights.
    # The centroid tier is moved along x, if need be, until no tier link of a
    # matched net lands beside a Metal4 stub of its upper device row.
    plan = (amplifier, core, instances)
    for step in range(81):
        shift = snap((step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
        try:
            rows = draw(plan, [400] * 5, shift).rows
            drawing = draw(plan, rows, shift)
            break
        except LinkClash as clash:
            reason = clash
    else:
        raise RuntimeError(f"no place for the centroid tier: {reason}")

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))

    # The schematic that LVS reads: the cell netlists with the sizes of the
    # design file, which they take from it in every bench.
    sizes = [line for line in spice_lines(DESIGN) if line.lower().startswith(".param")]
    schematic = ["* sa_core as drawn, from the cell netlists and the design file", *sizes, "",
                 SENSE_AMP.read_text(), SA_CORE.read_text()]
    output.with_name("sa_core_schematic.spice").write_text("\n".join(schematic))
    box = drawing.top.dbbox()
    print(f"sa_core: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
          f"channels of {rows} rows, {len(drawing.links)} tier links")
    return drawing


def draw(plan, rows, centroid_shift=0.0):
    amplifier, core, instances = plan
    half, body, decode = split(amplifier["devices"])
    drawing = Drawing()

    def nets_for(instance):
        if instance is None:
            return lambda net: net
        mapping = dict(zip(amplifier["ports"], instance["nets"]))
        return lambda net: mapping.get(net, f"{instance['name']}.{net}")

    # TIERS
    # The centroid tier holds the halves in the order A B C D D C B A between
    # two end dummies, so all four amplifiers share one centroid. The bodies
    # of the first two amplifiers lie on the tier just above it and the other
    # two just below, so that their internal nodes stay short. The trim
    # decode drives only static nodes and takes the outer tiers.
    count = len(instances)
    upper, lower = instances[:count // 2], instances[count // 2:]
    dummies = core["devices"]
    centroid = [(centroid_slot(dummies[0:1], False), None)]
    centroid += [(centroid_slot(half, False), i) for i in instances]
    centroid += [(centroid_slot(half, True), i) for i in reversed(instances)]
    centroid += [(centroid_slot(dummies[1:2], True), None)]
    tiers = [[(decode, i) for i in lower], [(body, i) for i in lower], centroid,
             [(body, i) for i in upper], [(decode, i) for i in upper]]
    middle_tier = 2

    # Each body keeps an empty lane in its middle for the Metal5 lines that
    # join its matched nets to the centroid tier, placed as mirror images.
    crossing = [pair for pair in MATCHED_PAIRS
                if any(net in pair for p in half for net in p["nets"][:3])
                and any(net in pair for p in body for net in p["nets"][:3])]
    offsets = [[LANE_PITCH * (0.5 + 2 * k + shift) for k in range(len(crossing))] for shift in (0, 1)]
    lane = 2 * (max(offsets[1], default=0.0) + LINK_CLEARANCE) if crossing else 0.0
    lanes = [0.0, lane, 0.0, lane, 0.0]
    whole = [index != middle_tier for index in range(len(tiers))]

    # The end slots of the centroid tier are widened to hold the Metal5 lines
    # of the bodies' matched nets, which cannot land between the upper
    # device row's Metal4 stubs.
    bundle = 2 * (max(offsets[1], default=0.0) + 0.45)

    def slot_width(pieces, lane, whole):
        if any("top" in p for p in pieces):
            width = COLUMN + max(row_width([p for p in pieces if p["top"] == top]) for top in (False, True)) + GAP
            if all(net == "vss" for p in pieces for net in p["nets"]):
                width += bundle
            return snap(width)
        widths = []
        for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            order, middle = symmetric_order([p for p in pieces if p["model"] == model], whole)
            row = [p for p, _ in order]
            if lane:
                widths.append(2 * max(row_width(row[:middle]), row_width(row[middle:])) + lane + 2 * GAP)
            else:
                widths.append(row_width(row))
        return snap(max(widths) + 2 * COLUMN)

    widths = [[slot_width(pieces, lanes[index], whole[index]) for pieces, _ in tier] for index, tier in enumerate(tiers)]

    # The two bodies of a tier are pulled apart until each lane lies over
    # the free part of an end slot of the centroid tier.
    inner = sum(widths[middle_tier][1:-1])
    spacing = [0.0] * len(tiers)
    for index in range(len(tiers)):
        if lanes[index]:
            spacing[index] = snap(max(0.0, inner + bundle - sum(widths[index]) / len(tiers[index])))
    centres = {}
    total = max(sum(w) + (len(w) - 1) * g for w, g in zip(widths, spacing))

    # DEVICE ROWS
    # NMOS under each channel, PMOS over it mirrored in y, so that every gate
    # faces the tracks. The centroid tier has NMOS on both sides.
    y = 0.0
    layout = []
    for index, (tier, tier_widths, tier_rows) in enumerate(zip(tiers, widths, rows)):
        pieces = [p for group, _ in tier for p in group]
        low_row = [p for p in pieces if not on_top(p)]
        high_row = [p for p in pieces if on_top(p)]
        base = y + 0.8 + TAP + 0.8
        channel_low = base + height(low_row) + GATE_GAP + 0.3 + 0.6
        p_base = snap(channel_low + 0.4 + tier_rows * TRACK_PITCH + 0.4 + height(high_row) + GATE_GAP + 0.3 + 0.36 + 0.15)
        stubs = []
        drawing.stubs = stubs
        x = snap((total - sum(tier_widths) - (len(tier_widths) - 1) * spacing[index]) / 2)
        x += centroid_shift if index == middle_tier else 0.0
        edges = []
        columns = []
        for (group, instance), width in zip(tier, tier_widths):
            edges.append((x, x + width))
            if index == middle_tier:
                columns.append(place_slot(drawing, group, x, width, base, p_base, nets_for(instance)))
            else:
                for model, row_base, flipped in (("sg13_lv_nmos", base, False), ("sg13_lv_pmos", p_base, True)):
                    place_row(drawing, [p for p in group if p["model"] == model], x, width, row_base, flipped,
                              nets_for(instance), lanes[index], whole[index])
            if lanes[index]:
                centres[instance["name"]] = (snap(x + width / 2), 0 if index > middle_tier else 1)
            x += width + spacing[index]
        if index == middle_tier:
            top = taps(drawing, edges, base, p_base, "ptap1", columns)
        else:
            top = taps(drawing, edges, base, p_base if high_row else None)
        if not high_row:
            top = channel_low + 0.4 + tier_rows * TRACK_PITCH + 0.4
        instances_here = list(dict.fromkeys(i["name"] for _, i in tier if i))
        layout.append({"stubs": stubs, "channel_low": channel_low,
                       "instances": [i for i in instances if i["name"] in instances_here]})
        y = top + TIER_GAP

    # TIER LINKS
    # A net on several tiers gets one Metal5 line. Matched nets use the lane
    # of their body; any other is placed near the middle of its terminals,
    # clear of the Metal4 stubs of the tiers it lands on and of the other
    # lines over the same tiers.
    where = {}
    for index, tier in enumerate(layout):
        for net, x, _, _ in tier["stubs"]:
            where.setdefault(net, {}).setdefault(index, []).append(x)
    links = {}
    paired_links = []
    for instance in instances:
        centre, shift = centres[instance["name"]]
        for (p, n), offset in zip(crossing, offsets[shift]):
            links[nets_for(instance)(p)] = snap(centre - offset)
            links[nets_for(instance)(n)] = snap(centre + offset)
            paired_links += [nets_for(instance)(p), nets_for(instance)(n)]

    def reach(net):
        return min(where[net]), max(where[net])

    for net in sorted((n for n in where if len(where[n]) > 1 and n not in links),
                      key=lambda n: (reach(n)[0] - reach(n)[1], n)):
        low, high = reach(net)
        blocked = [x for index in where[net] for _, x, _, layer in layout[index]["stubs"] if layer == METAL4]
        others = [x for other, x in links.items() if reach(other)[0] <= high and reach(other)[1] >= low]
        lows = [min(xs) for xs in where[net].values()]
        highs = [max(xs) for xs in where[net].values()]
        ideal = (max(lows) + min(highs)) / 2
        for step in range(4000):
            x = snap(ideal + (step // 2 + 1) * 0.1 * (1 if step % 2 else -1)) if step else snap(ideal)
            if all(abs(x - b) >= LINK_CLEARANCE for b in blocked) and all(abs(x - o) >= LINK_PITCH for o in others):
                links[net] = x
                break
        else:
            raise RuntimeError(f"no free column for the tier link of {net}")

    # TRACKS
    drawing.tracks = {}
    used = []
    ends = {net: [] for net in links}
    partners = {}
    for index, tier in enumerate(layout):
        if index == middle_tier:
            stack, pairs = CENTROID_STACK
        else:
            stack, pairs = BODY_STACK
        # On the centroid tier the stacks of the amplifiers whose bodies lie
        # below take the lower rows, and those whose bodies lie above the
        # upper rows, so that the tier links stay short.
        order = tier["instances"]
        if index == middle_tier:
            order = lower[::-1] + upper[::-1]
        blocks = [([nets_for(i)(net) if net not in (None, "shield") else net for net in stack],
                   [tuple(nets_for(i)(net) for net in pair) for pair in pairs]) for i in order]
        mirrors = []
        if index != middle_tier:
            mirrors = [tuple(nets_for(i)(net) for net in (net_p, mirror_net(net_p)))
                       for i in tier["instances"] for net_p in MIRRORED]
        landings = [(net, x) for net, x in links.items() if index in where[net]]
        # Sense enable reaches every tail gate on the centroid tier, so its
        # track goes nearest to them.
        first = ["sae_int"] if index == middle_tier else []
        top, y_of, partner = drawing.route(tier["stubs"], landings, tier["channel_low"], blocks, mirrors, first)
        partners.update(partner)
        used.append(round((top - tier["channel_low"] - 0.4) / TRACK_PITCH))
        for net, _ in landings:
            ends[net].append(y_of[net])
    for net in paired_links:
        x = links[net]
        for other, xs, low, high in drawing.upper_stubs:
            if other != net and abs(xs - x) < 0.45 and any(low - 0.6 < y < high + 0.6 for y in ends[net]):
                raise LinkClash(f"the tier link of {net} at x = {x:.2f} meets a Metal4 stub of {other}")
    for net, x in links.items():
        # The lines of a matched pair span the same height.
        drawing.link(x, ends[net], ends[net] + ends.get(partners.get(net), []))
    drawing.rows = used
    drawing.links = links

    # PORT LABELS
    for port in core["ports"]:
        if port not in drawing.tracks:
            raise RuntimeError(f"port {port} reaches no device")
        (low, high), y = drawing.tracks[port]
        drawing.box(METAL3_PIN, low - 0.2, y - TRACK / 2, low + 0.8, y + TRACK / 2)
        drawing.top.shapes(drawing.layer(METAL3_TEXT)).insert(db.DText(port, db.DTrans(db.DVector(low + 0.3, y))))
    return drawing


def on_top(piece):
    """Whether a piece lies in the row over the channel: PMOS, or the upper NMOS row of the centroid tier."""
    return piece.get("top", piece["model"].endswith("pmos"))


def centroid_slot(pieces, second):
    """One half of an amplifier, or one end dummy, as two NMOS rows about the centroid channel.

    One input's half lies in the lower row beside the tail's half, and the
    other input's half in the upper row above it. The second half of an
    amplifier swaps the inputs between the rows and is drawn as the mirror
    image of the first in x, so the tier is symmetric with p and n exchanged
    and each input sees the tail from one half only.
    """
    tail = [p for p in pieces if same_device(p["nets"], [mirror_net(n) for n in p["nets"]])]
    pairs = [p for p in pieces if p not in tail]
    if len(pairs) == 2:
        first, other = sorted(pairs, key=lambda p: p["nets"][1] != "inp")
        if second:
            first, other = other, first
        first, other = (dict(p, gate_offset=INPUT_GATE_OFFSET) for p in (first, other))
        rows = [[first] + tail, [other]]
    else:
        rows = [[dict(p, w=p["w"] / 2)] for p in tail for top in (False, True)]
    return [dict(piece, top=top, mirrored=second) for top, row in zip((False, True), rows) for piece in row]


def place_slot(drawing, pieces, x0, width, base, p_base, net_of):
    """A centroid slot: its tie column at one edge, then each row left to right (or mirrored); returns the column."""
    mirrored = pieces[0]["mirrored"]
    for top in (False, True):
        u = COLUMN
        for piece in (p for p in pieces if p["top"] == top):
            active = active_width(piece)
            if mirrored:
                x = x0 + width - u - active
            else:
                x = x0 + u
            drawing.device(piece, snap(x), mirrored, top, p_base if top else base, net_of)
            u += footprint(piece)
    return x0 + width - COLUMN / 2 if mirrored else x0 + COLUMN / 2


class LinkClash(RuntimeError):
    pass


def place_row(drawing, pieces, x0, width, base, flipped, net_of, lane=0.0, whole=False):
    """A row whose pairs are mirrored about the middle of its slot, with an empty lane of the given width there."""
    order, middle = symmetric_order(pieces, whole)
    if lane:
        x = snap(x0 + width / 2 - lane / 2 - sum(footprint(p) for p, _ in order[:middle]))
    else:
        x = snap(x0 + (width - row_width([p for p, _ in order])) / 2)
    for index, (piece, mirrored) in enumerate(order):
        if lane and index == middle:
            x += lane + GAP
        drawing.device(piece, x + (FOOT_EXTRA if mirrored else 0.0), mirrored, flipped, base, net_of)
        x += footprint(piece)


def taps(drawing, edges, base, p_base, top_kind="ntap1", centroid_columns=None):
    """Substrate ties under the lower row and ties over the upper row, linked at slot edges; returns the top.

    The upper ties are well ties over PMOS, or substrate ties over the upper
    NMOS row of the centroid tier, whose slots each have one tie column.
    """
    left, right = edges[0][0], edges[-1][1]
    rows = [(base - 0.8 - TAP / 2, "ptap1", "vss", 0)]
    if p_base is not None:
        rows.append((p_base + 1.0 + TAP / 2, top_kind, "vdd" if top_kind == "ntap1" else "vss", 1))
    for y, name, net, side in rows:
        cell = drawing.pcell(name, w=f"{TAP:g}u", l=f"{TAP:g}u")
        count = max(2, int((right - left) // TAP_PITCH) + 1)
        pitch = snap((right - left - TAP) / (count - 1))
        for k in range(count):
            drawing.top.insert(db.DCellInstArray(cell.cell_index(),
                                                 db.DTrans(db.DVector(snap(left + k * pitch), snap(y - TAP / 2)))))
        drawing.box(METAL1, left + 0.08, y - 0.25, right - 0.08, y + 0.25)
        if centroid_columns is not None:
            for x in centroid_columns:
                drawing.square(VIA1, x, y, VIA)
                drawing.stubs.append((net, x, y, METAL2))
            continue
        for x0, x1 in edges:
            # Without a well row both edges of a slot take a VSS link, so that
            # the slot stays a mirror image of itself.
            if side:
                columns = [x1 - COLUMN / 2]
            elif p_base is None:
                columns = [x0 + COLUMN / 2, x1 - COLUMN / 2]
            else:
                columns = [x0 + COLUMN / 2]
            for x in columns:
                drawing.square(VIA1, x, y, VIA)
                drawing.stubs.append((net, x, y, METAL2))
    if p_base is None:
        return None
    if top_kind != "ntap1":
        return rows[1][0] + TAP / 2 + 0.8

    # One well over the PMOS row and its ties. The kit grows a buried layer
    # 1 um inside the well, which must cover the ties' own buried layer whole.
    y_well = rows[1][0]
    drawing.box(NWELL, left - 1.5, p_base - 4.0, right + 1.5, y_well + TAP / 2 + 2.0)
    return y_well + TAP / 2 + 2.0


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "sa_core.gds")
