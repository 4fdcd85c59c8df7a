import contextlib
import math
import pathlib
import sys

import gdstk

# LAYERS (GDS layer, datatype)
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

# DEVICE SIZES (ip/ca_core.spice)
# Each entry is (total W, L, nf) as in the schematic. The layout draws nf fingers of W/nf.
# Devices shared by the two halves are drawn as two parallel halves, one on each side.
PAIR_HALF = (4.92, 0.15, 1)
TAIL_HALF = (67.5, 1, 7)
OTA_TOP = (185, 1, 19)
OTA_PCASCODE = (25, 0.5, 4)
OTA_NCASCODE = (12.5, 0.5, 2)
OTA_BOTTOM = (25, 1, 6)
DECAP_HALF = (60, 10, 3)
PD_CLAMP = (4, 0.15, 1)
RESET_N = (0.84, 0.15, 1)
RESET_P = (0.84, 0.35, 1)
WELL_SWITCH_N = (0.42, 0.15, 1)
WELL_SWITCH_P = (0.42, 0.35, 1)
# standard devices on the rails that pull a switched well off; the p device is long, so that the
# n-well, which carries the deep n-well under the p-well, rises only after the p-well is held
WELL_OFF_N = (1, 0.15, 1)
WELL_OFF_P = (0.42, 1, 1)
TRIM_INV_N = (0.42, 0.15, 1)
TRIM_INV_P = (0.84, 0.15, 1)

# CAPACITOR SIZES (side of each cap_mim_m3_1 plate, um)
CMFB_SENSE = 28
CMFB_REFRESH = 14
FEEDBACK = 2.98
HOLD = 49.3
COUPLING = 4.3
UNIT = 2.5
SHUNT = 1

# BRIDGE COLUMNS, from the input caps outwards: (bottom net, plate side, rows, plates across)
# The shunt columns next to the coupling plate keep the switched plates away from INP.
LEFT_COLUMNS = [("VMID", SHUNT, 9, 2)] * 2 + [
    ("CRB", UNIT, 15, 1), ("CRB", UNIT, 15, 1), ("CRB", UNIT, 14, 1),
    ("CRB", UNIT, 14, 1), ("CRB", UNIT, 14, 1), ("CRB", UNIT, 14, 1),
    ("PLATE4", UNIT, 8, 2), ("PLATE3", UNIT, 8, 1), ("PLATE2", UNIT, 4, 1),
    ("PLATE1", UNIT, 2, 1), ("PLATE0", UNIT, 1, 1),
]
RIGHT_COLUMNS = [("VMID", SHUNT, 9, 2)] * 7
# 86 fixed units, 31 trim units and 162 shunt plates in all

PORTS = ["INP", "INN", "OUTP", "OUTN", "CRB", "VMID", "TRIM4", "TRIM3", "TRIM2", "TRIM1",
         "TRIM0", "RST", "RSTB", "CM", "CMB", "VBN", "VBNC", "VBPC", "VBP", "PD", "VDD", "VSS"]

# RULE VALUES (um)
GRID = 0.005
CONTACT = 0.17
SD = 0.30            # source/drain column between gates
TAP_WIDTH = 0.41
PIN = 0.32           # met1 landing and met2 riser width
TRACK = 0.4
PITCH = 0.8
DEVICE_GAP = 1.0
DNW_GAP = 7.0        # deep n-well islands are 6.3 um apart at least
ISLAND_GAP = 2.5
RESET_GAP = 1.0      # pair ring to the input reset islands, which hold no n-well of another net
CAP_GAP = 3.0

# TRACK LEVELS
# Met3 tracks run above the row (toward the capacitors) and below it. Nets on one level share
# it only where their spans do not overlap, which route() checks.
ABOVE = 7.8
BELOW = -4.6


def above(level):
    return ABOVE + (level - 1) * PITCH


def below(level):
    return BELOW - (level - 1) * PITCH


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def finger_width(device):
    total, _, fingers = device[1]
    return snap(total / fingers)


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.points = {}    # net -> [(x, y, layer)]: met2 risers from devices, met4 drops from caps
        self.joined = set()
        self.tracks = []    # (net, y, x0, x1)
        self.labelled = set()
        self.x = 0.0
        self.flip = False   # draw mirrored about the pair axis (x = 0)
        self.upside = None  # draw mirrored about y = upside / 2

    @contextlib.contextmanager
    def side(self, x, flip):
        self.x, self.flip = x, flip
        try:
            yield
        finally:
            self.flip = False

    @contextlib.contextmanager
    def upside_down(self, height):
        self.upside = height
        try:
            yield
        finally:
            self.upside = None

    def rect(self, layer, x0, y0, x1, y1):
        if self.flip:
            x0, x1 = -x0, -x1
        if self.upside is not None:
            y0, y1 = self.upside - y0, self.upside - y1
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def polygon(self, polygon):
        if self.flip:
            polygon.mirror((0, 0), (0, 1))
        self.cell.add(polygon)

    def square(self, layer, x, y, size):
        left, bottom = snap(x - size / 2), snap(y - size / 2)
        self.rect(layer, left, bottom, left + size, bottom + size)

    def point(self, net, x, y, layer=MET2):
        x = snap(-x if self.flip else x)
        if self.upside is not None:
            y = self.upside - y
        entry = (x, snap(y), layer)
        if entry not in self.points.setdefault(net, []):
            self.points[net].append(entry)

    def contacts(self, x, y0, y1):
        # licons in a column between y0 and y1, 0.06 from the ends
        count = max(1, int((y1 - y0 - 0.12 + 0.17) // 0.34))
        span = count * CONTACT + (count - 1) * CONTACT
        start = snap((y0 + y1) / 2 - span / 2)
        for index in range(count):
            bottom = start + index * 2 * CONTACT
            self.rect(LICON, x - CONTACT / 2, bottom, x + CONTACT / 2, bottom + CONTACT)
        return start, start + span

    def landing(self, net, x, y):
        # li to met1 to met2, then a riser from here to the net's track
        self.square(LI, x, y, 0.33)
        self.square(MCON, x, y, CONTACT)
        self.met1_landing(net, x, y)

    def met1_landing(self, net, x, y):
        self.square(MET1, x, y, PIN)
        self.square(VIA1, x, y, 0.15)
        self.point(net, x, y)

    # MOSFET
    def mos(self, kind, size, drain, gate, source, lvt=False, drain_pin=True):
        """drain_pin=False leaves the drain strap to be joined in met1."""
        total, length, fingers = size
        width = snap(total / fingers)
        x0 = self.x + 0.6
        pitch = length + SD
        x1 = x0 + fingers * length + (fingers + 1) * SD

        self.rect(DIFF, x0, 0, x1, width)
        implant = NSDM if kind == "n" else PSDM
        self.rect(implant, x0 - 0.125, -0.125, x1 + 0.125, width + 0.125)
        if lvt:
            self.rect(LVTN, x0 - 0.18, -0.18 - 0.13, x1 + 0.18, width + 0.18 + 0.13)

        # gates and their bar below the source strap
        bar_bottom, bar_top = -1.2, -0.87
        for finger in range(fingers):
            left = x0 + SD + finger * pitch
            self.rect(POLY, left, bar_bottom, left + length, width + 0.13)
        self.rect(POLY, x0 - 0.6 - 0.165, bar_bottom, x1 - SD, bar_top)
        gate_x, gate_y = x0 - 0.6, (bar_bottom + bar_top) / 2
        self.square(LICON, gate_x, gate_y, CONTACT)
        self.square(NPC, gate_x, gate_y, CONTACT + 0.2)
        self.landing(gate, gate_x, gate_y)

        # source and drain columns, drains up and sources down
        source_strap = (-0.64, -0.35)
        drain_strap = (width + 0.35, width + 0.64)
        for column in range(fingers + 1):
            center = x0 + SD / 2 + column * pitch
            # li runs 0.08 past the end contacts (li.5)
            first, last = self.contacts(center, 0, width)
            if column % 2:
                strap = drain_strap
                self.rect(LI, center - 0.085, first - 0.08, center + 0.085, strap[1] - 0.06)
            else:
                strap = source_strap
                self.rect(LI, center - 0.085, strap[0] + 0.06, center + 0.085, last + 0.08)
            self.square(MCON, center, (strap[0] + strap[1]) / 2, CONTACT)
        self.rect(MET1, x0, source_strap[0], x1 + 0.66, source_strap[1])
        self.rect(MET1, x0 + pitch, drain_strap[0], x1 + 1.26, drain_strap[1])
        self.met1_landing(source, x1 + 0.5, (source_strap[0] + source_strap[1]) / 2)
        if drain_pin:
            self.met1_landing(drain, x1 + 1.1, (drain_strap[0] + drain_strap[1]) / 2)

        self.x = x1 + 1.26 + DEVICE_GAP
        return x0, x1, width

    # GUARD RINGS AND WELLS
    def ring(self, kind, net, x0, y0, x1, y1, pin_right=False):
        implant = PSDM if kind == "p" else NSDM
        t = TAP_WIDTH
        for box in ((x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1),
                    (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)):
            self.rect(TAP, *box)
            self.rect(implant, box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
            self.rect(LI, *box)
        # contacts every 2 um along top and bottom
        steps = max(1, int((x1 - x0 - 1.0) / 2.0))
        for index in range(steps + 1):
            cx = x0 + 0.5 + index * (x1 - x0 - 1.0) / steps
            for cy in (y0 + t / 2, y1 - t / 2):
                self.square(LICON, cx, cy, CONTACT)
        self.landing(net, x1 - t - 0.6 if pin_right else x0 + t + 0.6, y1 - t / 2)

    # ISLANDS
    def island(self, kind, body, devices):
        """A row of devices of one type in its own guard ring (p tap for n devices).
        Returns the ring's outer edge."""
        tallest = max(finger_width(device) for device in devices)
        top = tallest + 0.64 + 0.6 + TAP_WIDTH
        x0 = self.x
        self.x = x0 + 1.6
        for device in devices:
            self.mos(*device)
        x1 = self.x + 0.1
        self.ring("p" if kind == "n" else "n", body, x0, -2.21, x1, top)
        if kind == "p":
            self.rect(NWELL, x0 - 0.18, -2.21 - 0.18, x1 + 0.18, top + 0.18)
            x1 += 0.18
        return x1

    def isolated(self, nwell, switches, width=None, compact=False):
        """Switches whose n devices sit in their own p-well holes over one deep n-well, with the
        p devices in the n-well between the holes. switches: (p-well net, n devices, p devices).
        Returns the outer edge; width pads the island to match its mirror image. compact draws
        each hole around its one n device and a tap tied to the drain."""
        tallest = max(finger_width(device) for _, ndevices, pdevices in switches
                      for device in ndevices + pdevices)
        # the p-well rings hug their devices, because each hole is a junction to the deep n-well
        bottom, top = -1.9, tallest + 0.64 + 0.3 + TAP_WIDTH
        hole_y0, hole_y1 = bottom - 0.3, top + 0.3
        outer_x0 = self.x
        outer_y0, outer_y1 = hole_y0 - 1.6, hole_y1 + 1.6
        holes = []
        self.x = outer_x0 + (1.45 if compact else 1.6)
        for pwell, ndevices, pdevices in switches:
            if compact:
                # one riser for A: the p device's drain strap joins the n device's in met1
                hole, strap_end = self.tight_hole(ndevices)
                holes.append(hole)
                (device,) = pdevices
                width = finger_width(device)
                x0, _, _ = self.mos(*device, drain_pin=False)
                self.rect(MET1, strap_end, width + 0.35, x0 + device[1][1] + SD, width + 0.64)
                continue
            hole_x0 = self.x
            ring_x0 = hole_x0 + 0.3
            self.x = ring_x0 + 0.9
            for device in ndevices:
                self.mos(*device)
            # the p-well pin lands beside the drain riser of the same net, away from the gates
            ring_x1 = self.x + 0.7
            self.ring("p", pwell, ring_x0, bottom, ring_x1, top, pin_right=True)
            holes.append(gdstk.rectangle((hole_x0, hole_y0), (ring_x1 + 0.3, hole_y1)))
            self.x = ring_x1 + (0.6 if pdevices else 1.6)    # n-well between holes
            for device in pdevices:
                self.mos(*device)
        outer_x1 = self.x + 0.1 + 0.6
        if width is not None:
            outer_x1 = max(outer_x1, outer_x0 + width)
        self.ring("n", nwell, outer_x0 + 0.2, outer_y0 + 0.2, outer_x1 - 0.2, outer_y1 - 0.2,
                  pin_right=compact)
        outer = gdstk.rectangle((outer_x0, outer_y0), (outer_x1, outer_y1))
        for polygon in gdstk.boolean(outer, holes, "not", layer=NWELL[0], datatype=NWELL[1]):
            self.polygon(polygon)
        self.rect(DNWELL, outer_x0 + 0.4, outer_y0 + 0.4, outer_x1 - 0.4, outer_y1 - 0.4)
        return outer_x1

    def tight_hole(self, ndevices):
        """The hole of a switch on a high-impedance node: each hole is a junction to the deep
        n-well and a wiring load on its net in the extraction, so it only just holds the n device
        and a p tap beside the drain, joined in li. Returns the hole and the drain strap's end."""
        (device,) = ndevices
        hole_x0 = self.x
        self.x = hole_x0 + 0.34 - 0.6    # n diffusion 0.34 inside the hole
        x0, x1, width = self.mos(*device)
        tap_x0 = x1 + 0.27
        tap_x1 = tap_x0 + TAP_WIDTH
        self.rect(TAP, tap_x0, 0, tap_x1, width)
        self.rect(PSDM, tap_x0 - 0.125, -0.125, tap_x1 + 0.125, width + 0.125)
        center = (tap_x0 + tap_x1) / 2
        first, last = self.contacts(center, 0, width)
        self.rect(LI, x1 - SD / 2 - 0.085, first - 0.08, center + 0.085, last + 0.08)
        self.x = max(self.x, tap_x1 + 0.13 + 1.0)
        return gdstk.rectangle((x0 - 0.34, -0.34), (tap_x1 + 0.13, width + 0.34)), x1 + 1.26

    # CAPACITORS
    def mim(self, top, bottom, side, x0, y0, rows=1, across=1, top_outside=False, top_drop=True,
            line=1.1, bottom_drop=True, bottom_tab=False):
        """A column of cap_mim_m3_1 plates on one met3 bottom plate. Both nets drop to their
        tracks on met4 from the lower edge, the top net on the inner side unless top_outside.
        top_drop=False leaves the top plates to be joined across the top, and bottom_drop=False
        the bottom plate to be reached by the caller. bottom_tab=True takes the bottom plate below
        the capm only around its via, away from the tracks underneath. line is the gap from the
        plate to the met4 line of the top net."""
        # Magic adds the met4-met3 overlap inside the capm to the device value, so the top plates
        # are joined by met4 lines beside the bottom plate, each reached by a short stub.
        pitch = side + 0.84
        width = across * side + (across - 1) * 0.84
        x1 = x0 + width
        plate_top = y0 + rows * pitch - 0.84 + 0.14
        for column in range(across):
            cx0 = x0 + column * pitch
            outer = (column == 1) != top_outside
            via_x = cx0 + side - 0.25 if outer else cx0 + 0.25
            line_x = x1 + line if outer else x0 - line
            for row in range(rows):
                cy0 = y0 + row * pitch
                self.rect(CAPM, cx0, cy0, cx0 + side, cy0 + side)
                self.square(VIA3, via_x, cy0 + side / 2, 0.2)
                self.rect(MET4, min(via_x - 0.2, line_x), cy0 + side / 2 - 0.2,
                          max(via_x + 0.2, line_x), cy0 + side / 2 + 0.2)
            self.rect(MET4, line_x - 0.2, y0, line_x + 0.2, plate_top + 0.9)
        if across > 1:
            self.rect(MET4, x0 - 1.3, plate_top + 0.5, x1 + 1.3, plate_top + 0.9)
        foot = 1.3 if bottom_drop and not bottom_tab else 0.14
        self.rect(MET3, x0 - 0.14, y0 - foot, x1 + 0.14, plate_top)
        top_x = x1 + line if top_outside else x0 - line
        bottom_x = x0 + 0.45 if top_outside else x1 - 0.45
        if top_drop:
            self.point(top, top_x, y0, MET4)
        if not bottom_drop:
            return x1
        if bottom_tab:
            tab = (x0 - 0.14, bottom_x + 0.45) if top_outside else (bottom_x - 0.45, x1 + 0.14)
            self.rect(MET3, tab[0], y0 - 1.3, tab[1], y0)
        self.square(VIA3, bottom_x, y0 - 0.8, 0.2)
        self.rect(MET4, bottom_x - 0.2, y0 - 1.0, bottom_x + 0.2, y0 - 0.6)
        self.point(bottom, bottom_x, y0 - 0.6, MET4)
        return x1

    def columns(self, columns, x, y, top_drop=True):
        for bottom, side, rows, across in columns:
            x = self.mim("BRIDGE", bottom, side, x, y, rows, across, top_drop=top_drop) + CAP_GAP
        return x

    # ROUTES
    def route(self, net, y, xmin=-math.inf, xmax=math.inf):
        """One met3 track at y for the net's points between xmin and xmax: met2 risers from the
        devices and met4 drops from the capacitors."""
        # tracks below the row take device pins only; the capacitors drop to tracks above it
        points = [point for point in self.points.get(net, []) if xmin <= point[0] <= xmax
                  and (y > 0 or point[2] != MET4)]
        if not points:
            raise SystemExit(f"{net}: no points between {xmin} and {xmax}")
        xs = [x for x, _, _ in points]
        x0, x1 = min(xs) - 0.3, max(xs) + 0.3
        # A via2 that overlapped a via3 on one track was lost in Magic's extraction.
        risers = [x for x, _, layer in points if layer == MET2]
        for drop in (x for x, _, layer in points if layer == MET4):
            if any(abs(drop - riser) < 0.45 for riser in risers):
                raise SystemExit(f"{net}: drop and riser meet at x = {drop}")
        for other, other_y, other_x0, other_x1 in self.tracks:
            if other != net and abs(other_y - y) < TRACK + 0.3 \
                    and other_x0 < x1 + 0.3 and x0 < other_x1 + 0.3:
                raise SystemExit(f"tracks {net} and {other} overlap at y = {y:.2f}")
        self.tracks.append((net, y, x0, x1))
        self.rect(MET3, x0, y - TRACK / 2, x1, y + TRACK / 2)
        if net in PORTS and net not in self.labelled:
            self.labelled.add(net)
            self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap(y)),
                                      layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))
        last_via = -math.inf
        for x, point_y, layer in sorted(points):
            self.joined.add((net, x, point_y, layer))
            if layer == MET4:
                if point_y < y:
                    raise SystemExit(f"{net}: drop at x = {x} below its track")
                self.rect(MET4, x - 0.2, y - 0.2, x + 0.2, point_y)
                self.square(VIA3, x, y, 0.2)
                continue
            if y > point_y:
                self.rect(MET2, x - PIN / 2, point_y - PIN / 2, x + PIN / 2, y + 0.185)
            else:
                self.rect(MET2, x - PIN / 2, y - 0.185, x + PIN / 2, point_y + PIN / 2)
            # risers of one net that overlap share one via2
            if x - last_via >= 0.5:
                self.square(VIA2, x, y, 0.2)
                last_via = x

    def check(self):
        for layer, space, name in ((MET2, 0.5, "met2 risers"), (MET4, 0.75, "met4 drops")):
            points = sorted((x, net) for net in self.points for x, _, kind in self.points[net]
                            if kind == layer)
            for (left, net), (right, other) in zip(points, points[1:]):
                # risers of one net may overlap, but must not leave a gap narrower than a rule
                if right - left < space and not (net == other and right - left < PIN):
                    raise SystemExit(f"{name} of {net} and {other} too close at x = {left:.3f}")
        for net in self.points:
            for x, y, layer in self.points[net]:
                if (net, x, y, layer) not in self.joined:
                    raise SystemExit(f"{net}: point at ({x}, {y}) has no route")
        missing = set(PORTS) - self.labelled
        if missing:
            raise SystemExit(f"ports without a label: {sorted(missing)}")


def reset_switch(a, b, g, gb):
    """ca_reset_tg: p-well on A, n-well on B"""
    return a, [("n", RESET_N, a, g, b, True)], [("p", RESET_P, a, gb, b, True)]


def switched(a, b, g, gb, pwell, nwell):
    """ca_switched_tg: p-well and n-well on their own nets; the off devices sit in the rows"""
    return pwell, [("n", RESET_N, a, g, b, True),
                   ("n", WELL_SWITCH_N, pwell, g, a, True)], \
        [("p", RESET_P, a, gb, b, True),
         ("p", WELL_SWITCH_P, nwell, gb, a, True)]


def halves(layout, x, draw):
    """Draws one block on the right and its mirror image on the left; draw(flip) returns the
    block's outer edge."""
    ends = []
    for flip in (False, True):
        with layout.side(x, flip):
            ends.append(draw(flip))
    return max(ends)


def draw():
    layout = Layout("ca_core")

    def name(flip, right, left):
        return left if flip else right

    # INPUT PAIR, common-centroid D B A | A B D
    # The two INP gates meet on the axis, where their landings coincide. The pair is drawn
    # upside down, so that its gates face the INP track.
    def pair(flip):
        with layout.upside_down(PAIR_HALF[0]):
            layout.mos("n", PAIR_HALF, "FOLDN", "INP", "TAIL", True)
            layout.mos("n", PAIR_HALF, "FOLDP", "INN", "TAIL", True)
            layout.mos("n", PAIR_HALF, "VSS", "VSS", "VSS", True)
        return layout.x + 0.1

    pair_edge = halves(layout, 0.0, pair)
    pair_top = PAIR_HALF[0] + 1.2 + 0.35 + TAP_WIDTH
    layout.ring("p", "VSS", -pair_edge, -2.21, pair_edge, pair_top)

    # INPUT RESETS, with the bridge reset on the INP side
    x = pair_edge + RESET_GAP
    with layout.side(x, True):
        reset_end = layout.isolated("VMID", [reset_switch("INP", "VMID", "RST", "RSTB"),
                                             reset_switch("BRIDGE", "VMID", "RST", "RSTB")],
                                    compact=True)
    with layout.side(x, False):
        layout.isolated("VMID", [reset_switch("INN", "VMID", "RST", "RSTB")], reset_end - x,
                        compact=True)

    # TAIL, BOTTOM SOURCES AND N CASCODES
    def nmos(flip):
        out, sink, bottom = name(flip, "OUTP", "OUTN"), name(flip, "SINKP", "SINKN"), \
            name(flip, "BOTP", "BOTN")
        top = name(flip, "CTOPP", "CTOPN")
        return layout.island("n", "VSS", [
            ("n", TAIL_HALF, "TAIL", "VBN", "TAILS"),
            ("n", TAIL_HALF, "TAILS", "VBN", "VSS"),
            ("n", OTA_BOTTOM, bottom, "CMC", "VSS"),
            ("n", OTA_BOTTOM, sink, "CMC", bottom),
            ("n", OTA_NCASCODE, out, "VBNC", sink),
            ("n", WELL_OFF_N, out + "_PW", "RSTB", "VSS"),
            ("n", WELL_OFF_N, top + "_PW", "CMB", "VSS"),
        ])

    x = halves(layout, reset_end + DNW_GAP, nmos)

    # OUTPUT RESETS AND CMFB OUTPUT SWITCHES, switched wells
    def output_reset(flip):
        out = name(flip, "OUTP", "OUTN")
        return layout.isolated(out + "_NW", [switched(out, "VMID", "RST", "RSTB", out + "_PW",
                                                      out + "_NW")])

    def cmfb_switch(flip):
        out, top = name(flip, "OUTP", "OUTN"), name(flip, "CTOPP", "CTOPN")
        return layout.isolated(top + "_NW", [switched(top, out, "CM", "CMB", top + "_PW",
                                                      top + "_NW")])

    x = halves(layout, x + DNW_GAP, output_reset)
    x = halves(layout, x + DNW_GAP, cmfb_switch)

    # TOP SOURCES AND P CASCODES
    def pmos(flip):
        out, fold, top = name(flip, "OUTP", "OUTN"), name(flip, "FOLDP", "FOLDN"), \
            name(flip, "TOPP", "TOPN")
        return layout.island("p", "VDD", [
            ("p", WELL_OFF_P, out + "_NW", "RST", "VDD"),
            ("p", WELL_OFF_P, name(flip, "CTOPP", "CTOPN") + "_NW", "CM", "VDD"),
            ("p", OTA_PCASCODE, out, "VBPC", fold),
            ("p", OTA_TOP, fold, "VBP", top),
            ("p", OTA_TOP, top, "VBP", "VDD"),
            ("p", DECAP_HALF, "VDD", "VBP", "VDD"),
        ])

    x = halves(layout, x + DNW_GAP, pmos)

    # CMFB REFRESH SWITCHES
    # The n devices sit in p-well holes over a deep n-well on VDD, so that every hole stays
    # reversed whatever the outputs do, and the p devices in n-wells of their own body nets.
    def refresh(flip):
        top, bottom = "CTOP" + name(flip, "P", "N"), "CBOT" + name(flip, "P", "N")
        edge = layout.isolated("VDD", [
            (top, [("n", RESET_N, top, "CMB", "VMID", True)], []),
            (bottom, [("n", RESET_N, bottom, "CM", "CMC", True),
                      ("n", RESET_N, bottom, "CMB", "VBN", True)], [])])
        gap = DNW_GAP
        for a, b, gb in ((top, "VMID", "CM"), (bottom, "CMC", "CMB"), (bottom, "VBN", "CM")):
            layout.x = edge + gap
            edge = layout.island("p", b, [("p", RESET_P, a, gb, b, True)])
            gap = ISLAND_GAP
        return edge

    x = halves(layout, x + DNW_GAP, refresh)

    # BIAS DECOUPLING, with the power-down clamp on the right
    decap_x = x + DNW_GAP
    with layout.side(decap_x, False):
        layout.island("n", "VSS", [("n", DECAP_HALF, "VSS", "VBN", "VSS"),
                                   ("n", PD_CLAMP, "CMC", "PD", "VSS")])
    with layout.side(decap_x, True):
        x = layout.island("n", "VSS", [("n", DECAP_HALF, "VSS", "VBN", "VSS")])

    # TRIM GATES, at the left end of the row
    # Each bit drives its plate to CRB when set and to VMID when clear, with bodies on the rails.
    with layout.side(x + ISLAND_GAP, True):
        x = layout.island("n", "VSS", [
            device for bit in range(5) for device in (
                ("n", TRIM_INV_N, f"TRIMB{bit}", f"TRIM{bit}", "VSS"),
                ("n", RESET_N, f"PLATE{bit}", f"TRIM{bit}", "CRB", True),
                ("n", RESET_N, f"PLATE{bit}", f"TRIMB{bit}", "VMID", True))])
    with layout.side(x + ISLAND_GAP, True):
        layout.island("p", "VDD", [
            device for bit in range(5) for device in (
                ("p", TRIM_INV_P, f"TRIMB{bit}", f"TRIM{bit}", "VDD"),
                ("p", RESET_P, f"PLATE{bit}", f"TRIMB{bit}", "CRB", True),
                ("p", RESET_P, f"PLATE{bit}", f"TRIM{bit}", "VMID", True))])

    # CAPACITORS
    # Cf+ and Cf- are mirror images on either side of the axis, with the coupling plate between
    # Cf+ and the axis. These three sit lower than the bridge, over the few tracks that cross the
    # axis. Magic couples facing edges up to 8 um apart, so every INP shape but the stub of Cf+
    # is kept farther than that from the OUTN shapes. The INP line of Cf+ runs 6 um inside it,
    # its OUTN drop is on the outer side, and the coupling plate is 8.5 um away.
    inner_y = above(6) + 2.0
    cap_y = above(15) + 2.0
    shunt_top = cap_y + RIGHT_COLUMNS[0][2] * (SHUNT + 0.84) - 0.84 + 0.14
    coupling_x = 4.5    # clear of the end of the INN track, which crosses the axis
    feedback_x = coupling_x + COUPLING + 8.5
    feedback_line = 6.0
    with layout.side(0, True):
        # the coupling plate joins the bridge over the top and INP through the line of Cf+
        coupling_end = layout.mim("BRIDGE", "INP", COUPLING, coupling_x, inner_y,
                                  top_drop=False, bottom_drop=False)
        bridge_line = coupling_x - 1.1
        layout.rect(MET4, bridge_line - 0.2, inner_y, bridge_line + 0.2, shunt_top + 0.9)
        inp_line = feedback_x - feedback_line
        layout.rect(MET3, coupling_end - 0.6, inner_y - 1.3, coupling_end + 0.14, inner_y)
        layout.square(VIA3, coupling_end - 0.25, inner_y - 0.8, 0.2)
        layout.rect(MET4, coupling_end - 0.45, inner_y - 1.0, inp_line + 0.2, inner_y - 0.6)

        edge = layout.mim("INP", "OUTN", FEEDBACK, feedback_x, inner_y,
                          line=feedback_line, bottom_tab=True)
        # the shunt drops keep clear of the VMID risers of the reset islands below them
        left_shunts = edge + 7.5
        edge = layout.columns(LEFT_COLUMNS, left_shunts, cap_y)
        edge = layout.mim("CTOPN", "CBOTN", CMFB_REFRESH, edge, cap_y) + CAP_GAP
        layout.mim("OUTN", "CMC", CMFB_SENSE, edge, cap_y)
    with layout.side(0, False):
        edge = layout.mim("INN", "OUTP", FEEDBACK, feedback_x, inner_y,
                          line=feedback_line, bottom_tab=True)
        right_shunts = edge + 5.3    # clear of the XRINN risers
        edge = layout.columns(RIGHT_COLUMNS, right_shunts, cap_y, top_drop=False)
        shunts_end = edge - CAP_GAP
        edge = layout.mim("CTOPP", "CBOTP", CMFB_REFRESH, edge, cap_y) + CAP_GAP
        edge = layout.mim("OUTP", "CMC", CMFB_SENSE, edge, cap_y) + CAP_GAP
        layout.mim("INN", "VSS", HOLD, edge, cap_y, top_outside=True)

    # The right shunt columns join the bridge over the top of the input caps, far from INP.
    layout.rect(MET4, -(left_shunts - 1.3), shunt_top + 0.5, shunts_end + 1.3, shunt_top + 0.9)

    # ROUTES BELOW THE ROW
    for level, net in enumerate(["VSS", "VDD", "VBN", "VBP", "VBNC", "VBPC", "RST", "RSTB",
                                 "CM", "CMB", "FOLDN", "FOLDP", "TAIL", "TAILS"], start=1):
        layout.route(net, below(level))
    for net in ("TOPN", "TOPP"):
        layout.route(net, below(15))
    for net in ("SINKN", "SINKP"):
        layout.route(net, below(16))
    for net in ("BOTN", "BOTP"):
        layout.route(net, below(17))
    for out in ("OUTP", "OUTN", "CTOPP", "CTOPN"):
        layout.route(out + "_PW", below(18 if out.startswith("OUT") else 21))
        layout.route(out + "_NW", below(19 if out.startswith("OUT") else 22))
    layout.route("PD", below(20))
    for bit in range(5):
        layout.route(f"TRIM{bit}", below(11 + bit))
        layout.route(f"TRIMB{bit}", below(16 + bit))

    # ROUTES ABOVE THE ROW
    # INP takes the lowest level, so that only its own drops and risers reach it, with the
    # level above it left free over its length. VMID runs between it and the outputs, and CMC
    # between the outputs and INN, as quiet lines. The plate nets stay beyond the shunt columns.
    layout.route("INP", above(1))
    layout.route("CTOPP", above(2))
    layout.route("VMID", above(3))
    layout.route("OUTN", above(4))
    layout.route("OUTP", above(4))
    layout.route("CMC", above(5))
    layout.route("INN", above(6))
    layout.route("BRIDGE", above(7))
    layout.route("CBOTP", above(7))
    layout.route("CTOPN", above(8))
    layout.route("VSS", above(8), 40, 200)    # Ch to the right NMOS island
    layout.route("CBOTN", above(9))
    layout.route("CRB", above(10))
    for bit in range(5):
        layout.route(f"PLATE{bit}", above(11 + bit))

    layout.check()
    return layout


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ca_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout = draw()
    lib = gdstk.Library()
    lib.add(layout.cell)
    lib.write_gds(str(out))


if __name__ == "__main__":
    main()
