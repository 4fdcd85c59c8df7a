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
# Each entry is (total W, L, nf) as in the schematic. The layout draws nf fingers of W/nf, or
# nf/fold fingers of fold times that width where draw() folds a device to shorten the row.
OTA_INPUT = (9.84, 0.15, 2)
OTA_TAIL = (135, 1, 28)
OTA_TOP = (185, 1, 38)
OTA_PCASCODE = (25, 0.5, 4)
OTA_NCASCODE = (12.5, 0.5, 2)
OTA_BOTTOM = (25, 1, 6)
OTA_DECAP = (120, 10, 12)
PD_CLAMP = (4, 0.15, 1)
RESET_N = (0.84, 0.15, 1)
RESET_P = (0.84, 0.35, 1)
WELL_SWITCH_N = (0.42, 0.15, 1)
WELL_SWITCH_P = (0.42, 0.35, 1)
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

# BRIDGE COLUMNS, from the pair axis outwards, one on each side
# (bottom net, plate side, rows, plates across)
BRIDGE_COLUMNS = [
    ("PLATE1", UNIT, 1, 1),
    ("PLATE2", UNIT, 2, 1),
    ("PLATE3", UNIT, 4, 1),
    ("PLATE4", UNIT, 8, 1),
    ("CRB", UNIT, 15, 1),
    ("VMID", SHUNT, 9, 2),
    ("CRB", UNIT, 14, 1),
    ("VMID", SHUNT, 9, 2),
    ("CRB", UNIT, 14, 1),
    ("VMID", SHUNT, 9, 2),
    ("VMID", SHUNT, 9, 2),
    ("VMID", SHUNT, 9, 2),
]   # 86 fixed units, 2 x 15 trim units and 180 shunt plates; PLATE0 sits beside the coupling cap

PORTS = ["INP", "INN", "OUTP", "OUTN", "CRB", "VMID", "TRIM4", "TRIM3", "TRIM2", "TRIM1",
         "TRIM0", "RST", "RSTB", "CM", "CMB", "VBN", "VBNC", "VBPC", "VBP", "PD", "VDD", "VSS"]

# CHANNEL ORDER
# Tracks run from the devices (bottom) to the capacitors (top). The inputs sit at the bottom and
# the outputs at the top, so that the two met4 drops of each Cf never run far side by side.
# Each sensitive track has quiet neighbours and extra space on both sides.
BOTTOM_TRACKS = ["VSS", "INP", "VDD", "INN", "VMID"]
TOP_TRACKS = ["CTOPP", "TRIM0", "CTOPN", "TRIM1", "CBOTP", "TRIM2", "CBOTN", "TRIM3", "CMC",
              "TRIM4", "PLATE0", "TRIMB0", "PLATE1", "TRIMB1", "PLATE2", "TRIMB2", "PLATE3",
              "TRIMB3", "PLATE4", "TRIMB4", "BRIDGE", "VBP", "OUTP", "VBPC", "OUTN"]
SHIELDED = {"INP", "INN", "BRIDGE", "OUTP", "OUTN"}
SHIELD_SPACE = 1.2

# RULE VALUES (um)
GRID = 0.005
CONTACT = 0.17
SD = 0.30            # source/drain column between gates
TAP_WIDTH = 0.41
PIN = 0.32           # met1 landing and met2 riser width
TRACK = 0.4
TRACK_PITCH = 0.7
DEVICE_GAP = 1.0
DNW_GAP = 7.0        # deep n-well islands are 6.3 um apart at least
ISLAND_GAP = 2.5


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def finger_width(device):
    (total, _, fingers), fold = device[1], (device[6] if len(device) > 6 else 1)
    return snap(total / (fingers // fold))


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = {}      # net -> met2 risers (x, y) from the devices
        self.drops = {}     # net -> met4 drops (x, y) from the capacitors
        self.x = 0.0
        self.placed = []    # (x0, x1) of every device drawn
        self.tops = [0.0]   # top edge of every island

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        left, bottom = snap(x - size / 2), snap(y - size / 2)
        self.rect(layer, left, bottom, left + size, bottom + size)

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
        self.square(MET1, x, y, PIN)
        self.square(VIA1, x, y, 0.15)
        self.pins.setdefault(net, []).append((x, y))

    def met1_landing(self, net, x, y):
        self.square(MET1, x, y, PIN)
        self.square(VIA1, x, y, 0.15)
        self.pins.setdefault(net, []).append((x, y))

    # MOSFET
    def mos(self, kind, size, drain, gate, source, lvt=False, fold=1):
        """fold > 1 draws nf / fold fingers of fold times the schematic finger width."""
        total, length, fingers = size
        fingers //= fold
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
        self.met1_landing(drain, x1 + 1.1, (drain_strap[0] + drain_strap[1]) / 2)

        self.x = x1 + 1.26 + DEVICE_GAP
        self.placed.append((x0, x1))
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
        """A row of devices of one type in its own guard ring (p tap for n devices)."""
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
        self.x = x1 + ISLAND_GAP
        self.tops.append(top + 0.18)

    def isolated(self, nwell, switches):
        """Switches whose n devices sit in their own p-well holes over one deep n-well, with the
        p devices in the n-well between the holes. switches: (p-well net, n devices, p devices)."""
        tallest = max(finger_width(device) for _, ndevices, pdevices in switches
                      for device in ndevices + pdevices)
        # the p-well rings hug their devices, because each hole is a junction to the deep n-well
        bottom, top = -1.9, tallest + 0.64 + 0.3 + TAP_WIDTH
        hole_y0, hole_y1 = bottom - 0.3, top + 0.3
        outer_x0 = self.x
        outer_y0, outer_y1 = hole_y0 - 1.6, hole_y1 + 1.6
        holes = []
        self.x = outer_x0 + 1.6
        for pwell, ndevices, pdevices in switches:
            hole_x0 = self.x
            ring_x0 = hole_x0 + 0.3
            self.x = ring_x0 + 0.9
            for device in ndevices:
                self.mos(*device)
            # the p-well pin lands beside the drain riser of the same net, away from the gates
            ring_x1 = self.x + 0.7
            self.ring("p", pwell, ring_x0, bottom, ring_x1, top, pin_right=True)
            holes.append(gdstk.rectangle((hole_x0, hole_y0), (ring_x1 + 0.3, hole_y1)))
            self.x = ring_x1 + 0.6
            for device in pdevices:
                self.mos(*device)
        outer_x1 = self.x + 0.1 + 0.6
        self.ring("n", nwell, outer_x0 + 0.2, outer_y0 + 0.2, outer_x1 - 0.2, outer_y1 - 0.2)
        outer = gdstk.rectangle((outer_x0, outer_y0), (outer_x1, outer_y1))
        for polygon in gdstk.boolean(outer, holes, "not", layer=NWELL[0], datatype=NWELL[1]):
            self.cell.add(polygon)
        self.rect(DNWELL, outer_x0 + 0.4, outer_y0 + 0.4, outer_x1 - 0.4, outer_y1 - 0.4)
        self.x = outer_x1 + DNW_GAP
        self.tops.append(outer_y1)

    # CAPACITORS
    def mim(self, top, bottom, side, x0, y0, rows=1, across=1):
        """A column of cap_mim_m3_1 plates on one met3 bottom plate. Both nets drop to the
        channel on met4 from the lower edge."""
        # Magic adds the met4-met3 overlap inside the capm to the device value, so the top plates
        # are joined by met4 lines beside the bottom plate, each reached by a short stub.
        pitch = side + 0.84
        width = across * side + (across - 1) * 0.84
        x1 = x0 + width
        plate_top = y0 + rows * pitch - 0.84 + 0.14
        for column in range(across):
            cx0 = x0 + column * pitch
            via_x = cx0 + 0.25 if column == 0 else cx0 + side - 0.25
            line_x = x0 - 1.1 if column == 0 else x1 + 1.1
            for row in range(rows):
                cy0 = y0 + row * pitch
                self.rect(CAPM, cx0, cy0, cx0 + side, cy0 + side)
                self.square(VIA3, via_x, cy0 + side / 2, 0.2)
                self.rect(MET4, min(via_x - 0.2, line_x), cy0 + side / 2 - 0.2,
                          max(via_x + 0.2, line_x), cy0 + side / 2 + 0.2)
            self.rect(MET4, line_x - 0.2, y0, line_x + 0.2, plate_top + 0.9)
        if across > 1:
            self.rect(MET4, x0 - 1.3, plate_top + 0.5, x1 + 1.3, plate_top + 0.9)
        self.rect(MET3, x0 - 0.14, y0 - 1.3, x1 + 0.14, plate_top)
        self.drops.setdefault(top, []).append((x0 - 1.1, y0))
        self.square(VIA3, x1 - 0.45, y0 - 0.8, 0.2)
        self.rect(MET4, x1 - 0.65, y0 - 1.0, x1 - 0.25, y0 - 0.6)
        self.drops.setdefault(bottom, []).append((x1 - 0.45, y0 - 0.6))
        return width

    # CHANNEL
    def channel(self, bottom):
        """One met3 track per net; met2 risers come up from the devices, met4 drops come down
        from the capacitors."""
        def leftmost(net):
            return min(x for x, _ in self.pins.get(net, []) + self.drops.get(net, []))

        rest = sorted(set(self.pins) | set(self.drops), key=leftmost)
        nets = [net for net in BOTTOM_TRACKS if net in rest]
        nets += [net for net in rest if net not in BOTTOM_TRACKS + TOP_TRACKS]
        nets += [net for net in TOP_TRACKS if net in rest]
        risers = sorted(x for net in self.pins for x, _ in self.pins[net])
        drops = sorted(x for net in self.drops for x, _ in self.drops[net])
        for name, xs in (("met2 risers", risers), ("met4 drops", drops)):
            for left, right in zip(xs, xs[1:]):
                if right - left < 0.5:
                    raise SystemExit(f"{name} too close at x = {left:.3f} and {right:.3f}")
        y = bottom + TRACK / 2
        for net in nets:
            if net in SHIELDED:
                y += SHIELD_SPACE
            xs = [x for x, _ in self.pins.get(net, [])] + [x for x, _ in self.drops.get(net, [])]
            self.rect(MET3, min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
            if net in PORTS:
                self.cell.add(gdstk.Label(net, ((min(xs) + max(xs)) / 2, y),
                                          layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))
            for x, pin_y in self.pins.get(net, []):
                self.rect(MET2, x - PIN / 2, pin_y - PIN / 2, x + PIN / 2, y + 0.185)
                self.square(VIA2, x, y, 0.2)
            for x, drop_y in self.drops.get(net, []):
                self.rect(MET4, x - 0.2, y - 0.2, x + 0.2, drop_y)
                self.square(VIA3, x, y, 0.2)
            y += TRACK_PITCH + (SHIELD_SPACE if net in SHIELDED else 0)
        return y


def reset_switch(a, b, g, gb):
    """ca_reset_tg: p-well on A, n-well on B"""
    return a, [("n", RESET_N, a, g, b, True)], [("p", RESET_P, a, gb, b, True)]


def output_reset(a, b, g, gb, pwell, nwell):
    return pwell, [("n", RESET_N, a, g, b, True),
                   ("n", WELL_SWITCH_N, pwell, g, a, True),
                   ("n", WELL_SWITCH_N, pwell, gb, g, True)], \
        [("p", RESET_P, a, gb, b, True),
         ("p", WELL_SWITCH_P, nwell, gb, a, True),
         ("p", WELL_SWITCH_P, nwell, g, gb, True)]


def draw():
    layout = Layout("ca_core")

    # PMOS ISLAND
    layout.island("p", "VDD", [
        ("p", OTA_DECAP, "VDD", "VBP", "VDD", False, 2),
    ] + [("p", TRIM_INV_P, f"TRIMB{bit}", f"TRIM{bit}", "VDD") for bit in range(5)] + [
        ("p", OTA_TOP, "TOPN", "VBP", "VDD", False, 2),
        ("p", OTA_TOP, "FOLDN", "VBP", "TOPN", False, 2),
        ("p", OTA_PCASCODE, "OUTN", "VBPC", "FOLDN"),
        ("p", OTA_PCASCODE, "OUTP", "VBPC", "FOLDP"),
        ("p", OTA_TOP, "FOLDP", "VBP", "TOPP", False, 2),
        ("p", OTA_TOP, "TOPP", "VBP", "VDD", False, 2),
    ])

    # NMOS ISLAND, input pair common-centroid between dummies
    half_pair = (OTA_INPUT[0] / 2, OTA_INPUT[1], 1)
    dummy = ("n", half_pair, "VSS", "VSS", "VSS", True)
    left_half = [("n", OTA_DECAP, "VSS", "VBN", "VSS", False, 2)] + [
        ("n", TRIM_INV_N, f"TRIMB{bit}", f"TRIM{bit}", "VSS") for bit in range(5)] + [
        ("n", PD_CLAMP, "CMC", "PD", "VSS"),
        ("n", OTA_BOTTOM, "BOTN", "CMC", "VSS"),
        ("n", OTA_BOTTOM, "SINKN", "CMC", "BOTN"),
        ("n", OTA_NCASCODE, "OUTN", "VBNC", "SINKN"),
        ("n", OTA_TAIL, "TAILS", "VBN", "VSS", False, 2),
        dummy,
        ("n", half_pair, "FOLDN", "INP", "TAIL", True),
        ("n", half_pair, "FOLDP", "INN", "TAIL", True),
    ]
    right_half = [
        ("n", half_pair, "FOLDP", "INN", "TAIL", True),
        ("n", half_pair, "FOLDN", "INP", "TAIL", True),
        dummy,
        ("n", OTA_TAIL, "TAIL", "VBN", "TAILS", False, 2),
        ("n", OTA_NCASCODE, "OUTP", "VBNC", "SINKP"),
        ("n", OTA_BOTTOM, "SINKP", "CMC", "BOTP"),
        ("n", OTA_BOTTOM, "BOTP", "CMC", "VSS"),
    ]
    first = len(layout.placed) + len(left_half)
    layout.island("n", "VSS", left_half + right_half)
    inner_left, inner_right = layout.placed[first - 1], layout.placed[first]
    axis = (inner_left[1] + 1.26 + inner_right[0] - 0.765) / 2

    # ISOLATED SWITCHES, grouped by n-well net, the input resets nearest the pair
    layout.x += DNW_GAP - ISLAND_GAP
    layout.isolated("VMID", [reset_switch(node, "VMID", "RST", "RSTB")
                             for node in ("INP", "INN", "BRIDGE")]
                    + [reset_switch(f"PLATE{bit}", "VMID", f"TRIMB{bit}", f"TRIM{bit}")
                       for bit in range(5)]
                    + [reset_switch("CTOPP", "VMID", "CMB", "CM"),
                       reset_switch("CTOPN", "VMID", "CMB", "CM")])
    layout.isolated("CRB", [reset_switch(f"PLATE{bit}", "CRB", f"TRIM{bit}", f"TRIMB{bit}")
                            for bit in range(5)])
    layout.isolated("NWELLP", [output_reset("OUTP", "VMID", "RST", "RSTB", "PWELLP", "NWELLP")])
    layout.isolated("NWELLN", [output_reset("OUTN", "VMID", "RST", "RSTB", "PWELLN", "NWELLN")])
    layout.isolated("OUTP", [reset_switch("CTOPP", "OUTP", "CM", "CMB")])
    layout.isolated("OUTN", [reset_switch("CTOPN", "OUTN", "CM", "CMB")])
    layout.isolated("CMC", [reset_switch("CBOTP", "CMC", "CM", "CMB"),
                            reset_switch("CBOTN", "CMC", "CM", "CMB")])
    layout.isolated("VBN", [reset_switch("CBOTP", "VBN", "CMB", "CM"),
                            reset_switch("CBOTN", "VBN", "CMB", "CM")])
    row_top = max(layout.tops)

    # CAPACITORS, mirrored about the pair axis
    channel_bottom = row_top + 3.0
    nets = set(layout.pins) | {"OUTP", "OUTN", "CMC", "CTOPP", "CBOTP", "CTOPN", "CBOTN",
                               "INP", "INN", "VSS", "CRB", "BRIDGE", "VMID"} \
        | {f"PLATE{bit}" for bit in range(5)}
    channel_top = channel_bottom + sum(TRACK_PITCH + (2 * SHIELD_SPACE if net in SHIELDED else 0)
                                       for net in nets)
    cap_y = channel_top + 3.0
    gap = 3.0

    # coupling cap on the axis, Cf beside it, bridge columns mirrored, then the CMFB caps
    layout.mim("BRIDGE", "INP", COUPLING, axis - COUPLING / 2, cap_y)
    left = axis - COUPLING / 2 - gap
    right = axis + COUPLING / 2 + gap
    pairs = [(("INP", "OUTN"), ("INN", "OUTP"), FEEDBACK, 1, 1)]
    pairs += [(("BRIDGE", bottom), ("BRIDGE", bottom), side, rows, across)
              for bottom, side, rows, across in BRIDGE_COLUMNS]
    pairs += [(("CTOPP", "CBOTP"), ("CTOPN", "CBOTN"), CMFB_REFRESH, 1, 1),
              (("OUTP", "CMC"), ("OUTN", "CMC"), CMFB_SENSE, 1, 1)]
    for index, (left_nets, right_nets, side, rows, across) in enumerate(pairs):
        width = across * side + (across - 1) * 0.84
        left -= width
        layout.mim(*left_nets, side, left, cap_y, rows, across)
        left -= gap
        layout.mim(*right_nets, side, right, cap_y, rows, across)
        right += width + gap
        if index == 0:
            right += layout.mim("BRIDGE", "PLATE0", UNIT, right, cap_y) + gap
    layout.mim("INN", "VSS", HOLD, right, cap_y)

    assert abs(layout.channel(channel_bottom) - TRACK / 2 - channel_top) < 0.01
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
