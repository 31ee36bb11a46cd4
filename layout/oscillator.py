"""Oscillator core of fenrampvfc and its op-amp, on the kit's PCells.

Each block is a stack of device rows. Every terminal runs on a vertical stub into
the channel below or above its row, where each net has a Metal2 track, and
Metal3 trunks join the tracks of a net.

Usage: python3 layout/oscillator.py OUTDIR
"""

import os
import sys

import gdstk
import klayout.db as kdb

PYCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "top1": (126, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "top1": (126, 25)}
VIA_BELOW = {"m2": ("via1", "m1"), "m3": ("via2", "m2"), "m4": ("via3", "m3"), "m5": ("via4", "m4")}

TRACK = 0.4          # metal2 track and pad width
TRACK_PITCH = 0.9
TRUNK = 0.6          # metal3 trunk width
TRUNK_PITCH = 1.3
GAP = 1.2            # space between a row's devices and its channels


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, bottom, top):
    """Via stack from metal `bottom` to metal `top` with 0.4 um pads."""
    order = ["m1", "m2", "m3", "m4", "m5"]
    bottom, top = sorted((bottom, top), key=order.index)
    for upper in order[order.index(bottom) + 1:order.index(top) + 1]:
        cut, lower = VIA_BELOW[upper]
        square(cell, lower, x, y, TRACK)
        square(cell, cut, x, y, 0.19)
        square(cell, upper, x, y, TRACK)


def label(cell, layer, x, y, text):
    cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# kit pcells

_pcells = {}
_kit = kdb.Layout()
_kit.dbu = 0.001


def pcell(name, **params):
    """The kit's PCell as a gdstk cell, with its shapes by layer for wiring."""
    key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
    key = key.replace(".", "p").replace("-", "m")
    if key in _pcells:
        return _pcells[key]
    variant = _kit.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if variant is None:
        raise RuntimeError(f"no PCell {name}")
    cell = gdstk.Cell(key)
    shapes = {}
    for index in _kit.layer_indexes():
        info = _kit.get_info(index)
        iterator = variant.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                polygon = shape.polygon.transformed(iterator.trans())
                points = [(p.x * 0.001, p.y * 0.001) for p in polygon.each_point_hull()]
                cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                box = polygon.bbox()
                shapes.setdefault((info.layer, info.datatype), []).append(
                    (box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001))
            iterator.next()
    _pcells[key] = (cell, shapes)
    return _pcells[key]


class Item:
    """A placed piece of a row: a cell and its pins (net, x, y, layer, side)."""

    def __init__(self, cell, pins, box):
        self.cell, self.pins, self.box = cell, pins, box


_names = {}


def unique(base):
    _names[base] = _names.get(base, 0) + 1
    return f"{base}_{_names[base]}"


def mos(kind, drain, gate, source, w, l, ng, name):
    """A MOS PCell with a gate strap below; source strips are the even ones."""
    device, shapes = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    cell = gdstk.Cell(unique(name))
    cell.add(gdstk.Reference(device))
    strips = sorted(shapes[LAYER["m1"]])
    gates = sorted(s for s in shapes[LAYER["poly"]])
    height = strips[0][3]

    # gate strap, contacts on every finger
    rect(cell, "poly", gates[0][0], -0.50, gates[-1][2], -0.16)
    for g in gates:
        xc = (g[0] + g[2]) / 2
        square(cell, "cont", xc, -0.33, 0.16)
    first = (gates[0][0] + gates[0][2]) / 2
    last = (gates[-1][0] + gates[-1][2]) / 2
    rect(cell, "m1", first - 0.13, -0.43, last + 0.13, -0.23)

    pins = [(gate, (first + last) / 2, -0.43, "m1", "down")]
    for index, s in enumerate(strips):
        pins.append((source if index % 2 == 0 else drain, (s[0] + s[2]) / 2, height, "m1", "up"))
    box = (min(s[0] for s in strips) - 0.3, -0.55, max(s[2] for s in strips) + 0.3, height + 0.2)
    return Item(cell, pins, box)


def resistor(bottom, top, w, l, name):
    """An rppd unit standing upright: one head to the channel below, one above."""
    device, shapes = pcell("rppd", w=f"{w}u", l=f"{l}u", b=0)
    cell = gdstk.Cell(unique(name))
    cell.add(gdstk.Reference(device))
    heads = sorted(shapes[LAYER["m1"]], key=lambda s: s[1])
    low, high = heads[0], heads[-1]
    pins = [(bottom, (low[0] + low[2]) / 2, low[1], "m1", "down"),
            (top, (high[0] + high[2]) / 2, high[3], "m1", "up")]
    box = (-0.25, low[1], w + 0.25, high[3])
    return Item(cell, pins, box)


def capacitor(top, bottom, w, l, name, stub="m3"):
    """A cap_cmim: the top plate leaves below the plate, the bottom plate above.

    Stubs on Metal1 let the capacitor stand in a row that Metal3 trunks cross.
    """
    device, shapes = pcell("cmim", w=f"{w}u", l=f"{l}u")
    cell = gdstk.Cell(unique(name))
    cell.add(gdstk.Reference(device))
    plate = shapes[LAYER["m5"]][0]
    xc = (plate[0] + plate[2]) / 2

    # top plate down through topmetal1 to an island of metal5
    island = plate[1] - 0.6 - 1.0
    rect(cell, "top1", xc - 1.0, island - 1.0, xc + 1.0, 1.0)
    square(cell, "topvia1", xc, island, 0.42)
    square(cell, "m5", xc, island, 1.0)
    via(cell, xc, island, stub, "m5")

    # bottom plate from its margin above the mim
    margin = plate[3] - 0.3
    via(cell, xc, margin, stub, "m5")

    pins = [(top, xc, island - 0.2, stub, "down"), (bottom, xc, margin + 0.2, stub, "up")]
    box = (plate[0], island - 1.0, plate[2], plate[3])
    return Item(cell, pins, box)


class Block:
    """Rows of items stacked upward, with channels between them and trunks at the left.

    A net gets a Metal3 trunk when it is a port or reaches more than one channel;
    `order` sets the trunks from the inside out, so that a quiet net can sit between two others.
    """

    def __init__(self, name, order=()):
        self.cell = gdstk.Cell(name)
        self.order = list(order)
        self.tracks = []
        self.taps = []
        self.y = 0.0
        self.right = 0.0
        self.ports = {}
        self.pin_x = {}
        self.bands = []

    def channel(self, pins, y0, upward):
        """Tracks for each net of the pins; returns the channel's far edge."""
        nets = []
        for pin in pins:
            if pin[0] not in nets:
                nets.append(pin[0])
        track_y = {}
        for i, net in enumerate(nets):
            offset = GAP + i * TRACK_PITCH
            track_y[net] = y0 + offset if upward else y0 - offset
        for net, y in track_y.items():
            xs = [p[1] for p in pins if p[0] == net]
            self.tracks.append((net, y, min(xs), max(xs)))
            self.pin_x.setdefault(net, []).extend(xs)
        for net, x, y, layer, side in pins:
            width = 0.16 if layer == "m1" and side == "up" else 0.2 if layer == "m1" else TRACK
            rect(self.cell, layer, x - width / 2, y, x + width / 2, track_y[net])
            via(self.cell, x, track_y[net], layer, "m2")
        span = GAP + max(len(nets) - 1, 0) * TRACK_PITCH + TRACK / 2
        return y0 + span if upward else y0 - span

    def row(self, items, kind=None, spacing=1.0, x0=2.0):
        """Place items left to right, with channels below and above."""
        placed = []
        x = x0
        for item in items:
            dx = x - item.box[0]
            placed.append((item, dx))
            x = item.box[2] + dx + spacing
        x1 = x - spacing
        self.right = max(self.right, x1)
        start = self.y

        down = [(n, px + dx, py, layer, side) for item, dx in placed
                for n, px, py, layer, side in item.pins if side == "down"]
        up = [(n, px + dx, py, layer, side) for item, dx in placed
              for n, px, py, layer, side in item.pins if side == "up"]
        bottom = min(item.box[1] for item, _ in placed)
        top = max(item.box[3] for item, _ in placed)

        # tie below, lower channel, devices, upper channel, tie above
        tie = kind is not None
        base = self.y + (1.2 if tie else 0.0)
        lower_nets = len({p[0] for p in down})
        depth = GAP + max(lower_nets - 1, 0) * TRACK_PITCH + TRACK / 2
        row_y = base + depth - bottom
        for item, dx in placed:
            self.cell.add(gdstk.Reference(item.cell, (dx, row_y)))
        down = [(n, px, py + row_y, layer, side) for n, px, py, layer, side in down]
        up = [(n, px, py + row_y, layer, side) for n, px, py, layer, side in up]
        self.channel(down, bottom + row_y, False)
        ceiling = self.channel(up, top + row_y, True)
        if tie:
            net = "vss" if kind == "nmos" else "vdd"
            self.taps.append((self.y + 0.4, x0 - 0.5, x1 + 0.5, net, kind == "pmos"))
            self.taps.append((ceiling + 0.8, x0 - 0.5, x1 + 0.5, net, kind == "pmos"))
            ceiling += 1.2
            rect(self.cell, "tgo", x0 - 1.5, self.y - 0.8, x1 + 1.5, ceiling + 0.8)
            if kind == "pmos":
                rect(self.cell, "nwell", x0 - 1.2, self.y - 0.5, x1 + 1.2, ceiling + 0.5)
        if any(pin[3] == "m3" for pin in down + up):
            self.bands.append((start - 1.0, ceiling + 1.0))
        self.y = ceiling + 3.0

    def finish(self, ports, feet=False):
        """Trunks, tracks and ties, ports labelled on their trunks.

        With `feet` the port trunks reach the block's lower edge, where the level above joins them.
        """
        levels = {}
        for net, y, _, _ in self.tracks:
            levels.setdefault(net, set()).add(y)
        for y, _, _, net, _ in self.taps:
            levels.setdefault(net, set()).add(y)
        trunked = [n for n in self.order if n in levels and (n in ports or len(levels[n]) > 1)]
        trunked += [n for n in levels if n not in trunked and (n in ports or len(levels[n]) > 1)]
        # a net that stays among the transistor rows gets its trunk over them, near its pins
        trunk_x, local = {}, []
        for net in trunked:
            low, high = min(levels[net]), max(levels[net])
            if net in ports or net not in self.pin_x or any(low < b1 and high > b0 for b0, b1 in self.bands):
                continue
            xs = sorted(self.pin_x[net])
            target = round(xs[len(xs) // 2] / TRUNK_PITCH)
            for step in range(200):
                slot = target + (step + 1) // 2 * (1 if step % 2 else -1)
                x = slot * TRUNK_PITCH
                if 1.0 < x < self.right and all(
                        slot != other or high + 1.0 < b0 or low - 1.0 > b1 for other, b0, b1 in local):
                    local.append((slot, low, high))
                    trunk_x[net] = x
                    break
        for i, net in enumerate(n for n in trunked if n not in trunk_x):
            trunk_x[net] = -(1.0 + TRUNK_PITCH * i)
        floor = min(min(v) for v in levels.values()) - 1.0

        for net, y, x0, x1 in self.tracks:
            if net in trunk_x:
                x0, x1 = min(x0, trunk_x[net]), max(x1, trunk_x[net])
                via(self.cell, trunk_x[net], y, "m2", "m3")
            rect(self.cell, "m2", x0 - TRACK / 2, y - TRACK / 2, x1 + TRACK / 2, y + TRACK / 2)

        for y, x0, x1, net, well in self.taps:
            rect(self.cell, "activ", x0, y - 0.18, x1, y + 0.18)
            if not well:
                rect(self.cell, "psd", x0 - 0.1, y - 0.28, x1 + 0.1, y + 0.28)
            for i in range(int((x1 - x0 - 0.38) / 0.5) + 1):
                square(self.cell, "cont", x0 + 0.23 + i * 0.5, y, 0.16)
            rect(self.cell, "m1", trunk_x[net] - 0.2, y - 0.15, x1, y + 0.15)
            via(self.cell, trunk_x[net], y, "m1", "m3")

        for net, x in trunk_x.items():
            low = floor if feet and net in ports else min(levels[net])
            rect(self.cell, "m3", x - TRUNK / 2, low - TRUNK / 2, x + TRUNK / 2, max(levels[net]) + TRUNK / 2)
            if net in ports:
                label(self.cell, "m3", x, low, net)
                self.ports[net] = (x, low)
        return self.cell


def opamp():
    block = Block("vfc_opamp", ["vss", "vdd", "nbias", "tail", "inp", "inn", "mirror", "first", "out", "comp"])

    # tail and second-stage sinks
    block.row([mos("nmosHV", "tail", "nbias", "vss", 40, 2, 10, "m5"),
               mos("nmosHV", "out", "nbias", "vss", 60, 2, 15, "m7")], "nmos")

    # input pair, four units each, interdigitated ABBA
    pair = []
    for side in "abba" * 2:
        if side == "a":
            pair.append(mos("nmosHV", "mirror", "inn", "tail", 40, 1, 2, "m1"))
        else:
            pair.append(mos("nmosHV", "first", "inp", "tail", 40, 1, 2, "m2"))
    block.row(pair, "nmos")

    # mirror interdigitated ABBA, then the second stage
    mirror = [mos("pmosHV", "mirror", "mirror", "vdd", 16, 0.6, 1, "m3"),
              mos("pmosHV", "first", "mirror", "vdd", 16, 0.6, 1, "m4"),
              mos("pmosHV", "first", "mirror", "vdd", 16, 0.6, 1, "m4"),
              mos("pmosHV", "mirror", "mirror", "vdd", 16, 0.6, 1, "m3")]
    block.row(mirror + [mos("pmosHV", "out", "first", "vdd", 96, 0.6, 6, "m6")], "pmos")

    # miller compensation
    block.row([resistor("first", "comp", 1, 16, "rz"), capacitor("comp", "out", 17, 17, "cc")], spacing=3.0)

    block.finish(["inp", "inn", "out", "nbias", "vdd", "vss"], feet=True)
    return block


def macro(block, nets):
    """A finished block as an item, its port trunks reaching the channel below."""
    (x0, y0), (x1, y1) = block.cell.bounding_box()
    pins = [(nets[port], x, y, "m3", "down") for port, (x, y) in block.ports.items()]
    return Item(block.cell, pins, (x0, y0, x1, y1))


def common_centroid(pattern, units, w, l, name):
    """Resistor units in the order of `pattern`, each letter a (bottom, top) pair of `units`."""
    items = [resistor("vss", "vss", w, l, name + "_dummy")]
    taken = {}
    for letter in pattern:
        index = taken.get(letter, 0)
        taken[letter] = index + 1
        bottom, top = units[letter][index]
        items.append(resistor(bottom, top, w, l, f"{name}_{letter.lower()}"))
    items.append(resistor("vss", "vss", w, l, name + "_dummy"))
    return items


TRIM_MAP = ["D43 34D",
            "424 424",
            "340 143",
            "341 D43",
            "424 424",
            "D43 34D"]


def oscillator(amplifier):
    order = ["vneg", "vss", "tri", "vdd", "ve", "vpos", "vmid", "sw", "swb", "x", "q"]
    block = Block("vfc_oscillator", order)
    hv_n, hv_p = "nmosHV", "pmosHV"

    # schmitt trigger
    block.row([mos(hv_n, "n1", "x", "s", 4, 0.6, 1, "m3"),
               mos(hv_n, "s", "ve", "vss", 4, 0.6, 1, "m4"),
               mos(hv_n, "n2", "n1", "vss", 0.5, 0.6, 1, "m6"),
               mos(hv_n, "n3", "n2", "vss", 1.5, 0.6, 1, "m8"),
               mos(hv_n, "n5", "n3", "vss", 3, 0.6, 1, "m10"),
               mos(hv_n, "sw", "n5", "vss", 6, 0.6, 1, "m12"),
               mos(hv_n, "n6", "n5", "vss", 4, 0.6, 1, "m18"),
               mos(hv_n, "q", "n6", "vss", 16, 0.6, 4, "m20"),
               mos(hv_n, "n4", "q", "vss", 1, 0.6, 1, "m14"),
               mos(hv_n, "fout", "n4", "vss", 2, 0.6, 1, "m16")], "nmos")
    block.row([mos(hv_p, "n1", "x", "vdd", 4, 0.5, 1, "m2"),
               mos(hv_p, "n2", "n1", "vdd", 1, 0.5, 1, "m5"),
               mos(hv_p, "n3", "n2", "vdd", 4, 0.5, 1, "m7"),
               mos(hv_p, "n5", "n3", "vdd", 6, 0.5, 1, "m9"),
               mos(hv_p, "sw", "n5", "vdd", 16, 0.5, 2, "m11"),
               mos(hv_p, "n6", "n5", "vdd", 12, 0.5, 2, "m17"),
               mos(hv_p, "q", "n6", "vdd", 48, 0.5, 8, "m19"),
               mos(hv_p, "n4", "q", "vdd", 2, 0.5, 1, "m13"),
               mos(hv_p, "fout", "n4", "vdd", 4, 0.5, 1, "m15")], "pmos")

    # ramp and hysteresis resistors in common centroid, dummies at the ends, phase lead beside R5
    ramp_unit = 97.04
    block.row(common_centroid("ABA", {"A": [("in", "r1"), ("r1", "vneg")], "B": [("drain", "vneg")]},
                              1, ramp_unit, "r1r4")
              + common_centroid("ABBA", {"A": [("in", "r2"), ("r2", "vpos")], "B": [("r3", "vpos"), ("vmid", "r3")]},
                                1, ramp_unit, "r2r3")
              + common_centroid("ABA", {"A": [("r6m", "x"), ("q", "r6m")], "B": [("tri", "x")]},
                                1, 78, "r5r6")
              + [capacitor("x", "tri", 18.4, 18.4, "cs", stub="m1")], spacing=1.5)

    # ramp: input select, switch with its half-size dummies, dummy drive
    block.row([mos(hv_n, "vfs", "sel", "in", 40, 0.6, 4, "mfn"),
               mos(hv_n, "vin", "selb", "in", 40, 0.6, 4, "min"),
               mos(hv_n, "drain", "swb", "drain", 30, 0.6, 3, "md1"),
               mos(hv_n, "drain", "sw", "vmid", 60, 0.6, 6, "m1"),
               mos(hv_n, "vmid", "swb", "vmid", 30, 0.6, 3, "md2"),
               mos(hv_n, "swb", "sw", "vss", 2, 0.6, 1, "mbn")], "nmos")
    block.row([mos(hv_p, "vfs", "selb", "in", 80, 0.5, 8, "mfp"),
               mos(hv_p, "vin", "sel", "in", 80, 0.5, 8, "mip"),
               mos(hv_p, "swb", "sw", "vdd", 4, 0.5, 1, "mbp")], "pmos")

    # vmid decoupling
    block.row([capacitor("vmid", "vss", 70, 24, "cmid", stub="m1")])

    # trim switches, unit gate widths of 1 um and 2 um
    switches_n, switches_p = [], []
    for bit in range(5):
        units = 2 ** bit
        plate, on, off = f"plate{bit}", f"t{bit}", f"t{bit}b"
        switches_n.append(mos(hv_n, plate, on, "vneg", units, 0.6, max(1, units // 4), f"mn{bit}"))
        switches_n.append(mos(hv_n, plate, off, "vmid", 1, 0.6, 1, f"mh{bit}"))
        switches_p.append(mos(hv_p, plate, off, "vneg", 2 * units, 0.5, max(1, units // 2), f"mp{bit}"))
    block.row(switches_n, "nmos")
    block.row(switches_p, "pmos")

    # fixed part of C1 and the ve bypass
    block.row([capacitor("tri", "vneg", 34.1, 34.1, "cfix"), capacitor("ve", "vss", 36.5, 36.5, "cve")], spacing=4.0)

    # op-amp
    block.row([macro(amplifier, {"inp": "vpos", "inn": "vneg", "out": "tri", "nbias": "nbias",
                                 "vdd": "vdd", "vss": "vss"})])

    # trim units with a ring of dummies
    ring = ["D" * 8] + ["D" + line.replace(" ", "") + "D" for line in TRIM_MAP] + ["D" * 8]
    for line in ring:
        units = []
        for code in line:
            if code == "D":
                units.append(capacitor("vss", "vss", 5.13, 5.13, "cdummy"))
            else:
                units.append(capacitor("tri", f"plate{code}", 5.13, 5.13, f"c{code}"))
        block.row(units, spacing=2.0)

    block.finish(["vin", "vfs", "sel", "selb", "vmid", "tri", "ve", "fout", "sw", "t0", "t0b", "t1", "t1b",
                  "t2", "t2b", "t3", "t3b", "t4", "t4b", "nbias", "vdd", "vss"])
    return block


def main():
    outdir = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(outdir, exist_ok=True)
    amplifier = opamp()
    core = oscillator(amplifier)
    for block in (amplifier, core):
        library = gdstk.Library("vfc", unit=1e-6, precision=1e-9)
        library.add(block.cell, *block.cell.dependencies(True))
        library.write_gds(os.path.join(outdir, block.cell.name + ".gds"))


if __name__ == "__main__":
    main()
