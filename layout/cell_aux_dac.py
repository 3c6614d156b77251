"""aux_dac: npn13G2 units in a common-centroid row, resistors and switches below, hv PMOS fold and capacitor on the left"""

import klayout.db as db

LIBRARY = "SG13_dev"

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
METAL_NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4", METAL5: "Metal5", TOPMETAL1: "TopMetal1"}
METAL_ORDER = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
LABEL_PURPOSE = 25

# sizes, from circuits/aux_dac.sp
RESISTORS = {
    "xreref": ("1u", 9.5), "xrdrop": ("1u", 14.0), "xrpulldown": ("0.5u", 90.0), "xreon": ("1u", 19.0),
    "xre3": ("1u", 9.5), "xre2": ("1u", 19.0), "xre1": ("0.5u", 19.0), "xre0": ("0.5u", 38.0),
    "xrfold": ("0.5u", 8.0),
}
SWITCHES = {"xmsw3": ("20u", "4"), "xmsw2": ("10u", "2"), "xmsw1": ("5u", "1"), "xmsw0": ("2.5u", "1")}
SWITCH_LENGTH = "0.13u"
FOLD = {"w": "20u", "l": "0.75u", "ng": "2"}
CANCEL_SIDE = "4.5u"

# npn row, left to right: name, Nx, collector, base, emitter
# The reference sits in the middle and every bit's units, the always-on pair too, pair off about bit 1
# at the centre.
ROW = [
    ("xqcascode", 1, "fold", "dref", "sum"),
    ("xqon1", 2, "sum", "dbase", "eon"),
    ("xq3a", 2, "sum", "dbase", "e3"),
    ("xq2a", 2, "sum", "dbase", "e2"),
    ("xq3b", 2, "sum", "dbase", "e3"),
    ("xqref1", 2, "dref", "dbase", "eref"),
    ("xqref2", 2, "dref", "dbase", "eref"),
    ("xq1", 2, "sum", "dbase", "e1"),
    ("xqref3", 2, "dref", "dbase", "eref"),
    ("xqref4", 2, "dref", "dbase", "eref"),
    ("xq3c", 2, "sum", "dbase", "e3"),
    ("xq2b", 2, "sum", "dbase", "e2"),
    ("xq3d", 2, "sum", "dbase", "e3"),
    ("xqon2", 2, "sum", "dbase", "eon"),
    ("xq0", 1, "sum", "dbase", "e0"),
    ("xqhelper", 1, "vcc", "iref", "dbase"),
]
NPN_GAP = 1.0
NPN_HALF = 3.35
EMITTER_PITCH = 1.85
COLLECTOR_STRIP = 1.2
BASE_STRIP = -1.1

# floor plan, um
Y_DREF = 4.85
Y_SUM = 5.85
Y_FOLD = 7.1
Y_VCC = 8.6
Y_BASE_VIA = -1.75
Y_DBASE = -4.35
Y_EMITTER = {"e3": -5.6, "e2": -6.6, "eref": -7.6, "eon": -8.6}
Y_ROWS = [-10.0, -12.5, -15.0, -17.5]
CAP_Y = -12.5
Y_SWITCH = -24.0
Y_GROUND = -25.2
TRACK = 0.5
STUB = 0.6
WIRE = 0.3
RAIL = 1.0
PAD = 0.4
RPPD_PAD = 0.28
GATE_BAR_RISE = 0.38
FOLD_SPACING = 1.0
WELL_GAP = 1.2


class Canvas:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, LIBRARY, params)
        if cell is None:
            raise RuntimeError(f"PCell {name} not found in {LIBRARY}")
        return cell

    def place(self, name, params, x, y, rotation=0):
        cell = self.pcell(name, params)
        trans = db.DCplxTrans(1.0, rotation, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return Placed(self.layout, cell, trans)

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, layer, x1, x2, y, width=WIRE):
        self.rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        self.rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def via(self, x, y, bottom, top, pad=PAD):
        """Via stack from bottom to top metal, with pads on the metals in between for minimum area."""
        cell = self.pcell("via_stack", {"b_layer": METAL_NAMES.get(bottom, bottom), "t_layer": METAL_NAMES[top],
                                        "vn_columns": 1, "vn_rows": 1, "vt1_columns": 1, "vt1_rows": 1})
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, 0, False, x, y)))
        if bottom in METAL_ORDER:
            first = METAL_ORDER.index(bottom) + 1
            for layer in METAL_ORDER[first:METAL_ORDER.index(top)]:
                self.rect(layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(layer[0], LABEL_PURPOSE)
        self.top.shapes(index).insert(db.DText(text, db.DTrans(x, y)))


class Placed:
    def __init__(self, layout, cell, trans):
        self.layout = layout
        self.cell = cell
        self.trans = trans

    def boxes(self, layer):
        region = db.Region(self.cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        found = [self.trans * polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def bbox(self):
        return self.trans * self.cell.dbbox()

    def active(self):
        return self.boxes(ACTIV)[0]


def npn_row(canvas):
    """Places the row and returns each device's pin positions."""
    devices = {}
    left = -NPN_HALF
    for name, nx, collector, base, emitter in ROW:
        width = 2 * NPN_HALF + (nx - 1) * EMITTER_PITCH
        origin = left + NPN_HALF
        canvas.place("npn13G2", {"Nx": nx}, origin, 0.0)
        devices[name] = {"x": origin + (nx - 1) * EMITTER_PITCH / 2, "nets": (collector, base, emitter), "right": left + width}
        left += width + NPN_GAP
    return devices


def draw(layout):
    top = layout.create_cell("aux_dac")
    canvas = Canvas(layout, top)

    # npn row
    devices = npn_row(canvas)
    centre = {name: device["x"] for name, device in devices.items()}
    row_left = centre["xqcascode"] - NPN_HALF
    row_right = devices["xqhelper"]["right"]

    # collectors up to the dref and sum tracks
    for device in devices.values():
        x = device["x"]
        collector = device["nets"][0]
        if collector in ("sum", "dref"):
            y = Y_SUM if collector == "sum" else Y_DREF
            canvas.rect(METAL1, x - STUB / 2, COLLECTOR_STRIP, x + STUB / 2, y + TRACK / 2)
            canvas.via(x, y, METAL1, METAL2)
    sum_right = max(device["x"] for device in devices.values() if device["nets"][0] == "sum")

    # bases down to the dbase bus
    for device in devices.values():
        if device["nets"][1] == "dbase":
            x = device["x"]
            canvas.rect(METAL1, x - STUB / 2, Y_DBASE, x + STUB / 2, BASE_STRIP)
    helper = centre["xqhelper"]
    canvas.hwire(METAL1, centre["xqon1"] - STUB / 2, helper - 0.6, Y_DBASE, TRACK)

    # emitters down to their tracks, or on to their resistors
    emitter_stub = {}
    for name, device in devices.items():
        x = device["x"]
        emitter = device["nets"][2]
        if name in ("xqcascode", "xqhelper"):
            continue
        canvas.via(x, 0.0, METAL2, METAL3)
        emitter_stub[emitter] = emitter_stub.get(emitter, []) + [x]
        if emitter in Y_EMITTER:
            canvas.vwire(METAL3, x, 0.0, Y_EMITTER[emitter])
            canvas.via(x, Y_EMITTER[emitter], METAL2, METAL3)

    # cascode: emitter up to sum, base round the left end up to dref, collector up to the fold
    cascode = centre["xqcascode"]
    canvas.via(cascode, 0.0, METAL2, METAL3)
    canvas.vwire(METAL3, cascode, 0.0, Y_SUM)
    canvas.via(cascode, Y_SUM, METAL2, METAL3)
    canvas.rect(METAL1, cascode + 0.3, Y_BASE_VIA - 0.25, cascode + 0.9, BASE_STRIP)
    canvas.via(cascode + 0.6, Y_BASE_VIA, METAL1, METAL3)
    riser = row_left - 0.65
    canvas.hwire(METAL3, riser, cascode + 0.6, Y_BASE_VIA)
    canvas.vwire(METAL3, riser, Y_BASE_VIA, Y_DREF)
    canvas.via(riser, Y_DREF, METAL2, METAL3)
    canvas.rect(METAL1, cascode - STUB / 2, COLLECTOR_STRIP, cascode + STUB / 2, Y_FOLD + WIRE / 2)
    canvas.via(cascode, Y_FOLD, METAL1, METAL2)

    # helper: emitter to the dbase bus, base out to the right for iref, collector up to vcc
    canvas.via(helper - 0.6, 0.0, METAL2, METAL3)
    canvas.vwire(METAL3, helper - 0.6, 0.0, Y_DBASE)
    canvas.via(helper - 0.6, Y_DBASE, METAL1, METAL3)
    canvas.rect(METAL1, helper + 0.3, Y_BASE_VIA - 0.25, helper + 0.9, BASE_STRIP)
    canvas.via(helper + 0.6, Y_BASE_VIA, METAL1, METAL3)
    canvas.rect(METAL1, helper - STUB / 2, COLLECTOR_STRIP, helper + STUB / 2, Y_VCC)
    canvas.via(helper, Y_VCC, METAL1, METAL4)

    # resistors, laid flat in four rows below the tracks, each with one end under its own net
    def gap_after(name):
        return devices[name]["right"] + NPN_GAP / 2

    ends = {}
    ends["xreon"] = resistor(canvas, "xreon", centre["xqon1"], "left", Y_ROWS[0])
    ends["xre0"] = resistor(canvas, "xre0", centre["xq0"], "right", Y_ROWS[0])
    ends["xre1"] = resistor(canvas, "xre1", centre["xq1"], "right", Y_ROWS[1])
    ends["xreref"] = resistor(canvas, "xreref", gap_after("xq3a"), "left", Y_ROWS[2])
    ends["xre3"] = resistor(canvas, "xre3", gap_after("xqref1"), "left", Y_ROWS[2])
    ends["xre2"] = resistor(canvas, "xre2", gap_after("xqref4"), "left", Y_ROWS[2])
    ends["xrpulldown"] = resistor(canvas, "xrpulldown", gap_after("xqon1"), "left", Y_ROWS[3])

    # emitter and bus drops onto the resistors
    for name, side in (("xre0", 1), ("xre1", 1)):
        x, y = ends[name][side]
        canvas.vwire(METAL3, x, 0.0, y)
        canvas.via(x, y, METAL1, METAL3)
    for name, emitter in (("xreref", "eref"), ("xre3", "e3"), ("xre2", "e2"), ("xreon", "eon")):
        x, y = ends[name][0]
        xs = emitter_stub[emitter] + [x]
        canvas.hwire(METAL2, min(xs), max(xs), Y_EMITTER[emitter], TRACK)
        canvas.via(x, Y_EMITTER[emitter], METAL2, METAL3)
        canvas.vwire(METAL3, x, Y_EMITTER[emitter], y)
        canvas.via(x, y, METAL1, METAL3)
    x, y = ends["xrpulldown"][0]
    canvas.via(x, Y_DBASE, METAL1, METAL3)
    canvas.vwire(METAL3, x, Y_DBASE, y)
    canvas.via(x, y, METAL1, METAL3)

    # switches under their resistors' far ends
    for name, side, switch, code in (("xre3", 1, "xmsw3", "code3"), ("xre2", 1, "xmsw2", "code2"),
                                     ("xre1", 0, "xmsw1", "code1"), ("xre0", 0, "xmsw0", "code0")):
        x, y = ends[name][side]
        drain_y = switch_cell(canvas, switch, x, code)
        canvas.via(x, y, METAL1, METAL3)
        canvas.vwire(METAL3, x, y, drain_y)

    # ground bus with the substrate taps, and the grounded resistor ends
    ground_left = row_left + 2.0
    ground_right = ends["xre2"][1][0] + 4.0
    canvas.hwire(METAL1, ground_left, ground_right, Y_GROUND, TRACK)
    tap = ground_left
    while tap < ground_right - 1.0:
        canvas.place("ptap1", {"w": "1u", "l": "1u"}, tap, Y_GROUND - 0.5)
        tap += 12.0
    for name in ("xreon", "xreref", "xrpulldown"):
        x, y = ends[name][1]
        canvas.via(x, y, METAL1, METAL3)
        canvas.vwire(METAL3, x, y, Y_GROUND)
        canvas.via(x, Y_GROUND, METAL1, METAL3)
    canvas.label(METAL1, "gnd", ground_left + 0.5, Y_GROUND)

    # reference drop, standing beside the helper between iref and the dref track
    drop_x = row_right + 1.5
    width, length = RESISTORS["xrdrop"]
    canvas.place("rppd", {"w": width, "l": f"{length}u", "b": "0"}, drop_x, Y_DREF - length - RPPD_PAD)
    pad_x = drop_x + float(width.rstrip("u")) / 2
    canvas.hwire(METAL2, riser, pad_x, Y_DREF, TRACK)
    canvas.via(pad_x, Y_DREF, METAL1, METAL2)
    iref_y = Y_DREF - length - 2 * RPPD_PAD
    iref_x = drop_x - 0.8
    canvas.hwire(METAL3, helper + 0.6, iref_x, Y_BASE_VIA)
    canvas.vwire(METAL3, iref_x, Y_BASE_VIA, iref_y)
    canvas.hwire(METAL3, iref_x, pad_x, iref_y)
    canvas.via(pad_x, iref_y, METAL1, METAL3)
    canvas.rect(METAL1, pad_x - 0.45, iref_y - 0.15, pad_x + 0.45, iref_y + 0.15)
    canvas.label(METAL1, "iref", pad_x, iref_y)

    # hv PMOS fold pair, side by side in one well, gates joined by one poly bar at the top
    probe = Placed(layout, canvas.pcell("pmosHV", FOLD), db.DCplxTrans())
    device = probe.active()
    fold_y = Y_FOLD - device.top - GATE_BAR_RISE
    out_x = riser - 1.0 - probe.bbox().right
    diode_x = out_x - device.width() - FOLD_SPACING
    diode = canvas.place("pmosHV", FOLD, diode_x, fold_y)
    out = canvas.place("pmosHV", FOLD, out_x, fold_y)
    fingers = diode.boxes(GATPOLY) + out.boxes(GATPOLY)
    canvas.rect(GATPOLY, fingers[0].left, Y_FOLD - 0.28, fingers[-1].right, Y_FOLD + 0.12)
    for finger in fingers:
        canvas.via(finger.center().x, Y_FOLD - 0.08, "GatPoly", METAL1)
    canvas.rect(METAL1, fingers[0].center().x - 0.2, Y_FOLD - 0.16, fingers[-1].center().x + 0.2, Y_FOLD + 0.05)
    strips_diode = diode.boxes(METAL1)
    strips_out = out.boxes(METAL1)

    # fold drain resistor, standing left of the well, from the diode's drain up to the gate bar
    tap_x = diode_x - 1.8
    drain = strips_diode[1]
    width, length = RESISTORS["xrfold"]
    resistor_w = float(width.rstrip("u"))
    resistor_x = tap_x - 0.8 - WELL_GAP - resistor_w
    resistor_y = Y_FOLD - length - RPPD_PAD
    canvas.place("rppd", {"w": width, "l": f"{length}u", "b": "0"}, resistor_x, resistor_y)
    resistor_mid = resistor_x + resistor_w / 2
    foot_y = resistor_y - RPPD_PAD
    canvas.via(resistor_mid, foot_y, METAL1, METAL2)
    canvas.via(drain.center().x, foot_y, METAL1, METAL2)
    canvas.hwire(METAL2, resistor_mid, drain.center().x, foot_y)
    canvas.rect(METAL1, resistor_mid - 0.2, Y_FOLD - 0.16, fingers[0].center().x, Y_FOLD + 0.05)
    canvas.via(fingers[-1].center().x, Y_FOLD - 0.08, METAL1, METAL2)
    canvas.hwire(METAL2, fingers[-1].center().x, centre["xqcascode"], Y_FOLD)

    # sources and the well tap to vcc
    canvas.place("ntap1", {"w": "1u", "l": "1u"}, tap_x, fold_y + 4.5)
    source_y = fold_y + 5.0
    for strip in (strips_diode[0], strips_diode[2], strips_out[0], strips_out[2]):
        canvas.via(strip.center().x, source_y, METAL1, METAL2)
    canvas.via(tap_x + 0.5, source_y, METAL1, METAL2)
    canvas.hwire(METAL2, tap_x + 0.5, strips_out[2].center().x, source_y)
    canvas.via(tap_x + 0.5, source_y, METAL2, METAL4)
    canvas.vwire(METAL4, tap_x + 0.5, source_y, Y_VCC)
    canvas.hwire(METAL4, tap_x + 0.5, helper, Y_VCC, RAIL)
    canvas.label(METAL2, "vcc", strips_diode[2].center().x, source_y)
    well = (tap_x - 0.8, fold_y - 0.7, out.bbox().right + 0.1, Y_FOLD + 0.7)
    canvas.rect(NWELL, *well)
    canvas.rect(THICKGATEOX, *well)

    # output
    output = strips_out[1]
    canvas.via(output.center().x, fold_y + 1.0, METAL1, METAL2)
    canvas.vwire(METAL2, output.center().x, fold_y + 1.0, Y_DBASE)
    canvas.label(METAL2, "iout", output.center().x, Y_DBASE)

    # cancellation capacitor under the fold pair: bottom plate to vcc, top plate to sum
    cap_x = diode_x
    cap_y = CAP_Y
    plate_y = cap_y + 2.25
    canvas.place("cmim", {"w": CANCEL_SIDE, "l": CANCEL_SIDE}, cap_x, cap_y)
    canvas.vwire(METAL4, tap_x + 0.5, source_y, plate_y)
    canvas.via(tap_x + 0.5, plate_y, METAL4, METAL5)
    canvas.rect(METAL5, tap_x + 0.2, plate_y - 0.75, cap_x, plate_y + 0.75)
    top_x = cap_x + 6.5
    canvas.rect(TOPMETAL1, cap_x + 2.25, plate_y - 0.82, top_x, plate_y + 0.82)
    canvas.via(top_x, plate_y, METAL3, TOPMETAL1)
    canvas.vwire(METAL3, top_x, plate_y, Y_SUM)
    canvas.via(top_x, Y_SUM, METAL2, METAL3)
    canvas.hwire(METAL2, top_x, sum_right, Y_SUM, TRACK)

    return top


def resistor(canvas, name, x, anchor, y):
    """Lays a resistor flat with its centre line at y and one end at x; returns (left end, right end)."""
    width, length = RESISTORS[name]
    half = float(width.rstrip("u")) / 2
    origin = x + length + RPPD_PAD if anchor == "left" else x - RPPD_PAD
    canvas.place("rppd", {"w": width, "l": f"{length}u", "b": "0"}, origin, y - half, rotation=90)
    left = origin - length - RPPD_PAD
    return (left, y), (left + length + 2 * RPPD_PAD, y)


def switch_cell(canvas, name, x, code):
    """Places a switch with its first drain at x; sources go down to the ground bus. Returns the drain bar's y."""
    width, fingers = SWITCHES[name]
    params = {"w": width, "l": SWITCH_LENGTH, "ng": fingers}
    local = Placed(canvas.layout, canvas.pcell("nmos", params), db.DCplxTrans())
    origin_x = x - local.boxes(METAL1)[1].center().x
    placed = canvas.place("nmos", params, origin_x, Y_SWITCH)
    strips = placed.boxes(METAL1)
    height = strips[0].height()
    drain_y = Y_SWITCH + height / 2
    drains = [strip.center().x for strip in strips[1::2]]
    for strip in strips[0::2]:
        canvas.rect(METAL1, strip.left, Y_GROUND, strip.right, strip.bottom + 0.05)
    for drain in drains:
        canvas.via(drain, drain_y, METAL1, METAL2)
    canvas.hwire(METAL2, drains[0], max(drains[-1], drains[0] + 0.3), drain_y)
    canvas.via(drains[0], drain_y, METAL2, METAL3)

    gates = placed.boxes(GATPOLY)
    top = Y_SWITCH + height
    left = min(gates[0].left, gates[0].center().x - 0.15)
    right = max(gates[-1].right, gates[-1].center().x + 0.15)
    canvas.rect(GATPOLY, left, top + 0.1, right, top + 0.5)
    for gate in gates:
        canvas.via(gate.center().x, top + 0.3, "GatPoly", METAL1)
    canvas.rect(METAL1, gates[0].center().x - 0.5, top + 0.2, gates[-1].center().x + 0.13, top + 0.4)
    canvas.label(METAL1, code, gates[0].center().x - 0.3, top + 0.3)
    return drain_y
