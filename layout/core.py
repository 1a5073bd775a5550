# sink and ota of tautbias, drawn with the kit's PCells
# klayout -zz -r layout/core.py  (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout)

import os

import pya

# sink sizes from cells/sink.sp: total width, length, fingers (um)
SINK = {
    "m1": (131, 1, 14), "m1a": (131, 1, 14), "m1b": (46.8, 1, 5), "m1c": (140.4, 1, 15),
    "m2": (1920, 0.5, 64), "m3": (480, 0.5, 16),
    "cl0": (4, 0.5, 1), "cl1": (1, 0.5, 1), "cl2": (1, 0.5, 1), "cl3": (1, 0.5, 1), "pre": (4, 0.5, 1),
}
SINK_GATES = {"m1": "VSINK", "m1a": "TAP1", "m1b": "TAP2", "m1c": "TAP3"}
SINK_AMPS = 6e-3   # full scale that the source, drain and output metal carry
BUS = 6.0          # width of those buses, Metal3 and Metal4 together
KELVIN = 2.0       # width of the SOURCE strap, Metal3 and Metal4
MID_STRAP = 2.0    # width of the MID strap to the standby dummy, Metal3 and Metal4
M2_CYCLES = 3      # M2/M3 periods (8 M2 and 2 M3 fingers) between tie columns, LU.b
TIE_REACH = 20.0   # LU.b: no part of an nMOS diffusion farther than this from a substrate tie (um)

# OTA sizes from cells/ota.sp: total width, length, fingers drawn (um)
OTA = {
    "p0": (10, 2, 1), "pts": (40, 0.5, 4), "pt": (160, 2, 10), "keep": (2, 0.5, 1),
    "p1": (720, 1, 40), "p2": (720, 1, 40),
    "na": (104, 1, 8), "nb": (104, 1, 8), "nas": (40, 0.5, 4), "nbs": (40, 0.5, 4),
    "nca": (30, 1, 2), "ncb": (30, 1, 2),
    "pa": (30, 1, 2), "pb": (30, 1, 2), "pca": (30, 0.5, 2), "pcb": (30, 0.5, 2),
    "pbn": (2.5, 2, 1), "pbns": (4, 0.5, 1), "pbn2": (12.5, 2, 1), "nbn": (20, 1, 2),
    "pcns": (4, 0.5, 1), "pcn": (10, 2, 1), "ncn": (10, 0.5, 1),
    "pcp": (1.2, 1, 1), "ncp": (5, 0.5, 1), "ncps": (4, 0.5, 1),
}
# OTA resistors: width, total length, segments in series (um)
OTA_RES = {"ra": (2, 14.7, 1), "rb": (2, 14.7, 1), "rbn": (2, 100, 7), "rcn": (0.5, 85, 6),
           "rcp": (0.5, 160, 11), "rtail": (0.5, 29, 2)}
# OTA capacitors, side of the square cmim (um): load on OUT, supply compensation on FA
OTA_CAP = {"cload": 32, "csupply": 7}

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

    def chain(self, w, l, count, first, last):
        """count rppd segments of length l in series, joined head to head on Metal1. The
        chain starts at the foot of its first segment (first); its other end (last) is a
        foot for an even count and a head for an odd one."""
        b, y = self.block, self.y
        for k in range(count):
            x0 = self.x + k * (w + 1.2)
            b.pcell("rppd", x0, y + 0.43, w="%gu" % w, l="%gu" % l, b="0")
            b.box("m1", x0 + 0.02, y, x0 + w - 0.02, y + 0.3)
            b.box("m1", x0 + 0.02, y + l + 0.56, x0 + w - 0.02, y + l + 0.86)
            if k + 1 < count:
                if k % 2 == 0:
                    b.box("m1", x0 + 0.02, y + l + 0.56, x0 + 2 * w + 1.18, y + l + 0.86)
                else:
                    b.box("m1", x0 + 0.02, y, x0 + 2 * w + 1.18, y + 0.3)
        cx = self.x + w / 2
        self.down.append((cx - 0.13, cx + 0.13, first, y + 0.3, 0.26, 0))
        cx = self.x + (count - 1) * (w + 1.2) + w / 2
        if count % 2:
            self.up.append((cx - 0.15, cx + 0.15, last, y + l + 0.56))
        else:
            self.down.append((cx - 0.13, cx + 0.13, last, y + 0.3, 0.26, 0))
        self.height = max(self.height, l + 0.86)
        self.x += count * (w + 1.2)

    def extents(self, up, down, stub=0.26, reach=None):
        """x extent of each strap: its terminals and the trunks that it must reach."""
        reach = reach or {}
        spans = {}

        def joined(net, names):
            return [n for n in names if n == net or n.split(".")[0] == net]

        for x1, x2, net, yt in self.up:
            for n in joined(net, up):
                spans.setdefault(("up", n), []).extend([x1, x2])
        for x1, x2, net, yt, room, contacts in self.down:
            cx, half = (x1 + x2) / 2, max(x2 - x1, min(stub, room)) / 2
            for n in joined(net, down):
                spans.setdefault(("down", n), []).extend([cx - half, cx + half])
        for key, xs in spans.items():
            if key[1] in reach:
                xs.extend([reach[key[1]], reach[key[1]] + 1.0])
        return {key: (min(xs) - 0.1, max(xs)) for key, xs in spans.items()}

    def tracks(self, up, down, stub=0.26, reach=None):
        """Straps packed left edge first: two straps share a track where they leave a
        micron between them."""
        spans = self.extents(up, down, stub, reach)
        track, count = {}, {}
        for side in ("up", "down"):
            ends = []
            for key in sorted((k for k in spans if k[0] == side), key=lambda k: spans[k][0]):
                start, end = spans[key]
                free = [i for i, last in enumerate(ends) if last + 1.0 <= start]
                if free:
                    ends[free[0]] = end
                    track[key] = free[0]
                else:
                    ends.append(end)
                    track[key] = len(ends) - 1
            count[side] = len(ends)
        return track, count, spans

    def straps(self, up, down, widths=None, channel=None, stub=0.26, double=(), reach=None):
        """Metal2 straps above the row, Metal3 straps below it (Metal4 on top too for
        those in double), each running over the terminals that it joins. With reach
        (net: trunk x) the straps are packed on shared tracks and run to their trunks."""
        b = self.block
        widths, channel = widths or {}, channel or {}
        place = {}
        if reach is not None:
            track, count, packed = self.tracks(up, down, stub, reach)
            for (side, name), k in track.items():
                if side == "up":
                    y = self.y + self.height + 0.8 + k * (LINE + GAP)
                    place[side, name] = (y, y + LINE)
                else:
                    y = self.y - 0.8 - k * (LINE + GAP)
                    place[side, name] = (y - LINE, y)
            self.top_edge = self.y + self.height + 0.8 + count["up"] * (LINE + GAP)
            self.bottom_edge = self.y - 0.8 - count["down"] * (LINE + GAP)
        else:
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
            side = "up" if metal == "m2" else "down"
            if reach is not None:
                x1, x2 = packed[side, name]
            else:
                x1 = min(xs) - 0.1
                x2 = max(max(xs), channel[name] + 1.0) if name in channel else max(xs)
            strap = b.box(metal, x1, place[side, name][0], x2, place[side, name][1])
            if name in double:
                b.box("m4", strap.left, strap.bottom, strap.right, strap.top)
                b.cuts("v3", strap.left, strap.bottom, strap.right, strap.top)
            b.lines.setdefault(name, []).append((metal, strap))

    def cover(self, nwell):
        """Thick oxide over the row, and a tie along its foot joining the row's tie
        columns, so that diffusion no taller than 20 um lies within 20 um of a tie
        (LU.a, LU.b; tie_reach checks every part). A pMOS row also gets its well."""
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


def pins(block, trunks, ports):
    for net in ports:
        t = trunks[net]
        block.label("m4", net, pya.DBox(t.left, t.top - 2.0, t.right, t.top))


def ota_rows(b, ys):
    """The OTA's rows, bottom to top, at the heights ys: each with its gate and diffusion nets."""
    def size(name):
        w, l, n = OTA[name]
        return w / n, l

    def res(name):
        w, l, n = OTA_RES[name]
        return w, round(l / n, 2), n

    rows = []
    # nMOS: folding sinks A B B A with shorted dummies at the ends, then switches,
    # cascodes and the bias diodes
    n = Row(b, ys[0])
    ws, ls = size("na")
    n.tap("VSS", ws, False)
    n.fingers("nmosHV", ws, ls, ["tie"] + ["vbn"] * 4, ["sa", "sa", "fa", "sa", "fa", "sa"])
    n.fingers("nmosHV", ws, ls, ["vbn"] * 8, ["sb", "fb"] * 4 + ["sb"])
    n.fingers("nmosHV", ws, ls, ["vbn"] * 4 + ["tie"], ["sa", "fa", "sa", "fa", "sa", "sa"])
    n.tap("VSS", ws, False)
    n.fingers("nmosHV", *size("nas"), ["EN"] * 4, ["qa", "VSS", "qa", "VSS", "qa"])
    n.fingers("nmosHV", *size("nbs"), ["EN"] * 4, ["qb", "VSS", "qb", "VSS", "qb"])
    n.fingers("nmosHV", *size("nca"), ["vcn"] * 2, ["fa", "xa", "fa"])
    n.fingers("nmosHV", *size("ncb"), ["vcn"] * 2, ["fb", "OUT", "fb"])
    n.fingers("nmosHV", *size("keep"), ["ENB"], ["tail", "vbn"])
    n.fingers("nmosHV", *size("nbn"), ["vbn"] * 2, ["sbn", "vbn", "sbn"])
    n.fingers("nmosHV", *size("ncn"), ["vcn"], ["vcn", "scn"])
    n.fingers("nmosHV", *size("ncp"), ["vcn"], ["vcp", "scp"])
    n.fingers("nmosHV", *size("ncps"), ["EN"], ["qcp", "VSS"])
    n.tap("VSS", ws, False)
    n.cover(False)
    rows.append((n, ["vbn", "EN", "vcn", "ENB"],
                 ["VSS", "sa", "fa", "sb", "fb", "qa", "qb", "xa", "OUT", "tail", "vbn", "sbn", "vcn", "scn",
                  "vcp", "scp", "qcp"]))

    # resistors, each a chain of equal segments
    r = Row(b, ys[1], 1.0)
    for name, first, last in (("ra", "sa", "qa"), ("rb", "sb", "qb"), ("rbn", "sbn", "VSS"),
                              ("rcn", "scn", "VSS"), ("rcp", "scp", "qcp"), ("rtail", "IBIAS", "tailgate")):
        r.chain(*res(name), first, last)
    rows.append((r, ["qa", "qb", "VSS", "qcp"], ["sa", "sb", "sbn", "scn", "VSS", "scp", "IBIAS", "tailgate"]))

    # pMOS: master, VBN sources, tail, the A B B A mirror and its cascodes, bias
    p = Row(b, ys[2])
    wp, lp = size("pt")
    p.tap("VDD", wp, True)
    p.fingers("pmosHV", *size("p0"), ["IBIAS"], ["VDD", "IBIAS"])
    p.fingers("pmosHV", *size("pbn"), ["IBIAS"], ["VDD", "vbn"])
    p.fingers("pmosHV", *size("pbns"), ["ENB"], ["VDD", "pbns"])
    p.fingers("pmosHV", *size("pbn2"), ["IBIAS"], ["pbns", "vbn"])
    p.fingers("pmosHV", *size("pts"), ["ENB"] * 4, ["VDD", "tails", "VDD", "tails", "VDD"])
    p.fingers("pmosHV", wp, lp, ["tailgate"] * 10, ["tails", "tail"] * 5 + ["tails"])
    p.fingers("pmosHV", *size("pa"), ["tie"] + ["xa"] * 4 + ["tie"], ["pa", "pa", "VDD", "pb", "VDD", "pa", "pa"])
    p.fingers("pmosHV", *size("pca"), ["vcp"] * 2, ["pa", "xa", "pa"])
    p.fingers("pmosHV", *size("pcb"), ["vcp"] * 2, ["pb", "OUT", "pb"])
    p.fingers("pmosHV", *size("pcns"), ["ENB"], ["VDD", "pcns"])
    p.fingers("pmosHV", *size("pcn"), ["IBIAS"], ["pcns", "vcn"])
    p.fingers("pmosHV", *size("pcp"), ["vcp"], ["VDD", "vcp"])
    p.tap("VDD", wp, True)
    p.cover(True)
    rows.append((p, ["IBIAS", "ENB", "tailgate", "xa", "vcp"],
                 ["VDD", "IBIAS", "vbn", "pbns", "tails", "tail", "pa", "pb", "xa", "OUT", "pcns", "vcn", "vcp"]))

    # input pair: two rows in common centroid, in a well of its own on the tail
    wi, li = size("p1")
    for pattern, y in (("ABBAABBAABBAABBAABBA", ys[3]), ("BAABBAABBAABBAABBAAB", ys[4])):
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
        rows.append((q, ["INP", "INM", "tail"], ["tail", "fa", "fb"]))
    return rows


def trunk_places(rows, ports, apart=None):
    """x of a Metal4 trunk for every net that leaves its row or is a port: near the middle
    of its terminals, a micron apart, and the nets in apart that far from their neighbours."""
    apart = apart or {}
    where, seen = {}, {}
    for index, (row, up, down) in enumerate(rows):
        for x1, x2, net, *_ in row.up + row.down:
            where.setdefault(net, []).append((x1 + x2) / 2)
            seen.setdefault(net, set()).add(index)
    nets = [net for net in where if len(seen[net]) > 1 or net in ports]
    wanted = sorted(nets, key=lambda net: sorted(where[net])[len(where[net]) // 2])
    xs, last, gap = {}, -1e9, 1.0
    for net in wanted:
        gap = max(gap, apart.get(net, 1.0))
        x = max(sorted(where[net])[len(where[net]) // 2], last + gap)
        xs[net] = snap(x)
        last, gap = x, apart.get(net, 1.0)
    return xs


def build_ota():
    ports = ["INP", "INM", "OUT", "IBIAS", "EN", "ENB", "VDD", "VSS"]

    # a dry run finds each row's tracks, so that the rows can be stacked tightly
    dry = ota_rows(Block("dry"), [0.0] * 5)
    # OUT keeps its distance from the trunks that follow VDD (VCP, the mirror), which
    # would couple the supply straight into the output above the crossover
    xs = trunk_places(dry, ports, apart={"OUT": 3.0})
    ys, y = [], 0.0
    for row, up, down in dry:
        _, count, _ = row.tracks(up, down, reach=xs)
        mos = bool(row.parts)
        y += 0.8 + count["down"] * (LINE + GAP) + (2.2 if mos else 0.0)
        ys.append(y)
        y += row.height + 0.8 + count["up"] * (LINE + GAP) + (1.0 if mos else 0.0) + 1.0

    b = Block("ota")
    rows = ota_rows(b, ys)
    for row, up, down in rows:
        row.straps(up, down, reach=xs)
    width = max(row.x for row, _, _ in rows)
    extra = {}

    def island(net, x, y):
        """Metal5 pad on a trunk, reached from a top plate on TopMetal1."""
        pad = b.box("m5", x - 0.7, y, x + 1.3, y + 2.0)
        b.cuts("v4", x, y + 0.3, x + 0.6, y + 1.7)
        b.cuts("tv1", x - 0.7, y, x + 1.3, y + 2.0, size=0.42, space=0.42, margin=0.42)
        extra.setdefault(net, []).append(pad)
        return pad

    # load over the pMOS and lower input rows: bottom plate on VSS through its trunk,
    # top plate on OUT through a pad below the plate
    side = OTA_CAP["cload"]
    x0, y0 = width - side - 1.2, rows[2][0].bottom_edge + 1.5
    b.pcell("cmim", x0, y0, w="%gu" % side, l="%gu" % side)
    extra.setdefault("VSS", []).append(b.box("m4", xs["VSS"], y0 - 1.0, xs["VSS"] + 0.6, y0 + 4.0))
    b.cuts("v4", xs["VSS"], y0 + 0.5, xs["VSS"] + 0.6, y0 + 3.5)
    pad = island("OUT", xs["OUT"], y0 - 3.6)
    b.box("tm1", pad.left, pad.bottom, pad.right + 0.6, y0 + 3.0)

    # supply compensation over the FA trunk in the resistor row: bottom plate on FA,
    # top plate on VDD through a pad on the VDD trunk, drawn down to it
    side = OTA_CAP["csupply"]
    x1, y1 = xs["fa"] + 0.3 - side / 2, rows[1][0].y + 6.0
    b.pcell("cmim", x1, y1, w="%gu" % side, l="%gu" % side)
    b.cuts("v4", xs["fa"], y1 + 0.5, xs["fa"] + 0.6, y1 + side - 0.5)
    pad = island("VDD", xs["VDD"], y1 + side / 2 - 1.0)
    b.box("tm1", pad.left, pad.bottom - 0.2, x1 + side / 2, pad.top + 0.2)
    extra["VDD"].append(b.box("m4", xs["VDD"], pad.bottom, xs["VDD"] + 0.6, rows[2][0].y))

    trunks = {net: trunk(b, net, x, extra=extra.get(net, ())) for net, x in xs.items()}
    height = rows[-1][0].top_edge - rows[0][0].bottom_edge
    print("ota: %.1f um wide, %.1f um tall, %d trunks" % (width, height, len(xs)))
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
        raise RuntimeError("%s carries more than the kit allows" % name)


def build_sink():
    b = Block("sink")
    widths = {d: SINK[d][0] / SINK[d][2] for d in SINK_GATES}
    finger = round(sum(widths.values()) / len(widths), 2)
    if max(abs(w / finger - 1) for w in widths.values()) > 0.005:
        raise RuntimeError("M1 and M1A..C need one finger width for the shared row: %s" % widths)
    length = SINK["m1"][1]

    up = ["VSINK", "TAP1", "TAP2", "TAP3", "VPASS", "VCAS", "EN_DRIVEB", "EN_OTAB", "VSS"]
    down = ["DRAIN", "SOURCE", "MID", "DRAIN.bus", "SOURCE.bus", "OUT",
            "VSS", "VSINK", "TAP1", "TAP2", "TAP3", "VPASS", "VPRE"]
    # The VLOW resistor and the DAC string return through the SOURCE strap, so it is
    # wide and doubled on Metal4, and its port sits at its middle.
    # MID carries the whole current to the standby dummy while the part is parked.
    wide = {"DRAIN.bus": BUS, "SOURCE.bus": BUS, "OUT": BUS, "SOURCE": KELVIN, "MID": MID_STRAP}
    row = Row(b, sum(wide.get(n, LINE) + GAP for n in down) + 0.8)
    row.tap("VSS", finger, False)

    # M1 with its linearizers in one diffusion, sources and drains alternating
    order = interleave({d: SINK[d][2] for d in SINK_GATES})
    gates = ["tie"] + [SINK_GATES[d] for d in order] + ["tie"]
    nets = ["SOURCE" if j % 2 == 0 else "DRAIN" for j in range(len(order) + 1)]
    nets = [nets[0]] + nets + [nets[-1]]
    m1_left, m1_right = row.fingers("nmosHV", finger, length, gates, nets)
    w2, l2, n2 = SINK["m2"]
    w3, l3, n3 = SINK["m3"]
    row.tap("VSS", w2 / n2, False)

    # M2 and M3 in series, sharing the diffusion between them: a period of
    # 2k M2 fingers between DRAIN and MID, then two M3 fingers out to OUT and
    # back, for k M2 fingers to each M3 finger. The fingers are 30 um tall, so the
    # foot tie alone leaves their tops too far from a tie: the row breaks at a
    # DRAIN diffusion every M2_CYCLES periods for a full-height tie column.
    k = n2 // n3
    assert (w2 / n2, l2) == (w3 / n3, l3) and n2 == k * n3 and n3 % 2 == 0, "M2 and M3 share one finger"
    cycle_nets = ["DRAIN.bus", "MID"] * k + ["OUT", "MID"]
    nets = [cycle_nets[j % len(cycle_nets)] for j in range(n2 + n3 + 1)]
    period = M2_CYCLES * len(cycle_nets)
    spans = []
    for start in range(0, n2 + n3, period):
        part = nets[start:start + period + 1]
        gates = ["VCAS" if "OUT" in (a, b) else "VPASS" for a, b in zip(part, part[1:])]
        spans.append(row.fingers("nmosHV", w2 / n2, l2, ["tie"] + gates + ["tie"], [part[0]] + part + [part[-1]]))
        row.tap("VSS", w2 / n2, False)
    m2_left, m2_right = spans[0][0], spans[-1][1]

    # clamps and precharge
    row.fingers("nmosHV", SINK["cl1"][0], SINK["cl1"][1], ["EN_OTAB"] * 2, ["TAP1", "VSS", "TAP2"])
    row.fingers("nmosHV", SINK["cl3"][0], SINK["cl3"][1], ["EN_OTAB"], ["TAP3", "VSS"])
    row.fingers("nmosHV", SINK["cl0"][0], SINK["cl0"][1], ["EN_OTAB"], ["VSINK", "VSS"])
    row.fingers("nmosHV", SINK["pre"][0], SINK["pre"][1], ["EN_DRIVEB"], ["VPASS", "VPRE"])
    row.tap("VSS", finger, False)
    row.cover(False)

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
    for name in ["VCAS", "VPRE", "EN_DRIVEB", "EN_OTAB", "OUT", "MID"]:
        metal, box = strap(name)
        b.label(metal, name.split(".")[0], pya.DBox(max(box.left, box.right - 2.0), box.bottom, box.right, box.top))
    for net in shared:
        metal, box = strap(net)
        b.label(metal, net, pya.DBox(box.left, box.bottom, min(box.right, box.left + 2.0), box.top))

    # EN_DRIVE and EN_OTA are ports of the schematic that no device inside uses
    for number, name in enumerate(["EN_DRIVE", "EN_OTA"]):
        spare = b.box("m2", channel_x - 3.0 - 3.0 * number, row.top_edge + 0.5,
                      channel_x - 1.0 - 3.0 * number, row.top_edge + 1.0)
        b.label("m2", name, spare)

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
    density("MID strap", row.links["MID"], SINK_AMPS, MID_STRAP, 2)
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


def tie_reach(block):
    """LU.a and LU.b over every part of a diffusion, not over whole polygons: the parts of
    nMOS diffusion outside NWell farther than TIE_REACH from a pSD tie there, and of pMOS
    diffusion inside NWell from an NWell tie. The octagon has its corners on the circle,
    so a part is flagged from 18.5 um on in the worst direction."""
    layout, top = block.layout, block.top

    def region(name):
        return pya.Region(top.begin_shapes_rec(layout.layer(*L[name]))).merged()

    activ, psd, nwell, poly = region("activ"), region("psd"), region("nwell"), region("poly")
    reach = int(round(TIE_REACH / layout.dbu))
    kinds = {
        "nMOS diffusion to a substrate tie": ((activ & psd) - nwell, activ - psd - nwell),
        "pMOS diffusion to a well tie": ((activ - psd) & nwell, activ & psd & nwell),
    }
    for kind, (ties, diffusion) in kinds.items():
        far = diffusion.interacting(poly) - ties.sized(reach, reach, 0)
        print("%s: %d um2 of %s beyond %.0f um" % (block.name, round(far.area() * layout.dbu ** 2), kind, TIE_REACH))
        if not far.is_empty():
            spot = far.bbox().to_dtype(layout.dbu)
            raise RuntimeError("%s: %s farther than %.0f um, in %s" % (block.name, kind, TIE_REACH, spot))


def main():
    for build in (build_ota, build_sink):
        block = build()
        tie_reach(block)
        gds = block.write()
        print("wrote", gds, "and", picture(gds, block.name))


main()
