#!/usr/bin/env python3
# Power stage layout

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
          "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
          "hvi": (75, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20)}
PINS = {"met1": (68, 16, 5), "met2": (69, 16, 5)}

GRID = 0.005

# Cut size and spacing
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}

# Finger geometry of a 5 um g5v0d10v5 device with l = 0.5
WIDTH, LENGTH, CONTACTED = 5.0, 0.5, 0.29
PITCH = LENGTH + CONTACTED
RING = 0.29
RING_GAP_X, RING_GAP_Y = 0.38, 0.865

# Channel of met2 tracks, bottom first, between the switches and the capacitors
TRACKS = ["VSS", "VDD", "RET", "OUT", "B3", "T3", "B2", "T2", "B1", "T1"]
TRACK_BOTTOM, TRACK_HEIGHT, TRACK_PITCH = 8.0, 3.0, 4.0

# Switches: name, fingers, PMOS, gate, net of even strips, net of odd strips
SWITCHES = [
    ("S1", 14, True, "G1B", "T1", "VDD"), ("S2", 14, True, "G2B", "T2", "VDD"), ("S3", 14, True, "G3B", "T3", "VDD"),
    ("S7P", 3, True, "G7B", "T1", "OUT"), ("S8P", 5, True, "G8B", "B1", "OUT"), ("S9P", 4, True, "G9B", "T2", "OUT"),
    ("S10P", 5, True, "G10B", "B2", "OUT"), ("S11P", 4, True, "G11B", "T3", "OUT"), ("S12P", 5, True, "G12B", "B3", "OUT"),
    ("S13P", 8, True, "G13B", "B1", "T2"), ("S14P", 8, True, "G14B", "B2", "T3"), ("SRP", 80, True, "RETPB", "RET", "VDD"),
    ("S4", 6, False, "G4", "B1", "VSS"), ("S5", 6, False, "G5", "B2", "VSS"), ("S6", 6, False, "G6", "B3", "VSS"),
    ("S7N", 2, False, "G7", "T1", "OUT"), ("S8N", 1, False, "G8", "B1", "OUT"), ("S9N", 2, False, "G9", "T2", "OUT"),
    ("S10N", 2, False, "G10", "B2", "OUT"), ("S11N", 2, False, "G11", "T3", "OUT"), ("S12N", 2, False, "G12", "B3", "OUT"),
    ("S13N", 4, False, "G13", "B1", "T2"), ("S14N", 4, False, "G14", "B2", "T3"), ("SRN", 40, False, "RETN", "RET", "VSS"),
]

# Flying capacitors: top net, bottom net, columns, rows of 50 um units
CAPACITORS = [("T1", "B1", 5, 4), ("T2", "B2", 6, 3), ("T3", "B3", 4, 3)]
UNIT, UNIT_GAP, CAPM_MARGIN = 50.0, 2.0, 0.14
TOP_VIA_PITCH = 2.0
DEVICE_GAP, WELL_GAP, ARRAY_GAP = 1.0, 3.0, 6.0
GATE_PIN_BOTTOM = -3.0


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        number, datatype = LAYERS[layer]
        self.cell.shapes(self.layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))

    def cuts(self, layer, x1, y1, x2, y2, margin=0.0, spacing=None):
        """Fill a box with a centred array of cuts, margin inside its edges."""
        size, least = CUTS[layer]
        spacing = least if spacing is None else spacing
        pitch = size + spacing
        origin = []
        for low, high in ((x1 + margin, x2 - margin), (y1 + margin, y2 - margin)):
            count = int((high - low + spacing) / pitch + 1e-6)
            if count < 1:
                raise ValueError(f"no room for {layer} in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
            origin.append((count, round((low + high - count * pitch + spacing) / 2 / GRID) * GRID))
        (columns, left), (rows, bottom) = origin
        for column in range(columns):
            for row in range(rows):
                x, y = round(left + column * pitch, 3), round(bottom + row * pitch, 3)
                self.box(layer, x, y, x + size, y + size)

    def via_stack(self, x1, y1, x2, y2, low, high):
        """Cuts from metal level low up to high (1 = met1) with their landing metal."""
        for level in range(low, high):
            self.box(f"met{level}", x1, y1, x2, y2)
            self.cuts(f"via{level}", x1, y1, x2, y2, margin=0.1)
        self.box(f"met{high}", x1, y1, x2, y2)

    def label(self, metal, text, x1, y1, x2, y2):
        number, pin, purpose = PINS[metal]
        self.cell.shapes(self.layout.layer(number, pin)).insert(db.DBox(x1, y1, x2, y2))
        self.cell.shapes(self.layout.layer(number, purpose)).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def track(net):
    bottom = TRACK_BOTTOM + TRACKS.index(net) * TRACK_PITCH
    return bottom, bottom + TRACK_HEIGHT


def strip_to_track(drawing, x1, x2, bottom, net):
    """A met1 strip up into the channel, joined to its net's track."""
    low, high = track(net)
    drawing.box("met1", x1, bottom, x2, high)
    drawing.cuts("via1", x1, low, x2, high, margin=0.065)


def finger_row(drawing, x0, fingers, pmos, gate, even, odd):
    """One switch: fingers sharing source and drain, gate contacts below, a tap ring. Returns its right edge."""
    x1 = x0 + fingers * PITCH + CONTACTED

    # Draw the source and drain strips
    for index in range(fingers + 1):
        left = x0 + index * PITCH
        drawing.cuts("licon", left, 0, left + CONTACTED, WIDTH, margin=0.06)
        drawing.box("li", left + 0.06, -0.02, left + 0.23, WIDTH + 0.02)
        drawing.cuts("mcon", left + 0.06, 0, left + 0.23, WIDTH, margin=0.0)
        strip_to_track(drawing, left, left + CONTACTED, 0, even if index % 2 == 0 else odd)

    # Join the gates on li1 and met1 below the diffusion
    for index in range(fingers):
        left = x0 + CONTACTED + index * PITCH
        drawing.box("poly", left, -0.485, left + LENGTH, WIDTH + 0.485)
        drawing.box("licon", left + 0.165, -0.405, left + 0.335, -0.235)
        drawing.box("mcon", left + 0.165, -0.405, left + 0.335, -0.235)
    drawing.box("npc", x0 + CONTACTED + 0.065, -0.505, x1 - CONTACTED - 0.065, -0.135)
    drawing.box("li", x0 + CONTACTED, -0.485, x1 - CONTACTED, -0.235)
    drawing.box("met1", x0, -0.9, x1, -0.16)
    middle = (x0 + x1) / 2
    drawing.box("met1", middle - 0.5, GATE_PIN_BOTTOM, middle + 0.5, -0.9)
    drawing.label("met1", gate, middle - 0.5, GATE_PIN_BOTTOM, middle + 0.5, GATE_PIN_BOTTOM + 1.0)

    # Draw the diffusion and its implant
    drawing.box("diff", x0, 0, x1, WIDTH)
    drawing.box("psdm" if pmos else "nsdm", x0 - 0.125, -0.125, x1 + 0.125, WIDTH + 0.125)

    # Ring the switch with taps to its body supply
    inner = (x0 - RING_GAP_X, -RING_GAP_Y, x1 + RING_GAP_X, WIDTH + RING_GAP_Y)
    outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
    sides = [(outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3]),
             (inner[0], outer[1], inner[2], inner[1]), (inner[0], inner[3], inner[2], outer[3])]
    for side in sides:
        drawing.box("tap", *side)
    for x_low, y_low, x_high, y_high in sides[:2]:
        drawing.cuts("licon", x_low, y_low, x_high, y_high, margin=0.06)
        drawing.box("li", x_low + 0.06, y_low + 0.06, x_high - 0.06, y_high - 0.06)
    for x_low, y_low, x_high, y_high in sides[2:]:
        drawing.cuts("licon", x_low + 0.17, y_low, x_high - 0.17, y_high, margin=0.06)
        drawing.box("li", outer[0] + 0.06, y_low + 0.06, outer[2] - 0.06, y_high - 0.06)
    implant = "nsdm" if pmos else "psdm"
    drawing.box(implant, outer[0] - 0.125, outer[1] - 0.125, inner[0] + 0.125, outer[3] + 0.125)
    drawing.box(implant, inner[2] - 0.125, outer[1] - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    drawing.box(implant, inner[0] - 0.125, outer[1] - 0.125, inner[2] + 0.125, inner[1] + 0.125)
    drawing.box(implant, inner[0] - 0.125, inner[3] - 0.125, inner[2] + 0.125, outer[3] + 0.125)
    drawing.cuts("mcon", outer[0] + 0.06, outer[1] + 0.06, inner[0] - 0.06, outer[3] - 0.06, margin=0.0)
    strip_to_track(drawing, outer[0], inner[0], outer[1], "VDD" if pmos else "VSS")
    return outer[2]


def transistor_array(drawing):
    """Every switch in one row under the channel, PMOS in one n-well. Returns the row's right edge."""
    x = 0.0
    for pmos in (True, False):
        start = x
        for name, fingers, kind, gate, even, odd in SWITCHES:
            if kind == pmos:
                x = finger_row(drawing, x + RING + RING_GAP_X, fingers, pmos, gate, even, odd) + DEVICE_GAP
        if pmos:
            drawing.box("nwell", start - 0.33, -RING_GAP_Y - RING - 0.33, x - DEVICE_GAP + 0.33, WIDTH + RING_GAP_Y + RING + 0.33)
            x += WELL_GAP
    drawing.box("hvi", -1.0, -RING_GAP_Y - RING - 1.0, x, WIDTH + RING_GAP_Y + RING + 1.0)
    return x


def mim_array(drawing, x0, y0, top, bottom, columns, rows):
    """A regular array of 50 um MIM units: bottom plates on one met3 sheet, top plates on one met4 sheet."""
    pitch = UNIT + UNIT_GAP
    x1 = x0 + columns * pitch - UNIT_GAP + 2 * CAPM_MARGIN
    y1 = y0 + rows * pitch - UNIT_GAP + 2 * CAPM_MARGIN
    drawing.box("met3", x0, y0, x1, y1)
    drawing.box("met4", x0 + CAPM_MARGIN, y0 + CAPM_MARGIN, x1 - CAPM_MARGIN, y1 - CAPM_MARGIN)
    for column in range(columns):
        for row in range(rows):
            left, lower = x0 + CAPM_MARGIN + column * pitch, y0 + CAPM_MARGIN + row * pitch
            drawing.box("capm", left, lower, left + UNIT, lower + UNIT)
            drawing.cuts("via3", left, lower, left + UNIT, lower + UNIT, margin=1.0, spacing=TOP_VIA_PITCH - 0.2)

    # Take the plates down to their tracks
    low, high = track(bottom)
    drawing.box("met3", x0 + 20, low, x0 + 25, y0)
    drawing.box("met2", x0 + 20, low, x0 + 25, high)
    drawing.cuts("via2", x0 + 20, low, x0 + 25, high, margin=0.1)
    low, high = track(top)
    drawing.box("met4", x0 + 5, low, x0 + 10, y0 + CAPM_MARGIN)
    drawing.via_stack(x0 + 5, low, x0 + 10, high, 2, 4)
    return x1


def main(path):
    drawing = Drawing("power_stage")
    right = transistor_array(drawing)

    # Place the capacitor arrays above the channel
    x, y = 0.0, track(TRACKS[-1])[1] + ARRAY_GAP
    for top, bottom, columns, rows in CAPACITORS:
        x = mim_array(drawing, x, y, top, bottom, columns, rows) + ARRAY_GAP
    right = max(right, x - ARRAY_GAP)

    # Draw the tracks, with the supply and output pins at their left end
    for net in TRACKS:
        low, high = track(net)
        drawing.box("met2", -2.0, low, right, high)
        if net in ("VDD", "VSS", "OUT", "RET"):
            drawing.label("met2", net, -2.0, low, 0.0, high)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(path))
    box = drawing.cell.dbbox()
    print(f"power_stage: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2, written to {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/power_stage.gds")
