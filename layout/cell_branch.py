"""branch: six common-emitter npn13G2 under six common-base ones, ballasts and the cascode-base network."""

import klayout.db as db

# schematic values (circuits/branch.sp)
INSTANCES = 6
EMITTERS = 6
BALLAST_W = 6.0
BALLAST_L = 0.5
BASE_RES_W = 2.0
BASE_RES_L = 0.5
CAP_SIDE = 18.0

# npn13G2 Nx=6 PCell, own coordinates
NPN_CENTER_X = 4.625
NPN_LEFT = -0.925
NPN_RIGHT = 10.175
NPN_EMITTER_TOP = 0.77
NPN_EMITTER_BOTTOM = -0.785
NPN_COLLECTOR_BOTTOM = 1.02
NPN_BASE_TOP = -1.02
NPN_PSD_BOTTOM = -3.33

# rppd, ptap1 and cmim PCells: pin bars and implant edge beyond the body, tap metal inset, Metal5 rim
RPPD_PIN_NEAR = 0.13
RPPD_PIN_FAR = 0.43
RPPD_EDGE = 0.61
TAP_METAL_INSET = 0.16
CAP_RIM = 0.6

# rows
PITCH = 15.95  # pSD of neighbours abut
ROW_STEP = 7.11  # common-base row on top, pSD abut
PAD_BOTTOM = 1.6  # 0.83 clear of the emitter strip, which keeps collector coupling low
STACK_INSET = 0.425
END_GAP = 3.25

# mid node
MID_COLLECTOR_TOP = 2.9
MID_STRAP_TOP = 0.55
MID_JOIN_TOP = 3.6

# out, kept small since every femtofarad on the collector costs gain
OUT_COLLECTOR_TOP = 2.1
OUT_PAD_TOP = 3.6
OUT_RAIL_BOTTOM = 2.2
OUT_RAIL_TOP = 3.9

# cascode base bar, strap, capacitor and base resistor
BASE_BAR_BOTTOM = 4.1
BASE_STACK_TOP = 5.8
BASE_STRAP_BOTTOM = 3.6  # 0.7 above the MIM (MIM.e)
CAP_TOP = 2.9
BASE_RES_GAP = 0.65

# ground, ballasts, taps and input tree
GROUND_BOTTOM = -3.7
BALLAST_GAP = 0.5
BASE_FEED_WIDTH = 2.0
TAP_W = 3.0
TAP_L = 1.5
TAP_TOP = -1.6
FEED_WIDTH = 1.0
TRUNK_WIDTH = 1.5
TREE_TOP = -7.5
FEED_TAIL = 2.0

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# cut size, cut space, enclosure by the metal below and above
CUTS = {
    "Via1": (0.19, 0.29, 0.06, 0.06),
    "Via2": (0.19, 0.29, 0.06, 0.06),
    "Via3": (0.19, 0.29, 0.06, 0.06),
    "Via4": (0.19, 0.29, 0.06, 0.06),
    "TopVia1": (0.42, 0.42, 0.1, 0.42),
}


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(box(x1, y1, x2, y2))


def cuts(cell, via, x1, y1, x2, y2):
    size, space, lower, upper = CUTS[via]
    margin = max(lower, upper)
    x1, x2 = min(x1, x2) + margin, max(x1, x2) - margin
    y1, y2 = min(y1, y2) + margin, max(y1, y2) - margin
    columns = int((x2 - x1 + space) // (size + space))
    rows = int((y2 - y1 + space) // (size + space))
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {via} in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")

    # centre the array on the grid of 5 nm
    left = x1 + (x2 - x1 - columns * size - (columns - 1) * space) / 2
    bottom = y1 + (y2 - y1 - rows * size - (rows - 1) * space) / 2
    left, bottom = round(left / 0.005) * 0.005, round(bottom / 0.005) * 0.005
    shapes = cell.shapes(cell.layout().layer(*LAYERS[via]))
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            shapes.insert(box(x, y, x + size, y + size))


def stack(cell, bottom, top, x1, y1, x2, y2):
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last + 1):
        rect(cell, METALS[index], x1, y1, x2, y2)
    vias = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
    for index in range(first, last):
        cuts(cell, vias[index], x1, y1, x2, y2)


def label(cell, name, text, x, y):
    number, _ = LAYERS[name]
    cell.shapes(cell.layout().layer(number, 25)).insert(db.Text(text, db.Trans(um(x), um(y))))


def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}; is the library loaded?")
    return cell


def place(top, cell, x, y, rotation=0):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, um(x), um(y))))


def draw(layout):
    return draw_branch(layout, "branch", CAP_SIDE, BASE_RES_W)


def draw_branch(layout, name, cap_side, base_res_w):
    top = layout.create_cell(name)
    npn = pcell(layout, "npn13G2", {"Nx": EMITTERS})
    ballast = pcell(layout, "rppd", {"w": f"{BALLAST_W}u", "l": f"{BALLAST_L}u", "b": "0"})
    base_res = pcell(layout, "rppd", {"w": f"{base_res_w}u", "l": f"{BASE_RES_L}u", "b": "0"})
    tap = pcell(layout, "ptap1", {"w": f"{TAP_W}u", "l": f"{TAP_L}u"})
    cap = pcell(layout, "cmim", {"w": f"{cap_side}u", "l": f"{cap_side}u"})

    centers = [(index - (INSTANCES - 1) / 2) * PITCH for index in range(INSTANCES)]
    origins = [center - NPN_CENTER_X for center in centers]
    row_left = origins[0] + NPN_LEFT
    row_right = origins[-1] + NPN_RIGHT

    # devices
    for origin in origins:
        place(top, npn, origin, 0)
        place(top, npn, origin, ROW_STEP)

    # mid node, each common-emitter collector straight up to the common-base emitter above it
    for origin in origins:
        left, right = origin + NPN_LEFT, origin + NPN_RIGHT
        rect(top, "Metal1", left, NPN_COLLECTOR_BOTTOM, right, MID_COLLECTOR_TOP)
        stack(top, "Metal1", "Metal3", left, PAD_BOTTOM, right, MID_COLLECTOR_TOP)
        rect(top, "Metal3", left, PAD_BOTTOM, right, ROW_STEP + MID_STRAP_TOP)
        cuts(top, "Via2", left, ROW_STEP + NPN_EMITTER_BOTTOM, right, ROW_STEP + MID_STRAP_TOP)

    # the schematic has one mid node, so the straps are joined below the base stacks
    rect(top, "Metal3", row_left, PAD_BOTTOM, row_right, MID_JOIN_TOP)

    # out, each collector stacked up to one TopMetal1 rail
    pad_bottom = ROW_STEP + PAD_BOTTOM
    pad_top = ROW_STEP + OUT_COLLECTOR_TOP
    for origin in origins:
        left, right = origin + NPN_LEFT, origin + NPN_RIGHT
        rect(top, "Metal1", left, ROW_STEP + NPN_COLLECTOR_BOTTOM, right, pad_top)
        stack(top, "Metal1", "Metal4", left, pad_bottom, right, pad_top)
        rect(top, "Metal5", left, pad_bottom, right, ROW_STEP + OUT_PAD_TOP)
        cuts(top, "Via4", left, pad_bottom, right, pad_top)
        cuts(top, "TopVia1", left, ROW_STEP + OUT_RAIL_BOTTOM, right, ROW_STEP + OUT_PAD_TOP)
    rect(top, "TopMetal1", row_left, ROW_STEP + OUT_RAIL_BOTTOM, row_right, ROW_STEP + OUT_RAIL_TOP)
    label(top, "TopMetal1", "out", 0, ROW_STEP + (OUT_RAIL_BOTTOM + OUT_RAIL_TOP) / 2)

    # ground, emitter strips joined on Metal2 and widened on Metal3 and Metal4 below the row
    # Metal2 stays off the base feeds, where it would add 1 fF to each base.
    tap_x = [(left + right) / 2 for left, right in zip(centers, centers[1:])]
    tap_x = [centers[0] - PITCH / 2] + tap_x + [centers[-1] + PITCH / 2]
    ground_left = tap_x[0] - TAP_W / 2 - 0.5
    ground_right = tap_x[-1] + TAP_W / 2 + 0.5
    rect(top, "Metal2", ground_left, NPN_EMITTER_BOTTOM, ground_right, NPN_EMITTER_TOP)
    cuts(top, "Via2", ground_left, NPN_EMITTER_BOTTOM, ground_right, NPN_EMITTER_TOP)
    stack(top, "Metal3", "Metal4", ground_left, GROUND_BOTTOM, ground_right, NPN_EMITTER_TOP)
    label(top, "Metal2", "gnd", tap_x[0], GROUND_BOTTOM + 0.5)

    # ballasts under the common-emitter bases
    ballast_y = NPN_PSD_BOTTOM - BALLAST_GAP - BALLAST_L - RPPD_EDGE
    for center in centers:
        place(top, ballast, center - BALLAST_W / 2, ballast_y)
        feed_left, feed_right = center - BASE_FEED_WIDTH / 2, center + BASE_FEED_WIDTH / 2
        rect(top, "Metal1", feed_left, ballast_y + BALLAST_L + RPPD_PIN_NEAR, feed_right, NPN_BASE_TOP)

    # substrate taps between the ballasts and at both ends, each column tied to the ground strip
    # Its Via2 stops short of the emitter strip, whose own array would overlap it.
    tap_y = ballast_y + BALLAST_L / 2 - TAP_L / 2
    for x in tap_x:
        left, right = x - TAP_W / 2 + TAP_METAL_INSET, x + TAP_W / 2 - TAP_METAL_INSET
        place(top, tap, x - TAP_W / 2, tap_y)
        rect(top, "Metal1", left, tap_y + TAP_METAL_INSET, right, TAP_TOP)
        cuts(top, "Via1", left, GROUND_BOTTOM, right, TAP_TOP)
        rect(top, "Metal2", left, GROUND_BOTTOM, right, NPN_EMITTER_TOP)
        cuts(top, "Via2", left, GROUND_BOTTOM, right, NPN_EMITTER_BOTTOM - 0.3)

    # input tree: the deeper a level, the nearer its pair to the centre, so every path is equally long
    levels = [TREE_TOP - (len(centers) // 2 - 1 - rank) * PITCH / 2 for rank in range(len(centers) // 2)]
    deepest = min(levels) - FEED_WIDTH / 2
    half = FEED_WIDTH / 2
    for rank, level in enumerate(levels):
        reach = centers[len(centers) // 2 + rank]
        rect(top, "Metal2", -reach - half, level - half, reach + half, level + half)
        cuts(top, "Via1", -TRUNK_WIDTH / 2, level - half, TRUNK_WIDTH / 2, level + half)
        for x in (-reach, reach):
            rect(top, "Metal1", x - half, level - half, x + half, ballast_y - RPPD_PIN_NEAR)
            cuts(top, "Via1", x - half, level - half, x + half, level + half)
    rect(top, "Metal1", -TRUNK_WIDTH / 2, deepest, TRUNK_WIDTH / 2, TREE_TOP + half)
    feed_bottom = deepest - FEED_TAIL
    rect(top, "Metal3", -TRUNK_WIDTH / 2, feed_bottom, TRUNK_WIDTH / 2, TREE_TOP + half)
    cuts(top, "Via2", -TRUNK_WIDTH / 2, TREE_TOP - half, TRUNK_WIDTH / 2, TREE_TOP + half)
    label(top, "Metal3", "in", 0, feed_bottom + 0.5)

    # common-base bases, one Metal1 bar along the row
    bar_left = row_left - END_GAP
    bar_right = row_right + END_GAP
    base_top = ROW_STEP + NPN_BASE_TOP
    rect(top, "Metal1", bar_left, BASE_BAR_BOTTOM, bar_right, base_top)

    # base stacks up to the TopMetal1 strap, in every gap and at both ends
    gaps = [(bar_left, row_left)]
    gaps += [(origin + NPN_RIGHT, following + NPN_LEFT) for origin, following in zip(origins, origins[1:])]
    gaps += [(row_right, bar_right)]
    for left, right in gaps:
        stack(top, "Metal1", "TopMetal1", left + STACK_INSET, BASE_BAR_BOTTOM, right - STACK_INSET, BASE_STACK_TOP)
    rect(top, "TopMetal1", bar_left, BASE_STRAP_BOTTOM, bar_right, BASE_STACK_TOP)

    # base bypass under the strap, its Metal5 plate on the ground strip below
    cap_x = -cap_side / 2
    cap_y = CAP_TOP - cap_side
    place(top, cap, cap_x, cap_y)
    # the PCell sets the top plate's inset by its Vmim grid, so it is read back
    plate = cap.dbbox_per_layer(layout.layer(*LAYERS["TopMetal1"]))
    rect(top, "TopMetal1", cap_x + plate.left, cap_y + plate.top, cap_x + plate.right, BASE_STRAP_BOTTOM)
    cuts(top, "Via4", cap_x - CAP_RIM, GROUND_BOTTOM, cap_x + cap_side + CAP_RIM, NPN_EMITTER_TOP)

    # base resistor from the bar to cas, turned so its pins run along the row's end
    res_x = bar_left - RPPD_PIN_FAR - BASE_RES_GAP
    res_y = (BASE_BAR_BOTTOM + base_top) / 2 - base_res_w / 2
    place(top, base_res, res_x, res_y, rotation=1)
    rect(top, "Metal1", res_x + RPPD_PIN_NEAR, BASE_BAR_BOTTOM, bar_left, base_top)
    cas_x = res_x - BASE_RES_L - (RPPD_PIN_NEAR + RPPD_PIN_FAR) / 2
    label(top, "Metal1", "cas", cas_x, res_y + base_res_w / 2)
    return top
