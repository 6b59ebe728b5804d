# ---------------------------------------------------------------------------
# rect_core.py  drawn rectifier core, sky130
# ---------------------------------------------------------------------------

import math
import pathlib
import struct
import sys
import zlib

import gdstk
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "circuit"
GDS_OUT = ROOT / "build" / "gds" / "rect_core.gds"
PNG_OUT = ROOT / "layout" / "rect_core.png"

# ---------------------------------------------------------------- layers

DIFF, TAP, NWELL = (65, 20), (65, 44), (64, 20)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4 = (70, 20), (70, 44), (71, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
RPM, POLYRES, CAPM = (86, 20), (66, 13), (89, 44)
LABEL = {MET3: (70, 5), MET4: (71, 5)}

# ---------------------------------------------------------------- rules in use
# Every dimension is a multiple of 5 nm.

GATE_SD      = 0.29     # source/drain strip between gates, one contact column
POWER_SD     = 0.70     # strip of the switch and return arrays, wide riser
BAR_GAP      = 0.20     # diffusion edge to gate bar
ROW_GAP      = 0.30     # between diffusion rows of a folded island
BAR_HEIGHT   = 0.27
BAR_LEFT     = 0.55     # gate bar run-out left of the diffusion
ENDCAP       = 0.13
ISLAND_GAP   = 0.35
RING_MARGIN  = 0.45
RING_WIDTH   = 0.29
GROUP_GAP    = 1.60
RISER        = 0.28
POWER_RISER  = 0.50
TRACK        = 0.40
POWER_TRACK  = 2.00
TRACK_SPACE  = 0.35
SIGNAL_SPACE = 0.50     # inner band lanes
INNER_SPAN   = 80.0     # longest net kept in the inner band
BAND_GAP     = 0.60     # row edge to the first inner lane, and between the halves
ROW_BOTTOM   = -(ENDCAP + 0.20 + RING_MARGIN + RING_WIDTH + 0.18)
PAD          = 0.50     # met3 and met4 landing pads
RAIL_Y       = -0.30    # local met1 rail under the diffusions, bottom edge
RAIL_WIDTH   = 0.14
RAIL_GAP     = 0.60     # between groups that share a rail, well edge to tap


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, xc, yc, size):
        self.rect(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    def row_of(self, layer, size, x0, x1, yc, pitch):
        """Cuts of one size centred along x between x0 and x1."""
        count = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        start = (x0 + x1) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            self.square(layer, start + index * pitch, yc, size)

    def column_of(self, layer, size, y0, y1, xc, pitch):
        count = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        start = (y0 + y1) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            self.square(layer, xc, start + index * pitch, size)

    def label(self, layer, text, x, y):
        lay, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=kind))


# ---------------------------------------------------------------- netlist
# Sizes and connections come from circuit/ at run time. Capacitors there are
# estimated wire loads and are left out.

def read_subcircuits():
    subcircuits = {}
    for path in sorted(CIRCUIT.glob("rect_*.sp")):
        lines = []
        for raw in path.read_text().splitlines():
            text = raw.split("$")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.lstrip().startswith("+") and lines:
                lines[-1] += " " + text.lstrip()[1:]
            else:
                lines.append(text.strip())
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = {"ports": words[2:], "items": []}
                subcircuits[words[1]] = current
            elif head == ".ends":
                current = None
            elif current is not None and head[0] == "x":
                nets = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=") for word in words[1:] if "=" in word)
                current["items"].append((words[0], nets[:-1], nets[-1], params))
    return subcircuits


def flatten(subcircuits, name, mapping, prefix, devices):
    for inst, nets, model, params in subcircuits[name]["items"]:
        local = [mapping.get(net, prefix + net) for net in nets]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], local))
            flatten(subcircuits, model, inner, prefix + inst + ".", devices)
        else:
            devices[prefix + inst] = {"model": model, "nets": local, "params": params}


def core_devices():
    subcircuits = read_subcircuits()
    ports = subcircuits["rect_core"]["ports"]
    devices = {}
    flatten(subcircuits, "rect_core", {port: port for port in ports}, "", devices)
    return ports, devices


def size(device):
    params = device["params"]
    nf = int(params.get("nf", 1))
    return float(params["w"]) / nf, float(params["l"]), nf


# ---------------------------------------------------------------- islands
# An island is one diffusion with its gates side by side, one gate net, and a
# net or None (no contact) for each source/drain strip.

class Island:
    def __init__(self, owner, model, width, length, strips, gate, power=False, rows=1, bar_right=None):
        self.owner, self.model = owner, model
        self.width, self.length = width, length
        self.strips, self.gate, self.power = strips, gate, power
        self.rows, self.bar_right = rows, bar_right
        self.height = rows * width + (rows - 1) * ROW_GAP
        self.sd = POWER_SD if power else GATE_SD
        self.span = len(strips) * self.sd + (len(strips) - 1) * length

    def extent(self):
        """Left and right edge of everything drawn, from the diffusion origin."""
        if self.bar_right:
            return -0.16, self.span + BAR_LEFT + 0.10
        return -BAR_LEFT - 0.10, self.span + 0.13

    def mirrored(self):
        """Strips reversed. A gate bar that was set to one end moves to the other."""
        bar_right = None if self.bar_right is None else not self.bar_right
        return Island(list(reversed(self.owner)), self.model, self.width, self.length,
                      list(reversed(self.strips)), self.gate, self.power, self.rows, bar_right)


def whole(devices, name, power=False):
    device = devices[name]
    drain, gate, source, _ = device["nets"]
    width, length, nf = size(device)
    strips = [source if index % 2 == 0 else drain for index in range(nf + 1)]
    return [Island([name] * nf, device["model"], width, length, strips, gate, power)]


def fingers(devices, name):
    """One island for each finger, so that fingers can be interleaved."""
    device = devices[name]
    drain, gate, source, _ = device["nets"]
    width, length, nf = size(device)
    return [Island([name], device["model"], width, length, [source, drain], gate) for _ in range(nf)]


def joined(devices, name, count, per_strip=1):
    """Count fingers of one device in one diffusion with shared strips, each
    per_strip times the netlist finger width, so the total width is kept."""
    device = devices[name]
    drain, gate, source, _ = device["nets"]
    width, length, _ = size(device)
    gates = count // per_strip
    strips = [source if index % 2 == 0 else drain for index in range(gates + 1)]
    return Island([name] * count, device["model"], width * per_strip, length, strips, gate)


def folded(devices, name, rows):
    """Fingers of one device in rows of diffusion under common gates, so that
    the drain strips are fewer and closer while each finger keeps its width."""
    device = devices[name]
    drain, gate, source, _ = device["nets"]
    width, length, nf = size(device)
    if nf % rows:
        rows = 1
    strips = [source if index % 2 == 0 else drain for index in range(nf // rows + 1)]
    return Island([name] * nf, device["model"], width, length, strips, gate, rows=rows)


def stack(devices, names):
    """Series devices with one gate net in one diffusion, inner nodes uncontacted."""
    first = devices[names[0]]
    width, length, _ = size(first)
    strips = [first["nets"][2]] + [None] * (len(names) - 1) + [devices[names[-1]]["nets"][0]]
    return [Island(list(names), first["model"], width, length, strips, first["nets"][1])]


def dummy(model, width, length, net):
    return Island([], model, width, length, [net, net], net)


def interleave(pools):
    """Spread units of several devices evenly along one array."""
    total = sum(len(pool) for pool in pools)
    taken = [0] * len(pools)
    order = []
    for step in range(1, total + 1):
        deficit = [len(pool) * step / total - taken[i] for i, pool in enumerate(pools)]
        pick = max(range(len(pools)), key=lambda i: (deficit[i], -i))
        order.append(pools[pick][taken[pick]])
        taken[pick] += 1
    return order


# ---------------------------------------------------------------- placement tables
# The placement and tracks that the drawing uses. The drawing checks them
# against the netlist and its own geometry and stops where they no longer
# fit, so a netlist change can call for a new table.

# Side B is drawn from side A's tables, with its own names.

SIDE_B_NAMES = {"la": "lb", "gate_a": "gate_b"}


def side_b(entry):
    if isinstance(entry, tuple):
        return tuple(side_b(item) for item in entry)
    if isinstance(entry, str) and entry.startswith("xa."):
        return "xb." + entry[3:]
    return SIDE_B_NAMES.get(entry, entry)


# logic strip slices, left to right before side B is mirrored:
# pMOS, nMOS, their (left, right) strips

STRIP_SLICES = {
    "xa": (
        ("xa.xcmp.xpa",   "xa.xcmp.xna",   ("xa.xcmp.acl", "vbias"),                 ("xa.xcmp.acl", "vss")),
        ("xa.xcmp.xpva",  "xa.xcmp.xnva",  ("vbias", "xa.xcmp.valid"),               ("vss", "xa.xcmp.valid")),
        ("xa.xcmp.xpf1b", "xa.xcmp.xnf1b", ("xa.xcmp.fired_n", "xa.xcmp.fired_n_m"), ("xa.xcmp.fired_n", "vss")),
        ("xa.xcmp.xpf1a", "xa.xcmp.xnf1a", ("xa.xcmp.fired_n_m", "vbias"),           ("vss", "xa.xcmp.fired_n")),
        ("xa.xcmp.xpf2a", "xa.xcmp.xnf2a", ("vbias", "xa.xcmp.fired_m"),             ("xa.xcmp.fired", "vss")),
        ("xa.xcmp.xpf2b", "xa.xcmp.xnf2b", ("xa.xcmp.fired_m", "xa.xcmp.fired"),     ("vss", "xa.xcmp.fired")),
        ("xa.xcmp.xps1a", "xa.xcmp.xns1a", ("vbias", "xa.xcmp.setd_m"),              ("xa.xcmp.setd", "vss")),
        ("xa.xcmp.xps1b", "xa.xcmp.xns1b", ("xa.xcmp.setd_m", "xa.xcmp.setd"),       ("vss", "xa.xcmp.setd")),
        ("xa.xcmp.xpg3",  "xa.xcmp.xng3",  ("xa.xcmp.nd", "vbias"),                  ("vss", "xa.xcmp.ng_2")),
        ("xa.xcmp.xpg2",  "xa.xcmp.xng2",  ("vbias", "xa.xcmp.nd"),                  ("xa.xcmp.ng_2", "xa.xcmp.ng_1")),
        ("xa.xcmp.xpg1",  "xa.xcmp.xng1",  ("xa.xcmp.nd", "vbias"),                  ("xa.xcmp.ng_1", "xa.xcmp.nd")),
        ("xa.xcmp.xpd2b", "xa.xcmp.xnd2b", ("xa.xcmp.done", "xa.xcmp.done_m"),       ("xa.xcmp.done", "vss")),
        ("xa.xcmp.xpd2a", "xa.xcmp.xnd2a", ("xa.xcmp.done_m", "vbias"),              ("vss", "xa.xcmp.done")),
        ("xa.xcmp.xpd1a", "xa.xcmp.xnd1a", ("vbias", "xa.xcmp.done_n_m"),            ("xa.xcmp.done_n", "vss")),
        ("xa.xcmp.xpd1b", "xa.xcmp.xnd1b", ("xa.xcmp.done_n_m", "xa.xcmp.done_n"),   ("vss", "xa.xcmp.done_n")),
        ("xa.xcmp.xpp",   None,            ("vbias", "xa.xcmp.pre"),                 None),
        ("xa.xcmp.xpp",   "xa.xcmp.xnp",   ("vbias", "xa.xcmp.pre"),                 ("vss", "xa.xcmp.pre")),
        (None,            "xa.xcmp.xno",   None,                                     ("vss", "gate_a")),
        (None,            "xa.xcmp.xno",   None,                                     ("gate_a", "vss")),
    ),
}
STRIP_SLICES["xb"] = side_b(STRIP_SLICES["xa"])

# channel tracks of each logic strip, top track first. cmp has the top
# track over the static valid, and pre lies three tracks from the gate.

STRIP_TRACKS = {
    "xa": (
        ("xa.xcmp.cmp", "xa.xcmp.done", "xa.xcmp.pre"),
        ("la", "xa.xcmp.valid", "xa.xcmp.done_n"),
        ("xa.xcmp.vn", "xa.xcmp.fired_n", "xa.xcmp.nd"),
        ("xa.xcmp.acl", "gate_a"),
        ("xa.xcmp.fired", "xa.xcmp.setd"),
    ),
}
STRIP_TRACKS["xb"] = side_b(STRIP_TRACKS["xa"])

# Met3 lanes of each band, outward from its row edge: the row's own supply,
# then the signals, then the other power nets. In an outer band the longest
# signals lie nearest the supply, so that only short runs lie beside la and
# lb. With the comparator's load bias in the lane beside la, its 3 fF of
# coupling delayed the opening by about 1 ns. In an inner band the shortest
# signals lie nearest the row, and the gate lanes lie three lanes from pre.

BAND_LANES = {
    "il": (
        ("xa.xdac.code3_n", "xa.xcmp.cmp", "xa.xcmp.pre", "xb.xcmp.pre", "xb.xcmp.cmp", "xb.xdac.code3_n"),
        ("xa.xdac.code2_n", "xb.xdac.code2_n"),
        ("xa.xdac.code1_n", "xb.xdac.code1_n"),
        ("xa.xdac.code0_n", "gate_a", "gate_b", "xb.xdac.code0_n"),
    ),
    "ih": (
        ("xa.xdac.code3_n", "xa.xcmp.cmp", "xb.xcmp.cmp", "xb.xdac.code3_n"),
        ("xa.xdac.code2_n", "xb.xdac.code2_n"),
        ("xa.xdac.code1_n", "xb.xdac.code1_n"),
        ("xa.xdac.code0_n", "xb.xdac.code0_n"),
    ),
    "ol": (
        ("vss",),
        ("vbias",),
        ("vdrv",),
        ("code_a0", "xa.xcmp.vn", "xb.xcmp.vn", "code_b0"),
        ("code_a1", "code_b1"),
        ("code_a2", "code_b2"),
        ("code_a3", "code_b3"),
        ("xa.xdac.s3", "xb.xdac.s3"),
        ("xa.xdac.s2", "xb.xdac.s2"),
        ("xa.xdac.sf", "xb.xdac.sf"),
        ("xa.xdac.nd", "xb.xdac.nd"),
        ("xa.xdac.s1", "xb.xdac.s1"),
        ("xa.xdac.s0", "xb.xdac.s0"),
        ("xa.xcmp.nb", "xa.trim", "xb.trim", "xb.xcmp.nb"),
        ("vdc",),
        ("lb",),
        ("la",),
    ),
    "oh": (
        ("vbias",),
        ("xa.xcmp.nb", "xb.xcmp.nb"),
        ("xa.xcmp.vn", "xa.trim", "xa.xcmp.pb", "xb.xcmp.pb", "xb.trim", "xb.xcmp.vn"),
        ("code_a0", "code_b1"),
        ("code_a1", "code_b2"),
        ("code_a2", "code_b3"),
        ("code_a3", "code_b0"),
        ("vss",),
        ("la", "lb"),
    ),
}

# met4 jumpers between the low and high bands: net, x (um), bands

JUMPERS = (
    ("xa.xcmp.cmp",     233.560, "il", "ih"),
    ("xa.xdac.code0_n", 166.475, "il", "ih"),
    ("xa.xdac.code1_n", 163.685, "il", "ih"),
    ("xa.xdac.code2_n", 160.895, "il", "ih"),
    ("xa.xdac.code3_n", 158.100, "il", "ih"),
    ("xb.xcmp.cmp",     394.430, "il", "ih"),
    ("xb.xdac.code0_n", 461.365, "il", "ih"),
    ("xb.xdac.code1_n", 464.155, "il", "ih"),
    ("xb.xdac.code2_n", 466.945, "il", "ih"),
    ("xb.xdac.code3_n", 469.735, "il", "ih"),
    ("code_a0",         129.185, "ol", "oh"),
    ("code_a1",         127.325, "ol", "oh"),
    ("code_a2",         123.965, "ol", "oh"),
    ("code_a3",         122.605, "ol", "oh"),
    ("code_b0",         497.885, "ol", "oh"),
    ("code_b1",         499.245, "ol", "oh"),
    ("code_b2",         502.605, "ol", "oh"),
    ("code_b3",         503.965, "ol", "oh"),
    ("la",              204.090, "ol", "oh"),
    ("lb",              423.575, "ol", "oh"),
    ("vbias",           313.470, "ol", "oh"),
    ("vss",             273.130, "ol", "oh"),
    ("xa.trim",         202.510, "ol", "oh"),
    ("xa.xcmp.nb",       98.795, "ol", "oh"),
    ("xa.xcmp.vn",      200.890, "ol", "oh"),
    ("xb.trim",         425.025, "ol", "oh"),
    ("xb.xcmp.nb",      536.070, "ol", "oh"),
    ("xb.xcmp.vn",      426.365, "ol", "oh"),
)


# ---------------------------------------------------------------- logic strip
# The comparator's logic and driver stand in one strip: a pMOS row over an
# nMOS row, each in its own ring, with a met2 channel between them. A slice
# is one gate column, a pMOS and an nMOS on the same gate net where the
# netlist has such a pair. Source/drain strips reach the channel on met1
# columns, and rails over the outer ring segments take the supplies.

SLICE_SD     = 0.70     # strip to gate column leaves 0.14 um between met1 columns
COLUMN       = 0.26
PAD_GAP      = 0.20     # diffusion edge to gate pad
PAD_HEIGHT   = 0.27
CHANNEL_PITCH = 0.40
WIRE         = 0.14     # channel wires between landings
WELL_GAP     = 0.60     # substrate ring to n-well edge
PORT_PITCH   = 0.60
LVT_GAP      = 0.40
MAX_FINGER   = 1.50


class Unit:
    def __init__(self, name, device):
        drain, gate, source, _ = device["nets"]
        self.name, self.model = name, device["model"]
        self.width, self.length, _ = size(device)
        self.drain, self.gate, self.source = drain, gate, source


class Slice:
    """One gate column with a pMOS unit above, an nMOS unit below, or both.
    Strips are given as (left, right) nets for each unit."""
    def __init__(self, p, n, p_strips, n_strips):
        self.p, self.n = p, n
        self.p_strips, self.n_strips = p_strips, n_strips
        self.gate = (p or n).gate
        self.length = (p or n).length
        self.lvt = any(unit and unit.model.endswith("_lvt") for unit in (p, n))

    def span(self):
        return 2 * SLICE_SD + self.length


def shares(left, right):
    """Adjacent slices share a strip where both rows agree on it."""
    if left.lvt or right.lvt or (left.p is None) != (right.p is None) or (left.n is None) != (right.n is None):
        return False
    for a, b, sa, sb in ((left.p, right.p, left.p_strips, right.p_strips),
                         (left.n, right.n, left.n_strips, right.n_strips)):
        if a and (a.width != b.width or sa[1] != sb[0]):
            return False
    return True


def slice_origins(slices, start):
    """Diffusion origin of each slice and the right end of the last."""
    origins, cursor = [], start
    for index, piece in enumerate(slices):
        gap = LVT_GAP if piece.lvt else 0.0
        if index and shares(slices[index - 1], piece):
            cursor = origins[-1] + slices[index - 1].span() - SLICE_SD
        else:
            cursor += gap
        origins.append(cursor)
        cursor += piece.span() + gap + ISLAND_GAP
    return origins, cursor - ISLAND_GAP


class Strip:
    def __init__(self, slices, supply_p, supply_n, left, right, down, tracks, flipped=False):
        self.slices, self.supply_p, self.supply_n = slices, supply_p, supply_n
        self.left, self.right, self.down = left, right, down    # external nets by end
        self.tracks = tracks
        self.flipped = flipped
        self.owner = [unit.name for piece in slices for unit in (piece.p, piece.n) if unit]
        self.inner = set()

    def mirrored(self):
        strip = Strip(self.slices, self.supply_p, self.supply_n, self.left, self.right, self.down,
                      self.tracks, not self.flipped)
        strip.owner, strip.inner = self.owner, self.inner
        return strip


def plan_strip(devices, names, supply_p, supply_n, ports, far, side):
    # Wide fingers are split, so that the strip stays no taller than the switch.
    units, needed = {}, []
    for name in names:
        unit = Unit(name, devices[name])
        parts = math.ceil(unit.width / MAX_FINGER - 1e-9)
        while abs(unit.width * 200 / parts - round(unit.width * 200 / parts)) > 1e-6:
            parts += 1
        unit.width = round(unit.width / parts, 3)
        units[name] = unit
        needed += [name] * (size(devices[name])[2] * parts)

    # slices from the table, checked against the netlist
    table = STRIP_SLICES[side]
    if sorted(name for row in table for name in row[:2] if name) != sorted(needed):
        raise SystemExit(f"rect_core: strip table of {side} differs from the netlist")
    slices = []
    for p_name, n_name, p_strips, n_strips in table:
        p, n = units.get(p_name), units.get(n_name)
        for unit, strips in ((p, p_strips), (n, n_strips)):
            if unit and sorted(strips) != sorted((unit.source, unit.drain)):
                raise SystemExit(f"rect_core: strip table puts {unit.name} on {' '.join(strips)}")
        slices.append(Slice(p, n, p_strips, n_strips))

    # A net that lives only in one strip shared by two series devices is
    # left uncontacted, so that it takes no column, landing or track.
    inside = set(names)
    outside = set(ports)
    for name, device in devices.items():
        if name not in inside:
            outside |= set(device["nets"])
    seen = {}
    for index, piece in enumerate(slices):
        for row, strips in (("p", piece.p_strips), ("n", piece.n_strips)):
            for end, net in enumerate(strips or ()):
                seen.setdefault(net, []).append((row, index + end))
    gates = {piece.gate for piece in slices}
    inner = {net for net, places in seen.items()
             if net not in outside | gates | {supply_p, supply_n} and len(places) == 2 and places[0] == places[1]
             and shares(slices[places[0][1] - 1], slices[places[0][1]])}

    for piece in slices:
        p, n = piece.p, piece.n
        if p and n and ((p.gate, p.length) != (n.gate, n.length) or not all(
                top == bottom or top == supply_p or bottom == supply_n or inner & {top, bottom}
                for top, bottom in zip(piece.p_strips, piece.n_strips))):
            raise SystemExit(f"rect_core: strip table pairs {p.name} with {n.name}")

    # external nets: driven in the strip leave at the far end, inputs at the near end
    driven = {net for piece in slices for pair in (piece.p_strips, piece.n_strips) if pair for net in pair}
    nets = {net for piece in slices for net in [piece.gate] + list(piece.p_strips or ()) + list(piece.n_strips or ())}
    external = sorted(nets & outside - {supply_p, supply_n})
    right = [net for net in external if net in driven]
    left = [net for net in external if net not in driven]
    down = {net for net in external if net in far or net in POWER_NETS or (net in ports and not net.startswith("gate"))}

    strip = Strip(slices, supply_p, supply_n, left, right, down, STRIP_TRACKS[side])
    strip.owner = [name for name in names for _ in range(size(devices[name])[2])]
    strip.inner = inner
    return strip


def landing(c, x, y):
    """Via1 with its met1 and met2 pads."""
    c.rect(MET1, x - COLUMN / 2, y - 0.16, x + COLUMN / 2, y + 0.16)
    c.square(VIA1, x, y, 0.15)
    c.rect(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def wire(c, x, y0, y1):
    """Met1 between two pads, full width where a thin wire would leave a notch."""
    width = WIRE if abs(y1 - y0) > 0.60 else COLUMN
    c.rect(MET1, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def channel_tracks(columns, pairs, tracks):
    """Track of each channel net from the table, top track first, and its x
    span. columns: (x, net); pairs: (upper, lower) nets of columns holding two."""
    spans = {}
    for x, net in columns:
        x0, x1 = spans.get(net, (x, x))
        spans[net] = (min(x0, x), max(x1, x))
    track_of = {net: index for index, row in enumerate(tracks) for net in row}
    if set(track_of) != set(spans):
        raise SystemExit("rect_core: channel table differs from the strip: "
                         + " ".join(sorted(set(track_of) ^ set(spans))))
    for row in tracks:
        ordered = sorted(row, key=lambda net: spans[net][0])
        for left, right in zip(ordered, ordered[1:]):
            if spans[right][0] <= spans[left][1] + 0.8:
                raise SystemExit(f"rect_core: channel nets {left} and {right} overlap on one track")
    for upper, lower in pairs:
        if track_of[upper] >= track_of[lower]:
            raise SystemExit(f"rect_core: channel track of {upper} must lie above {lower}")
    return track_of, spans, len(tracks)


# ---------------------------------------------------------------- side plan
# Placement by instance name, outer edge to centre for side A, in columns
# that follow the signal from the DAC to the switch. A column holds a row of
# groups above the wiring band and a row below it, so that the p and n
# devices of one stage face each other across the band.

def side_columns(devices, side, ports):
    cmp, dac = side + ".xcmp.", side + ".xdac."
    vdc_local = devices[cmp + "xpb"]["nets"][3]
    vss = devices[cmp + "xnb"]["nets"][3]

    def many(prefix, names):
        return [island for name in names for island in whole(devices, prefix + name)]

    def edged(name, islands, ends=1):
        """Interleaved units between dummies of the same device kind."""
        device = devices[name]
        width, length, _ = size(device)
        bulk = device["nets"][3]
        edge = [dummy(device["model"], width, length, bulk) for _ in range(ends)]
        return edge + islands + list(edge)

    # DAC: reference, offset and binary units in one array
    units = interleave([fingers(devices, dac + name) for name in ("xnd", "xuf", "xu3", "xu2", "xu1", "xu0")])
    array = edged(dac + "xnd", units, ends=2)
    steering = many(dac, ["xt3", "xd3", "xt2", "xd2", "xt1", "xd1", "xt0", "xd0", "xtf"])
    decode_p = many(dac, ["xpc3", "xpc2", "xpc1", "xpc0"])
    decode_n = many(dac, ["xnc3", "xnc2", "xnc1", "xnc0"])

    # comparator bias, valid detector and common-gate pair. The bias mirror
    # is one diffusion on nb with its fingers paired around shared drains,
    # and xnb2 stands beside the load instead (see below). The xp2 fingers
    # share drain strips in islands between the xp1 fingers.
    valid_p = stack(devices, [cmp + "xpv1", cmp + "xpv2", cmp + "xpv3", cmp + "xpv4"])
    bias = [devices[cmp + name] for name in ("xnv", "xnb")]
    if all(size(device)[:2] == size(bias[0])[:2] and size(device)[2] % 2 == 0 and device["model"] == bias[0]["model"]
           and device["nets"][1:] == bias[0]["nets"][1:] for device in bias):
        order = [name for name, device in zip(("xnv", "xnb"), bias) for _ in range(size(device)[2] // 2)]
        source = bias[0]["nets"][2]
        strips = [source] + [net for name in order for net in (devices[cmp + name]["nets"][0], source)]
        width, length, _ = size(bias[0])
        mirror = edged(cmp + "xnb", [Island([cmp + name for name in order for _ in range(2)], bias[0]["model"],
                                            width, length, strips, bias[0]["nets"][1])])
    else:
        mirror = edged(cmp + "xnb", interleave([fingers(devices, cmp + name) for name in ("xnb", "xnv")]))
    xp1_count, xp2_count = size(devices[cmp + "xp1"])[2], size(devices[cmp + "xp2"])[2]
    chunks = [xp2_count // (xp1_count + 1) + (1 if index < xp2_count % (xp1_count + 1) else 0)
              for index in range(xp1_count + 1)]
    pair = [joined(devices, cmp + "xp2", chunks[0])] if chunks[0] else []
    for chunk, finger in zip(chunks[1:], fingers(devices, cmp + "xp1")):
        pair += [finger] + ([joined(devices, cmp + "xp2", chunk)] if chunk else [])
    pair = edged(cmp + "xp1", pair)

    # sense mirror: xnc and xnm in one diffusion on the sense gate, so that
    # sense and cmpn each have a single drain strip there. Its end fingers
    # see the diffusion ends, and dummies would only lengthen both rails.
    xnc, xnm = devices[cmp + "xnc"], devices[cmp + "xnm"]
    sense_net, cmpn_net = xnc["nets"][0], xnm["nets"][0]
    xnc_count, xnm_count = size(xnc)[2], size(xnm)[2]
    source = xnc["nets"][2]
    if size(xnc)[:2] == size(xnm)[:2] and xnc["model"] == xnm["model"] and xnm["nets"][1:3] == [sense_net, source]:
        strips = [sense_net if (index + xnc_count) % 2 else source for index in range(xnc_count + 1)]
        strips += [cmpn_net if index % 2 == 0 else source for index in range(xnm_count)]
        width, length, _ = size(xnc)
        sense = [Island([cmp + "xnc"] * xnc_count + [cmp + "xnm"] * xnm_count, xnc["model"], width, length,
                        strips, sense_net)]
    else:
        sense = [joined(devices, cmp + "xnc", xnc_count), joined(devices, cmp + "xnm", xnm_count)]

    # load: xpl and the fingers of xpl2 (if there is one) in one diffusion
    # with cmpn strips between them, then the closing-arm switch
    def present(names):
        return [name for name in names if cmp + name in devices]

    if cmp + "xpl2" in devices:
        load = devices[cmp + "xpl2"]
        load_count = size(load)[2]
        strips = [devices[cmp + "xpl"]["nets"][2]] + [load["nets"][0] if index % 2 == 0 else load["nets"][2]
                                                      for index in range(load_count + 1)]
        loads = [Island([cmp + "xpl"] + [cmp + "xpl2"] * load_count, load["model"], size(load)[0],
                        size(load)[1], strips, load["nets"][1])]
    else:
        # The gate contact and its pb riser stand at the end nearer xpb. A
        # drain at the near end was tried (one gate over four rows) and
        # doubled the drain junction on cmpn.
        loads = [folded(devices, cmp + "xpl", 2)]
        loads[0].bar_right = True

    # The first stage on cmpn stands beside the mirror, its nMOS in the
    # mirror's ring and its pMOS in a well of its own. The load stands in
    # a tier beyond the rail, under the first stage, so that its middle
    # drain reaches the rail through a short stub and not along its half
    # width.
    first = [name for name, device in devices.items() if name.startswith(cmp) and device["nets"][1] == cmpn_net
             and "fet_01v8" in device["model"] and device["nets"][3] == (vdc_local if "pfet" in device["model"] else vss)]
    sense += many("", [name for name in first if "nfet" in devices[name]["model"]])
    front_p = many("", [name for name in first if "pfet" in devices[name]["model"]])
    front_p += many(cmp, [name for name in present(["xpls", "xph"]) if cmp + name not in first])
    tier = [("p", vdc_local, loads)]

    # The load bias pb is held by a diode with 0.3 uA, and every fF on it
    # delays the opening by about 0.02 ns, so xpb and xnb2 stand beside the
    # load. The xnb2 pairs share their drains in two rows, and nb, which
    # is static, makes the long run from the mirror instead.
    front_p += [island.mirrored() for island in many(cmp, ["xpb"])]
    bias_n = [folded(devices, cmp + "xnb2", 2)]

    # Logic and driver in one strip: every comparator MOS without a place
    # above, so that devices of a later netlist are drawn without an edit.
    # xpo has a well of its own on vdrv and stands beside the strip.
    front = {name for island in pair + sense + front_p + bias_n + loads for name in island.owner}
    placed = {name for island in valid_p + decode_p + mirror for name in island.owner} | front
    placed.add(cmp + "xpo")
    logic, apart = [], []
    for name, device in devices.items():
        if not name.startswith(cmp) or name in placed or "fet_01v8" not in device["model"]:
            continue
        bulk = device["nets"][3]
        fits = bulk == (vdc_local if "pfet" in device["model"] else vss)
        (logic if fits else apart).append(name)
    # nets shared with the DAC and bias column run in the outer band
    far = {net for island in valid_p + decode_p + decode_n + mirror + array + steering for net in island.strips}
    far |= {island.gate for island in valid_p + decode_p + decode_n + mirror + array + steering}
    strip = plan_strip(devices, logic, vdc_local, vss, ports, far, side)
    final = whole(devices, cmp + "xpo")
    others = [("p" if "pfet" in devices[name]["model"] else "n", devices[name]["nets"][3], whole(devices, name))
              for name in apart]
    switch = whole(devices, side + ".xsw.xp1", power=True)

    # sense runs on a rail when every device on it stands in the pair or the
    # sense ring, and cmpn when every device on it stands in the sense ring
    # or the load's well, so that the two rails never overlap
    local = set()
    for net, groups in ((sense_net, pair + sense), (cmpn_net, sense + front_p + loads)):
        users = {name for name, device in devices.items() if net in device["nets"][:3]}
        if users <= {name for island in groups for name in island.owner}:
            local.add(net)

    # The load bias keeps to the outer band, where its neighbours are static.
    # The logic strip starts under the first stage's well.
    outer = {devices[cmp + "xpl"]["nets"][1]}
    anchor = front_p[0].owner[0]

    # (upper row, lower row)
    return local, outer, anchor, tier, [([("p", vdc_local, valid_p + decode_p), ("n", vss, decode_n),
              ("n", vss, mirror)],
             [("n", vss, array), ("n", vss, steering)]),
            ([("p", vdc_local, pair), ("n", vss, sense), ("p", vdc_local, front_p), ("n", vss, bias_n)], []),
            ([],
             [("s", None, [strip]), ("p", devices[cmp + "xpo"]["nets"][3], final)] + others
             + [("p", devices[side + ".xsw.xp1"]["nets"][3], switch)])]


# ---------------------------------------------------------------- drawing

class Drawing:
    def __init__(self, cell):
        self.canvas = Canvas(cell)
        self.risers = []      # (net, x, landing bottom, landing top, width)
        self.forced_inner = set()
        self.forced_outer = set()
        self.local = set()    # nets joined on a met1 rail under the row
        self.taps = {}        # local net: x of each column reaching its rail
        self.quiet = []       # x extent of the groups that hold a rail

    # island at diffusion origin (x, 0)
    def island(self, island, x, kind):
        c = self.canvas
        w, l, sd = island.height, island.length, island.sd
        span = island.span
        rows = [(row * (island.width + ROW_GAP), row * (island.width + ROW_GAP) + island.width)
                for row in range(island.rows)]
        for y0, y1 in rows:
            c.rect(DIFF, x, y0, x + span, y1)
        implant = NSDM if kind == "n" else PSDM
        c.rect(implant, x - 0.125, -0.125, x + span + 0.125, w + 0.125)
        if island.model.endswith("_lvt"):
            c.rect(LVTN, x - 0.18, -ENDCAP - 0.18, x + span + 0.18, w + BAR_GAP + BAR_HEIGHT + 0.18)

        # strips
        for index, net in enumerate(island.strips):
            x0 = x + index * (sd + l)
            xc = x0 + sd / 2
            if net is None:
                continue
            for y0, y1 in rows:
                c.column_of(LICON, 0.17, y0 + 0.08, y1 - 0.08, xc, 0.34)
            # A railed drain reaches its rail in li with one contact there,
            # so that no met1 stands beside the gates on it.
            if net in self.local and net != island.gate and not island.power:
                rail_y = RAIL_Y + RAIL_WIDTH / 2
                c.rect(LI, xc - 0.085, rail_y - 0.085, xc + 0.085, w)
                c.square(MCON, xc, rail_y, 0.17)
                c.rect(MET1, xc - COLUMN / 2, rail_y - 0.16, xc + COLUMN / 2, rail_y + 0.16)
                self.taps.setdefault(net, []).append(xc)
                continue
            c.rect(LI, xc - 0.085, 0, xc + 0.085, w)
            c.column_of(MCON, 0.17, 0.06, w - 0.06, xc, 0.36)
            half = (0.50 if island.power else 0.26) / 2
            c.rect(MET1, xc - half, 0, xc + half, w)
            if net in self.local:
                c.rect(MET1, xc - half, RAIL_Y, xc + half, 0)
                if net == island.gate:
                    bar0, last = w + BAR_GAP, x + span - sd
                    c.rect(MET1, xc - half, w, xc + half, bar0)
                    c.rect(MET1, min(xc - half, x - BAR_LEFT), bar0 - 0.03, max(xc + half, last),
                           bar0 + BAR_HEIGHT + 0.03)
                self.taps.setdefault(net, []).append(xc)
            elif island.power:
                c.column_of(VIA1, 0.15, 0.085, w - 0.085, xc, 0.32)
                self.risers.append((net, xc, 0, w, POWER_RISER))
            else:
                c.square(VIA1, xc, w - 0.16, 0.15)
                self.risers.append((net, xc, w - 0.32, w, RISER))

        # A single gate on a railed net is contacted under the diffusion, on
        # the rail, so that no bar and no column up to it load the net. On
        # cmpn the two of them carried about a fifth of its capacitance.
        if self.gate_below(island):
            gx = x + sd + l / 2
            pad_y = RAIL_Y + RAIL_WIDTH / 2 - 0.19
            c.rect(POLY, gx - l / 2, pad_y, gx + l / 2, w + ENDCAP)
            c.rect(POLY, gx - 0.165, pad_y - 0.135, gx + 0.165, pad_y + 0.135)
            c.square(LICON, gx, pad_y, 0.17)
            c.square(NPC, gx, pad_y, 0.37)
            c.rect(LI, gx - 0.165, pad_y - 0.135, gx + 0.165, pad_y + 0.135)
            c.square(MCON, gx, pad_y, 0.17)
            c.rect(MET1, gx - COLUMN / 2, pad_y - 0.16, gx + COLUMN / 2, RAIL_Y + RAIL_WIDTH)
            self.taps.setdefault(island.gate, []).append(gx)
            return

        # gates and bar
        bar0, bar1 = w + BAR_GAP, w + BAR_GAP + BAR_HEIGHT
        for index in range(len(island.strips) - 1):
            gx = x + sd + index * (sd + l)
            c.rect(POLY, gx, -ENDCAP, gx + l, bar0)
        first, last = x - BAR_LEFT, x + span - sd
        if island.bar_right:
            first, last = x + sd, x + span + BAR_LEFT
        c.rect(POLY, first, bar0, last, bar1)
        c.row_of(LICON, 0.17, first + 0.08, last - 0.08, (bar0 + bar1) / 2, 0.34)
        c.rect(NPC, first - 0.10, bar0 - 0.05, last + 0.10, bar1 + 0.05)
        c.rect(LI, first, bar0, last, bar1)
        c.row_of(MCON, 0.17, first + 0.06, last - 0.06, (bar0 + bar1) / 2, 0.36)
        c.rect(MET1, first, bar0 - 0.03, last, bar1 + 0.03)
        gate_x = last - 0.24 if island.bar_right else first + 0.24
        if island.gate in self.local:
            if island.gate not in island.strips:
                c.rect(MET1, gate_x - COLUMN / 2, RAIL_Y, gate_x + COLUMN / 2, bar0)
                self.taps.setdefault(island.gate, []).append(gate_x)
            return
        c.square(VIA1, gate_x, (bar0 + bar1) / 2, 0.15)
        self.risers.append((island.gate, gate_x, (bar0 + bar1) / 2 - 0.16, (bar0 + bar1) / 2 + 0.16, RISER))

    def gate_below(self, island):
        return island.gate in self.local and island.gate not in island.strips and len(island.strips) == 2

    def rails(self):
        """One met1 rail for each local net, under the diffusions of its row."""
        spans = sorted((min(xs), max(xs), net) for net, xs in self.taps.items())
        for (_, right, net), (left, _, other) in zip(spans, spans[1:]):
            if left - right < COLUMN + 0.14:
                raise SystemExit(f"rect_core: local rails of {net} and {other} overlap")
        for left, right, _ in spans:
            self.canvas.rect(MET1, left - COLUMN / 2, RAIL_Y, right + COLUMN / 2, RAIL_Y + RAIL_WIDTH)

    def ring(self, kind, inner, c=None):
        """Tap ring around an inner rectangle; returns the outer one."""
        c = c or self.canvas
        outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
        tap_implant = PSDM if kind == "n" else NSDM
        for x0, y0, x1, y1 in ((outer[0], outer[1], outer[2], inner[1]),
                               (outer[0], inner[3], outer[2], outer[3]),
                               (outer[0], inner[1], inner[0], inner[3]),
                               (inner[2], inner[1], outer[2], inner[3])):
            c.rect(TAP, x0, y0, x1, y1)
            c.rect(LI, x0, y0, x1, y1)
        c.rect(tap_implant, outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, inner[1] + 0.125)
        c.rect(tap_implant, outer[0] - 0.125, inner[3] - 0.125, outer[2] + 0.125, outer[3] + 0.125)
        c.rect(tap_implant, outer[0] - 0.125, inner[1] + 0.125, inner[0] + 0.125, inner[3] - 0.125)
        c.rect(tap_implant, inner[2] - 0.125, inner[1] + 0.125, outer[2] + 0.125, inner[3] - 0.125)
        half = RING_WIDTH / 2
        c.row_of(LICON, 0.17, outer[0] + 0.20, outer[2] - 0.20, outer[1] + half, 0.34)
        c.row_of(LICON, 0.17, outer[0] + 0.20, outer[2] - 0.20, outer[3] - half, 0.34)
        c.column_of(LICON, 0.17, inner[1] + 0.12, inner[3] - 0.12, outer[0] + half, 0.34)
        c.column_of(LICON, 0.17, inner[1] + 0.12, inner[3] - 0.12, outer[2] - half, 0.34)
        if kind == "p":
            c.rect(NWELL, outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
        return outer

    def strip(self, plan, x):
        """Logic strip with its left edge at x; returns its right edge and top."""
        scratch = gdstk.Cell("strip")
        c = Canvas(scratch)
        risers = []
        n_top = max([piece.n.width for piece in plan.slices if piece.n] or [0.42])
        p_width = max([piece.p.width for piece in plan.slices if piece.p] or [0.42])

        # x: input ports, rings with the slices, supply column, output ports
        ring_left = 0.30 + len(plan.left) * PORT_PITCH + 0.50 if plan.left else 0.18
        origins, end = slice_origins(plan.slices, ring_left + RING_WIDTH + RING_MARGIN)
        placed = list(zip(plan.slices, origins))
        inner_right = end + RING_MARGIN
        ring_right = inner_right + RING_WIDTH
        supply_x = ring_right + 0.18 + 0.50 + COLUMN / 2
        port_x = {net: 0.30 + index * PORT_PITCH for index, net in enumerate(plan.left)}
        port_x.update({net: supply_x + (index + 1) * PORT_PITCH for index, net in enumerate(plan.right)})
        width = max([supply_x] + list(port_x.values())) + 0.30

        # channel columns; a strip column with a p net above an n net orders their tracks
        columns, pairs = [], []
        for piece, x0 in placed:
            xs = (x0 + SLICE_SD / 2, x0 + SLICE_SD + piece.length / 2, x0 + 1.5 * SLICE_SD + piece.length)
            for side in (0, 1):
                top = piece.p_strips[side] if piece.p else None
                bottom = piece.n_strips[side] if piece.n else None
                top = None if top == plan.supply_p or top in plan.inner else top
                bottom = None if bottom == plan.supply_n or bottom in plan.inner else bottom
                for net in {top, bottom} - {None}:
                    columns.append((xs[2 * side], net))
                if top and bottom and top != bottom:
                    pairs.append((top, bottom))
            columns.append((xs[1], piece.gate))
        columns += [(px, net) for net, px in port_x.items()]
        for _, net in columns:
            if net in (plan.supply_p, plan.supply_n):
                raise SystemExit("rect_core: supply on a strip gate or wrong-side strip: " + net)
        track_of, spans, count = channel_tracks(columns, pairs, plan.tracks)

        # y: n row on the bottom rail, channel, p row under the top rail
        p_bottom = n_top + 1.44 + (count - 1) * CHANNEL_PITCH
        n_pad = (n_top + PAD_GAP, n_top + PAD_GAP + PAD_HEIGHT)
        p_pad = (p_bottom - PAD_GAP - PAD_HEIGHT, p_bottom - PAD_GAP)
        track_y = {net: snap(p_pad[0] - 0.25 - index * CHANNEL_PITCH) for net, index in track_of.items()}
        n_inner = (ring_left + RING_WIDTH, -ENDCAP - 0.20 - RING_MARGIN, inner_right, n_pad[1] + 0.10 + RING_MARGIN)
        p_inner = (ring_left + RING_WIDTH, p_pad[0] - 0.10 - RING_MARGIN, inner_right,
                   p_bottom + p_width + ENDCAP + 0.20 + RING_MARGIN)
        n_outer = self.ring("n", n_inner, c)
        p_outer = self.ring("p", p_inner, c)
        top = p_outer[3] + 0.18

        # rails and the supply risers
        rail_y = n_outer[1] + RING_WIDTH / 2
        c.rect(MET1, n_outer[0], n_outer[1], n_outer[2], n_inner[1])
        c.row_of(MCON, 0.17, n_outer[0] + 0.20, n_outer[2] - 0.20, rail_y, 0.36)
        c.square(VIA1, n_outer[0] + 0.30, rail_y, 0.15)
        risers.append((plan.supply_n, n_outer[0] + 0.30, rail_y - 0.16, rail_y + 0.16, RISER))
        c.rect(MET1, p_outer[0], p_inner[3], supply_x + COLUMN / 2, p_outer[3])
        c.row_of(MCON, 0.17, p_outer[0] + 0.20, p_outer[2] - 0.20, p_outer[3] - RING_WIDTH / 2, 0.36)
        c.rect(MET1, supply_x - COLUMN / 2, rail_y - 0.16, supply_x + COLUMN / 2, p_outer[3])
        c.square(VIA1, supply_x, rail_y, 0.15)
        risers.append((plan.supply_p, supply_x, rail_y - 0.16, rail_y + 0.16, RISER))

        # one implant for each row, so that slices of unequal width leave no notch
        first, last = placed[0][1], placed[-1][1] + placed[-1][0].span()
        c.rect(NSDM, first - 0.125, -0.125, last + 0.125, n_top + 0.125)
        c.rect(PSDM, first - 0.125, p_bottom - 0.125, last + 0.125, p_bottom + p_width + 0.125)

        # slices
        for piece, x0 in placed:
            length, span = piece.length, piece.span()
            xg = x0 + SLICE_SD + length / 2
            xs = (x0 + SLICE_SD / 2, x0 + 1.5 * SLICE_SD + length)
            pad_width = max(0.33, length)
            gate_ys = [track_y[piece.gate]]
            for unit, strips, kind in ((piece.p, piece.p_strips, "p"), (piece.n, piece.n_strips, "n")):
                if unit is None:
                    continue
                if kind == "p":
                    y0, y1, pad, supply, rail = p_bottom, p_bottom + unit.width, p_pad, plan.supply_p, p_outer[3]
                    poly = (pad[0], y1 + ENDCAP)
                else:
                    y0, y1, pad, supply, rail = n_top - unit.width, n_top, n_pad, plan.supply_n, n_outer[1]
                    poly = (y0 - ENDCAP, pad[1])
                c.rect(DIFF, x0, y0, x0 + span, y1)
                if unit.model.endswith("_lvt"):
                    c.rect(LVTN, x0 - 0.18, min(poly[0], y0) - 0.18, x0 + span + 0.18, max(poly[1], y1) + 0.18)
                c.rect(POLY, x0 + SLICE_SD, poly[0], x0 + SLICE_SD + length, poly[1])
                pad_y = (pad[0] + pad[1]) / 2
                c.rect(POLY, xg - pad_width / 2, pad[0], xg + pad_width / 2, pad[1])
                c.square(LICON, xg, pad_y, 0.17)
                c.square(NPC, xg, pad_y, 0.37)
                c.rect(LI, xg - pad_width / 2, pad[0], xg + pad_width / 2, pad[1])
                c.square(MCON, xg, pad_y, 0.17)
                c.rect(MET1, xg - COLUMN / 2, pad_y - 0.16, xg + COLUMN / 2, pad_y + 0.16)
                gate_ys.append(pad_y)
                for net, xc in zip(strips, xs):
                    if net in plan.inner:
                        continue
                    c.column_of(LICON, 0.17, y0 + 0.08, y1 - 0.08, xc, 0.34)
                    c.rect(LI, xc - 0.085, y0, xc + 0.085, y1)
                    if net == supply:
                        c.column_of(MCON, 0.17, y0 + 0.06, y1 - 0.06, xc, 0.36)
                        c.rect(MET1, xc - COLUMN / 2, min(y0, rail), xc + COLUMN / 2, max(y1, rail))
                    else:
                        # li along the diffusion, one contact at the channel end
                        ty = track_y[net]
                        yc = y0 + 0.16 if kind == "p" else y1 - 0.16
                        c.square(MCON, xc, yc, 0.17)
                        c.rect(MET1, xc - COLUMN / 2, yc - 0.16, xc + COLUMN / 2, yc + 0.16)
                        wire(c, xc, ty, yc)
                        landing(c, xc, ty)
            for low, high in zip(sorted(gate_ys), sorted(gate_ys)[1:]):
                wire(c, xg, low, high)
            landing(c, xg, track_y[piece.gate])

        # channel tracks and port columns
        for net, (x0, x1) in spans.items():
            ty = track_y[net]
            c.rect(MET2, x0, ty - WIRE / 2, x1, ty + WIRE / 2)
        for net, px in port_x.items():
            ty = track_y[net]
            landing(c, px, ty)
            if net in plan.down:
                wire(c, px, rail_y, ty)
                c.rect(MET1, px - COLUMN / 2, rail_y - 0.16, px + COLUMN / 2, rail_y + 0.16)
                c.square(VIA1, px, rail_y, 0.15)
                risers.append((net, px, rail_y - 0.16, rail_y + 0.16, RISER))
                self.forced_outer.add(net)
            else:
                wire(c, px, ty, top - 0.16)
                c.rect(MET1, px - COLUMN / 2, top - 0.32, px + COLUMN / 2, top)
                c.square(VIA1, px, top - 0.16, 0.15)
                risers.append((net, px, top - 0.32, top, RISER))
                self.forced_inner.add(net)

        # mirrored for side B, then moved to x
        for polygon in scratch.polygons:
            if plan.flipped:
                polygon.mirror((width / 2, 0), (width / 2, 1))
            polygon.translate(x, 0)
            self.canvas.cell.add(polygon)
        for net, xc, bottom, upper, riser_width in risers:
            xc = width - xc if plan.flipped else xc
            self.risers.append((net, snap(x + xc), bottom, upper, riser_width))
        return x + width, top

    def group(self, kind, bulk, islands, x):
        """Islands in a row inside a tap ring, the ring tied to the bulk net."""
        c = self.canvas
        cursor = x + RING_WIDTH + RING_MARGIN
        top = 0.0
        for island in islands:
            left, right = island.extent()
            if self.gate_below(island):
                left = -0.18    # no bar run-out
            origin = cursor - left
            self.island(island, origin, kind)
            cursor = origin + right + ISLAND_GAP
            top = max(top, island.height + BAR_GAP + BAR_HEIGHT + 0.10)
        inner = (x + RING_WIDTH, -ENDCAP - 0.20 - RING_MARGIN,
                 cursor - ISLAND_GAP + RING_MARGIN, top + RING_MARGIN)
        outer = self.ring(kind, inner)
        half = RING_WIDTH / 2

        # bulk contact at the bottom left corner, on the side of the outer band
        tx, ty = outer[0] + half, outer[1] + half
        c.square(MCON, tx, ty, 0.17)
        c.square(MET1, tx, ty, 0.32)
        c.square(VIA1, tx, ty, 0.15)
        self.risers.append((bulk, tx, ty - 0.16, ty + 0.16, RISER))
        extra = 0.18 if kind == "p" else 0.0
        if any(net in self.local for island in islands for net in island.strips + [island.gate]):
            self.quiet.append((x - extra, outer[2] + extra))
        return outer[2] + extra, outer[3]


# ---------------------------------------------------------------- passives
# Poly resistors as series segments of the kit's 0.35 um high-resistance
# poly, joined in first metal, and the MIM capacitor with both plates on met4.

RES_PITCH = 0.83
HEAD = 2.0


def resistor(c, x, y, body, count):
    """Segments standing on y; returns the two end terminals on met1 at the top."""
    def seg(i):
        return x + i * RES_PITCH
    top = y + body + 2 * HEAD + 0.16
    for i in range(count):
        xc = seg(i)
        y0, y1 = y + HEAD + 0.08, y + HEAD + 0.08 + body
        c.rect(POLY, xc - 0.175, y, xc + 0.175, top)
        c.rect(POLYRES, xc - 0.175, y0, xc + 0.175, y1)
        for h0, h1 in ((y0 - HEAD, y0), (y1, y1 + HEAD)):
            c.rect(LICON, xc - 0.095, h0, xc + 0.095, h1)
            c.rect(LI, xc - 0.175, h0 - 0.08, xc + 0.175, h1 + 0.08)
            c.column_of(MCON, 0.17, h0 + 0.01, h1 - 0.02, xc, 0.36)
            c.rect(MET1, xc - 0.125, h0 - 0.055, xc + 0.125, h1 + 0.05)
    c.rect(RPM, seg(0) - 0.635, y - 0.20, seg(count - 1) + 0.635, top + 0.20)
    c.rect(PSDM, seg(0) - 0.285, y - 0.11, seg(count - 1) + 0.285, top + 0.11)
    c.rect(NPC, seg(0) - 0.27, y - 0.095, seg(count - 1) + 0.27, top + 0.095)
    low, high = y + 0.5, top - 0.5
    for i in range(count - 1):
        yj = low if i % 2 == 0 else high
        c.rect(MET1, seg(i) - 0.125, yj - 0.25, seg(i + 1) + 0.125, yj + 0.25)
    return (seg(0), high), (seg(count - 1), high)


def mim(c, x, y, width, length):
    """Capacitor with its lower left capm corner at (x, y); top and bottom plate taps."""
    c.rect(CAPM, x, y, x + width, y + length)
    c.rect(MET3, x - 0.20, y - 0.20, x + width + 1.9, y + length + 0.20)
    c.rect(MET4, x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    for i in range(int((width - 0.6) / 0.4) + 1):
        for j in range(int((length - 0.6) / 0.4) + 1):
            c.square(VIA3, x + 0.4 + i * 0.4, y + 0.4 + j * 0.4, 0.2)
    bottom_x = x + width + 1.2
    c.rect(MET4, bottom_x - 0.25, y, bottom_x + 0.25, y + length)
    c.column_of(VIA3, 0.2, y + 0.2, y + length - 0.2, bottom_x, 0.4)
    return (x + width / 2, y + length - 0.195), (bottom_x, y + length)


def stack_up(c, x, y):
    """met1 pad up to a met4 pad at one point."""
    c.square(MET1, x, y, 0.32)
    c.square(VIA1, x, y, 0.15)
    c.square(MET2, x, y, 0.40)
    c.square(VIA2, x, y, 0.20)
    c.square(MET3, x, y, PAD)
    c.square(VIA3, x, y, 0.20)
    c.square(MET4, x, y, PAD)


# ---------------------------------------------------------------- tracks

POWER_NETS = {"la", "lb", "vdc", "vss"}


def band_lanes(band, spans, space):
    """Met3 lanes of a band from the table, counted outward from the row edge.
    Returns the track of each net as (offset of its centre, width, x0, x1)
    and the height of the half band."""
    lanes = BAND_LANES[band]
    placed = {net: index for index, lane in enumerate(lanes) for net in lane}
    if set(placed) != set(spans):
        raise SystemExit(f"rect_core: lane table of band {band} differs from the drawing: "
                         + " ".join(sorted(set(placed) ^ set(spans))))
    centres, widths, offset = [], [], 0.0
    for lane in lanes:
        width = {POWER_TRACK if net in POWER_NETS else TRACK for net in lane}
        if len(width) != 1:
            raise SystemExit(f"rect_core: lane of {' '.join(lane)} mixes power and signal tracks")
        ordered = sorted(lane, key=lambda net: spans[net][0])
        for left, right in zip(ordered, ordered[1:]):
            if spans[right][0] <= spans[left][1] + 1.0:
                raise SystemExit(f"rect_core: band nets {left} and {right} overlap in one lane")
        widths.append(width.pop())
        centres.append(offset + widths[-1] / 2)
        offset += widths[-1] + space
    tracks = {net: (centres[index], widths[index]) + spans[net] for net, index in placed.items()}
    return tracks, max(0.0, offset - space)


def png(cell, path, scale):
    """Small top view: wells, diffusion, poly and metals as flat colours."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    width, height = int((x1 - x0) * scale) + 1, int((y1 - y0) * scale) + 1
    image = np.full((height, width, 3), 255, dtype=np.uint8)
    colours = [(NWELL, (220, 220, 160)), (DIFF, (120, 200, 120)), (TAP, (120, 160, 120)),
               (POLY, (220, 80, 80)), (POLYRES, (180, 40, 160)), (MET1, (90, 90, 230)),
               (MET2, (200, 120, 40)), (MET3, (40, 170, 190)), (CAPM, (140, 140, 140)),
               (MET4, (110, 60, 150))]
    polygons = cell.get_polygons()
    for layer, colour in colours:
        for polygon in polygons:
            if (polygon.layer, polygon.datatype) != layer:
                continue
            (a, b), (c, d) = polygon.bounding_box()
            i0, i1 = int((a - x0) * scale), int((c - x0) * scale) + 1
            j0, j1 = int((y1 - d) * scale), int((y1 - b) * scale) + 1
            image[j0:j1, i0:i1] = (0.5 * image[j0:j1, i0:i1] + 0.5 * np.array(colour)).astype(np.uint8)
    rows = b"".join(b"\x00" + image[j].tobytes() for j in range(height))

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))
    header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header)
                     + chunk(b"IDAT", zlib.compress(rows, 9)) + chunk(b"IEND", b""))


# ---------------------------------------------------------------- core

def mirrored(columns):
    def flip(groups):
        return [(kind, bulk, [island.mirrored() for island in reversed(islands)])
                for kind, bulk, islands in reversed(groups)]
    return [(flip(upper), flip(lower)) for upper, lower in reversed(columns)]


def main():
    ports, devices = core_devices()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("rect_core")
    lower = Drawing(cell)
    c = lower.canvas

    # The upper row is drawn upside down in a cell of its own and folded over
    # the band at the end, so that its gate bars and risers face the band too.
    flipped = gdstk.Cell("upper")
    upper = Drawing(flipped)

    # columns: side A, return pair, side B mirrored. The switches stand on
    # either side of the return pair, so the tank current loop stays short.
    pair = ("n", "vss", whole(devices, "xn.xn1", power=True) + whole(devices, "xn.xn2", power=True))
    local_a, outer_a, anchor_a, tier_a, columns_a = side_columns(devices, "xa", ports)
    local_b, outer_b, anchor_b, tier_b, columns_b = side_columns(devices, "xb", ports)
    upper.local = local_a | local_b
    upper.forced_outer = outer_a | outer_b
    columns = columns_a + [([], [pair])] + mirrored(columns_b)

    # group tests and widths, the latter from a drawing thrown away
    def railed(group):
        return group[0] != "s" and any(net in upper.local for island in group[2]
                                       for net in island.strips + [island.gate])

    def gap(groups, index):
        if index + 1 < len(groups) and railed(groups[index]) and railed(groups[index + 1]):
            return RAIL_GAP
        return GROUP_GAP

    def anchored(group):
        return group[0] != "s" and any(name in (anchor_a, anchor_b) for island in group[2] for name in island.owner)

    def width(kind, bulk, islands):
        scratch = Drawing(gdstk.Cell("scratch"))
        scratch.local = upper.local
        if kind == "s":
            return scratch.strip(islands[0], 0.0)[0]
        return scratch.group(kind, bulk, islands, 0.0)[0]

    # The shorter row of a column stands at its end nearest the centre. A
    # column with one row only slides under a neighbour that has only the
    # other row, until the logic strip's input end meets the edge of the
    # first stage's well, so that the comparator's first stage stands over
    # the inputs of the strip and cmp stays short.
    x, lower_top, upper_top = 0.0, 0.0, 0.0
    drawn = []
    wells = []                   # x extent of the upper row's wells
    previous = ([], [])
    anchor_left = None
    for index, (upper_groups, lower_groups) in enumerate(columns):
        starts = {"lower": x, "upper": x}
        if upper_groups and lower_groups and index < len(columns_a):
            lengths = {row: sum(width(*group) + gap(groups, number) for number, group in enumerate(groups))
                       for row, groups in (("upper", upper_groups), ("lower", lower_groups))}
            for row in starts:
                starts[row] += max(lengths.values()) - lengths[row]
        elif previous[0] and not previous[1] and lower_groups and not upper_groups and anchor_left is not None:
            starts["lower"] = anchor_left
        elif previous[1] and not previous[0] and upper_groups and not lower_groups:
            ahead = next((number for number, group in enumerate(upper_groups) if anchored(group)), 0)
            starts["upper"] = x - GROUP_GAP - sum(width(*group) + gap(upper_groups, number)
                                                  for number, group in enumerate(upper_groups[:ahead]))
            starts["upper"] -= width(*upper_groups[ahead])
        anchor_left = None
        previous = (upper_groups, lower_groups)
        ends = [x]
        for drawing, groups, row in ((lower, lower_groups, "lower"), (upper, upper_groups, "upper")):
            cursor = starts[row]
            for number, (kind, bulk, islands) in enumerate(groups):
                if anchored((kind, bulk, islands)):
                    anchor_left = cursor
                if kind == "s":
                    right, top = drawing.strip(islands[0], cursor)
                else:
                    right, top = drawing.group(kind, bulk, islands, cursor)
                if drawing is lower:
                    lower_top = max(lower_top, top + (0.18 if kind == "p" else 0.0))
                else:
                    upper_top = max(upper_top, top + (0.18 if kind == "p" else 0.0))
                    if kind == "p":
                        wells.append((cursor - 0.18, right))
                cursor = right + gap(groups, number)
                drawn += [name for island in islands for name in island.owner]
            ends.append(cursor)
        x = max(ends)
    core_right = x - GROUP_GAP

    # tiers: each load upside down beyond the upper rail, its drain near
    # the widest gap between the taps on that rail (the crossing between
    # the first stage's wells), where a stub joins the two rails. The tier
    # moves off the gap only as far as its risers must to clear those of
    # the row, which pass over it to the outer band. Its well and tap
    # implant are merged with those of any group above it, because two
    # wells or implants that close would break the spacing rules.
    upper_bottom = ROW_BOTTOM
    tier_top = ROW_BOTTOM + 0.18 - 0.13         # kit's well to tap spacing
    shift = tier_top + ROW_BOTTOM
    for kind, bulk, islands in tier_a + [(kind, bulk, [island.mirrored() for island in reversed(islands)])
                                         for kind, bulk, islands in reversed(tier_b)]:
        net, = {strip for island in islands for strip in island.strips} & upper.local
        taps = sorted(upper.taps[net])
        gaps = [(right - left, (left + right) / 2) for left, right in zip(taps, taps[1:])]
        stub_x = snap(max(gaps)[1])
        probe = Drawing(gdstk.Cell("probe"))
        probe.local = upper.local
        probe.group(kind, bulk, islands, 0.0)
        others = [(name, xc) for name, xc, *_ in upper.risers]

        def clear(left):
            return all(abs(left + xc - other) > 0.5 for riser, xc, *_ in probe.risers
                       for name, other in others if name != riser)
        steps = sorted((step * 0.05 for step in range(-30, 31)), key=lambda step: (abs(step), step))
        tier_left = next(stub_x - probe.taps[net][0] + step for step in steps
                         if clear(stub_x - probe.taps[net][0] + step))
        tier = Drawing(gdstk.Cell("tier"))
        tier.local = upper.local
        tier_right, top = tier.group(kind, bulk, islands, tier_left)
        tier.taps[net].append(stub_x)
        tier.rails()
        for polygon in tier.canvas.cell.polygons:
            polygon.mirror((0, 0), (1, 0))
            polygon.translate(0, shift)
            flipped.add(polygon)
        upper.risers += [(riser, xc, shift - high, shift - low, riser_width)
                         for riser, xc, low, high, riser_width in tier.risers]
        upper.quiet += tier.quiet
        upper.canvas.rect(MET1, stub_x - RAIL_WIDTH / 2, shift - RAIL_Y - RAIL_WIDTH, stub_x + RAIL_WIDTH / 2,
                          RAIL_Y + RAIL_WIDTH)
        upper.taps[net].append(stub_x)
        for left, right in wells:
            overlap = (max(left, tier_left - 0.18), min(right, tier_right))
            if overlap[0] < overlap[1]:
                upper.canvas.rect(NWELL, overlap[0], tier_top, overlap[1], ROW_BOTTOM)
                upper.canvas.rect(NSDM, overlap[0] + 0.055, tier_top - 0.055, overlap[1] - 0.055, ROW_BOTTOM + 0.055)
        upper_bottom = min(upper_bottom, shift - top - (0.18 if kind == "p" else 0.0))
        drawn += [name for island in islands for name in island.owner]
    lower.rails()
    upper.rails()

    # passives, drawn at y = 0 and moved below the outer band once its
    # height is known
    stubs = []                   # (net, x, y, stacked) met4 riser feet
    below = gdstk.Cell("passives")
    underneath = Canvas(below)
    count = 64
    for side, start, step in (("xa", 0.0, 1), ("xb", core_right, -1)):
        resistors = [side + ".xcmp.xrb", side + ".xdac.xrd"]
        drawn += resistors + [side + ".xcmp.xct"]
        place = start
        parts = []
        for name in resistors:
            device = devices[name]
            body = float(device["params"]["l"]) / count
            width = (count - 1) * RES_PITCH + 1.27
            left = place if step > 0 else place - width
            height = body + 2 * HEAD + 0.16
            first, last = resistor(underneath, left + 0.635, -height, body, count)
            parts.append((device, first, last))
            place += step * (width + 3.0)
        for device, first, last in parts:
            stubs.append((device["nets"][0], first[0], first[1], True))
            stubs.append((device["nets"][1], last[0], last[1], True))
        cap = devices[side + ".xcmp.xct"]
        cap_width, cap_length = float(cap["params"]["w"]), float(cap["params"]["l"])
        cap_left = place if step > 0 else place - cap_width - 2.1
        top_plate, bottom_plate = mim(underneath, cap_left + 0.2, -cap_length - 0.2, cap_width, cap_length)
        stubs.append((cap["nets"][0], top_plate[0], top_plate[1], False))
        stubs.append((cap["nets"][1], bottom_plate[0], bottom_plate[1], False))

    # every device drawn, and every finger of it
    expected = sorted(name for name, device in devices.items() for _ in range(
        int(device["params"].get("nf", 1)) if device["model"].endswith(("fet_01v8", "fet_01v8_lvt")) else 1))
    if sorted(drawn) != expected:
        extra = sorted(set(drawn) ^ set(expected)) or ["finger counts"]
        raise SystemExit("rect_core: drawn devices differ from the netlist: " + " ".join(extra))

    # Short signal nets stay in the inner band between the rows. Supplies,
    # ports, bias and DAC nets run in an outer band beyond each row, so that
    # the inner band and the comparator nodes crossing it stay low.
    whole_span = {}
    for net, xc in [(r[0], r[1]) for r in lower.risers + upper.risers] + [(r[0], r[1]) for r in stubs]:
        x0, x1 = whole_span.get(net, (xc, xc))
        whole_span[net] = (min(x0, xc), max(x1, xc))
    inner = {net for net, (x0, x1) in whole_span.items()
             if x1 - x0 <= INNER_SPAN and net not in POWER_NETS and (net not in ports or net.startswith("gate"))}
    inner = (inner | lower.forced_inner | upper.forced_inner) - lower.forced_outer - upper.forced_outer

    # spans per band: inner low, inner high, outer low, outer high
    spans = {band: {} for band in ("il", "ih", "ol", "oh")}

    def reach(band, net, xc):
        x0, x1 = spans[band].get(net, (xc, xc))
        spans[band][net] = (min(x0, xc), max(x1, xc))

    def band_of(net, row):
        return ("i" if net in inner else "o") + row
    for net, xc, *_ in lower.risers:
        reach(band_of(net, "l"), net, xc)
    for net, xc, *_ in stubs:
        reach(band_of(net, "l"), net, xc)
    for net, xc, *_ in upper.risers:
        reach(band_of(net, "h"), net, xc)
    for port in ports:
        if port in ("la", "lb", "gate_a", "gate_b"):
            continue
        band = "ol" if port in spans["ol"] else "oh"
        if port.startswith("code_a"):
            reach(band, port, 0.0)
        elif port.startswith("code_b"):
            reach(band, port, core_right)
        else:
            reach(band, port, 0.0)
            reach(band, port, core_right)

    # met4 jumpers from the table join a net's tracks in the low and high
    # bands, clear of the passive risers and of one another. Outer-band
    # jumpers, la's among them, also keep clear of the groups that hold a
    # rail and the gaps between them.
    quiet = []
    for a, b in sorted(lower.quiet + upper.quiet):
        if quiet and a < quiet[-1][1] + GROUP_GAP + 0.5:
            quiet[-1] = (quiet[-1][0], max(quiet[-1][1], b))
        else:
            quiet.append((a, b))
    needed = {(net, low, high) for low, high in (("il", "ih"), ("ol", "oh"))
              for net in set(spans[low]) & set(spans[high])}
    if {(net, low, high) for net, _, low, high in JUMPERS} != needed:
        raise SystemExit("rect_core: jumper table differs from the bands")
    jumpers = [(net, snap(xj), low, high) for net, xj, low, high in JUMPERS]
    taken = [xc for _, xc, _, _ in stubs] + [xj for _, xj, _, _ in jumpers]
    for net, xj, low, high in jumpers:
        if sum(abs(xj - other) <= 1.3 for other in taken) > 1 or (
                low != "il" and any(a - 0.5 < xj < b + 0.5 for a, b in quiet)):
            raise SystemExit(f"rect_core: jumper of {net} at {xj:.3f} um is not clear")
        reach(low, net, xj)
        reach(high, net, xj)

    # band heights and the fold of the upper row
    lanes = {band: band_lanes(band, spans[band], space)
             for band, space in (("il", SIGNAL_SPACE), ("ih", SIGNAL_SPACE), ("ol", TRACK_SPACE), ("oh", TRACK_SPACE))}
    low_base = lower_top + BAND_GAP
    high_base = low_base + lanes["il"][1] + BAND_GAP + lanes["ih"][1]
    fold = snap(high_base + BAND_GAP + upper_top)
    outer_low = ROW_BOTTOM - 1.5
    outer_high = fold - upper_bottom + 1.5
    place = {"il": lambda off: low_base + off, "ih": lambda off: high_base - off,
             "ol": lambda off: outer_low - off, "oh": lambda off: outer_high + off}
    tracks = {band: {net: (snap(place[band](off)), width, x0, x1)
                     for net, (off, width, x0, x1) in lanes[band][0].items()} for band in lanes}
    for band in tracks:
        for net, (y, width, x0, x1) in tracks[band].items():
            c.rect(MET3, x0 - 0.35, y - width / 2, x1 + 0.35, y + width / 2)

    # passives below the outer band
    shift = snap(outer_low - lanes["ol"][1] - 2.5)
    for polygon in below.polygons:
        polygon.translate(0, shift)
        cell.add(polygon)
    stubs = [(net, xc, y0 + shift, stacked) for net, xc, y0, stacked in stubs]

    # met2 risers from both rows, toward the band of their net
    for drawing, row, local in ((lower, "l", lambda y: y), (upper, "h", lambda y: fold - y)):
        for net, xc, bottom, top, width in drawing.risers:
            y, track_width = tracks[band_of(net, row)][net][:2]
            y = local(y)
            if y > top:
                drawing.canvas.rect(MET2, xc - width / 2, bottom, xc + width / 2, y + track_width / 2 - 0.015)
            else:
                drawing.canvas.rect(MET2, xc - width / 2, y - track_width / 2 + 0.015, xc + width / 2, top)
            drawing.canvas.column_of(VIA2, 0.2, y - track_width / 2 + 0.065, y + track_width / 2 - 0.065, xc, 0.4)

    # met4 risers from the passives and jumpers between bands
    for net, xc, y0, stacked in stubs:
        y, track_width = tracks[band_of(net, "l")][net][:2]
        if stacked:
            stack_up(c, xc, y0)
        c.rect(MET4, xc - 0.2, y0 - 0.2, xc + 0.2, y + track_width / 2)
        c.column_of(VIA3, 0.2, y - track_width / 2 + 0.06, y + track_width / 2 - 0.06, xc, 0.4)
    for net, xj, low, high in jumpers:
        (y0, w0), (y1, w1) = tracks[low][net][:2], tracks[high][net][:2]
        c.rect(MET4, xj - 0.2, y0 - w0 / 2, xj + 0.2, y1 + w1 / 2)
        c.column_of(VIA3, 0.2, y0 - w0 / 2 + 0.06, y0 + w0 / 2 - 0.06, xj, 0.4)
        c.column_of(VIA3, 0.2, y1 - w1 / 2 + 0.06, y1 + w1 / 2 - 0.06, xj, 0.4)

    # fold the upper row over the band
    for polygon in flipped.polygons:
        polygon.mirror((0, 0), (1, 0))
        polygon.translate(0, fold)
        cell.add(polygon)

    # port labels on their tracks
    for port in ports:
        for band in ("ol", "oh", "il", "ih"):
            if port in tracks[band]:
                y, width, x0, x1 = tracks[band][port]
                c.label(MET3, port, x0, y)
                break

    GDS_OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS_OUT)
    (x0, y0), (x1, y1) = cell.bounding_box()
    png(cell, PNG_OUT, 2.0)
    print(f"rect_core  {x1 - x0:.1f} x {y1 - y0:.1f} um  area {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    sys.exit(main())
