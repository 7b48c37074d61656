# ------------------------------------------------------------------------------
# core.py  Layout of the comparator core and bottom-plate drivers
# ------------------------------------------------------------------------------

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import pya                 # noqa: E402
import sg13g2_pycell_lib   # noqa: E402,F401  registers the SG13_dev library

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"

# ------------------------------------------------------------------------------
# Layers and pitches
# ------------------------------------------------------------------------------

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")

LAYER = {name: layout.layer(number, datatype) for name, number, datatype in [
    ("activ",  1, 0), ("poly",   5, 0), ("cont",   6, 0), ("nwell", 31, 0),
    ("m1",     8, 0), ("via1",  19, 0), ("m2",    10, 0), ("via2", 29, 0),
    ("m3",    30, 0), ("m5",    67, 0), ("tm1",  126, 0),
    ("m2pin", 10, 2), ("m2text", 10, 25), ("m3pin", 30, 2), ("m3text", 30, 25)]}

TRACK_PITCH = 0.6     # Metal2 tracks in a channel
TRACK_WIDTH = 0.3
TRACK_GAP   = 0.45    # between two nets sharing a track
GROUP_GAP   = 1.2     # NWell top of one row to the substrate tap of the next

# Vertical Metal3 buses on the left, with the width of each. EN and ENB
# switch in opposite directions and load every driver, so the control buses
# are spaced 1.2 um apart, and in each row their tracks have an empty track
# beside them, to keep the enable delay down.
BUS = {"VSS":   (1.0, 1.0),  "VDDA":  (2.4, 1.0), "VREFP": (3.6, 0.6),
       "VREFN": (4.5, 0.6),  "EN":    (6.0, 0.3), "ENB":   (7.5, 0.3),
       "ZB":    (9.0, 0.3),  "ZF":    (10.5, 0.3)}
LINK_X  = 12.0        # column of the short DB links between paired rows
DEVICES_X = 13.0      # left end of every device row


def shape(layer, x1, y1, x2, y2, trans=None):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    if trans is not None:
        box = box.transformed(trans)
    top.shapes(LAYER[layer]).insert(box)


def via(layer, x, y, pad=None):
    shape(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if pad:
        shape(pad, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def label(net, x, y, metal="m2"):
    shape(metal + "pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(LAYER[metal + "text"]).insert(pya.DText(net, pya.DTrans(x, y)))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def place(cell, trans):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

# Each device is drawn in its own frame with the channel side at +v and the
# far side at -v. Its gates are joined by a poly bar on the far side and
# contacted beside the last finger, so every terminal leaves as a vertical
# Metal1 line.

_mos_cache = {}


def mos_cell(kind, w, l, ng):
    key = (kind, w, l, ng)
    if key not in _mos_cache:
        cell = pcell(kind + "mos", w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))

        # The PCell repeats some shapes, so the boxes are made unique first
        def boxes(layer_name):
            found = {item.dbox for item in cell.shapes(LAYER[layer_name]).each() if item.is_box()}
            return sorted(found, key=lambda b: (b.left, b.bottom))

        active = pya.DBox()
        for item in boxes("activ"):
            active += item
        _mos_cache[key] = (cell, active, boxes("m1"), boxes("poly"))
    return _mos_cache[key]


class Device:
    def __init__(self, name, kind, w, l, ng, drain, gate, source, mirror=False):
        self.name, self.kind, self.w, self.l, self.ng = name, kind, w, l, ng
        self.drain, self.gate, self.source, self.mirror = drain, gate, source, mirror
        self.cell, self.active, self.strips, self.gates = mos_cell(kind, w, l, ng)
        self.gate_x = self.active.right + 0.33
        self.width = self.active.right + 0.48
        self.space = 0.3

    def terminals(self):
        """Nets of the strips and the gate, with their x in the device frame."""
        found = [(self.source if index % 2 == 0 else self.drain, strip.center().x)
                 for index, strip in enumerate(self.strips)]
        return found + [(self.gate, self.gate_x)]

    def draw(self, x, baseline):
        """Place the device and return each terminal as (net, box, channel end, far end)."""
        if self.kind == "n":
            trans = pya.DTrans(pya.DTrans.M90, x + self.width, baseline) if self.mirror \
                else pya.DTrans(x, baseline)
        else:
            trans = pya.DTrans(pya.DTrans.R180, x + self.width, baseline) if self.mirror \
                else pya.DTrans(pya.DTrans.M0, x, baseline)
        place(self.cell, trans)

        # gate bar and contact
        for gate in self.gates:
            shape("poly", gate.left, -0.36, gate.right, gate.bottom + 0.01, trans)
        shape("poly", self.gates[0].left, -0.36, self.gate_x, -0.12, trans)
        shape("poly", self.gate_x - 0.15, -0.39, self.gate_x + 0.15, -0.09, trans)
        shape("cont", self.gate_x - 0.08, -0.32, self.gate_x + 0.08, -0.16, trans)
        shape("m1",   self.gate_x - 0.13, -0.37, self.gate_x + 0.13, -0.11, trans)

        terminals = []
        for index, strip in enumerate(self.strips):
            net = self.source if index % 2 == 0 else self.drain
            terminals.append((net, strip, strip.top, strip.bottom))
        terminals.append((self.gate,
                          pya.DBox(self.gate_x - 0.08, -0.37, self.gate_x + 0.08, -0.11),
                          -0.37, -0.37))
        return [(net, strip.transformed(trans), (trans * pya.DPoint(0, near)).y,
                 (trans * pya.DPoint(0, far)).y)
                for net, strip, near, far in terminals]


# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

# A row holds NMOS below and PMOS above a channel of Metal2 tracks, one net a
# track. Devices never share a column, so the Metal1 lines from both sides pass
# each other in the channel. Supplies are Metal1 rails on the far sides.

def row(devices, y0, extra=None, ports_left=(), ports_right=(), right_edge=None,
        shielded=(), isolated=()):
    """Draw one row from its bottom edge y0 and return (top edge, track y of each net, right end)."""
    extra = extra or {}
    n_height = max([d.active.height() for d in devices if d.kind == "n"] + [0.3])
    p_height = max([d.active.height() for d in devices if d.kind == "p"] + [0.3])

    x = DEVICES_X
    columns = []
    for device in devices:
        x += device.space - 0.3
        columns.append(x)
        x += device.width + 0.3
    x_end = x
    if right_edge is None:
        right_edge = x_end + 0.5

    spans = {}
    xs = {}
    baseline_n = y0 + 1.6

    # extent of each net along the row
    for device, column in zip(devices, columns):
        rail = "VSS" if device.kind == "n" else "VDDA"
        for net, u in device.terminals():
            if net != rail:
                xs.setdefault(net, []).append(column + (device.width - u if device.mirror else u))
    for net, positions in extra.items():
        xs.setdefault(net, []).extend(positions)
    for net in xs:
        if net in BUS:
            xs[net].append(BUS[net][0])
    for net in ports_left:
        xs[net].append(0.2)
    for net in ports_right:
        xs[net].append(right_edge - 0.2)
    for net, positions in xs.items():
        spans[net] = (min(positions) - 0.15, max(max(positions) + 0.15, min(positions) + 0.85))

    # Shielded pairs take the lowest tracks, each pair at one common length
    # between two VSS tracks, so that both nets of a pair see the same
    # neighbours and no other net runs beside them.
    track_of = {}
    shield = None
    shield_tracks = []
    index = 0
    for group in shielded:
        shield_tracks.append(index)
        extent = (min(spans[net][0] for net in group), max(spans[net][1] for net in group))
        for net in group:
            index += 1
            spans[net] = extent
            track_of[net] = index
        index += 1
    if shielded:
        shield_tracks.append(index)
        shield = (min(spans[net][0] for group in shielded for net in group),
                  max(spans[net][1] for group in shielded for net in group))
    first_free = index + 1 if shielded else 0

    # Isolated nets follow, each with an empty track above it
    for net in isolated:
        if net in spans:
            track_of[net] = first_free
            first_free += 2

    tracks = [float("inf")] * first_free
    for net in sorted(spans, key=lambda n: (spans[n][0], n)):
        if net in track_of:
            continue
        left, right = spans[net]
        for index, last in enumerate(tracks):
            if last + TRACK_GAP <= left:
                tracks[index] = right
                track_of[net] = index
                break
        else:
            track_of[net] = len(tracks)
            tracks.append(right)

    channel_bottom = baseline_n + n_height + 0.35
    track_y = {net: channel_bottom + 0.3 + TRACK_PITCH * index for net, index in track_of.items()}
    channel_top = channel_bottom + 0.3 + TRACK_PITCH * (len(tracks) - 1) + 0.45
    baseline_p = channel_top + p_height

    # rails, taps and well
    shape("m1", 0.0, baseline_n - 1.6, x_end, baseline_n - 0.75)
    place(pcell("ptap1", w=f"{x_end - DEVICES_X:.2f}u", l="0.78u"),
          pya.DTrans(DEVICES_X, baseline_n - 1.56))
    shape("m1", 0.0, baseline_p + 0.75, x_end, baseline_p + 2.55)
    place(pcell("ntap1", w=f"{x_end - DEVICES_X:.2f}u", l="1u"),
          pya.DTrans(DEVICES_X, baseline_p + 1.5))
    shape("nwell", DEVICES_X - 0.5, baseline_p - p_height - 0.4, x_end + 0.3, baseline_p + 2.74)
    for net, rail_y in (("VSS", baseline_n - 1.175), ("VDDA", baseline_p + 1.65)):
        bus_x = BUS[net][0]
        for dx in (-0.225, 0.225):
            via("via1", bus_x + dx, rail_y)
            via("via2", bus_x + dx, rail_y)
        shape("m2", bus_x - 0.45, rail_y - 0.3, bus_x + 0.45, rail_y + 0.3)

    # Lines to a shielded pair all run to the far track of the pair, so that
    # both nets of the pair have equal lengths beside their neighbours.
    pair_end = {}
    for group in shielded:
        ys = [track_y[net] for net in group]
        for net in group:
            pair_end[net] = {"n": max(ys), "p": min(ys)}

    # devices and their lines to rails and tracks
    for device, column in zip(devices, columns):
        baseline = baseline_n if device.kind == "n" else baseline_p
        rail = "VSS" if device.kind == "n" else "VDDA"
        for net, strip, near, far in device.draw(column, baseline):
            if net == rail:
                rail_edge = baseline - 0.8 if device.kind == "n" else baseline + 0.8
                shape("m1", strip.left, far, strip.right, rail_edge)
            else:
                centre = strip.center().x
                y = track_y[net]
                end = pair_end.get(net, {}).get(device.kind, y)
                shape("m1", strip.left, near, strip.right, end)
                via("via1", centre, y, "m1")

    # tracks, and their vias to the buses
    for net, (left, right_end) in spans.items():
        y = track_y[net]
        shape("m2", left, y - TRACK_WIDTH / 2, right_end, y + TRACK_WIDTH / 2)
        if net in BUS:
            via("via2", BUS[net][0], y)
    if shield:
        for index in shield_tracks:
            y = channel_bottom + 0.3 + TRACK_PITCH * index
            shape("m2", shield[0], y - TRACK_WIDTH / 2, shield[1], y + TRACK_WIDTH / 2)
            via("via2", BUS["VSS"][0], y)
    for net in ports_left:
        label(net, 0.2, track_y[net])
    for net in ports_right:
        label(net, right_edge - 0.2, track_y[net])

    return baseline_p + 2.74, track_y, x_end


# ------------------------------------------------------------------------------
# Netlists of the rows
# ------------------------------------------------------------------------------

def n(name, w, l, drain, gate, source, ng=1, mirror=False):
    return Device(name, "n", w, l, ng, drain, gate, source, mirror)


def p(name, w, l, drain, gate, source, ng=1, mirror=False):
    return Device(name, "p", w, l, ng, drain, gate, source, mirror)


def inverter(name, out, inp, wp, lp, wn, ln):
    return [p(name + "P", wp, lp, out, inp, "VDDA"), n(name + "N", wn, ln, out, inp, "VSS")]


# comparator: clock driver, StrongARM and SR latch
def comparator_devices():
    clock = inverter("XCKR", "CLKB", "COMP_CLK", 0.3, 0.5, 0.5, 0.13) + [
        p("XCKDP", 4, 0.13, "CLK", "CLKB", "VDDA", ng=2),
        n("XCKDN", 2, 0.13, "CLK", "CLKB", "VSS")]

    # The input pair is split into single fingers placed ABBA about the tail,
    # with a shorted dummy at each end. The right half is mirrored.
    def half(side, mirror):
        mid, out, other = ("MIDN", "CN", "CP") if side == "left" else ("MIDP", "CP", "CN")
        suffix = "N" if side == "left" else "P"
        return [
            p("XRM" + suffix, 1, 0.13, mid, "CLK", "VDDA", mirror=mirror),
            n("XLN" + suffix, 2, 0.5, out, other, mid, ng=2, mirror=mirror),
            p("XLP" + suffix, 2, 0.5, out, other, "VDDA", ng=2, mirror=mirror),
            p("XRO" + suffix, 1, 0.13, out, "CLK", "VDDA", mirror=mirror),
            n("XDUM" + side, 1.5, 0.2, "VSS", "VSS", "VSS", mirror=mirror),
            n("XINP" + side, 1.5, 0.2, "MIDN", "TOPN", "TAIL", mirror=mirror),
            n("XINN" + side, 1.5, 0.2, "MIDP", "TOPP", "TAIL", mirror=mirror)]

    # The tail is split the same way, its drains outermost, so that each input
    # gate line runs beside a TAIL strip and neither beside the clock.
    tail = [n("XTAILleft", 2, 0.13, "VSS", "CLK", "TAIL"),
            n("XTAILright", 2, 0.13, "VSS", "CLK", "TAIL", mirror=True)]
    strongarm = half("left", False) + tail + list(reversed(half("right", True)))

    # The latch inputs are mirrored about their own centre and sit next to
    # the StrongARM, so that CN and CP see equal loads.
    latch = [
        n("XNS", 0.5, 0.13, "SET", "CN", "VSS"), p("XPS", 1, 0.13, "SET", "CN", "VDDA"),
        p("XPR", 1, 0.13, "RST", "CP", "VDDA", mirror=True),
        n("XNR", 0.5, 0.13, "RST", "CP", "VSS", mirror=True),
        p("XPBS", 2, 0.13, "PB", "SET", "VDDA"), p("XPBF", 2, 0.13, "COMP_N", "COMP_P", "PB"),
        n("XNBS", 0.5, 0.13, "COMP_N", "SET", "VSS"), n("XNBF", 0.5, 0.13, "COMP_N", "COMP_P", "VSS"),
        n("XNQF", 0.5, 0.13, "COMP_P", "COMP_N", "VSS"), n("XNQR", 0.5, 0.13, "COMP_P", "RST", "VSS"),
        p("XPQF", 2, 0.13, "COMP_P", "COMP_N", "PQ"), p("XPQR", 2, 0.13, "PQ", "RST", "VDDA")]

    # clear space on both sides of the StrongARM against stray coupling
    strongarm[0].space = 2.0
    latch[0].space = 2.0
    return clock + strongarm + latch


# enable, mid-pattern select and their receivers
def control_devices():
    devices = inverter("XDRR", "DRB", "DRV_EN", 0.3, 0.5, 0.5, 0.13)
    devices += inverter("XZRR", "ZR", "ZERO", 0.3, 0.5, 0.5, 0.13)
    devices += [p("XENPA", 0.6, 0.13, "EN0", "DRB", "VDDA"), p("XENPB", 0.6, 0.13, "EN0", "ZR", "VDDA"),
                n("XENNA", 0.6, 0.13, "EN0", "DRB", "ENS"), n("XENNB", 0.6, 0.13, "ENS", "ZR", "VSS")]
    devices += inverter("XENB", "ENB", "EN0", 2, 0.13, 1, 0.13)
    devices += inverter("XENC", "EN", "ENB", 2, 0.13, 1, 0.13)
    chain = ["ZR", "ZD1", "ZD2", "ZD3", "ZD4"]
    for stage in range(4):
        devices += inverter(f"XZD{stage + 1}", chain[stage + 1], chain[stage], 0.6, 1, 0.3, 1)
    devices += [p("XZHPA", 0.6, 0.13, "ZBN", "ZR", "VDDA"), p("XZHPB", 0.6, 0.13, "ZBN", "ZD4", "VDDA"),
                n("XZHNA", 0.6, 0.13, "ZBN", "ZR", "ZHS"), n("XZHNB", 0.6, 0.13, "ZHS", "ZD4", "VSS")]
    devices += inverter("XZB", "ZB", "ZBN", 2, 0.13, 1, 0.13)
    devices += inverter("XZF", "ZF", "ZB", 0.6, 0.13, 0.3, 0.13)
    return devices


# Output devices scale with the weight of the bit, as in the schematic
DRIVER_SIZES = {11: (6, 3, 2.4, 2, 0.6), 10: (3, 2, 1.2, 1, 0.4), 9: (1.5, 1, 0.6, 1, 0.3),
                7: (0.75, 1, 0.3, 1, 0.2)}
SMALL_DRIVER = (0.4, 1, 0.15, 1, 0.2)


# The output devices and the enable gates come first, next to the buses, so
# that the VREFP, VREFN, EN and ENB tracks of each row stay short. The output
# then runs the rest of the row to the right edge, where the DAC load makes its
# extra wiring negligible.
def driver_devices(bit, select, zf, bottom):
    wp, ngp, wn, ngn, wd = DRIVER_SIZES.get(bit, SMALL_DRIVER)
    return [
        p("XOUTP", wp, 0.13, bottom, "PG", "VREFP", ng=ngp),
        n("XOUTN", wn, 0.13, bottom, "NG", "VREFN", ng=ngn),
        p("XPNU", 4 * wd, 0.13, "NGP", "UP", "VDDA"), p("XPNE", 4 * wd, 0.13, "NG", "ENB", "NGP"),
        n("XNNU", wd, 0.13, "NG", "UP", "VSS"), n("XNNE", wd, 0.13, "NG", "ENB", "VSS"),
        p("XPGU", 2 * wd, 0.13, "PG", "UP", "VDDA"), p("XPGE", 2 * wd, 0.13, "PG", "EN", "VDDA"),
        n("XNGU", 2 * wd, 0.13, "PG", "UP", "PGN"), n("XNGE", 2 * wd, 0.13, "PGN", "EN", "VSS"),
        p("XPUP", 0.6, 0.13, "UP", "UPB", "VDDA"), n("XNUP", 0.3, 0.13, "UP", "UPB", "VSS"),
        p("XPSA", 0.6, 0.13, "SU", select, "VDDA"), p("XPSB", 0.6, 0.13, "SU", "ZB", "VDDA"),
        p("XPSF", 0.6, 0.13, "UPB", zf, "SU"),
        n("XNSA", 0.4, 0.13, "UPB", select, "SN"), n("XNSB", 0.4, 0.13, "SN", "ZB", "VSS"),
        n("XNSF", 0.2, 0.13, "UPB", zf, "VSS")]


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Rows from the bottom: driver pairs from bit 0 to bit 11 (N side below P
# side), the driver controls, then the comparator with its capacitors on top.
# Every driver output leaves at the right edge.

driver_rows = []
for bit in range(12):
    zf = "ZF" if bit == 11 else "VSS"
    data = f"D{bit}"
    receivers = inverter(f"XD{bit}", f"DB{bit}", data, 0.3, 0.5, 0.5, 0.13) \
        + inverter(f"XA{bit}", f"DA{bit}", f"DB{bit}", 0.6, 0.13, 0.3, 0.13)
    n_select = "VSS" if bit == 0 else f"DB{bit}"
    driver_rows.append((f"BN{bit}", driver_devices(bit, n_select, zf, f"BN{bit}"), ()))
    driver_rows.append((f"BP{bit}", receivers + driver_devices(bit, f"DA{bit}", zf, f"BP{bit}"), (data,)))

right_edge = max(DEVICES_X + sum(d.width + d.space for d in devices)
                 for _, devices, _ in driver_rows) + 1.0

y = 0.0
bus_span = {net: [0.0, 0.0] for net in BUS}


def reach(track_y):
    for net in track_y:
        if net in BUS:
            bus_span[net][1] = max(bus_span[net][1], track_y[net])


link_y = {}
for bottom, devices, ports in driver_rows:
    links = {}
    for device in devices:
        for net in (device.drain, device.gate, device.source):
            if net.startswith("DB") and net != "DB0":
                links[net] = [LINK_X]
    y_top, track_y, _ = row(devices, y, links, ports_left=ports, ports_right=(bottom,),
                            right_edge=right_edge, isolated=("EN", "ENB"))
    for net in links:
        link_y.setdefault(net, []).append(track_y[net])
        via("via2", LINK_X, track_y[net])
    reach(track_y)
    y = y_top + GROUP_GAP

for net, (y_low, y_high) in link_y.items():
    shape("m3", LINK_X - 0.15, y_low - 0.15, LINK_X + 0.15, y_high + 0.15)

y_top, track_y, _ = row(control_devices(), y, ports_left=("DRV_EN", "ZERO"),
                        isolated=("EN", "ENB"))
reach(track_y)
y = y_top + GROUP_GAP

# comparator, with the node capacitors above it and each top plate brought
# down to its track through a stack, the stacks placed symmetrically about
# the centre of the StrongARM
comparator = comparator_devices()
x = DEVICES_X
for device in comparator:
    x += device.space - 0.3
    if device.name == "XTAILright":
        centre = x - 0.15
    x += device.width + 0.3
CAPS = [("CN", 5.1), ("MIDN", 2.5), ("MIDP", 2.5), ("CP", 5.1)]
stack_x = {net: centre + 9.0 * (index - 1.5) for index, (net, _) in enumerate(CAPS)}
y_top, track_y, _ = row(
    comparator, y, {net: [stack_x[net]] for net, _ in CAPS},
    ports_left=("TOPP", "TOPN", "COMP_CLK"), ports_right=("COMP_P", "COMP_N"),
    shielded=(("TOPN", "TOPP"), ("MIDN", "MIDP"), ("CN", "CP")))

cap_y = y_top + 1.5
for net, size in CAPS:
    cap = pcell("cmim", w=f"{size:g}u", l=f"{size:g}u")
    left = stack_x[net] - size / 2
    place(cap, pya.DTrans(left, cap_y))
    via("via2", stack_x[net], track_y[net])
    place(pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2),
          pya.DTrans(stack_x[net], track_y[net]))
    shape("tm1", stack_x[net] - 0.82, track_y[net], stack_x[net] + 0.82, cap_y + 1.0)

# bottom plates to VSS
shape("m5", BUS["VSS"][0] - 0.5, cap_y - 0.6, stack_x["CP"] + 3.15, cap_y + 0.4)
place(pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2),
      pya.DTrans(BUS["VSS"][0], cap_y - 0.1))
bus_span["VSS"][1] = cap_y - 0.1
for net in ("VDDA", "VREFP", "VREFN"):
    bus_span[net][1] = bus_span["VSS"][1]

# ------------------------------------------------------------------------------
# Buses
# ------------------------------------------------------------------------------

for net, (x_bus, width) in BUS.items():
    y_low, y_high = bus_span[net]
    shape("m3", x_bus - width / 2, y_low - 0.5, x_bus + width / 2, y_high + 1.0)
    if net in ("VSS", "VDDA", "VREFP", "VREFN"):
        label(net, x_bus, y_high + 0.7, "m3")

top.flatten(-1, True)
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
