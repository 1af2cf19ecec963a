import os
import struct
import zlib

import pya

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "NWell": (31, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "Metal1.text": (8, 25),
    "Metal2.text": (10, 25),
    "TopMetal1.text": (126, 25),
    "Metal3.text": (30, 25),
    "Metal4.text": (50, 25),
    "Metal5.text": (67, 25),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# Inner pads of a via stack are squared up to this side so each meets its minimum area.
VIA_PAD = 0.38

# Gate contact centre above or below the active edge, clear of the contact-to-active and Metal1 spacings.
GATE_CONTACT_OFFSET = 0.35

# Source and drain strips of the kit's nmos and pmos: first centre from the origin, and pitch beyond the gate length.
STRIP_OFFSET = 0.15
STRIP_PITCH_EXTRA = 0.38

IMAGE_WIDTH = 600


# HELPERS

def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layer(layout, name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, name, x1, y1, x2, y2, width):
    """A straight horizontal or vertical wire, its ends extended by half the width."""
    half = width / 2
    box(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(cell, name, text, x, y):
    layout = cell.layout()
    cell.shapes(layer(layout, name + ".text")).insert(pya.DText(text, x, y))


def place(cell, device, params, x, y, rotation=0):
    """Places one kit PCell from SG13_dev with its origin at (x, y), turned by rotation degrees."""
    layout = cell.layout()
    variant = layout.create_cell(device, "SG13_dev", params)
    if variant is None:
        raise RuntimeError(f"SG13_dev has no PCell {device}")
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DCplxTrans(1.0, rotation, False, x, y)))
    return variant


def placed_box(variant, name, x, y):
    """Where the shapes of one layer of a variant placed unturned at (x, y) end up."""
    found = variant.dbbox_per_layer(layer(variant.layout(), name))
    return found.moved(x, y)


def via(cell, bottom, top, x, y, columns=1):
    """A via stack centred at (x, y), with the Metal1 to Metal4 pads between its ends squared up."""
    place(cell, "via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": 1,
                              "vt1_columns": 1, "vt1_rows": 1}, x, y)
    if bottom in METALS:
        inner = METALS[METALS.index(bottom) + 1:METALS.index(top)]
        half = VIA_PAD / 2
        for name in inner:
            if name in ("Metal2", "Metal3", "Metal4"):
                box(cell, name, x - half - 0.205 * (columns - 1), y - half, x + half + 0.205 * (columns - 1), y + half)


class Mos:
    """Where a kit nmos or pmos of one finger, placed at (x, y), has its strips and gate."""

    def __init__(self, cell, device, w, l, x, y):
        place(cell, device, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y)
        self.cell, self.w, self.l, self.x, self.y = cell, w, l, x, y
        self.width = 0.68 + l
        self.left = x + 0.15
        self.right = x + self.width - 0.15
        self.gate = x + 0.34 + l / 2
        self.bottom = y
        self.top = y + w

    def strip(self, side, y_end):
        """Extends the left or right Metal1 strip to y_end."""
        x = self.left if side == "left" else self.right
        box(self.cell, "Metal1", x - 0.08, self.bottom, x + 0.08, y_end)

    def gate_contact(self, y_pad):
        """A poly contact at y_pad above or below the device, strapped to the gate end."""
        # The strap is as wide as the pad on a long gate, which leaves no poly notch beside it.
        overlap = 0.1
        half = min(self.l, 0.3) / 2
        if y_pad > self.top:
            box(self.cell, "GatPoly", self.gate - half, self.top + 0.18 - overlap, self.gate + half, y_pad)
        else:
            box(self.cell, "GatPoly", self.gate - half, y_pad, self.gate + half, self.bottom - 0.18 + overlap)
        via(self.cell, "GatPoly", "Metal1", self.gate, y_pad)
        return self.gate, y_pad


class FingerRow:
    """A kit nmos or pmos of ng fingers placed at (x, y): where its strips and gates are, and its gate strap."""

    def __init__(self, cell, device, w, l, ng, x, y):
        place(cell, device, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y)
        self.cell, self.l, self.ng, self.x, self.y = cell, l, ng, x, y
        self.pitch = l + STRIP_PITCH_EXTRA
        self.strips = [x + STRIP_OFFSET + k * self.pitch for k in range(ng + 1)]
        self.gates = [x + 0.34 + l / 2 + k * self.pitch for k in range(ng)]
        self.left = x
        self.right = x + ng * self.pitch + 0.3
        self.bottom = y
        self.top = y + round(w / ng, 3)

    def strip(self, k, y_end):
        """Extends strip k in Metal1 from the active edge nearer y_end to y_end."""
        edge = self.top if y_end > self.top else self.bottom
        box(self.cell, "Metal1", self.strips[k] - 0.08, edge, self.strips[k] + 0.08, y_end)

    def strip_via(self, k, y, top="Metal2"):
        via(self.cell, "Metal1", top, self.strips[k], y)

    def gate_strap(self, side):
        """Poly strap over the gate ends on one side, a contact on every finger, and a Metal1 strap; returns its y."""
        if side == "top":
            poly_y1, poly_y2 = self.top + 0.18, self.top + GATE_CONTACT_OFFSET + 0.15
            strap_y = self.top + GATE_CONTACT_OFFSET
        else:
            poly_y1, poly_y2 = self.bottom - GATE_CONTACT_OFFSET - 0.15, self.bottom - 0.18
            strap_y = self.bottom - GATE_CONTACT_OFFSET
        box(self.cell, "GatPoly", self.gates[0] - self.l / 2, poly_y1, self.gates[-1] + self.l / 2, poly_y2)
        for x in self.gates:
            via(self.cell, "GatPoly", "Metal1", x, strap_y)
        wire(self.cell, "Metal1", self.strips[0], strap_y, self.strips[-1], strap_y, 0.2)
        return strap_y


def tie(cell, device, x, y, size=1.0):
    """A ptap1 or ntap1 of size by size um, lower left corner at (x, y); returns its centre."""
    place(cell, device, {"w": f"{size}u", "l": f"{size}u"}, x, y)
    return x + size / 2, y + size / 2


def tie_row(cell, device, x, y, length, width=1.0):
    """A ptap1 or ntap1 row, length along x and width along y, lower left corner at (x, y); returns its centre line."""
    place(cell, device, {"w": f"{length}u", "l": f"{width}u"}, x, y)
    return y + width / 2


def stamp_png(path, text):
    """Adds a tEXt comment chunk after the PNG header chunk."""
    with open(path, "rb") as handle:
        data = handle.read()
    payload = b"Comment\0" + text.encode()
    chunk = struct.pack(">I", len(payload)) + b"tEXt" + payload
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + payload) & 0xFFFFFFFF)
    end_of_header = 8 + 25
    with open(path, "wb") as handle:
        handle.write(data[:end_of_header] + chunk + data[end_of_header:])


def write_cell(layout, cell, gds_path, png_path):
    os.makedirs(os.path.dirname(gds_path), exist_ok=True)
    os.makedirs(os.path.dirname(png_path), exist_ok=True)
    layout.write(gds_path)

    view = pya.LayoutView()
    view.load_layout(gds_path, True)
    view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
    view.max_hier()
    view.zoom_fit()
    bbox = cell.dbbox()
    height = max(200, int(IMAGE_WIDTH * bbox.height() / max(bbox.width(), 1e-3)))
    view.save_image(png_path, IMAGE_WIDTH, min(height, 1200))
    stamp_png(png_path, f"{cell.name}, drawn by layout/draw_core.py from the kit's PCells")


# LNA

def draw_lna(layout):
    cell = layout.create_cell("lna")

    # big capacitors at the sides, bottom plates 1 um in from the bottom edge
    cin = place(cell, "cmim", {"w": "57.7u", "l": "57.7u"}, 1.6, 1.6)
    cin_m5 = placed_box(cin, "Metal5", 1.6, 1.6)
    cin_top = placed_box(cin, "TopMetal1", 1.6, 1.6)
    co_x = 164.4
    co = place(cell, "cmim", {"w": "57.7u", "l": "57.7u"}, co_x, 1.6)
    co_m5 = placed_box(co, "Metal5", co_x, 1.6)
    co_top = placed_box(co, "TopMetal1", co_x, 1.6)

    # small capacitors in a band over the devices
    band_y = 23.6
    cp = place(cell, "cmim", {"w": "36.5u", "l": "36.5u"}, 64.0, band_y)
    cp_m5 = placed_box(cp, "Metal5", 64.0, band_y)
    cp_top = placed_box(cp, "TopMetal1", 64.0, band_y)
    cb = place(cell, "cmim", {"w": "36.5u", "l": "36.5u"}, 103.6, band_y)
    cb_m5 = placed_box(cb, "Metal5", 103.6, band_y)
    cb_top = placed_box(cb, "TopMetal1", 103.6, band_y)

    # feedback capacitor under the band: two PMOS rows in one well, gates joined between the rows
    cap_x = 64.8
    cap_a = FingerRow(cell, "pmos", 144.0, 10.0, 9, cap_x, 24.0)
    cap_b = FingerRow(cell, "pmos", 144.0, 10.0, 9, cap_x, 42.5)
    cap_ntap_a_y = tie_row(cell, "ntap1", cap_a.left, 22.2, cap_a.right - cap_a.left)
    cap_ntap_b_y = tie_row(cell, "ntap1", cap_b.left, 59.0, cap_b.right - cap_b.left)
    box(cell, "NWell", cap_a.left - 0.6, 21.7, cap_a.right + 0.6, 60.5)
    for k in range(cap_a.ng + 1):
        cap_a.strip(k, cap_ntap_a_y)
        cap_b.strip(k, cap_ntap_b_y)
    cap_gate_a_y = cap_a.gate_strap("top")
    cap_gate_b_y = cap_b.gate_strap("bottom")

    # main NMOS in two halves with the mirror diode between them, same orientation
    row1_y = 9.0
    half_a = FingerRow(cell, "nmos", 12.0, 0.7, 6, 66.0, row1_y)
    diode = FingerRow(cell, "nmos", 2.0, 0.7, 1, half_a.right + 1.0, row1_y)
    half_b = FingerRow(cell, "nmos", 12.0, 0.7, 6, diode.right + 1.0, row1_y)

    # footer and diode switch, the diode switch's drain under the diode's source
    row2_y = 4.0
    footer = FingerRow(cell, "nmos", 14.0, 0.13, 7, 66.0, row2_y)
    diode_switch = FingerRow(cell, "nmos", 1.0, 0.13, 1, diode.strips[0] - 0.51 - STRIP_OFFSET, row2_y + 1.0)

    # substrate tie row under the NMOS rows, VSSA bus on it
    tie_x1, tie_x2 = 65.5, 161.0
    tie_y = tie_row(cell, "ptap1", tie_x1, 1.5, tie_x2 - tie_x1)
    vssa_bus_y1, vssa_bus_y2 = 1.6, 3.2
    box(cell, "Metal1", tie_x1, vssa_bus_y1, tie_x2, vssa_bus_y2)
    for k in range(0, footer.ng + 1, 2):
        footer.strip(k, vssa_bus_y2)
    diode_switch.strip(0, vssa_bus_y2)

    # PMOS in its well, VDDA tie row under it
    pmos = FingerRow(cell, "pmos", 40.0, 0.5, 20, 89.0, row1_y)
    ntap_y = tie_row(cell, "ntap1", pmos.left, 5.5, pmos.right - pmos.left)
    box(cell, "NWell", pmos.left - 0.6, 5.0, pmos.right + 0.6, pmos.top + 0.6)
    for k in range(0, pmos.ng + 1, 2):
        pmos.strip(k, ntap_y)

    # resistors: R_g upright beside the NMOS, bias pair lying side by side in one orientation, R2 beside R1's OUT end
    rg_x, rg_y = half_b.right + 1.7, 12.5
    rg_width = 0.66
    place(cell, "rppd", {"w": f"{rg_width}u", "l": "7.4u", "b": "0"}, rg_x, rg_y)
    rg_bottom = (rg_x + rg_width/2, rg_y - 0.28)
    rg_top = (rg_x + rg_width/2, rg_y + 7.68)
    rb_right = 145.41
    rb1_y, rb2_y = 14.0, 16.0
    place(cell, "rhigh", {"w": "0.5u", "l": "36u", "b": "0"}, rb_right, rb1_y, rotation=90)
    rb_left_x = rb_right - 36.28
    rb_right_x = rb_right + 0.28
    place(cell, "rhigh", {"w": "0.5u", "l": "3u", "b": "0"}, rb_left_x + 3.28, rb2_y, rotation=90)
    rb2_right_x = rb_left_x + 3.56

    # EN: gate strap over the switches, out to the bottom edge on Metal2
    en_y = footer.gate_strap("top")
    diode_switch.gate_strap("top")
    en_x = 64.5
    wire(cell, "Metal1", en_x, en_y, diode_switch.strips[-1], en_y, 0.2)
    via(cell, "Metal1", "Metal2", en_x, en_y)
    wire(cell, "Metal2", en_x, 0.0, en_x, en_y, 0.3)

    # SN: footer drains to the sources of both halves, halves joined on Metal3
    sn_y, out_y = row1_y + 0.45, row1_y + 1.55
    footer_drain_y = row2_y + 1.3
    for k in range(1, footer.ng + 1, 2):
        footer.strip_via(k, footer_drain_y)
    box(cell, "Metal2", footer.strips[1] - 0.15, footer_drain_y - 0.25, footer.strips[-1] + 0.15, footer_drain_y + 0.25)
    riser_x = footer.strips[-1]
    box(cell, "Metal2", riser_x - 0.25, footer_drain_y - 0.25, riser_x + 0.25, sn_y + 0.25)
    for half in (half_a, half_b):
        for k in range(0, half.ng + 1, 2):
            half.strip_via(k, sn_y)
        for k in range(1, half.ng + 1, 2):
            half.strip_via(k, out_y)
        box(cell, "Metal2", half.left, sn_y - 0.25, half.right, sn_y + 0.25)
        box(cell, "Metal2", half.left, out_y - 0.25, half.right, out_y + 0.25)
        for x in (half.strips[1], half.strips[5]):
            via(cell, "Metal2", "Metal3", x, sn_y)
            via(cell, "Metal2", "Metal3", x, out_y)
    box(cell, "Metal3", half_a.left, sn_y - 0.25, half_b.right, sn_y + 0.25)

    # SB: diode source straight down to the diode switch's drain
    sb_x = diode.strips[0]
    diode.strip_via(0, sn_y)
    diode_switch.strip_via(1, row2_y + 1.5)
    wire(cell, "Metal2", sb_x, row2_y + 1.5, sb_x, sn_y, 0.3)

    # IB_LNA: diode gate and drain on a rail under the row, R_g's top end, the bypass plate, the bottom edge
    ib_y = diode.gate_strap("bottom")
    diode.strip(1, ib_y)
    ib_x = rg_x + 1.9
    wire(cell, "Metal1", diode.strips[0], ib_y, ib_x, ib_y, 0.2)
    via(cell, "Metal1", "Metal2", ib_x, ib_y)
    ib_stack_y = rg_top[1]
    wire(cell, "Metal1", rg_top[0], ib_stack_y, ib_x, ib_stack_y, 0.3)
    via(cell, "Metal1", "Metal4", ib_x, ib_stack_y)
    wire(cell, "Metal2", ib_x, 0.0, ib_x, ib_stack_y, 0.3)
    ib_cap_x = 105.3
    wire(cell, "Metal4", ib_x, ib_stack_y, ib_cap_x, ib_stack_y, 0.6)

    # GN: gate strap of both halves, R_g's bottom end, the input plate's bottom, the PMOS coupling plate's top
    gn_y = half_a.gate_strap("top")
    half_b.gate_strap("top")
    gn_x = 64.5
    wire(cell, "Metal1", gn_x, gn_y, rg_bottom[0], gn_y, 0.2)
    box(cell, "Metal1", rg_x + 0.02, gn_y - 0.1, rg_x + rg_width - 0.02, rg_bottom[1])
    via(cell, "Metal1", "Metal5", gn_x, gn_y)
    box(cell, "Metal5", cin_m5.right - 0.5, gn_y - 0.8, gn_x + 0.5, gn_y + 0.8)
    gn_top_y = 40.0
    gn_top_x = 61.3
    box(cell, "Metal5", cin_m5.right - 0.5, gn_top_y - 0.6, gn_top_x + 0.5, gn_top_y + 0.6)
    via(cell, "Metal5", "TopMetal1", gn_top_x, gn_top_y)
    box(cell, "TopMetal1", gn_top_x - 0.82, gn_top_y - 1.0, cp_top.left + 1.0, gn_top_y + 1.0)

    # bypass plate's top to IB_LNA
    via(cell, "Metal4", "TopMetal1", ib_cap_x, ib_stack_y)
    box(cell, "TopMetal1", ib_cap_x - 0.82, ib_stack_y, ib_cap_x + 0.82, cb_top.bottom + 1.0)

    # OUT: drains of both halves and of the PMOS on Metal3, the upper bias resistor, the output plate's bottom
    pmos_drain_y = out_y
    for k in range(1, pmos.ng + 1, 2):
        pmos.strip_via(k, pmos_drain_y)
    box(cell, "Metal2", pmos.left, pmos_drain_y - 0.25, pmos.right, pmos_drain_y + 0.25)
    for k in (3, 9, 15):
        via(cell, "Metal2", "Metal3", pmos.strips[k], pmos_drain_y)
    out_stack_x = rb_left_x - 0.9
    box(cell, "Metal3", half_a.left, out_y - 0.25, out_stack_x + 0.35, out_y + 0.25)
    via(cell, "Metal1", "Metal3", out_stack_x, rb1_y + 0.25)
    wire(cell, "Metal1", out_stack_x, rb1_y + 0.25, rb_left_x, rb1_y + 0.25, 0.3)
    wire(cell, "Metal3", out_stack_x, out_y, out_stack_x, rb1_y + 0.25, 0.5)
    via(cell, "Metal3", "Metal5", out_stack_x, out_y)
    box(cell, "Metal5", out_stack_x - 0.4, out_y - 0.75, co_m5.left + 0.5, out_y + 0.75)

    # GP: PMOS gate strap, the lower bias resistor, the coupling plate's bottom
    gp_y = pmos.gate_strap("top")
    gp_x = 97.75
    gp_stack_y = 18.3
    wire(cell, "Metal1", gp_x, gp_y, gp_x, gp_stack_y, 0.3)
    via(cell, "Metal1", "Metal5", gp_x, gp_stack_y)
    box(cell, "Metal5", gp_x - 0.75, gp_stack_y - 0.3, gp_x + 0.75, cp_m5.bottom + 0.5)
    wire(cell, "Metal1", gp_x, rb2_y + 0.25, rb_left_x, rb2_y + 0.25, 0.3)

    # FB: R1's right end and R2's right end, up the right side on Metal3 to the capacitor's gate straps
    fb_y = rb2_y + 0.25
    fb_x = cap_a.right + 0.9
    wire(cell, "Metal1", rb_right_x, rb1_y + 0.25, rb_right_x, fb_y, 0.26)
    wire(cell, "Metal1", rb2_right_x, fb_y, fb_x, fb_y, 0.3)
    via(cell, "Metal1", "Metal3", fb_x, fb_y)
    fb_top_y = (cap_gate_a_y + cap_gate_b_y) / 2
    wire(cell, "Metal3", fb_x, fb_y, fb_x, fb_top_y, 0.3)
    via(cell, "Metal1", "Metal3", fb_x, fb_top_y)
    box(cell, "Metal1", cap_a.strips[0] - 0.1, cap_gate_a_y - 0.1, fb_x + 0.19, cap_gate_b_y + 0.1)

    # VSSA: bypass plate's bottom down to the tie row on Metal2
    vssa_x = cb_m5.right - 1.5
    box(cell, "Metal5", vssa_x - 0.75, 12.6, vssa_x + 0.75, cb_m5.bottom + 0.5)
    via(cell, "Metal2", "Metal5", vssa_x, 13.0)
    wire(cell, "Metal2", vssa_x, tie_y, vssa_x, 13.0, 0.4)
    via(cell, "Metal1", "Metal2", vssa_x, tie_y)

    # VDDA: the capacitor's tie rows over Metal2 and Metal4 to the well tie row, and out to the bottom edge on Metal2
    vdda_x = fb_x + 0.9
    for y in (cap_ntap_a_y, cap_ntap_b_y):
        wire(cell, "Metal1", cap_a.right - 0.5, y, vdda_x, y, 0.3)
        via(cell, "Metal1", "Metal2", vdda_x, y)
    wire(cell, "Metal2", vdda_x, cap_ntap_a_y, vdda_x, cap_ntap_b_y, 0.4)
    via(cell, "Metal2", "Metal4", vdda_x, cap_ntap_a_y)
    wire(cell, "Metal4", vdda_x, ntap_y, vdda_x, cap_ntap_a_y, 0.6)
    well_stack_x = pmos.right - 0.6
    wire(cell, "Metal4", well_stack_x, ntap_y, vdda_x, ntap_y, 0.6)
    via(cell, "Metal1", "Metal4", well_stack_x, ntap_y)
    vdda_pin_x = 100.0
    via(cell, "Metal1", "Metal2", vdda_pin_x, ntap_y)
    wire(cell, "Metal2", vdda_pin_x, 0.0, vdda_pin_x, ntap_y, 0.4)

    # VSSA out to the bottom edge on Metal1
    vssa_pin_x = 70.0
    box(cell, "Metal1", vssa_pin_x - 0.5, 0.0, vssa_pin_x + 0.5, vssa_bus_y1)

    # RFIN and TANK: short Top Metal 1 stubs from the plates to the side edges
    pad_y = 30.0
    box(cell, "TopMetal1", 0.0, pad_y - 1.0, cin_top.left + 1.0, pad_y + 1.0)
    right_edge = co_m5.right + 1.0
    box(cell, "TopMetal1", co_top.right - 1.0, pad_y - 1.0, right_edge, pad_y + 1.0)

    # ports
    label(cell, "TopMetal1", "RFIN", 0.5, pad_y)
    label(cell, "TopMetal1", "TANK", right_edge - 0.5, pad_y)
    label(cell, "Metal2", "IB_LNA", ib_x, 0.3)
    label(cell, "Metal2", "EN", en_x, 0.3)
    label(cell, "Metal2", "VDDA", vdda_pin_x, 0.3)
    label(cell, "Metal1", "VSSA", vssa_pin_x, 0.3)

    # inner nets named for probes
    label(cell, "Metal1", "FB", (rb2_right_x + rb_right_x) / 2, fb_y)
    label(cell, "Metal1", "GP", (gp_x + rb_left_x) / 2, rb2_y + 0.25)
    return cell


# SAMPLER

def draw_sampler(layout):
    cell = layout.create_cell("sampler")

    # switch, dummy and PMOS in one row, same orientation
    switch = Mos(cell, "nmos", 4.5, 0.13, 0.0, 0.0)
    dummy = Mos(cell, "nmos", 1.2, 0.13, 1.02, 0.0)
    pmos = Mos(cell, "pmos", 2.0, 0.13, 2.45, 0.0)

    # wells and ties
    tie(cell, "ntap1", 3.7, 0.0)
    box(cell, "NWell", 2.14, -0.31, 4.94, 2.31)
    tie(cell, "ptap1", -1.5, 0.0)

    # HOLD bus under the row
    hold_y = -0.45
    for device, side in ((switch, "right"), (dummy, "left"), (dummy, "right"), (pmos, "right")):
        device.strip(side, hold_y - 0.1)
    wire(cell, "Metal1", switch.right - 0.08, hold_y, pmos.right + 0.08, hold_y, 0.2)

    # TANK on Metal2 across the row
    tank_y = 0.6
    via(cell, "Metal1", "Metal2", switch.left, tank_y)
    via(cell, "Metal1", "Metal2", pmos.left, tank_y)
    wire(cell, "Metal2", switch.left, tank_y, pmos.left, tank_y, 0.2)

    # gates
    ap_x, ap_y = switch.gate_contact(switch.top + GATE_CONTACT_OFFSET)
    wire(cell, "Metal1", ap_x, ap_y, ap_x, ap_y + 0.6, 0.2)
    apb_y = pmos.top + GATE_CONTACT_OFFSET
    dummy.gate_contact(apb_y)
    pmos.gate_contact(apb_y)
    wire(cell, "Metal1", dummy.gate - 0.03, apb_y, pmos.gate + 0.03, apb_y, 0.2)

    # hold capacitor under the row, top plate HOLD
    stack_x, stack_y = 1.9, -1.1
    wire(cell, "Metal1", stack_x, hold_y, stack_x, stack_y, 0.2)
    via(cell, "Metal1", "TopMetal1", stack_x, stack_y)
    mim_top = stack_y - 0.31 - 0.7 - 0.6  # stack's Metal5 pad, 0.7 um of space, plate's 0.6 um border
    mim_x = stack_x - 4.08
    place(cell, "cmim", {"w": "8.16u", "l": "8.16u"}, mim_x, mim_top - 8.16)
    box(cell, "TopMetal1", stack_x - 0.82, mim_top - 0.3 - 0.5, stack_x + 0.82, stack_y)

    # bottom plate to VSSA
    tap_x = -1.0
    via(cell, "Metal1", "Metal5", tap_x, -1.3)
    wire(cell, "Metal1", tap_x, 0.5, tap_x, -1.3, 0.2)
    box(cell, "Metal5", tap_x - 0.1, -1.3, tap_x + 0.1, mim_top + 0.3)

    # hold-state load, left of the tie: its switch in the row, its capacitor beside C_H with the two
    # bottom plates abutted
    load = Mos(cell, "nmos", 4.5, 0.13, -5.6, 0.0)
    load_side = 9.5
    load_x = mim_x - 0.6 - 0.6 - load_side
    place(cell, "cmim", {"w": f"{load_side}u", "l": f"{load_side}u"}, load_x, mim_top - load_side)
    via(cell, "Metal1", "Metal2", load.right, tank_y)
    wire(cell, "Metal2", load.right, tank_y, switch.left, tank_y, 0.2)
    load.strip("left", stack_y)
    via(cell, "Metal1", "TopMetal1", load.left, stack_y)
    box(cell, "TopMetal1", load.left - 0.82, mim_top - 0.3 - 0.5, load.left + 0.82, stack_y)
    load_gate_x, load_gate_y = load.gate_contact(load.top + GATE_CONTACT_OFFSET)
    wire(cell, "Metal1", load_gate_x, load_gate_y, load_gate_x, load_gate_y + 0.3, 0.2)
    via(cell, "Metal1", "Metal2", load_gate_x, load_gate_y)
    via(cell, "Metal1", "Metal2", 2.14, apb_y)
    wire(cell, "Metal2", load_gate_x, load_gate_y, load_gate_x, apb_y, 0.2)
    wire(cell, "Metal2", load_gate_x, apb_y, 2.14, apb_y, 0.2)

    # ports
    label(cell, "Metal1", "TANK", switch.left, 2.5)
    label(cell, "Metal1", "HOLD", 1.3, hold_y)
    label(cell, "Metal1", "AP", ap_x, ap_y + 0.5)
    label(cell, "Metal1", "APB", 2.1, apb_y)
    label(cell, "Metal1", "VDDA", 4.2, 0.5)
    label(cell, "Metal1", "VSSA", -1.0, 0.5)
    return cell


# HOLD BUFFER

def draw_holdbuf(layout):
    cell = layout.create_cell("holdbuf")

    # mirror row, diode second from the left
    pitch = 2.0
    names = ["XMS1", "XMD", "XMS2", "XMS3"]
    mirror = {name: Mos(cell, "pmos", 2.0, 1.0, i * pitch, 0.0) for i, name in enumerate(names)}
    first, last = mirror["XMS1"], mirror["XMS3"]
    diode = mirror["XMD"]

    # filter capacitor over the row, in the mirror well
    capacitor = Mos(cell, "pmos", 15.0, 8.0, 0.0, 3.5)

    # mirror and capacitor well tied to VDDA
    tap_x, tap_y = tie(cell, "ntap1", 8.2, 1.0)
    box(cell, "NWell", -0.31, -0.31, 9.44, capacitor.top + 0.31)

    # VDDA bus over the row, capacitor plates on it
    vdda_y = 2.4
    for device in mirror.values():
        device.strip("left", vdda_y + 0.1)
    wire(cell, "Metal1", first.left - 0.08, vdda_y, tap_x + 0.42, vdda_y, 0.2)
    box(cell, "Metal1", tap_x - 0.42, tap_y, tap_x + 0.42, vdda_y)
    capacitor.strip("left", vdda_y)
    capacitor.strip("right", vdda_y)

    # IB_BUF: diode gate to its drain under the row
    gate_y = -GATE_CONTACT_OFFSET
    for device in mirror.values():
        device.gate_contact(gate_y)
    diode.strip("right", gate_y - 0.1)
    wire(cell, "Metal1", diode.gate, gate_y, diode.right, gate_y, 0.2)

    # filter resistor halves side by side under the row, joined at their right heads
    resistor_left = diode.right
    resistor_length = 25.0
    upper_y, lower_y = -4.0, -6.0
    for y in (upper_y, lower_y):
        place(cell, "rhigh", {"w": "0.5u", "l": f"{resistor_length}u", "b": "0"},
              resistor_left + 0.28 + resistor_length, y, rotation=90)
    resistor_right = resistor_left + resistor_length + 0.56
    wire(cell, "Metal1", resistor_right, lower_y + 0.25, resistor_right, upper_y + 0.25, 0.26)
    wire(cell, "Metal1", resistor_left, gate_y, resistor_left, upper_y + 0.25, 0.26)

    # FG on Metal2: lower head, output gates under the row, capacitor gate over it
    fg_x = -1.0
    via(cell, "Metal1", "Metal2", resistor_left, lower_y + 0.25)
    wire(cell, "Metal2", fg_x, lower_y + 0.25, resistor_left, lower_y + 0.25, 0.3)
    cap_gate_x, cap_gate_y = capacitor.gate_contact(capacitor.bottom - GATE_CONTACT_OFFSET)
    wire(cell, "Metal2", fg_x, lower_y + 0.25, fg_x, cap_gate_y, 0.3)
    half = VIA_PAD / 2
    for x, y in [(mirror[name].gate, gate_y) for name in ("XMS1", "XMS2", "XMS3")] + [(cap_gate_x, cap_gate_y)]:
        via(cell, "Metal1", "Metal2", x, y)
        box(cell, "Metal1", x - half, y - half, x + half, y + half)
    wire(cell, "Metal2", fg_x, gate_y, last.gate, gate_y, 0.3)
    wire(cell, "Metal2", fg_x, cap_gate_y, cap_gate_x, cap_gate_y, 0.3)

    # follower in its own well tied to IFOUT
    # The tap sits under the follower, so the well stays under 3 um wide and no generated buried
    # layer joins the tap's own into a piece narrower than NBL.a allows.
    follower = Mos(cell, "pmos", 8.0, 0.5, 11.6, 0.0)
    follower_tap_x, follower_tap_y = tie(cell, "ntap1", follower.x + 0.09, -1.4)
    box(cell, "NWell", follower.x - 0.31, follower_tap_y - 0.74, follower.x + follower.width + 0.31, 8.31)
    follower.strip("left", follower_tap_y)

    # IFOUT on Metal2 from the mirror outputs to the follower source
    ifout_y = 1.0
    for name in ("XMS1", "XMS2", "XMS3"):
        via(cell, "Metal1", "Metal2", mirror[name].right, ifout_y)
    via(cell, "Metal1", "Metal2", follower.left, ifout_y)
    wire(cell, "Metal2", first.right, ifout_y, follower.left, ifout_y, 0.2)

    # HOLD gate
    hold_x, hold_y = follower.gate_contact(follower.top + GATE_CONTACT_OFFSET)
    wire(cell, "Metal1", hold_x, hold_y, hold_x, hold_y + 0.6, 0.2)

    # follower drain to the substrate tie
    vssa_x, vssa_y = tie(cell, "ptap1", follower.x + follower.width + 0.31 + 0.6, 0.0)
    box(cell, "Metal1", follower.right - 0.08, 0.3, vssa_x - 0.42, 0.6)

    # ports
    label(cell, "Metal1", "HOLD", hold_x, hold_y + 0.5)
    label(cell, "Metal1", "IFOUT", follower.left, 4.0)
    label(cell, "Metal1", "IB_BUF", 3.0, gate_y)
    label(cell, "Metal1", "VDDA", 4.0, vdda_y)
    label(cell, "Metal1", "VSSA", vssa_x, vssa_y)
    return cell


# MAIN

DRAWERS = {"lna": draw_lna, "sampler": draw_sampler, "holdbuf": draw_holdbuf}

wanted = [name for name in globals().get("cells", ",".join(DRAWERS)).split(",") if name]
for name in wanted:
    layout = new_layout()
    top = DRAWERS[name](layout)
    # GDS for signoff, and the picture in doc/img, whose PNG comment names this script
    write_cell(layout, top, f"build/gds/{name}.gds", f"doc/img/{name}.png")
    bbox = top.dbbox()
    print(f"{name}: {bbox.width():.2f} x {bbox.height():.2f} um")
