"""bias_mirror_aux: auxiliary beta-helper mirror, the main mirror's floor plan with four references"""

from cell_bias_mirror import draw_mirror

# schematic sizes, circuits/bias_mirror_aux.sp
REFERENCES = 4
CAP_SIDE = 15.0
FILTER_W = 1.0
FILTER_L = 3.2
PULLDOWN_W = 0.5
PULLDOWN_L = 13.0


def draw(layout):
    return draw_mirror(layout, REFERENCES, CAP_SIDE, FILTER_W, FILTER_L, PULLDOWN_W, PULLDOWN_L)
