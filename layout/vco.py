# ==============================================================================
# vco.py                      Drawn ring oscillator with bands and buffers
# ==============================================================================

import math
import pathlib
import sys

import klayout.db as db

OUTPUT = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/vco.gds")

# ------------------------------------------------------------------------------
# Kit layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":  (64, 20), "diff":   (65, 20), "tap":    (65, 44), "poly":   (66, 20),
    "licon":  (66, 44), "li":     (67, 20), "mcon":   (67, 44), "met1":   (68, 20),
    "via":    (68, 44), "met2":   (69, 20), "via2":   (69, 44), "met3":   (70, 20),
    "via3":   (70, 44), "met4":   (71, 20), "nsdm":   (93, 44), "psdm":   (94, 20),
    "npc":    (95, 20), "lvtn":   (125, 44), "capm":  (89, 44), "rpm":    (86, 20),
    "polyres": (66, 13),
}
PINS = {"met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# ------------------------------------------------------------------------------
# Pitches and clearances (um)
# ------------------------------------------------------------------------------

CONTACT_SD     = 0.29    # source or drain strip with one licon column
GATE_PAD_N     = 0.42    # gate contact beyond the diffusion, nmos rows
GATE_PAD_P     = 0.56    # pmos pins step 0.7 because of their met3 landing pads
PIN_STEP_N     = 0.5
PIN_STEP_P     = 0.7
TRACK_PITCH    = 0.75
TRACK_HALF     = 0.2
RAIL           = (-1.3, -0.8)
TAP            = (-1.255, -0.845)
DEVICE_GAP     = 0.3
PLATE_MARGIN   = 0.14
PLATE_SPACE    = 1.2
LINK_PITCH     = 0.8


def snap(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.pin_index = {key: self.layout.layer(*spec) for key, spec in PINS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, x, y, text, half=0.1):
        self.cell.shapes(self.pin_index[layer]).insert(
            db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))
        self.cell.shapes(self.pin_index[layer]).insert(db.DText(text, snap(x), snap(y)))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# ------------------------------------------------------------------------------
# Via stacks
# ------------------------------------------------------------------------------

def via1(draw, x, y):
    draw.square("via", x, y, 0.075)
    draw.square("met1", x, y, 0.16)
    draw.square("met2", x, y, 0.185)


def via2(draw, x, y):
    draw.square("via2", x, y, 0.1)
    draw.square("met2", x, y, 0.185)
    draw.square("met3", x, y, 0.2)


def via3(draw, x, y):
    draw.square("via3", x, y, 0.1)
    draw.square("met3", x, y, 0.2)
    draw.square("met4", x, y, 0.165)


def met4_line(draw, x0, y0, x1, y1):
    draw.box("met4", min(x0, x1) - 0.165, min(y0, y1) - 0.165,
             max(x0, x1) + 0.165, max(y0, y1) + 0.165)


# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

class Row:
    """Devices side by side with their pins toward the channel.

    An nmos row has its rail below and its pins on top; a pmos row is the
    same drawing mirrored, rail on top and pins below.
    """

    def __init__(self, draw, kind, x, y, align=0.0):
        self.draw, self.kind, self.x0, self.y = draw, kind, x, y
        self.align, self.lift = align, 0.0
        self.sign = 1 if kind == "n" else -1
        self.cursor = x + 0.6
        self.last_pin = -math.inf
        self.pins = []
        self.tallest = 0.0
        self.gate_pad = GATE_PAD_N if kind == "n" else GATE_PAD_P
        self.pin_step = PIN_STEP_N if kind == "n" else PIN_STEP_P
        self.implant = "nsdm" if kind == "n" else "psdm"

    def box(self, layer, x0, y0, x1, y1):
        y0, y1 = y0 + self.lift, y1 + self.lift
        self.draw.box(layer, x0, self.y + self.sign * y0, x1, self.y + self.sign * y1)

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def point(self, x, y):
        return (snap(x), snap(self.y + self.sign * (y + self.lift)))

    def skip(self, width):
        self.cursor += width

    def device(self, w, l, nf=1, d=None, g=None, s=None, lvt=False, rail=False, draw=True):
        """One transistor of nf fingers of width w; s on the rail when rail is set."""
        pitch = l + CONTACT_SD
        width = CONTACT_SD + nf * pitch
        columns = [0.145 + i * pitch for i in range(nf + 1)]
        sources, drains = columns[0::2], columns[1::2]
        drain_x = 0.5 * (drains[0] + drains[-1])
        first_pin = drain_x if rail else -0.4
        x = snap(max(self.cursor, self.last_pin + self.pin_step - first_pin))
        columns = [x + c for c in columns]
        sources, drains = columns[0::2], columns[1::2]
        drain_x += x
        gate_x = x + width + self.gate_pad
        gate_y = w + 0.24
        self.tallest = max(self.tallest, w)
        # pins of every device on one line, so the stubs to the tracks stay short
        self.lift = max(0.0, self.align - w)
        if draw:
            self.box("diff", x, 0, x + width, w)
            self.box(self.implant, x - 0.125, -0.125, x + width + 0.125, w + 0.125)
            if lvt:
                self.box("lvtn", x - 0.18, -0.18, x + width + 0.18, w + 0.18)

            # gates and their contact
            for i in range(nf):
                gx = x + CONTACT_SD + i * pitch
                self.box("poly", gx, -0.13, gx + l, w + 0.34)
            self.box("poly", x + CONTACT_SD, w + 0.14, gate_x, w + 0.34)
            self.square("poly", gate_x, gate_y, 0.165)
            self.square("licon", gate_x, gate_y, 0.085)
            self.square("npc", gate_x, gate_y, 0.185)
            self.box("li", gate_x - 0.085, gate_y - 0.175, gate_x + 0.085, gate_y + 0.175)
            self.square("mcon", gate_x, gate_y, 0.085)
            self.square("met1", gate_x, gate_y, 0.16)

            # source and drain strips
            count = max(1, int((w - 0.12 + 0.17 + 1e-9) / 0.34))
            start = (w - (2 * count - 1) * 0.17) / 2
            vias = max(1, int(((2 * count - 1) * 0.17 + 0.19 + 1e-9) / 0.36))
            via_start = (w - (0.36 * vias - 0.19)) / 2
            for cx in columns:
                for k in range(count):
                    y0 = start + 0.34 * k
                    self.box("licon", cx - 0.085, y0, cx + 0.085, y0 + 0.17)
                self.box("li", cx - 0.085, start - 0.08, cx + 0.085, start + (2 * count - 1) * 0.17 + 0.08)
                for k in range(vias):
                    y0 = via_start + 0.36 * k
                    self.box("mcon", cx - 0.085, y0, cx + 0.085, y0 + 0.17)
            for cx in drains:
                self.box("met1", cx - 0.115, 0, cx + 0.115, w + 0.75)
            self.box("met1", drains[0] - 0.115, w + 0.45, drains[-1] + 0.115, w + 0.75)
            self.square("met1", drain_x, w + 0.6, 0.16)
            if rail:
                for cx in sources:
                    self.box("met1", cx - 0.115, RAIL[1] - self.lift, cx + 0.115, w)
            else:
                for cx in sources:
                    self.box("met1", cx - 0.115, -0.5, cx + 0.115, w)
                self.box("met1", x - 0.515, -0.5, sources[-1] + 0.115, -0.2)
                self.box("met1", x - 0.515, -0.5, x - 0.285, w + 0.6)
                self.square("met1", x - 0.4, w + 0.6, 0.16)

        found = {}
        if not rail:
            found["s"] = self.point(x - 0.4, w + 0.6)
        found["d"] = self.point(drain_x, w + 0.6)
        found["g"] = self.point(gate_x, gate_y)
        if draw:
            for key, net in (("s", s), ("d", d), ("g", g)):
                if key in found and net is not None:
                    self.pins.append((net, *found[key]))
        self.last_pin = gate_x
        self.cursor = gate_x + 0.185 + DEVICE_GAP
        self.tallest = max(self.tallest, w + self.lift)
        self.lift = 0.0
        return found

    def resistor(self, high, length):
        """res_high_po, w 0.69, lying along the row; low end on the rail."""
        x = snap(max(self.cursor + 0.6, self.last_pin + self.pin_step + 0.2))
        centre_y = 1.2
        body = length / 2
        middle = x + body + 2.28
        self.box("poly", middle - body - 2.08, centre_y - 0.345, middle + body + 2.08, centre_y + 0.345)
        self.box("polyres", middle - body, centre_y - 0.345, middle + body, centre_y + 0.345)
        self.box("rpm", middle - body - 2.28, centre_y - 0.635, middle + body + 2.28, centre_y + 0.635)
        self.box("psdm", middle - body - 2.19, centre_y - 0.455, middle + body + 2.19, centre_y + 0.455)
        self.box("npc", middle - body - 2.175, centre_y - 0.44, middle + body + 2.175, centre_y + 0.44)
        for side in (-1, 1):
            inner, outer = middle + side * body, middle + side * (body + 2.0)
            self.box("licon", inner, centre_y - 0.095, outer, centre_y + 0.095)
            self.box("li", middle + side * (body - 0.08), centre_y - 0.345, middle + side * (body + 2.08), centre_y + 0.345)
            for k in range(6):
                cx = middle + side * (body + 0.095 + 0.36 * k)
                for dy in (-0.18, 0.18):
                    self.square("mcon", cx, centre_y + dy, 0.085)
            self.box("met1", middle + side * (body - 0.055), centre_y - 0.295, middle + side * (body + 2.05), centre_y + 0.295)
        left_pin = self.point(middle - body - 1.0, centre_y)
        self.pins.append((high, *left_pin))
        self.box("met1", middle + body + 0.8, RAIL[1], middle + body + 1.3, centre_y)
        self.last_pin = left_pin[0]
        self.cursor = middle + body + 2.28 + 0.6
        self.tallest = max(self.tallest, centre_y + 0.7)

    def finish(self, rail_left, rail_right, net):
        """Tap strip and rail under the row, and the well of a pmos row."""
        x0, x1 = self.x0 + 0.2, self.cursor
        self.box("tap", x0, TAP[0], x1, TAP[1])
        tap_implant = "psdm" if self.kind == "n" else "nsdm"
        self.box(tap_implant, x0 - 0.125, TAP[0] - 0.125, x1 + 0.125, TAP[1] + 0.125)
        centre = 0.5 * (TAP[0] + TAP[1])
        self.box("li", x0 + 0.1, centre - 0.085, x1 - 0.1, centre + 0.085)
        x = x0 + 0.2
        while x + 0.17 <= x1 - 0.2:
            self.box("licon", x, centre - 0.085, x + 0.17, centre + 0.085)
            x += 0.34
        x = x0 + 0.2
        while x + 0.17 <= x1 - 0.2:
            self.box("mcon", x, centre - 0.085, x + 0.17, centre + 0.085)
            x += 0.38
        self.box("met1", rail_left, RAIL[0], rail_right, RAIL[1])
        if self.kind == "p":
            self.box("nwell", x0 - 0.5, TAP[0] - 0.3, x1 + 0.5, self.tallest + 0.2)
        self.rail = (rail_left, rail_right, self.y + self.sign * 0.5 * (RAIL[0] + RAIL[1]), net)

    def top(self):
        """Extent of the row toward the channel, beyond its pins' landing pads."""
        return self.y + self.sign * (self.tallest + 0.8)


# ------------------------------------------------------------------------------
# Blocks: an nmos row, a pmos row and one met3 track a net between them
# ------------------------------------------------------------------------------

class Block:
    def __init__(self, draw, x, y):
        self.draw, self.x, self.y = draw, x, y
        self.nmos = Row(draw, "n", x, y)

    def place_pmos(self, nets):
        """Give each net its track, and return the height the pmos row must clear."""
        self.nets = nets
        self.track_y = {}
        low = self.y + max(RAIL[0] + TRACK_HALF, self.nmos.align - 1.0)
        for index, net in enumerate(nets):
            if net is not None:
                self.track_y[net] = snap(low + index * TRACK_PITCH)
        high = low + (len(nets) - 1) * TRACK_PITCH + TRACK_HALF + 0.35
        return high

    def wire(self, pmos, extend=None):
        """Pins to their tracks: met2 up or down from nmos pins, met4 from pmos pins."""
        draw = self.draw
        extend = extend or {}
        spans = {}
        for net, x, y in self.nmos.pins:
            yt = self.track_y[net]
            draw.square("via", x, y, 0.075)
            draw.box("met2", x - 0.15, min(y, yt) - 0.185, x + 0.15, max(y, yt) + 0.185)
            draw.square("via2", x, yt, 0.1)
            spans.setdefault(net, []).append(x)
        for net, x, y in pmos.pins:
            yt = self.track_y[net]
            draw.square("via", x, y, 0.075)
            draw.square("met2", x, y, 0.185)
            draw.square("via2", x, y, 0.1)
            draw.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.4)
            draw.square("via3", x, y, 0.1)
            draw.box("met4", x - 0.165, min(y, yt) - 0.165, x + 0.165, max(y, yt) + 0.165)
            draw.square("via3", x, yt, 0.1)
            spans.setdefault(net, []).append(x)
        self.ends = {}
        for net in self.track_y:
            xs = spans.get(net, [])
            left, right = extend.get(net, (None, None))
            x0 = min(xs + ([left] if left is not None else [])) - 0.25
            x1 = max(xs + ([right] if right is not None else [])) + 0.25
            x1 = max(x1, x0 + 1.0)
            yt = self.track_y[net]
            draw.box("met3", x0, yt - TRACK_HALF, x1, yt + TRACK_HALF)
            self.ends[net] = (x0, x1, yt)


def build_block(draw, x, y, nmos_devices, pmos_devices, nets, extend=None):
    """Draw one block from device lists and return it."""
    block = Block(draw, x, y)
    block.nmos.align = max(item.height for item in nmos_devices)
    for item in nmos_devices:
        item(block.nmos)
    high = block.place_pmos(nets)
    tallest = max(item.height for item in pmos_devices)
    lowest_pad = max(high, block.nmos.top()) + 0.4
    pmos = Row(draw, "p", x, snap(lowest_pad + tallest + 0.8), align=tallest)
    for item in pmos_devices:
        item(pmos)
    block.pmos = pmos
    block.right = max(block.nmos.cursor, pmos.cursor)
    block.nmos.cursor = pmos.cursor = block.right
    block.wire(pmos, extend)
    block.top = pmos.y - TAP[0] + 0.3
    return block


def dev(**kwargs):
    def place(row):
        return row.device(**kwargs)
    place.height = kwargs["w"]
    return place


# ------------------------------------------------------------------------------
# Circuit of the cell
# ------------------------------------------------------------------------------

RING = {0: ("n3", "n7"), 1: ("n4", "n0"), 2: ("n5", "n1"), 3: ("n6", "n2")}
STACK = (2, 3, 1, 0)                     # slices from the bottom; every link spans one or two
BAND_SIZES = (4.51, 4.84, 5.21, 5.55, 5.99, 6.80, 7.00)

# finger width, length and finger count of each device of analog/vco.sp
SIZES = {
    "XMhead":   (13.2, 0.5,  48),
    "XMtail":   (12.0, 0.5,  24),
    "XMdiode":  (2.0,  1.0,  1),
    "XMmirror": (2.0,  1.0,  1),
    "XMbn":     (8.0,  4.0,  1),
    "XMbypass": (1.0,  0.15, 1),
    "XMfloor":  (12.0, 4.0,  1),
    "XMpass":   (13.2, 0.5,  24),
    "XMpcopy":  (13.2, 0.5,  16),
    "XMndiode": (12.0, 0.5,  8),
    "XManbs":   (2.0,  1.0,  1),
    "XManb":    (2.0,  1.0,  1),
    "XMacs":    (2.0,  1.0,  1),
    "XMacb":    (1.0,  4.0,  1),
    "XMancs":   (2.0,  1.0,  1),
    "XMancb":   (1.0,  4.0,  1),
    "XMatp":    (8.0,  1.0,  4),
    "XMaip1":   (10.0, 1.0,  4),
    "XMaip2":   (10.0, 1.0,  4),
    "XMatn":    (6.0,  1.0,  2),
    "XMain1":   (10.0, 1.0,  2),
    "XMain2":   (10.0, 1.0,  2),
    "XMat1":    (8.0,  1.0,  2),
    "XMat2":    (8.0,  1.0,  2),
    "XMac1":    (8.0,  0.5,  2),
    "XMac2":    (8.0,  0.5,  2),
    "XMan1":    (4.0,  0.5,  2),
    "XMan2":    (4.0,  0.5,  2),
    "XMas1":    (8.0,  1.0,  2),
    "XMas2":    (8.0,  1.0,  2),
}
TUNE_LENGTH    = 16.0                    # XRt1 to XRt7, res_high_po w 0.69 in parallel
TUNE_COUNT     = 7
FILTER_LENGTH  = 50.0                    # XRf1 to XRf12, res_high_po w 0.35 in series
FILTER_COUNT   = 12
HOLD_WIDTH     = 0.42                    # XMh1 to XMh7 of every band row
HOLD_LENGTH    = 4.0


def part(name, **nets):
    w, l, nf = SIZES[name]
    return dev(w=w, l=l, nf=nf, **nets)


def slice_devices(stage):
    """nmos and pmos lists and track order of one ring stage with its buffers.

    Buffer output stages sit at the left and the ring devices at the right,
    next to the links and capacitors, so the ring tracks stay short. Empty
    tracks separate the ring tracks from each other.
    """
    ina, inb = RING[stage]
    outa, outb = f"n{stage}", f"n{stage + 4}"
    head, tail = f"head{stage}", f"tail{stage}"
    outputs = ((f"ph{stage}", outa), ("clkdiv" if stage == 0 else f"dummy{stage}", outa),
               (f"ph{stage + 4}", outb), (f"dummy{stage + 4}", outb))
    phase_a, twin_a, phase_b, twin_b = (out for out, _ in outputs)
    nmos, pmos = [], []
    tracks = {}

    # output stages and dummy loads, the b half drawn as the mirror of the a half
    for out in (phase_a, twin_a, twin_b, phase_b):
        middle = f"mid_{out}"
        pairs = [(dev(w=2, l=0.15, d=out, g=middle, rail=True),
                  dev(w=4, l=0.15, d=out, g=middle, rail=True))]
        tracks[out] = [out]
        if out.startswith("dummy") or out == "clkdiv":
            load = f"load_{out}"
            drawn = out != "clkdiv"
            pairs.append((dev(w=1.2, l=0.15, d=load, g=out, rail=True, draw=drawn),
                          dev(w=2.4, l=0.15, d=load, g=out, rail=True, draw=drawn)))
            if drawn:
                tracks[out].append(load)
        if out == twin_b:
            pairs.reverse()
        for nfet, pfet in pairs:
            nmos.append(nfet)
            pmos.append(pfet)

    # The tracks of the b half mirror those of the a half about an empty track.
    # A phase track or buffer middle then has its own twin on one side and an
    # empty track on the other, never a net that swings the other way, which
    # made ph4 to ph7 about 10 ps later than ph0 to ph3.
    nets = ["vbt", tail, phase_a] + tracks[twin_a] + [None] \
        + tracks[twin_b][::-1] + [phase_b, None,
                                  f"mid_{phase_a}", f"mid_{twin_a}", None,
                                  f"mid_{twin_b}", f"mid_{phase_b}"]

    # starving devices
    nmos.append(part("XMtail", d=tail, g="vbt", rail=True))
    pmos.append(part("XMhead", d=head, g="vbp", rail=True))

    # buffer input stages
    for out, node in (outputs[0], outputs[1], outputs[3], outputs[2]):
        middle = f"mid_{out}"
        nmos.append(dev(w=2, l=0.15, d=middle, g=node, rail=True))
        pmos.append(dev(w=4, l=0.15, d=middle, g=node, rail=True))

    # inverters and latch
    nmos += [dev(w=6, l=0.15, nf=2, d=outa, g=ina, s=tail, lvt=True),
             dev(w=3.6, l=0.15, d=outa, g=outb, s=tail, lvt=True),
             dev(w=3.6, l=0.15, d=outb, g=outa, s=tail, lvt=True),
             dev(w=6, l=0.15, nf=2, d=outb, g=inb, s=tail, lvt=True)]
    pmos += [dev(w=12, l=0.15, nf=2, d=outa, g=ina, s=head),
             dev(w=7.2, l=0.15, d=outa, g=outb, s=head),
             dev(w=7.2, l=0.15, d=outb, g=outa, s=head),
             dev(w=12, l=0.15, nf=2, d=outb, g=inb, s=head)]
    nets += [None, outa, None, ina, None, outb, None, inb, None, head, "vbp"]
    return nmos, pmos, nets


def decoder_devices():
    n, p = [], []
    # t1 = nand(b2, b1, b0)
    p += [dev(w=0.84, l=0.15, d="t1", g=b, rail=True) for b in ("band2", "band1", "band0")]
    n += [dev(w=0.84, l=0.15, d="t1", g="band2", s="x1a"),
          dev(w=0.84, l=0.15, d="x1a", g="band1", s="x1b"),
          dev(w=0.84, l=0.15, d="x1b", g="band0", rail=True)]
    # t2 = nand(b2, b1)
    p += [dev(w=0.84, l=0.15, d="t2", g=b, rail=True) for b in ("band2", "band1")]
    n += [dev(w=0.84, l=0.15, d="t2", g="band2", s="x2a"),
          dev(w=0.84, l=0.15, d="x2a", g="band1", rail=True)]
    # t3 = not(b2 and (b1 or b0))
    p += [dev(w=0.84, l=0.15, d="t3", g="band2", rail=True),
          dev(w=0.84, l=0.15, d="t3", g="band1", s="x3a"),
          dev(w=0.84, l=0.15, d="x3a", g="band0", rail=True)]
    n += [dev(w=0.84, l=0.15, d="t3", g="band2", s="x3b"),
          dev(w=0.84, l=0.15, d="x3b", g="band1", rail=True),
          dev(w=0.84, l=0.15, d="x3b", g="band0", rail=True)]
    # t4 = not(b2)
    p += [dev(w=0.84, l=0.15, d="t4", g="band2", rail=True)]
    n += [dev(w=0.84, l=0.15, d="t4", g="band2", rail=True)]
    # t5 = not(b2 or (b1 and b0))
    p += [dev(w=0.84, l=0.15, d="t5", g="band2", s="x5a"),
          dev(w=0.84, l=0.15, d="x5a", g="band1", rail=True),
          dev(w=0.84, l=0.15, d="x5a", g="band0", rail=True)]
    n += [dev(w=0.84, l=0.15, d="t5", g="band2", rail=True),
          dev(w=0.84, l=0.15, d="t5", g="band1", s="x5b"),
          dev(w=0.84, l=0.15, d="x5b", g="band0", rail=True)]
    # t6 = nor(b2, b1)
    p += [dev(w=0.84, l=0.15, d="t6", g="band2", s="x6a"),
          dev(w=0.84, l=0.15, d="x6a", g="band1", rail=True)]
    n += [dev(w=0.84, l=0.15, d="t6", g=b, rail=True) for b in ("band2", "band1")]
    # t7 = nor(b2, b1, b0)
    p += [dev(w=0.84, l=0.15, d="t7", g="band2", s="x7a"),
          dev(w=0.84, l=0.15, d="x7a", g="band1", s="x7b"),
          dev(w=0.84, l=0.15, d="x7b", g="band0", rail=True)]
    n += [dev(w=0.84, l=0.15, d="t7", g=b, rail=True) for b in ("band2", "band1", "band0")]
    nets = ["band2", "band1", "band0", "x1a", "x1b", "x2a", "x3a", "x3b", "x5a", "x5b",
            "x6a", "x7a", "x7b", "t1", "t2", "t3", "t4", "t5", "t6", "t7"]
    return n, p, nets


def tuning_resistor(row):
    row.resistor("vsense", TUNE_LENGTH)


tuning_resistor.height = 1.9


def bias_devices():
    nmos = [part("XMbn", d="vbn", g="vbn", rail=True),
            part("XMbypass", d="vbn", g="preset", s="vbf"),
            part("XMfloor", d="vsense", g="vbf", rail=True)]
    nmos += [tuning_resistor] * TUNE_COUNT
    nmos += [part("XMain1", d="amp_fold1", g="vsense", s="amp_tailn"),
             part("XMain2", d="amp_fold2", g="vctrl", s="amp_tailn"),
             part("XMatn", d="amp_tailn", g="amp_nb", rail=True),
             part("XManb", d="amp_nb", g="amp_nb", rail=True),
             part("XMacs", d="amp_cp", g="amp_nb", rail=True),
             part("XMancb", d="amp_cn", g="amp_cn", rail=True),
             part("XMan1", d="amp_mirror", g="amp_cn", s="amp_sink1"),
             part("XMan2", d="vbp", g="amp_cn", s="amp_sink2"),
             part("XMas1", d="amp_sink1", g="amp_mirror", rail=True),
             part("XMas2", d="amp_sink2", g="amp_mirror", rail=True),
             part("XMndiode", d="vbt", g="vbt", rail=True)]
    pmos = [part("XMdiode", d="ibias", g="ibias", rail=True),
            part("XMmirror", d="vbn", g="ibias", rail=True),
            part("XMpass", d="vsense", g="vbp", rail=True),
            part("XMpcopy", d="vbt", g="vbp", rail=True),
            part("XMatp", d="amp_tailp", g="ibias", rail=True),
            part("XMaip1", d="amp_sink1", g="vsense", s="amp_tailp", lvt=True),
            part("XMaip2", d="amp_sink2", g="vctrl", s="amp_tailp", lvt=True),
            part("XManbs", d="amp_nb", g="ibias", rail=True),
            part("XMancs", d="amp_cn", g="ibias", rail=True),
            part("XMacb", d="amp_cp", g="amp_cp", rail=True),
            part("XMat1", d="amp_fold1", g="ibias", rail=True),
            part("XMat2", d="amp_fold2", g="ibias", rail=True),
            part("XMac1", d="amp_mirror", g="amp_cp", s="amp_fold1"),
            part("XMac2", d="vbp", g="amp_cp", s="amp_fold2")]
    # vbn and vbf drop to the filter below, vbp and vbt rise to the stages
    nets = ["preset", "vctrl", "vsense", "vbn", "vbf", "ibias", "amp_nb", "amp_cp", "amp_cn",
            "amp_tailp", "amp_tailn", "amp_fold1", "amp_fold2", "amp_mirror", "amp_sink1",
            "amp_sink2", "vbp", "vbt"]
    return nmos, pmos, nets


# ------------------------------------------------------------------------------
# Floor gate filter under the bias block
# ------------------------------------------------------------------------------

FILTER_PITCH   = 1.27                    # rpm of the segments merges
FILTER_CAP     = 25.0
FILTER_RISERS  = {"vbn": 3.4, "vbf": 4.2}


def filter_segment(draw, left, y):
    """One res_high_po of width 0.35 along x; returns its left and right pin x."""
    half = FILTER_LENGTH / 2
    middle = left + half + 2.28
    draw.box("poly", middle - half - 2.08, y - 0.175, middle + half + 2.08, y + 0.175)
    draw.box("polyres", middle - half, y - 0.175, middle + half, y + 0.175)
    draw.box("rpm", middle - half - 2.28, y - 0.635, middle + half + 2.28, y + 0.635)
    draw.box("psdm", middle - half - 2.19, y - 0.285, middle + half + 2.19, y + 0.285)
    draw.box("npc", middle - half - 2.175, y - 0.27, middle + half + 2.175, y + 0.27)
    pins = []
    for side in (-1, 1):
        inner, outer = middle + side * half, middle + side * (half + 2.0)
        draw.box("licon", inner, y - 0.095, outer, y + 0.095)
        draw.box("li", middle + side * (half - 0.08), y - 0.175, middle + side * (half + 2.08), y + 0.175)
        for k in range(6):
            draw.square("mcon", middle + side * (half + 0.095 + 0.36 * k), y, 0.085)
        draw.box("met1", middle + side * (half - 0.055), y - 0.145, middle + side * (half + 2.05), y + 0.145)
        pins.append(middle + side * (half + 1.0))
    return pins


def floor_filter(draw, top, tracks):
    """Series resistor from vbn and two MIMs to vss on vbf; returns the lowest y."""
    left = FILTER_RISERS["vbf"] + 0.8
    if FILTER_COUNT % 2:
        raise SystemExit("the filter serpentine must end on its left")
    heights = [top - 1.0 - FILTER_PITCH * k for k in range(FILTER_COUNT)]
    pins = [filter_segment(draw, left, y) for y in heights]

    # serpentine joins
    for k in range(FILTER_COUNT - 1):
        x = pins[k][1 - k % 2]
        draw.box("met1", x - 0.145, heights[k + 1], x + 0.145, heights[k])

    # risers from the bias tracks
    for net, k in (("vbn", 0), ("vbf", FILTER_COUNT - 1)):
        x, y = FILTER_RISERS[net], heights[k]
        via3(draw, x, tracks[net])
        via3(draw, x, y)
        via2(draw, x, y)
        via1(draw, x, y)
        draw.box("met3", x - 0.25, y - 0.3, x + 0.25, y + 0.3)
        draw.box("met1", x - 0.16, y - 0.145, pins[k][0], y + 0.145)
        met4_line(draw, x, y, x, tracks[net])

    # capacitors, top plates on the vbf riser, bottom plates to the vss spine
    cap_top = heights[-1] - 2.0
    x = left + PLATE_MARGIN
    centres = []
    for index in range(2):
        draw.box("met3", x - PLATE_MARGIN, cap_top - FILTER_CAP - 2 * PLATE_MARGIN,
                 x + FILTER_CAP + PLATE_MARGIN, cap_top)
        draw.box("capm", x, cap_top - PLATE_MARGIN - FILTER_CAP, x + FILTER_CAP, cap_top - PLATE_MARGIN)
        centres.append((x + FILTER_CAP / 2, cap_top - PLATE_MARGIN - FILTER_CAP / 2))
        x += FILTER_CAP + 2 * PLATE_MARGIN + PLATE_SPACE
    for cx, cy in centres:
        for dx in (-1.0, 0.0, 1.0):
            draw.square("via3", cx + dx, cy, 0.1)
    riser = FILTER_RISERS["vbf"]
    met4_line(draw, riser, centres[0][1], centres[-1][0] + 1.0, centres[0][1])
    met4_line(draw, riser, heights[-1], riser, centres[0][1])
    bottom = cap_top - FILTER_CAP - 2 * PLATE_MARGIN
    strap = bottom + 0.6
    draw.box("met3", -0.5, strap - 0.4, centres[-1][0], strap + 0.4)
    for dx in (-0.2, 0.2):
        draw.square("via2", dx, strap, 0.1)
    return bottom


# ------------------------------------------------------------------------------
# Band capacitors, one row of seven switches and MIMs a ring node
# ------------------------------------------------------------------------------

CAP_CENTRE  = 9.75
ROW_STEP    = 10.5
HOLD_STEP   = 0.55                       # hold right of its switch gate contact
HOLD_BASE   = 0.6
HOLD_SUPPLY = 7.2                        # vdd line of a row, above the switch drains
PLATE_VIA   = 0.25                       # via2 centre below a capm: half via, capm.8 0.1, 0.05 spare


def cap_columns(x):
    """Switch drain x of each band capacitor column, from the array's left plate edge."""
    columns, edge = [], x
    for size in BAND_SIZES:
        plate = size + 2 * PLATE_MARGIN
        columns.append(snap(edge + plate / 2))
        edge += plate + PLATE_SPACE
    return columns, edge - PLATE_SPACE


def plate_hold(draw, gate, plate_y, y):
    """Weak pfet from a bottom plate to vdd, its channel along y beside the switch."""
    gate_x, gate_y = gate
    x = gate_x + HOLD_STEP
    half = HOLD_WIDTH / 2
    bottom = y + HOLD_BASE
    channel = (bottom + 0.45, bottom + 0.45 + HOLD_LENGTH)
    top = channel[1] + 0.45
    tap_top = top + 0.45
    if channel[1] > gate_y - 0.5:
        raise SystemExit("plate hold runs into its switch gate contact")

    # well, diffusion and butted tap
    draw.box("nwell", x - 0.45, bottom - 0.18, x + 0.45, tap_top + 0.18)
    draw.box("diff", x - half, bottom, x + half, top)
    draw.box("psdm", x - half - 0.125, bottom - 0.125, x + half + 0.125, top)
    draw.box("tap", x - half, top, x + half, tap_top)
    draw.box("nsdm", x - half - 0.125, top, x + half + 0.125, tap_top + 0.125)

    # The gate joins the switch gate contact in poly, so the band line needs
    # no second via and every row keeps the same metal.
    draw.box("poly", gate_x - 0.165, channel[0], x + half + 0.13, channel[1])
    draw.box("poly", gate_x - 0.165, channel[0], gate_x + 0.165, gate_y)

    # drain up to the plate
    drain_y = bottom + 0.225
    draw.square("licon", x, drain_y, 0.085)
    draw.box("li", x - 0.085, drain_y - 0.165, x + 0.085, drain_y + 0.165)
    draw.square("mcon", x, drain_y, 0.085)
    via1(draw, x, drain_y)
    draw.box("met2", x - 0.15, drain_y, x + 0.15, plate_y)
    via2(draw, x, plate_y)

    # source and tap up to the vdd line
    source_y, tap_y = channel[1] + 0.225, top + 0.225
    for contact_y in (source_y, tap_y):
        draw.square("licon", x, contact_y, 0.085)
        draw.square("mcon", x, contact_y, 0.085)
    draw.box("li", x - 0.085, source_y - 0.165, x + 0.085, tap_y + 0.165)
    draw.box("met1", x - 0.15, source_y - 0.145, x + 0.15, y + HOLD_SUPPLY + 0.15)
    return x


def cap_row(draw, columns, y, node, jog_x, rail_right, supply_right):
    """Seven switched MIMs of one node; returns the switch gate x of each column."""
    row = Row(draw, "n", columns[0] - 3.0, y)
    gates, holds = [], []
    strap_y = y + CAP_CENTRE
    # The bottom plates take their via2 below the largest top plate, which
    # reaches down past the switch drains.
    lowest_plate = strap_y - max(BAND_SIZES) / 2
    for centre, size in zip(columns, BAND_SIZES):
        drain_offset = CONTACT_SD + 0.15 + 0.145
        row.cursor, row.last_pin = centre - drain_offset, -math.inf
        pins = row.device(w=6, l=0.15, rail=True)
        drain_x, drain_y = pins["d"]
        gates.append(pins["g"])

        # drain up to the bottom plate, gate onto its band line
        plate_y = snap(min(drain_y, lowest_plate - PLATE_VIA))
        via1(draw, drain_x, drain_y)
        draw.box("met2", drain_x - 0.15, plate_y, drain_x + 0.15, drain_y)
        via2(draw, drain_x, plate_y)
        draw.square("via", *pins["g"], 0.075)
        half = size / 2
        draw.box("met3", centre - half - PLATE_MARGIN, plate_y - 0.25,
                 centre + half + PLATE_MARGIN, strap_y + half + PLATE_MARGIN)
        draw.box("capm", centre - half, strap_y - half, centre + half, strap_y + half)
        draw.square("via3", centre, strap_y, 0.1)
        holds.append(plate_hold(draw, pins["g"], plate_y, y))
    row.cursor = max(row.cursor, columns[-1] + 1.5)
    row.finish(row.x0 + 0.2, rail_right + 0.5, "vss")
    met4_line(draw, jog_x, strap_y, columns[-1], strap_y)
    supply_y = y + HOLD_SUPPLY
    draw.box("met1", holds[0] - 0.15, supply_y - 0.15, supply_right + 0.5, supply_y + 0.15)
    return gates, strap_y, supply_y


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

def main():
    draw = Drawing("vco")
    spine_vss, spine_vdd = 0.0, 1.6
    bias_links = ["vbp", "vbt"]
    link_x = {net: 3.4 + LINK_PITCH * index for index, net in enumerate(bias_links)}
    slice_x = 3.4 + LINK_PITCH * len(bias_links) + 0.6
    straps = {net: [] for net in bias_links}
    rails = []

    # bias at the bottom
    nmos, pmos, nets = bias_devices()
    extend = {net: (link_x[net], None) for net in bias_links}
    extend.update({net: (x, None) for net, x in FILTER_RISERS.items()})
    bias = build_block(draw, slice_x, 0.0, nmos, pmos, nets, extend)
    filter_bottom = floor_filter(draw, bias.y + RAIL[0] - 0.3,
                                 {net: bias.ends[net][2] for net in FILTER_RISERS})
    for net in bias_links:
        straps[net].append(bias.ends[net][2])
    draw.label("met3", bias.ends["vctrl"][0] + 0.3, bias.ends["vctrl"][2], "vctrl")
    draw.label("met3", bias.ends["ibias"][0] + 0.3, bias.ends["ibias"][2], "ibias")
    draw.label("met3", bias.ends["preset"][0] + 0.3, bias.ends["preset"][2], "preset")
    blocks = [bias]

    # ring stages, each with its buffers, in the order of STACK
    y = bias.top + 1.4
    slices = {}
    for stage in STACK:
        nmos, pmos, nets = slice_devices(stage)
        extend = {net: (link_x[net], None) for net in bias_links}
        block = build_block(draw, slice_x, y, nmos, pmos, nets, extend)
        slices[stage] = block
        blocks.append(block)
        for net in bias_links:
            straps[net].append(block.ends[net][2])
        y = block.top + 1.4
    slice_right = max(block.right for block in slices.values()) + 0.5

    # ring links on met2 right of the stages, then the capacitor jogs
    nodes = [f"n{k}" for k in range(8)]
    node_x = {net: slice_right + LINK_PITCH * index for index, net in enumerate(nodes)}
    jog_a = slice_right + LINK_PITCH * len(nodes) + 0.2
    jog_b = jog_a + LINK_PITCH
    array_left = jog_b + 0.2 + PLATE_SPACE + 0.3
    columns, array_right = cap_columns(array_left)
    spine_right = array_right + 2.0
    supply_right = spine_right + spine_vdd
    band_lines = {k: [] for k in range(7)}
    node_heights = {net: [] for net in nodes}
    for stage, block in slices.items():
        node_a, node_b = f"n{stage}", f"n{stage + 4}"
        for net in set(RING[stage]) | {node_a, node_b}:
            x0, x1, yt = block.ends[net]
            reach = {node_a: jog_a, node_b: jog_b}.get(net, node_x[net])
            draw.box("met3", x1 - 0.2, yt - TRACK_HALF, reach + 0.2, yt + TRACK_HALF)
            draw.square("via2", node_x[net], yt, 0.1)
            node_heights[net].append(yt)
        # capacitor rows level with the ring tracks, so the jogs stay short
        base = block.y + block.nmos.align - 6.0
        for node, jog, row_y in ((node_a, jog_a, base), (node_b, jog_b, base + ROW_STEP)):
            yt = block.ends[node][2]
            via3(draw, jog, yt)
            gates, strap_y, supply_y = cap_row(draw, columns, row_y, node, jog, spine_right, supply_right)
            met4_line(draw, jog, yt, jog, strap_y)
            for k, gate in enumerate(gates):
                band_lines[k].append(gate)
            rails.append(("vss", row_y + 0.5 * sum(RAIL), spine_right))
            rails.append(("vdd", supply_y, supply_right))
    # A link that spans one stage gets an open extension as long as the
    # two-stage links, so that every ring node carries the same strap.
    longest = max(max(heights) - min(heights) for heights in node_heights.values())
    ceiling = max(max(heights) for heights in node_heights.values())
    for net, heights in node_heights.items():
        x = node_x[net]
        low, high = min(heights), max(heights)
        extra = longest - (high - low)
        if high + extra <= ceiling:
            high += extra
        else:
            low -= extra
        draw.box("met2", x - 0.15, low - 0.185, x + 0.15, high + 0.185)
        for height in heights:
            draw.square("met2", x, height, 0.185)

    # decoder on top, its band lines run right over the array
    nmos, pmos, nets = decoder_devices()
    extend = {f"t{k + 1}": (None, band_lines[k][0][0]) for k in range(7)}
    decoder = build_block(draw, slice_x, y + 2.0, nmos, pmos, nets, extend)
    if decoder.right + 1.0 > array_left:
        raise SystemExit("decoder runs into the band array")
    for k in range(7):
        x = band_lines[k][0][0]
        top = decoder.ends[f"t{k + 1}"][2]
        bottom = min(point[1] for point in band_lines[k])
        draw.box("met2", x - 0.15, bottom - 0.185, x + 0.15, top + 0.185)
        draw.square("via2", x, top, 0.1)
    for bit in ("band2", "band1", "band0"):
        draw.label("met3", decoder.ends[bit][0] + 0.3, decoder.ends[bit][2], bit)
    blocks.append(decoder)

    # bias lines down the left side
    for net, heights in straps.items():
        x = link_x[net]
        for height in heights:
            draw.square("via3", x, height, 0.1)
        met4_line(draw, x, min(heights), x, max(heights))

    # rails and supply spines
    for block in blocks:
        block.nmos.finish(spine_vss - 0.5, block.right, "vss")
        block.pmos.finish(spine_vss - 0.5, block.right, "vdd")
        rails.append(("vss", block.nmos.rail[2], None))
        rails.append(("vdd", block.pmos.rail[2], None))
    for net, right in (("vss", spine_right), ("vdd", supply_right)):
        rail = (decoder.nmos if net == "vss" else decoder.pmos).rail[2]
        draw.box("met1", decoder.right, rail - 0.25, right + 0.5, rail + 0.25)
        rails.append((net, rail, right))
    top = decoder.top
    bottom = bias.y + RAIL[0]
    for net, x in (("vss", spine_vss), ("vdd", spine_vdd)):
        low = filter_bottom if net == "vss" else bottom
        draw.box("met2", x - 0.5, low, x + 0.5, top)
        draw.label("met2", x, bottom + 0.6, net)

    # The right spines end at the lowest band row, since the bias block reaches
    # under the band array.
    for right in (spine_right, supply_right):
        heights = [height for _, height, x in rails if x == right]
        draw.box("met2", right - 0.5, min(heights) - 0.5, right + 0.5, max(heights) + 0.5)
    for net, height, right in rails:
        x = right if right is not None else (spine_vss if net == "vss" else spine_vdd)
        for dx in (-0.2, 0.2):
            draw.square("via", x + dx, height, 0.075)

    # outputs
    for stage, block in slices.items():
        for net in (f"ph{stage}", f"ph{stage + 4}") + (("clkdiv",) if stage == 0 else ()):
            x0, x1, yt = block.ends[net]
            draw.label("met3", x1 - 0.3, yt, net)

    draw.write(OUTPUT)
    box = draw.cell.dbbox()
    print(f"vco: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
