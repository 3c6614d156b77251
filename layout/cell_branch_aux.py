"""branch_aux: the branch floor plan with the auxiliary branch's own cascode-base network"""

from cell_branch import draw_branch

# schematic sizes, circuits/branch_aux.sp
CAP_SIDE = 18.0
BASE_RES_W = 10.0


def draw(layout):
    return draw_branch(layout, "branch_aux", CAP_SIDE, BASE_RES_W)
