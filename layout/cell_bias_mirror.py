"""bias_mirror: main beta-helper mirror, drawn from the kit's PCells"""

import klayout.db as db

# schematic sizes, circuits/bias_mirror.sp
REFERENCES = 2
CAP_SIDE = 51.0
FILTER_W = 2.0
FILTER_L = 1.4
PULLDOWN_W = 0.5
PULLDOWN_L = 40.0

# layers
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL1_LABEL = (8, 25)
METAL2_LABEL = (10, 25)

# npn13G2 Nx=1, in the PCell's own coordinates
NPN_PITCH = 6.7
NPN_HALF = 3.35
NPN_STRIP_VIA_Y = 1.135
# Metal2 strips to the collector and base stop 0.24 um (rule Mn.e: beside a line wider than 0.39 um
# over a run of more than 1.0 um) from the emitter's 1.85 um wide Metal2 pad, 0.785 um from the centre
NPN_EMITTER_PAD_Y = 0.785
WIDE_METAL2_SPACE = 0.24
NPN_DROP_Y = NPN_EMITTER_PAD_Y + WIDE_METAL2_SPACE
NPN_SHORT_Y = 1.25
NPN_METAL_HALF = 0.925
NPN_MIRRORED_STRIP_Y = 1.01

# rppd contacts, from the end of the body
RPPD_CONTACT_INNER = 0.13
RPPD_CONTACT_MIDDLE = 0.28

# via_stack PCell, Metal1 pad and TopMetal1 pad
STACK_HALF_X = 0.35
STACK_HALF_Y = 0.31
STACK_TOP_HALF = 0.82

# vias and wires
VIA_SIZE = 0.19
VIA_PITCH = 0.41
VIA_ENCLOSURE = 0.07
BUS_HALF = 0.3
EMITTER_BUS_HALF = 0.6

# floor plan
SPINE_WIDTH = 2.4
SPINE_GAP = 0.6
CAP_X = 3.0
CAP_PLATE_MARGIN = 0.6
REF_BUS_OFFSET = 4.5
SENSE_BUS_OFFSET = 3.0
FILTER_GAP = 4.2
PULLDOWN_GAP = 1.2
IREF_STACK_GAP = 0.9
SENSE_GAP = 1.6
TAP_SIDE = 2.0
TAP_PITCH = 10.0


def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev gave no {name} cell; the kit's PCell library is not loaded")
    return cell


def place(top, cell, x, y, mirror=False):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, mirror, x, y)))


def rect(top, layer, x1, y1, x2, y2):
    index = top.layout().layer(*layer)
    top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via_grid(top, layer, cx, cy, columns, rows):
    half = VIA_SIZE / 2
    for i in range(columns):
        for j in range(rows):
            x = cx + (i - (columns - 1) / 2) * VIA_PITCH
            y = cy + (j - (rows - 1) / 2) * VIA_PITCH
            rect(top, layer, x - half, y - half, x + half, y + half)


def columns_in(width):
    return int((width - VIA_SIZE - 2 * VIA_ENCLOSURE) / VIA_PITCH) + 1


def label(top, layer, text, x, y):
    index = top.layout().layer(*layer)
    top.shapes(index).insert(db.DText(text, db.DTrans(x, y)))


def draw_mirror(layout, references, cap_side, filter_w, filter_l, pulldown_w, pulldown_l):
    top = layout.create_cell("bias_mirror_top")
    npn = pcell(layout, "npn13G2", {"Nx": 1})
    cap = pcell(layout, "cmim", {"w": f"{cap_side}u", "l": f"{cap_side}u"})
    filter_resistor = pcell(layout, "rppd", {"w": f"{filter_w}u", "l": f"{filter_l}u", "b": "0"})
    pulldown = pcell(layout, "rppd", {"w": f"{pulldown_w}u", "l": f"{pulldown_l}u", "b": "0"})
    stack_m3 = pcell(layout, "via_stack", {"b_layer": "Metal1", "t_layer": "Metal3"})
    stack_m5 = pcell(layout, "via_stack", {"b_layer": "Metal1", "t_layer": "Metal5"})
    stack_top = pcell(layout, "via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1"})
    tap = pcell(layout, "ptap1", {"w": f"{TAP_SIDE}u", "l": f"{TAP_SIDE}u"})

    # vertical levels
    plate_top = cap_side + CAP_PLATE_MARGIN
    iref_y = plate_top + IREF_STACK_GAP
    sense_y = iref_y + SENSE_GAP
    row_y = sense_y + SENSE_BUS_OFFSET
    ref_y = row_y + REF_BUS_OFFSET

    # row: dummy, references, dummy, helper
    first_x = SPINE_WIDTH + SPINE_GAP + NPN_HALF
    devices = 3 + references
    xs = [first_x + k * NPN_PITCH for k in range(devices)]
    dummies = [xs[0], xs[-2]]
    refs = xs[1:-2]
    helper_x = xs[-1]

    # matched row; the helper is mirrored so its base meets the collectors' bus on top
    for x in xs[:-1]:
        place(top, npn, x, row_y)
    place(top, npn, helper_x, row_y, mirror=True)

    # dummies: collector, base and emitter shorted on Metal2
    for x in dummies:
        rect(top, METAL2, x - NPN_METAL_HALF, row_y - NPN_SHORT_Y, x + NPN_METAL_HALF, row_y + NPN_SHORT_Y)
        via_grid(top, VIA1, x, row_y + NPN_STRIP_VIA_Y, 3, 1)
        via_grid(top, VIA1, x, row_y - NPN_STRIP_VIA_Y, 3, 1)

    # emitters to Metal3
    for x in xs:
        via_grid(top, VIA2, x, row_y, 3, 3)

    # ground bus through the matched emitters
    rect(top, METAL3, 0.3, row_y - EMITTER_BUS_HALF, dummies[1] + EMITTER_BUS_HALF, row_y + EMITTER_BUS_HALF)

    # ref: reference collectors and helper base
    for x in refs + [helper_x]:
        rect(top, METAL2, x - NPN_METAL_HALF, row_y + NPN_DROP_Y, x + NPN_METAL_HALF, ref_y + BUS_HALF)
        via_grid(top, VIA1, x, row_y + NPN_STRIP_VIA_Y, 3, 1)

    # filter resistor, ref end on top
    filter_x = helper_x + FILTER_GAP
    filter_y = ref_y - filter_l - RPPD_CONTACT_MIDDLE
    place(top, filter_resistor, filter_x, filter_y)
    via_grid(top, VIA1, filter_x + filter_w / 2, ref_y, columns_in(filter_w), 1)
    rect(top, METAL2, refs[0] - NPN_METAL_HALF, ref_y - BUS_HALF, filter_x + filter_w, ref_y + BUS_HALF)

    # sense: reference bases
    pulldown_x = max(CAP_X + cap_side + CAP_PLATE_MARGIN, filter_x + filter_w + 0.2) + PULLDOWN_GAP
    for x in refs:
        rect(top, METAL2, x - NPN_METAL_HALF, sense_y - BUS_HALF, x + NPN_METAL_HALF, row_y - NPN_DROP_Y)
        via_grid(top, VIA1, x, row_y - NPN_STRIP_VIA_Y, 3, 1)
    sense_end = pulldown_x - 1.0
    rect(top, METAL2, refs[0] - NPN_METAL_HALF, sense_y - BUS_HALF, sense_end, sense_y + BUS_HALF)
    label(top, METAL2_LABEL, "sense", sense_end - 0.5, sense_y)

    # vcc: helper collector, brought down on Metal1
    vcc_bottom = iref_y + 0.8
    rect(top, METAL1, helper_x - NPN_METAL_HALF, vcc_bottom, helper_x + NPN_METAL_HALF, row_y - NPN_MIRRORED_STRIP_Y)
    label(top, METAL1_LABEL, "vcc", helper_x, vcc_bottom + 0.3)

    # bias: helper emitter to the pull-down's top
    pulldown_y = iref_y - pulldown_l - RPPD_CONTACT_MIDDLE
    pulldown_mid = pulldown_x + pulldown_w / 2
    pulldown_top = pulldown_y + pulldown_l + RPPD_CONTACT_MIDDLE
    place(top, pulldown, pulldown_x, pulldown_y)
    rect(top, METAL3, helper_x - EMITTER_BUS_HALF, row_y - EMITTER_BUS_HALF, pulldown_mid + EMITTER_BUS_HALF, row_y + EMITTER_BUS_HALF)
    rect(top, METAL3, pulldown_mid - EMITTER_BUS_HALF, pulldown_top, pulldown_mid + EMITTER_BUS_HALF, row_y)
    place(top, stack_m3, pulldown_mid, pulldown_top)
    label(top, METAL1_LABEL, "bias", pulldown_mid, pulldown_top)

    # filter capacitor, top plate to iref beside the filter resistor
    place(top, cap, CAP_X, 0.0)
    filter_mid = filter_x + filter_w / 2
    iref_x = min(filter_mid, CAP_X + cap_side - 1.2)
    place(top, stack_top, iref_x, iref_y)
    rect(top, TOPMETAL1, iref_x - STACK_TOP_HALF, cap_side - 1.0, iref_x + STACK_TOP_HALF, iref_y)
    rect(top, METAL1, iref_x - STACK_HALF_X, iref_y - STACK_HALF_Y, filter_mid + 0.5, iref_y + STACK_HALF_Y)
    rect(top, METAL1, filter_mid - 0.5, iref_y - STACK_HALF_Y, filter_mid + 0.5, filter_y - RPPD_CONTACT_INNER)
    label(top, METAL1_LABEL, "iref", iref_x, iref_y)

    # ground spine with substrate taps
    spine_bottom = cap_side / 2 - 1.0
    rect(top, METAL1, 0.0, spine_bottom, SPINE_WIDTH, ref_y + BUS_HALF)
    place(top, stack_m3, SPINE_WIDTH / 2, row_y)
    place(top, stack_m5, SPINE_WIDTH / 2, spine_bottom + 0.5)
    rect(top, METAL5, SPINE_WIDTH / 2 - STACK_HALF_X, spine_bottom, CAP_X + 1.0, spine_bottom + 1.0)
    tap_x = (SPINE_WIDTH - TAP_SIDE) / 2
    first_tap_y = row_y - TAP_SIDE / 2
    taps = int((first_tap_y - spine_bottom - 1.5) // TAP_PITCH) + 1
    for k in range(taps):
        place(top, tap, tap_x, first_tap_y - k * TAP_PITCH)
    label(top, METAL1_LABEL, "gnd", SPINE_WIDTH / 2, row_y + 2.0)

    # pull-down's ground end to the capacitor's bottom plate
    pulldown_bottom = pulldown_y - RPPD_CONTACT_MIDDLE
    place(top, stack_m5, pulldown_mid, pulldown_bottom)
    joint_y = max(pulldown_bottom, 0.0)
    rect(top, METAL5, pulldown_mid - STACK_HALF_X, pulldown_bottom - STACK_HALF_Y, pulldown_mid + STACK_HALF_X, joint_y + 0.5)
    rect(top, METAL5, CAP_X + cap_side - 1.0, joint_y - 0.5, pulldown_mid + STACK_HALF_X, joint_y + 0.5)

    return top


def draw(layout):
    return draw_mirror(layout, REFERENCES, CAP_SIDE, FILTER_W, FILTER_L, PULLDOWN_W, PULLDOWN_L)
