# sink and ota of tautbias, drawn with the kit's PCells
# klayout -zz -r layout/core.py  (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout)

import os

import pya

# sink sizes from cells/sink.sp: total width, length, fingers (um)
SINK = {
    "m1": (131, 1, 14), "m1a": (131, 1, 14), "m1b": (46.8, 1, 5), "m1c": (140.4, 1, 15),
    "m2": (450, 0.5, 45), "m3": (450, 0.5, 45),
    "cl0": (4, 0.5, 1), "cl1": (1, 0.5, 1), "cl2": (1, 0.5, 1), "cl3": (1, 0.5, 1), "pre": (4, 0.5, 1),
    "ka1": (20, 0.5, 2), "ka2": (20, 0.5, 2),
}
SINK_RES = {"rka": (1, 7.4)}
SINK_GATES = {"m1": "VSINK", "m1a": "TAP1", "m1b": "TAP2", "m1c": "TAP3"}
SINK_AMPS = 6e-3   # full scale that the source, drain and output metal carry
BUS = 6.0          # width of those buses, Metal3 and Metal4 together
KELVIN = 2.0       # width of the SOURCE strap, Metal3 and Metal4

# OTA sizes from cells/ota.sp: total width, length, fingers (um)
OTA = {
    "p0": (10, 2, 1), "pts": (10, 0.5, 1), "pt": (30, 2, 3), "keep": (2, 0.5, 1),
    "p1": (240, 1.5, 20), "p2": (240, 1.5, 20),
    "na": (44, 2, 4), "nb": (44, 2, 4), "nas": (10, 0.5, 1), "nbs": (10, 0.5, 1),
    "nca": (20, 1, 2), "ncb": (20, 1, 2),
    "pa": (30, 2, 3), "pb": (30, 2, 3), "pca": (20, 0.5, 2), "pcb": (20, 0.5, 2),
    "pbn": (5, 2, 1), "nbn": (10, 2, 1), "pcns": (4, 0.5, 1), "pcn": (10, 2, 1), "ncn": (10, 0.5, 1),
    "pcp": (2.4, 1, 1), "ncp": (20, 2, 1), "ncps": (4, 0.5, 1),
}
OTA_RES = {"ra": (2, 70, 2), "rb": (2, 70, 2), "rbn": (0.5, 77, 2), "rcn": (1, 188, 4), "rcp": (1, 77, 2)}  # w, l, segments
OTA_CAP = 44.7  # cmim side

OUT_DIR = os.environ.get("GDS_DIR", "build/gds")
PNG_DIR = os.environ.get("PNG_DIR", "doc")

# kit layers (GDS layer, datatype)
L = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "sub": (40, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2), "tm1": (126, 2)}
METALS = ["m1", "m2", "m3", "m4", "m5"]

# sheet and via resistance, libs.tech/parasitics/itf/sg13g2_typ.itf (RPSQ, RPV)
SHEET = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "tm1": 0.018}
VIA_OHM = {"cont": 17.0, "v1": 9.0, "v2": 9.0, "v3": 9.0, "v4": 9.0, "tv1": 2.2}

# current density, libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef (DCCURRENTDENSITY AVERAGE)
J_MA_UM = {"m1": 1.0, "m2": 2.0, "m3": 2.0, "m4": 2.0, "m5": 2.0, "tm1": 15.0}
VIA_MA = 0.4

GRID = 0.005
LINE = 0.5   # width of a plain signal strap
GAP = 0.4    # strap to strap


def snap(value):
    return round(value / GRID) * GRID


class Block:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.name = name
        self.top = self.layout.create_cell(name)
        self.variants = {}
        self.lines = {}   # net -> list of (layer, box) straps that a trunk may land on

    def box(self, layer, x1, y1, x2, y2):
        lay = self.layout.layer(*L[layer]) if layer in L else self.layout.layer(*layer)
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(lay).insert(box)
        return box

    def pcell(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.variants[key]
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
        return cell

    def cuts(self, via, x1, y1, x2, y2, size=0.19, space=0.29, margin=0.05):
        """An array of cuts inside the box, its outer cuts margin from the edge."""
        cuts = []
        nx = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
        ny = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
        x0 = (x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2
        y0 = (y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                cuts.append(self.box(via, x, y, x + size, y + size))
        return len(cuts)

    def stack(self, lower, upper, x1, y1, x2, y2):
        """Vias from metal lower to metal upper over one box, with a pad on each metal between."""
        first, last = METALS.index(lower), METALS.index(upper)
        count = None
        for level in range(first, last):
            via = "v%d" % (level + 1)
            n = self.cuts(via, x1, y1, x2, y2)
            count = n if count is None else min(count, n)
            if level > first:
                self.box(METALS[level], x1, y1, x2, y2)
        return count

    def label(self, metal, net, box):
        self.box(PIN[metal], box.left, box.bottom, box.right, box.top)
        lay = self.layout.layer(*PIN[metal])
        self.top.shapes(lay).insert(pya.DText(net, pya.DTrans(box.center().x, box.center().y)))

    def write(self):
        os.makedirs(OUT_DIR, exist_ok=True)
        path = os.path.join(OUT_DIR, self.name + ".gds")
        self.layout.write(path)
        return path


class Row:
    """Devices side by side on one baseline. Gates and resistor heads come out upwards on
    Metal1 to Metal2 straps above the row, diffusions, ties and resistor feet downwards on
    Metal2 to Metal3 straps below it. A terminal joins every strap named after its net,
    and a strap named NET.kind only the terminals that name it in full."""

    def __init__(self, block, y, x=0.0):
        self.block, self.y, self.x = block, y, x
        self.up, self.down = [], []
        self.height = 0.0
        self.parts = []
        self.links = {}

    def skip(self, distance):
        self.x += distance

    def fingers(self, model, w, l, gates, nets):
        """Single-finger PCells sharing one diffusion at the PCell's pitch: nets[i] and
        nets[i + 1] lie either side of gates[i]. A gate named "tie" is a dummy strapped
        to the diffusion outside it."""
        b, y = self.block, self.y
        pitch = l + 0.38
        x0 = self.x
        for i, gate in enumerate(gates):
            cell = b.pcell(model, x0 + i * pitch, y, w="%gu" % w, l="%gu" % l, ng="1")
            gx = x0 + i * pitch + 0.34
            b.box("poly", gx, y + w, gx + l, y + w + 0.6)
            count = max(1, int((l - 0.14 + 0.18) // 0.34))
            cx = gx + l / 2 - (count * 0.16 + (count - 1) * 0.18) / 2
            for k in range(count):
                b.box("cont", cx + k * 0.34, y + w + 0.37, cx + k * 0.34 + 0.16, y + w + 0.53)
            b.box("m1", gx, y + w + 0.32, gx + l, y + w + 0.58)
            if gate == "tie":
                sx = x0 + (0 if i == 0 else i + 1) * pitch + 0.15
                b.box("m1", min(sx - 0.13, gx), y + w + 0.32, max(sx + 0.13, gx + l), y + w + 0.58)
                b.box("m1", sx - 0.13, y + w - 0.1, sx + 0.13, y + w + 0.58)
            else:
                self.up.append((gx + l / 2 - 0.15, gx + l / 2 + 0.15, gate, y + w + 0.32))
        contacts = sum(1 for _ in cell.begin_shapes_rec(b.layout.layer(*L["cont"]))) // 2
        for j, net in enumerate(nets):
            sx = x0 + j * pitch + 0.15
            b.box("m1", sx - 0.13, y, sx + 0.13, y + w)
            self.down.append((sx - 0.13, sx + 0.13, net, y + w, pitch - 0.3, contacts))
        x1 = x0 + (len(gates) - 1) * pitch + l + 0.68
        self.parts.append((x0, x1, w, "mos"))
        self.height = max(self.height, w + 0.6)
        self.x = x1 + 1.0
        return x0, x1

    def tap(self, net, w, well):
        """Substrate or well tie: one column of contacts."""
        b, y, x0 = self.block, self.y, self.x
        b.box("activ", x0, y, x0 + 0.5, y + w)
        if not well:
            b.box("psd", x0 - 0.18, y - 0.18, x0 + 0.68, y + w + 0.18)
            b.box("sub", x0, y, x0 + 0.5, y + w)
        b.cuts("cont", x0, y, x0 + 0.5, y + w, size=0.16, space=0.18, margin=0.17)
        b.box("m1", x0 + 0.12, y + 0.02, x0 + 0.38, y + w - 0.02)
        self.down.append((x0 + 0.12, x0 + 0.38, net, y + w - 0.02, 0.8, 0))
        self.parts.append((x0, x0 + 0.5, w, "tap"))
        self.height = max(self.height, w)
        self.x = x0 + 1.5

    def resistor(self, w, l, bottom, top):
        b, y, x0 = self.block, self.y, self.x
        b.pcell("rppd", x0, y + 0.43, w="%gu" % w, l="%gu" % l, b="0")
        b.box("m1", x0 + 0.02, y, x0 + w - 0.02, y + 0.3)
        b.box("m1", x0 + 0.02, y + l + 0.56, x0 + w - 0.02, y + l + 0.86)
        cx = x0 + w / 2
        self.down.append((cx - 0.13, cx + 0.13, bottom, y + 0.3, 0.26, 0))
        self.up.append((cx - 0.15, cx + 0.15, top, y + l + 0.56))
        self.height = max(self.height, l + 0.86)
        self.x = x0 + w + 1.2

    def straps(self, up, down, widths=None, channel=None, stub=0.26, double=()):
        """Metal2 straps above the row, Metal3 straps below it (Metal4 on top too for
        those in double), each running over the terminals that it joins."""
        b = self.block
        widths, channel = widths or {}, channel or {}
        place = {}
        y = self.y + self.height + 0.8
        for name in up:
            place["up", name] = (y, y + widths.get(name, LINE))
            y += widths.get(name, LINE) + GAP
        self.top_edge = y
        y = self.y - 0.8
        for name in down:
            place["down", name] = (y - widths.get(name, LINE), y)
            y -= widths.get(name, LINE) + GAP
        self.bottom_edge = y

        def joined(net, names):
            return [n for n in names if n == net or n.split(".")[0] == net]

        spans = {}
        for x1, x2, net, yt in self.up:
            hits = joined(net, up)
            b.box("m1", x1, yt, x2, max(place["up", n][1] for n in hits))
            for n in hits:
                ly1, ly2 = place["up", n]
                b.cuts("v1", x1, ly1, x2, ly2)
                spans.setdefault(("m2", n), []).extend([x1, x2])
        for x1, x2, net, yt, room, contacts in self.down:
            hits = joined(net, down)
            cx, half = (x1 + x2) / 2, max(x2 - x1, min(stub, room)) / 2
            bottom = self.y + 0.05 if yt - self.y > 0.4 else yt - 0.29
            v1 = b.cuts("v1", x1, bottom, x2, yt - 0.05)
            b.box("m2", cx - half, min(place["down", n][0] for n in hits), cx + half, yt)
            for n in hits:
                ly1, ly2 = place["down", n]
                v2 = b.cuts("v2", cx - half, ly1, cx + half, ly2)
                spans.setdefault(("m3", n), []).extend([cx - half, cx + half])
                self.links.setdefault(n, []).append(
                    {"x": cx, "contacts": contacts, "v1": v1, "v2": v2, "stub": yt - (ly1 + ly2) / 2, "width": 2 * half})
        for (metal, name), xs in spans.items():
            x2 = max(max(xs), channel[name] + 1.0) if name in channel else max(xs)
            strap = b.box(metal, min(xs) - 0.1, place["up" if metal == "m2" else "down", name][0], x2,
                          place["up" if metal == "m2" else "down", name][1])
            if name in double:
                b.box("m4", strap.left, strap.bottom, strap.right, strap.top)
                b.cuts("v3", strap.left, strap.bottom, strap.right, strap.top)
            b.lines.setdefault(name, []).append((metal, strap))

    def cover(self, nwell):
        """Thick oxide over the row, and a tie along its foot, so that no diffusion lies
        more than 20 um from a tie (LU.a, LU.b). A pMOS row also gets its well."""
        b, y = self.block, self.y
        x1 = min(a for a, _, _, _ in self.parts) - 1.0
        x2 = max(a for _, a, _, _ in self.parts) + 1.0
        top = max(w for _, _, w, _ in self.parts)
        taps = [(a, c) for a, c, _, kind in self.parts if kind == "tap"]
        left, right = taps[0][0], taps[-1][1]
        b.box("activ", left, y - 1.5, right, y - 1.0)
        b.box("m1", left + 0.12, y - 1.5, right - 0.12, y - 1.0)
        b.cuts("cont", left + 0.5, y - 1.5, right - 0.5, y - 1.0, size=0.16, space=0.34, margin=0.17)
        for a, c in taps:
            b.box("activ", a, y - 1.5, c, y)
            b.box("m1", a + 0.12, y - 1.5, c - 0.12, y + 0.02)
        if nwell:
            b.box("nwell", x1, y - 2.2, x2, y + top + 1.0)
        else:
            b.box("psd", left - 0.18, y - 1.68, right + 0.18, y - 0.82)
            b.box("sub", left, y - 1.5, right, y - 1.0)
            for a, c in taps:
                b.box("psd", a - 0.18, y - 1.68, c + 0.18, y)
        b.box("tgo", x1, y - 2.2, x2, y + top + 1.0)


def trunk(block, net, x, width=0.6, extra=()):
    """Vertical Metal4 strap over every strap of the net."""
    boxes = [s for _, s in block.lines[net]] + list(extra)
    y1, y2 = min(s.bottom for s in boxes), max(s.top for s in boxes)
    y2 = max(y2, y1 + 3.0)
    t = block.box("m4", x, y1, x + width, y2)
    for metal, s in block.lines[net]:
        block.stack(metal, "m4", x, s.bottom, x + width, s.top)
    return t


def strap_depth(nets):
    return len(nets) * (LINE + GAP) + 0.8


def pins(block, trunks, ports):
    for net in ports:
        t = trunks[net]
        block.label("m4", net, pya.DBox(t.left, t.top - 2.0, t.right, t.top))


def build_ota():
    b = Block("ota")

    def finger(name, draw=None):
        w, l, ng = OTA[name]
        ng = draw or ng
        return w / ng, l

    rows = []
    up_n = ["vbn", "sa", "EN", "vcn", "ENB"]
    down_n = ["VSS", "sa", "sb", "fa", "fb", "qa", "qb", "xa", "OUT", "tail", "vbn", "sbn", "vcn", "scn", "scp", "vcp", "qcp"]
    y = strap_depth(down_n)
    n = Row(b, y)
    wa, la = finger("na")
    n.tap("VSS", wa, False)
    # folding sinks: A B B A, shorted dummies at the ends
    n.fingers("nmosHV", wa, la, ["sa", "vbn", "vbn"], ["sa", "sa", "fa", "sa"])
    n.fingers("nmosHV", wa, la, ["vbn"] * 4, ["sb", "fb", "sb", "fb", "sb"])
    n.fingers("nmosHV", wa, la, ["vbn", "vbn", "sa"], ["sa", "fa", "sa", "sa"])
    n.tap("VSS", wa, False)
    n.fingers("nmosHV", *finger("nas"), ["EN", "EN"], ["qa", "VSS", "qb"])
    n.fingers("nmosHV", *finger("nca"), ["vcn", "vcn"], ["fa", "xa", "fa"])
    n.fingers("nmosHV", *finger("ncb"), ["vcn", "vcn"], ["fb", "OUT", "fb"])
    n.fingers("nmosHV", *finger("keep"), ["ENB"], ["tail", "vbn"])
    n.fingers("nmosHV", *finger("nbn"), ["vbn"], ["vbn", "sbn"])
    n.fingers("nmosHV", *finger("ncn"), ["vcn"], ["vcn", "scn"])
    # two 10 um fingers in parallel for the 20 um device
    n.fingers("nmosHV", *finger("ncp", 2), ["vbn", "vbn"], ["scp", "vcp", "scp"])
    n.fingers("nmosHV", *finger("ncps"), ["EN"], ["qcp", "VSS"])
    n.tap("VSS", wa, False)
    n.cover(False)
    rows.append((n, up_n, down_n))

    # resistors, split into equal straight segments in series
    up_r = ["ra_m", "rb_m", "rbn_m", "rcp_m", "rcn_1", "rcn_3"]
    down_r = ["sa", "sb", "qa", "qb", "sbn", "VSS", "scp", "qcp", "scn", "rcn_2"]
    y = n.y + n.height + strap_depth(up_n) + 2.0 + strap_depth(down_r)
    r = Row(b, y)
    w, l, k = OTA_RES["ra"]
    for bottom, top in (("sa", "ra_m"), ("sb", "rb_m"), ("qb", "rb_m"), ("qa", "ra_m")):
        r.resistor(w, l / k, bottom, top)
    w, l, k = OTA_RES["rbn"]
    r.resistor(w, l / k, "sbn", "rbn_m")
    r.resistor(w, l / k, "VSS", "rbn_m")
    w, l, k = OTA_RES["rcp"]
    r.resistor(w, l / k, "scp", "rcp_m")
    r.resistor(w, l / k, "qcp", "rcp_m")
    w, l, k = OTA_RES["rcn"]
    for bottom, top in (("scn", "rcn_1"), ("rcn_2", "rcn_1"), ("rcn_2", "rcn_3"), ("VSS", "rcn_3")):
        r.resistor(w, l / k, bottom, top)
    rows.append((r, up_r, down_r))

    up_p = ["IBIAS", "ENB", "xa", "pa", "pb", "vcp"]
    down_p = ["VDD", "IBIAS", "vbn", "tails", "tail", "pa", "pb", "xa", "OUT", "pcns", "vcn", "vcp"]
    y = r.y + r.height + strap_depth(up_r) + 2.0 + strap_depth(down_p)
    p = Row(b, y)
    wm, lm = finger("pa")
    p.tap("VDD", wm, True)
    p.fingers("pmosHV", *finger("p0"), ["IBIAS"], ["VDD", "IBIAS"])
    p.fingers("pmosHV", *finger("pbn"), ["IBIAS"], ["VDD", "vbn"])
    p.fingers("pmosHV", *finger("pts"), ["ENB"], ["VDD", "tails"])
    p.fingers("pmosHV", *finger("pt"), ["IBIAS"] * 3, ["tails", "tail", "tails", "tail"])
    # top mirror: A B B A A B, shorted dummies at the ends
    p.fingers("pmosHV", wm, lm, ["pa"] + ["xa"] * 6 + ["pb"], ["pa", "pa", "VDD", "pb", "VDD", "pa", "VDD", "pb", "pb"])
    p.fingers("pmosHV", *finger("pca"), ["vcp", "vcp"], ["pa", "xa", "pa"])
    p.fingers("pmosHV", *finger("pcb"), ["vcp", "vcp"], ["pb", "OUT", "pb"])
    p.fingers("pmosHV", *finger("pcns"), ["ENB"], ["VDD", "pcns"])
    p.fingers("pmosHV", *finger("pcn"), ["IBIAS"], ["pcns", "vcn"])
    p.fingers("pmosHV", *finger("pcp"), ["vcp"], ["VDD", "vcp"])
    p.tap("VDD", wm, True)
    p.cover(True)
    rows.append((p, up_p, down_p))

    # input pair: two rows in common centroid, in a well of its own on the tail
    up_i = ["INP", "INM", "tail"]
    down_i = ["tail", "fa", "fb"]
    wi, li = finger("p1")
    y = p.y + p.height + strap_depth(up_p) + 3.0 + strap_depth(down_i)
    for pattern in ("ABBAABBAAB", "BAABBAABBA"):
        q = Row(b, y)
        q.tap("tail", wi, True)
        gates, nets = ["tail"], ["tail", "tail"]
        for unit in pattern:
            gates += ["INP" if unit == "A" else "INM"] * 2
            nets += ["fa" if unit == "A" else "fb", "tail"]
        gates.append("tail")
        nets.append("tail")
        q.fingers("pmosHV", wi, li, gates, nets)
        q.tap("tail", wi, True)
        q.cover(True)
        rows.append((q, up_i, down_i))
        y = q.y + q.height + strap_depth(up_i) + 1.0 + strap_depth(down_i)

    ports = ["INP", "INM", "OUT", "IBIAS", "EN", "ENB", "VDD", "VSS"]
    right = max(row.x for row, _, _ in rows) + 2.0
    # the nets of each strap are known before they are drawn
    for row, up, down in rows:
        for net in up + down:
            b.lines.setdefault(net, [])
    counts = {}
    for row, up, down in rows:
        for net in up + down:
            counts[net] = counts.get(net, 0) + 1
    order = ["OUT", "INM", "INP", "IBIAS", "EN", "ENB", "VSS", "VDD", "tail"]
    shared = sorted([n for n in counts if counts[n] > 1 or n in ports], key=lambda n: (n in order, order.index(n) if n in order else 0, n))
    xs = {net: right + i * (0.6 + GAP) for i, net in enumerate(shared)}
    for row, up, down in rows:
        row.straps(up, down, channel=xs)

    # tail capacitor right of the trunks: bottom plate (Metal5) on VDD, top plate on tail
    side = OTA_CAP
    cx = max(xs.values()) + 4.0
    cy = rows[-1][0].y - side / 2
    b.pcell("cmim", cx, cy, w="%gu" % side, l="%gu" % side)
    vdd_tap = b.box("m5", xs["VDD"], cy - 0.6, cx, cy + 4.0)
    tail_pad = b.box("m5", xs["tail"] - 1.0, cy + side - 4.0, xs["tail"] + 1.6, cy + side + 1.5)
    b.box("tm1", xs["tail"] - 1.0, cy + side - 2.0, cx + 2.0, cy + side + 1.5)
    b.cuts("tv1", xs["tail"] - 1.0, cy + side - 2.0, xs["tail"] + 1.6, cy + side + 1.5, size=0.42, space=0.42, margin=0.42)
    b.box("m4", xs["VDD"], vdd_tap.bottom, xs["VDD"] + 0.6, vdd_tap.top)
    b.cuts("v4", xs["VDD"], vdd_tap.bottom, xs["VDD"] + 0.6, vdd_tap.top)
    b.box("m4", xs["tail"], tail_pad.bottom, xs["tail"] + 0.6, tail_pad.top)
    b.cuts("v4", xs["tail"], tail_pad.bottom, xs["tail"] + 0.6, tail_pad.top)
    extra = {"VDD": [vdd_tap], "tail": [tail_pad]}

    trunks = {net: trunk(b, net, x, extra=extra.get(net, ())) for net, x in xs.items()}
    pins(b, trunks, ports)
    return b


def interleave(counts):
    """Finger order for devices sharing one row: each half spread evenly, the right half
    the mirror of the left, odd fingers in the middle, so every centroid sits at the centre."""
    half = {d: n // 2 for d, n in counts.items()}
    total = sum(half.values())
    placed = {d: 0 for d in counts}
    left = []
    for k in range(total):
        d = max(half, key=lambda d: (half[d] * (k + 1) / total - placed[d], half[d]))
        placed[d] += 1
        left.append(d)
    middle = [d for d, n in counts.items() if n % 2]
    return left + middle + left[::-1]


def bus_ohm(metal_sheet, width, taps, exits):
    """Mean drop over the taps, per amp, of a strap that collects equal currents at taps
    (x positions) and delivers them to exits (x positions, equal shares)."""
    points = sorted([(x, 1.0 / len(taps)) for x in taps] + [(x, -1.0 / len(exits)) for x in exits])
    volts, current, last, at = 0.0, 0.0, points[0][0], {}
    for x, share in points:
        volts += current * metal_sheet * (x - last) / width
        at.setdefault(x, volts)
        current += share
        last = x
    return abs(sum(at[x] for x in taps) / len(taps) - sum(at[x] for x in exits) / len(exits))


def riser_ohm(links):
    """Contacts, Via1, Metal2 stub and Via2 of each diffusion, all in parallel."""
    one = [VIA_OHM["cont"] / k["contacts"] + VIA_OHM["v1"] / k["v1"] + SHEET["m2"] * k["stub"] / k["width"]
           + VIA_OHM["v2"] / k["v2"] for k in links]
    return 1.0 / sum(1.0 / r for r in one)


def density(name, links, amps, width, layers):
    """Worst use of the kit's current limits on one bus: its straps and each riser, taking
    a diffusion inside the row to carry twice the share of one at the end."""
    share = amps * 1e3 / (len(links) - 0.5)
    use = {
        "bus": amps * 1e3 / layers / width / J_MA_UM["m3"],
        "Metal2 riser": max(share / k["width"] / J_MA_UM["m2"] for k in links),
        "Via1": max(share / k["v1"] / VIA_MA for k in links),
        "Via2": max(share / k["v2"] / VIA_MA for k in links),
    }
    worst = max(use, key=use.get)
    print("  %-12s %4.0f%% of the limit, at the %s" % (name, 100 * use[worst], worst))
    if use[worst] > 1:
        raise SystemExit("%s carries more than the kit allows" % name)


def build_sink():
    b = Block("sink")
    widths = {d: SINK[d][0] / SINK[d][2] for d in SINK_GATES}
    finger = round(sum(widths.values()) / len(widths), 2)
    if max(abs(w / finger - 1) for w in widths.values()) > 0.005:
        raise SystemExit("M1 and M1A..C need one finger width for the shared row: %s" % widths)
    length = SINK["m1"][1]

    up = ["VSINK", "TAP1", "TAP2", "TAP3", "VPASS", "VCAS", "EN_DRIVEB", "EN_OTA", "EN_OTAB", "VSS"]
    down = ["DRAIN", "SOURCE", "mid", "DRAIN.bus", "SOURCE.bus", "OUT",
            "VSS", "VSINK", "TAP1", "TAP2", "TAP3", "VPASS", "VPRE", "ka1", "ka2"]
    # The VLOW resistor and the DAC string return through the SOURCE strap, so it is
    # wide and doubled on Metal4, and its port sits at its middle.
    wide = {"DRAIN.bus": BUS, "SOURCE.bus": BUS, "OUT": BUS, "SOURCE": KELVIN}
    row = Row(b, sum(wide.get(n, LINE) + GAP for n in down) + 0.8)
    row.tap("VSS", finger, False)

    # M1 with its linearizers in one diffusion, sources and drains alternating
    order = interleave({d: SINK[d][2] for d in SINK_GATES})
    gates = ["tie"] + [SINK_GATES[d] for d in order] + ["tie"]
    nets = ["SOURCE" if j % 2 == 0 else "DRAIN" for j in range(len(order) + 1)]
    nets = [nets[0]] + nets + [nets[-1]]
    m1_left, m1_right = row.fingers("nmosHV", finger, length, gates, nets)
    row.tap("VSS", finger, False)

    # M2 and M3 in series, sharing the diffusion between them
    w2, l2, n2 = SINK["m2"]
    cycle_nets, cycle_gates = ["DRAIN.bus", "mid", "OUT", "mid"], ["VPASS", "VCAS", "VCAS", "VPASS"]
    gates = [cycle_gates[i % 4] for i in range(2 * n2)]
    nets = [cycle_nets[j % 4] for j in range(2 * n2 + 1)]
    m2_left, m2_right = row.fingers("nmosHV", w2 / n2, l2, ["tie"] + gates + ["tie"], [nets[0]] + nets + [nets[-1]])
    row.tap("VSS", finger, False)

    # clamps, precharge and keep-alive
    row.fingers("nmosHV", SINK["cl1"][0], SINK["cl1"][1], ["EN_DRIVEB"] * 2, ["TAP1", "VSS", "TAP2"])
    row.fingers("nmosHV", SINK["cl3"][0], SINK["cl3"][1], ["EN_DRIVEB"], ["TAP3", "VSS"])
    row.fingers("nmosHV", SINK["cl0"][0], SINK["cl0"][1], ["EN_DRIVEB"], ["VSINK", "VSS"])
    row.fingers("nmosHV", SINK["pre"][0], SINK["pre"][1], ["EN_OTAB"], ["VPASS", "VPRE"])
    wk, lk, nk = SINK["ka1"]
    row.fingers("nmosHV", wk / nk, lk, ["EN_OTA"] * 2 + ["EN_DRIVEB"] * 2, ["ka1", "DRAIN.bus", "ka1", "ka2", "ka1"])
    row.tap("VSS", finger, False)
    row.cover(False)
    row.skip(1.5)
    row.resistor(*SINK_RES["rka"], "ka2", "VSS")

    channel_x = row.x + 1.0
    shared = ["VSINK", "TAP1", "TAP2", "TAP3", "VPASS", "VSS"]
    xs = {net: channel_x + i * (0.6 + GAP) for i, net in enumerate(shared)}
    row.straps(up, down, widths=wide, channel=xs, stub=0.8, double=wide)
    print("sink: M1 row, left to right:", " ".join(order))
    for net, x in xs.items():
        trunk(b, net, x)

    # ports: the Kelvin straps carry DRAIN and SOURCE, the output bus OUT at its far end
    def strap(name):
        return b.lines[name][0]

    for name in ["DRAIN", "SOURCE"]:
        metal, box = strap(name)
        middle = (m1_left + m1_right) / 2
        b.label(metal, name, pya.DBox(middle - 1.0, box.bottom, middle + 1.0, box.top))
    for name in ["VCAS", "VPRE", "EN_DRIVEB", "EN_OTA", "EN_OTAB", "OUT"]:
        metal, box = strap(name)
        b.label(metal, name.split(".")[0], pya.DBox(max(box.left, box.right - 2.0), box.bottom, box.right, box.top))
    for net in shared:
        metal, box = strap(net)
        b.label(metal, net, pya.DBox(box.left, box.bottom, min(box.right, box.left + 2.0), box.top))

    # EN_DRIVE is a port of the schematic that no device inside uses
    spare = b.box("m2", channel_x - 3.0, row.top_edge + 0.5, channel_x - 1.0, row.top_edge + 1.0)
    b.label("m2", "EN_DRIVE", spare)

    # metal resistance of the drawn buses, outside the Kelvin taps
    sheet = 1.0 / (1.0 / SHEET["m3"] + 1.0 / SHEET["m4"])
    m1_source = row.links["SOURCE.bus"]
    m1_drain = [k for k in row.links["DRAIN.bus"] if m1_left <= k["x"] <= m1_right]
    m2_source = [k for k in row.links["DRAIN.bus"] if m2_left <= k["x"] <= m2_right]
    m3_drain = row.links["OUT"]
    kelvin = row.links["SOURCE"]
    source_end, out_end = strap("SOURCE.bus")[1].left, strap("OUT")[1].right - 1.0
    middle = (m1_left + m1_right) / 2
    figures = {
        "source bus": riser_ohm(m1_source) + bus_ohm(sheet, BUS, [k["x"] for k in m1_source], [source_end]),
        "drain bus": riser_ohm(m1_drain) + riser_ohm(m2_source)
        + bus_ohm(sheet, BUS, [k["x"] for k in m1_drain], [k["x"] for k in m2_source]),
        "output bus": riser_ohm(m3_drain) + bus_ohm(sheet, BUS, [k["x"] for k in m3_drain], [out_end]),
        "SOURCE strap": riser_ohm(kelvin) + bus_ohm(sheet, KELVIN, [k["x"] for k in kelvin], [middle]),
        "DRAIN strap": SHEET["m3"] * strap("DRAIN")[1].width() / LINE,
    }
    print("sink metal, mean drop per amp from the fingers (ohm):")
    for name, ohm in figures.items():
        print("  %-12s %.3f" % (name, ohm))
    print("sink metal at %.0f mA:" % (SINK_AMPS * 1e3))
    density("source bus", m1_source, SINK_AMPS, BUS, 2)
    density("drain bus", m1_drain, SINK_AMPS, BUS, 2)
    density("output bus", m3_drain, SINK_AMPS, BUS, 2)
    return b


def picture(gds, name):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    width = 1200
    height = int(width * box.height() / box.width()) + 40
    path = os.path.join(PNG_DIR, "layout_%s.png" % name)
    view.save_image(path, width, min(height, 1200))
    return path


def main():
    for build in (build_ota, build_sink):
        block = build()
        gds = block.write()
        print("wrote", gds, "and", picture(gds, block.name))


main()
