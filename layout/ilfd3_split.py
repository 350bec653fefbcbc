# ilfd3_split layout, drawn with klayout.db from the kit's PCells
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Drawing  # noqa: E402

drawing = Drawing("ilfd3_split")
rect, cuts, stack, place = drawing.rect, drawing.cuts, drawing.stack, drawing.place

# One section a quadrant, every R and C at the same place in its quadrant. I takes the
# upper left (P) and lower right (N) quadrants, Q the other two, so the I and Q centroids
# coincide and each output sees the same wiring turned about the axes.
C_SIZE = 6.39
C_EDGE = 2.0
R_X, R_Y = 10.0, 4.6
R_WIDTH, R_LENGTH = 1.5, 1.21
OUT_Y = (6.8, 8.8)
SPINE = (12.5, 13.5)
FEED_Y = (1.6, 3.6)
EDGE_X, EDGE_Y = 14.5, 10.5

SECTIONS = (  # x sign, y sign, kind, input, output
    (-1, 1, "I", "INP", "IP"),
    (1, -1, "I", "INN", "IN"),
    (-1, -1, "Q", "INP", "QP"),
    (1, 1, "Q", "INN", "QN"),
)


def box(layer, x1, y1, x2, y2, sx, sy):
    rect(layer, sx * x1, sy * y1, sx * x2, sy * y2)


def vias(layer, x1, y1, x2, y2, sx, sy):
    cuts(layer, sx * x1, sy * y1, sx * x2, sy * y2)


def tower(x1, y1, x2, y2, low, high, sx, sy):
    stack(sx * x1, sy * y1, sx * x2, sy * y2, low, high)


for sx, sy, kind, source, output in SECTIONS:
    # devices, mirrored into the quadrant
    place("cmim", {"w": f"{C_SIZE}u", "l": f"{C_SIZE}u"}, sx * C_EDGE, sy * C_EDGE,
          flip_x=sx < 0, flip_y=sy < 0)
    place("rppd", {"w": f"{R_WIDTH}u", "l": f"{R_LENGTH}u", "b": 0}, sx * R_X, sy * R_Y,
          flip_x=sx < 0, flip_y=sy < 0)

    # output: outer resistor head, up to its plate and out to the pin at the outer edge
    head = R_Y + R_LENGTH + 0.13
    box("Metal2", R_X - 0.05, head, R_X + R_WIDTH + 0.05, OUT_Y[0] + 0.5, sx, sy)
    vias("Via1", R_X + 0.02, head, R_X + R_WIDTH - 0.02, head + 0.3, sx, sy)
    box("Metal2", R_X, OUT_Y[0], R_X + 2.0, OUT_Y[1], sx, sy)
    if kind == "I":
        tower(R_X, OUT_Y[0], R_X + 2.0, OUT_Y[1], "Metal2", "TopMetal1", sx, sy)
        box("TopMetal1", C_EDGE + C_SIZE - 1.5, OUT_Y[0], R_X + 2.0, OUT_Y[1], sx, sy)
    else:
        tower(R_X, OUT_Y[0], R_X + 2.0, OUT_Y[1], "Metal2", "Metal5", sx, sy)
        box("Metal5", C_EDGE + C_SIZE, OUT_Y[0], R_X + 2.0, OUT_Y[1], sx, sy)
    box("Metal3", R_X, OUT_Y[0], R_X + 2.0, EDGE_Y, sx, sy)
    drawing.pin("Metal3", output, sx * R_X, sy * (EDGE_Y - 1.0), sx * (R_X + 2.0), sy * EDGE_Y)

    # inner resistor head: the input for I, ground for Q
    foot = R_Y - 0.43
    vias("Via1", R_X + 0.02, foot, R_X + R_WIDTH - 0.02, foot + 0.3, sx, sy)
    if kind == "I":
        box("Metal2", R_X - 0.05, foot - 0.05, SPINE[1], foot + 0.35, sx, sy)
        vias("Via2", SPINE[0], foot - 0.05, SPINE[1], foot + 0.35, sx, sy)
    else:
        tower(R_X + 0.05, foot - 0.05, R_X + R_WIDTH - 0.05, foot + 0.35, "Metal2", "Metal4", sx, sy)
        box("Metal4", R_X + 0.2, 0.0, R_X + R_WIDTH - 0.2, foot + 0.35, sx, sy)

    # other plate: ground under I, the input's feed onto the top plate for Q
    if kind == "I":
        box("Metal4", 4.0, 0.0, 5.5, 3.2, sx, sy)
        vias("Via4", 4.0, C_EDGE - 0.4, 5.5, 3.2, sx, sy)
    else:
        box("Metal3", SPINE[0], FEED_Y[0], SPINE[0] + 2.0, FEED_Y[1], sx, sy)
        tower(SPINE[0], FEED_Y[0], SPINE[0] + 2.0, FEED_Y[1], "Metal3", "TopMetal1", sx, sy)
        box("TopMetal1", C_EDGE + C_SIZE - 1.5, FEED_Y[0], SPINE[0] + 2.0, FEED_Y[1], sx, sy)

# Input spines on the outer edges, ground along the horizontal axis
for side, name in ((-1, "INP"), (1, "INN")):
    rect("Metal3", side * SPINE[0], -(R_Y + 0.2), side * SPINE[1], R_Y + 0.2)
    drawing.pin("Metal3", name, side * SPINE[0], -0.5, side * SPINE[1], 0.5)
rect("Metal4", -EDGE_X, -0.3, EDGE_X, 0.3)
place("ptap1", {"w": "1u", "l": "0.6u"}, -0.5, -0.3)
stack(-0.5, -0.3, 0.5, 0.3, "Metal1", "Metal4")
drawing.pin("Metal4", "GND", EDGE_X - 1.0, -0.3, EDGE_X, 0.3)

# Written
drawing.write()
