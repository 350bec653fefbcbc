# ilfd3_half layout, drawn with klayout.db from the kit's PCells
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Drawing  # noqa: E402

drawing = Drawing("ilfd3_half")
rect, sym, cuts, stack = drawing.rect, drawing.sym, drawing.cuts, drawing.stack
place, pair, pin, strip_vias = drawing.place, drawing.pair, drawing.pin, drawing.strip_vias


# Sizes from the schematic
TAIL_FINGERS = 46
COUPLING_FINGERS = 14
RG_X = 8.0
RG_LENGTH = 2.0
TRUNK = 14.0
TOP = 32.0
BOTTOM = -126.0

# The top edge faces the other half (B1, B2, XB1, XB2). The collectors, the cold ends and
# the input run out at the bottom edge, where the transformers sit.

# Switching pair, cross-quad: Q1A Q2A over Q2B Q1B
# Right column at x 3.15 to 6.85, mirrored on the left. The lower row is flipped, so
# collectors face out and bases face the channel between the rows.
pair("npn13G2", {"Nx": 2}, 4.075, 4.2)
pair("npn13G2", {"Nx": 2}, 4.075, -4.2, flip_y=True)

# emitters joined in the channel and taken down the axis
for row in (1, -1):
    sym("Metal3", 3.3, row * 3.5, 6.7, row * 4.9)
    cuts("Via2", 3.3, row * 3.5, 6.7, row * 4.9, mirror=True)
sym("Metal3", 3.3, -4.9, 3.9, 4.9)
rect("Metal3", -3.9, -0.3, 3.9, 0.3)
rect("Metal3", -1.5, -14.35, 1.5, 0.3)
pin("Metal3", "E", -1.5, -8.0, 1.5, -7.0)

# Bases. Each base net has one riser that crosses the other's channel track, and the
# trunks are padded to equal length, so B1 and B2 differ only in which track they use.
for x1, y_strip, y_track in ((5.95, 3.06, -0.55), (4.55, -3.06, 0.55)):
    side = 1 if y_strip > 0 else -1
    strip_vias(x1, x1 + 0.5, y_strip, mirror=True)
    sym("Metal2", x1, y_strip + 0.125 * side, x1 + 0.5, y_strip - 0.2 * side)
    cuts("Via2", x1, y_strip + 0.125 * side, x1 + 0.5, y_strip - 0.2 * side, mirror=True)
    sym("Metal3", x1, y_strip + 0.125 * side, x1 + 0.5, y_track - 0.2 * side)
rect("Metal2", -6.45, 0.35, 8.45, 0.75)                      # track of B1
rect("Metal2", -8.45, -0.75, 6.45, -0.35)                    # track of B2
for x1, x2, y1, y2 in ((-6.45, -5.95, 0.35, 0.75), (4.55, 5.05, 0.35, 0.75),
                       (5.95, 6.45, -0.75, -0.35), (-5.05, -4.55, -0.75, -0.35),
                       (7.95, 8.45, 0.35, 0.75), (-8.45, -7.95, -0.75, -0.35)):
    cuts("Via2", x1, y1, x2, y2)
sym("Metal3", 7.95, -0.75, 8.45, TOP)
pin("Metal3", "B1", 7.95, TOP - 1.0, 8.45, TOP)
pin("Metal3", "B2", -8.45, TOP - 1.0, -7.95, TOP)

# Collectors: the upper row goes straight up, the lower row down to two tracks that
# run out to the tank trunks. Each drop crosses the other net's track once.
strip_vias(3.3, 6.7, 5.44, mirror=True)
sym("Metal2", 3.15, 5.28, 6.85, 8.6)
stack(3.15, 6.2, 6.85, 8.6, "Metal2", "TopMetal1", mirror=True)
sym("TopMetal1", 3.15, 6.2, 6.85, TRUNK)
strip_vias(3.3, 6.7, -5.44, mirror=True)
sym("Metal2", 3.15, -5.6, 6.85, -5.28)
cuts("Via2", 4.2, -5.6, 5.8, -5.28, mirror=True)
sym("Metal3", 4.2, -10.8, 5.8, -5.28)
rect("Metal4", -29.5, -9.6, 5.8, -9.0)                       # track of C1
rect("Metal4", -5.8, -10.8, 29.5, -10.2)                     # track of C2
cuts("Via3", 4.2, -9.6, 5.8, -9.0)
cuts("Via3", -5.8, -10.8, -4.2, -10.2)

# Tank shunt across the collector risers, turned to lie on the axis
place("rppd", {"w": "0.5u", "l": "7.7u", "b": 0}, 3.85, 11.25, rotate=1)
stack(3.8, 10.7, 5.15, 12.3, "Metal1", "TopMetal1", mirror=True)

# Tail, gate contacted along its lower edge
tail_width = 0.58 * TAIL_FINGERS + 0.3
x0 = -tail_width / 2
place("nmos", {"w": f"{4 * TAIL_FINGERS}u", "l": "0.2u", "ng": str(TAIL_FINGERS)}, x0, -17.0)
for k in range(TAIL_FINGERS + 1):
    centre = x0 + 0.15 + 0.58 * k
    y1, y2 = (-14.3, -13.2) if k % 2 else (-16.8, -15.7)
    rect("Metal1", centre - 0.145, y1, centre + 0.145, y2)
    for y in (y1 + 0.3, y2 - 0.3):
        rect("Via1", centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)
rect("Metal2", x0, -14.35, -x0, -13.15)                      # drains, E
cuts("Via2", x0 + 0.2, -14.35, -x0 - 0.2, -13.15)
rect("Metal3", x0, -14.35, -x0, -13.15)
rect("Metal2", -22.0, -16.85, 22.0, -15.65)                  # sources, GND
rect("GatPoly", x0 + 0.24, -17.56, x0 + 0.58 * (TAIL_FINGERS - 1) + 0.64, -17.18)
for k in range(TAIL_FINGERS):
    centre = x0 + 0.44 + 0.58 * k
    rect("Cont", centre - 0.08, -17.45, centre + 0.08, -17.29)
rect("Metal1", x0 + 0.3, -17.54, -x0 - 0.3, -17.2)
cuts("Via1", -1.0, -17.54, 1.0, -17.2)

# Gate resistor from VBN
rect("Metal2", -1.0, -19.8, 1.0, -17.25)
rect("Metal2", 1.0, -19.8, RG_X + 0.48, -19.3)
rect("Metal2", RG_X + 0.02, RG_LENGTH - 29.87, RG_X + 0.48, -19.3)
place("rppd", {"w": "0.5u", "l": f"{RG_LENGTH}u", "b": 0}, RG_X, -30.0)
cuts("Via1", RG_X + 0.02, RG_LENGTH - 29.87, RG_X + 0.48, RG_LENGTH - 29.57)

# Ties beside the pair, the tail and the coupling tail, on both source buses
TIE_X = 14.5
pair("ptap1", {"w": "1u", "l": "45u"}, TIE_X, -17.0)
sym("pSD", TIE_X - 0.2, -17.2, TIE_X + 1.2, 28.2)
cuts("Via1", TIE_X, -16.85, TIE_X + 1.0, -15.65, mirror=True)

# Coupling pair above the shunt, flipped so the collectors face the trunk
QC_X, QC_Y = 5.0, 20.0
MTC_Y = 24.0
pair("npn13G2", {"Nx": 1}, QC_X, QC_Y, flip_y=True)
strip_vias(QC_X - 0.8, QC_X + 0.8, QC_Y - 1.13, mirror=True)
sym("Metal2", QC_X - 0.925, 17.0, QC_X + 0.925, QC_Y - 1.0)
stack(QC_X - 0.925, 16.0, QC_X + 0.925, QC_Y - 1.0, "Metal2", "TopMetal1", mirror=True)
sym("TopMetal1", QC_X - 0.925, TRUNK - 1.0, QC_X + 0.925, QC_Y - 1.0)

# coupling emitters, EC
cuts("Via2", QC_X - 0.925, 19.3, QC_X + 0.925, 20.7, mirror=True)
rect("Metal3", -(QC_X + 0.925), 19.3, QC_X + 0.925, 20.7)
rect("Metal3", -0.5, 20.7, 0.5, MTC_Y + 1.35)

# Coupling tail, drains below and sources above, gate contacted along its top edge
mtc_width = 0.58 * COUPLING_FINGERS + 0.3
xc0 = -mtc_width / 2
place("nmos", {"w": f"{4 * COUPLING_FINGERS}u", "l": "0.2u", "ng": str(COUPLING_FINGERS)}, xc0, MTC_Y)
for k in range(COUPLING_FINGERS + 1):
    centre = xc0 + 0.15 + 0.58 * k
    y1, y2 = (MTC_Y + 0.2, MTC_Y + 1.3) if k % 2 else (MTC_Y + 2.7, MTC_Y + 3.8)
    rect("Metal1", centre - 0.145, y1, centre + 0.145, y2)
    for y in (y1 + 0.3, y2 - 0.3):
        rect("Via1", centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)
rect("Metal2", xc0, MTC_Y + 0.15, -xc0, MTC_Y + 1.35)        # drains, EC
cuts("Via2", -0.5, MTC_Y + 0.15, 0.5, MTC_Y + 1.35)
rect("Metal2", -(TIE_X + 1.0), MTC_Y + 2.65, TIE_X + 1.0, MTC_Y + 3.85)   # sources, GND
cuts("Via1", TIE_X, MTC_Y + 2.65, TIE_X + 1.0, MTC_Y + 3.85, mirror=True)
rect("GatPoly", xc0 + 0.24, MTC_Y + 4.18, xc0 + 0.58 * (COUPLING_FINGERS - 1) + 0.64, MTC_Y + 4.56)
for k in range(COUPLING_FINGERS):
    centre = xc0 + 0.44 + 0.58 * k
    rect("Cont", centre - 0.08, MTC_Y + 4.29, centre + 0.08, MTC_Y + 4.45)

# coupling gate resistor from VBN, beside the tail
RGC_X, RGC_Y = 11.0, 25.0
place("rppd", {"w": "0.5u", "l": "2.0u", "b": 0}, RGC_X, RGC_Y)
rect("Metal1", xc0 + 0.3, MTC_Y + 4.2, RGC_X + 0.48, MTC_Y + 4.54)
rect("Metal1", RGC_X + 0.02, RGC_Y + 2.0, RGC_X + 0.48, MTC_Y + 4.54)
stack(RGC_X - 0.05, RGC_Y - 0.7, RGC_X + 0.55, RGC_Y, "Metal1", "Metal5")

# Lag into each coupling base: Rc from XB, Cc from the base node to VCC
RC_X, RC_Y = 12.5, 24.0
pair("rppd", {"w": "0.5u", "l": "1.9u", "b": 0}, RC_X, RC_Y)
stack(RC_X - 0.05, RC_Y + 1.9, RC_X + 0.55, RC_Y + 2.33, "Metal1", "Metal3", mirror=True)
sym("Metal3", RC_X, RC_Y + 1.9, RC_X + 0.5, TOP)
pin("Metal3", "XB1", -(RC_X + 0.5), TOP - 1.0, -RC_X, TOP)
pin("Metal3", "XB2", RC_X, TOP - 1.0, RC_X + 0.5, TOP)
sym("Metal1", RC_X + 0.02, 21.0, RC_X + 0.48, RC_Y)
stack(RC_X - 0.1, 21.0, RC_X + 0.6, 21.6, "Metal1", "Metal4", mirror=True)

# base node XC: base strip up to a Metal4 bar, out to Rc and the Cc top plate
strip_vias(QC_X - 0.8, QC_X + 0.8, QC_Y + 1.14, mirror=True)
stack(QC_X - 0.975, 21.0, QC_X + 0.975, 21.5, "Metal2", "Metal4", mirror=True)
sym("Metal4", QC_X - 0.975, 21.0, 16.0, 21.5)
CC_X, CC_Y = 17.0, 16.0
pair("cmim", {"w": "6.3u", "l": "6.3u"}, CC_X, CC_Y)
stack(14.0, 19.5, 16.0, 21.5, "Metal4", "TopMetal1", mirror=True)
sym("TopMetal1", 14.0, 19.5, CC_X + 0.5, 21.5)

# VCC: one line up the axis to a bar over the coupling section, and down to the
# bottom edge
rect("Metal5", -0.5, BOTTOM, 0.5, 30.5)
rect("Metal5", -(CC_X + 3.0), 29.5, CC_X + 3.0, 30.5)
sym("Metal5", CC_X + 1.0, CC_Y + 6.0, CC_X + 3.0, 30.5)
cuts("Via4", -0.5, BOTTOM, 0.5, BOTTOM + 1.0)
pin("Metal4", "VCC", -2.0, BOTTOM, 2.0, BOTTOM + 1.0)

# Collector trunks on TopMetal1, from the risers down the tank's inner edge to the pins
sym("TopMetal1", 3.15, TRUNK - 3.5, 29.5, TRUNK)
sym("TopMetal1", 27.5, BOTTOM, 29.5, TRUNK)
stack(27.5, -11.3, 29.5, -9.7, "Metal4", "TopMetal1")
stack(-29.5, -10.1, -27.5, -8.5, "Metal4", "TopMetal1")
pin("TopMetal1", "C2", 27.5, BOTTOM, 29.5, BOTTOM + 2.0)
pin("TopMetal1", "C1", -29.5, BOTTOM, -27.5, BOTTOM + 2.0)

# Fixed tank capacitors, bottom plates down to the tail's source bus
# Each grows down and to the left from its top right corner at (24.9, -19.1).
CF_SIZE = 11.9
CF_X, CF_Y = 24.9 - CF_SIZE, -19.1 - CF_SIZE
pair("cmim", {"w": f"{CF_SIZE}u", "l": f"{CF_SIZE}u"}, CF_X, CF_Y)
sym("TopMetal1", 22.0, -23.0, 29.5, -21.0)
stack(19.0, -19.0, 21.0, -15.65, "Metal2", "Metal5", mirror=True)

# Varactor series capacitors, C at the top plate
# Its top right corner stays at (75, -2), where the VA strap leaves it.
CS_SIZE = 28.1
CS_X, CS_Y = 75.0 - CS_SIZE, -2.0 - CS_SIZE
pair("cmim", {"w": f"{CS_SIZE}u", "l": f"{CS_SIZE}u"}, CS_X, CS_Y)
sym("TopMetal1", 27.5, CS_Y + 4.0, CS_X + 5.0, CS_Y + CS_SIZE - 4.0)

# Varactor junctions, two columns of ten a side. Base at VA, emitter and collector at VT.
# Each junction is tapped only under its own column line, because VA and VT strips run
# side by side along a whole device would add about 120 fF across the varactor.
COLUMNS = (82.5, 109.5)
ROWS = [-3.0 - 7.6 * row for row in range(10)]
VT_LINE, VA_LINE = (1.0, 2.5), (15.0, 16.5)
for column in COLUMNS:
    for row in ROWS:
        pair("npn13G2", {"Nx": 10}, column, row)
        sym("Metal2", column + VT_LINE[0] - 0.5, row - 0.785, column + VT_LINE[1] + 0.5, row + 1.51)
        strip_vias(column + VT_LINE[0] - 0.4, column + VT_LINE[1] + 0.4, row + 1.24, mirror=True)
        sym("Metal2", column + VA_LINE[0] - 0.5, row - 1.31, column + VA_LINE[1] + 0.5, row - 1.025)
        strip_vias(column + VA_LINE[0] - 0.4, column + VA_LINE[1] + 0.4, row - 1.14, mirror=True)
        cuts("Via2", column + VT_LINE[0], row - 0.6, column + VT_LINE[1], row + 1.3, mirror=True)
        cuts("Via2", column + VA_LINE[0], row - 1.31, column + VA_LINE[1], row - 1.025, mirror=True)
    sym("Metal3", column + VT_LINE[0], ROWS[-1] - 5.0, column + VT_LINE[1], ROWS[0] + 1.3)
    sym("Metal3", column + VA_LINE[0], ROWS[-1] - 1.3, column + VA_LINE[1], ROWS[0] + 4.2)
    cuts("Via3", column + VA_LINE[0], ROWS[0] + 3.0, column + VA_LINE[1], ROWS[0] + 4.2, mirror=True)
    cuts("Via3", column + VT_LINE[0], ROWS[-1] - 5.0, column + VT_LINE[1], ROWS[-1] - 3.8, mirror=True)

# substrate ties beside each column
# Ties beside an npn13G2 need 0.2 um of pSD around their Activ.
TIE_LOW, TIE_HIGH = ROWS[-1] - 6.6, ROWS[0] + 3.0
TIES = ((COLUMNS[0] - 4.6, COLUMNS[0] - 3.3), (COLUMNS[1] - 5.5, COLUMNS[0] + 19.95),
        (COLUMNS[1] + 20.7, COLUMNS[1] + 19.95))
for x, implant_edge in TIES:
    pair("ptap1", {"w": "1u", "l": f"{TIE_HIGH - TIE_LOW:.1f}u"}, x, TIE_LOW)
    sym("pSD", min(x - 0.2, implant_edge), TIE_LOW - 0.2, max(x + 1.2, implant_edge), TIE_HIGH + 0.2)

# VA: bottom plate, junction bases and the bias resistor
sym("Metal4", CS_X + CS_SIZE, ROWS[0] + 3.0, COLUMNS[1] + VA_LINE[1], ROWS[0] + 4.2)
sym("Metal5", CS_X + CS_SIZE, CS_Y + CS_SIZE - 2.0, CS_X + CS_SIZE + 2.6, ROWS[0] + 4.2)
stack(CS_X + CS_SIZE + 0.8, ROWS[0] + 3.0, CS_X + CS_SIZE + 2.6, ROWS[0] + 4.2, "Metal2", "Metal5",
      mirror=True)
RV_X, RV_Y = CS_X + CS_SIZE + 1.0, -20.0
pair("rppd", {"w": "0.5u", "l": "15.4u", "b": 0}, RV_X, RV_Y)
sym("Metal2", RV_X + 0.02, RV_Y + 15.4 + 0.13, RV_X + 0.48, ROWS[0] + 4.2)
cuts("Via1", RV_X + 0.02, RV_Y + 15.53, RV_X + 0.48, RV_Y + 15.83, mirror=True)

# VT: one bus under both arrays
VT_Y = ROWS[-1] - 5.0
rect("Metal4", -(COLUMNS[1] + VT_LINE[1]), VT_Y, COLUMNS[1] + VT_LINE[1], VT_Y + 1.2)
sym("Metal2", COLUMNS[0] - 4.6, TIE_LOW, COLUMNS[1] + 21.7, TIE_LOW + 0.8)
for x, _ in TIES:
    sym("Metal1", x, TIE_LOW, x + 1.0, TIE_LOW + 0.8)
    cuts("Via1", x, TIE_LOW, x + 1.0, TIE_LOW + 0.8, mirror=True)

# Switched bank. Each switch sits on the axis, its drains (X, odd plate of C1) bused
# above its sources (Y, plate of C2), the gate contacted along the top edge.
BITS = [(5.2, 4, -36.6), (7.4, 8, -45.4), (10.5, 16, -56.85), (14.8, 32, -72.0)]
GATE_LINES = [-2.25, -0.75, 0.75, 2.25]
RZ = -83.0                                                    # tops of the bank resistors
PLATE_LINES = [13.25 + 1.5 * bit for bit in range(4)]
GND_X = (4.0, 5.0)
for bit, (size, fingers, centre) in enumerate(BITS):
    width = 0.51 * fingers + 0.3
    x0, ya = -width / 2, centre - 1.5
    place("nmos", {"w": f"{3 * fingers}u", "l": "0.13u", "ng": str(fingers)}, x0, ya)
    for k in range(fingers + 1):
        middle = x0 + 0.15 + 0.51 * k
        y1, y2 = (ya + 0.25, ya + 1.25) if k % 2 else (ya + 1.75, ya + 2.75)
        rect("Metal1", middle - 0.145, y1, middle + 0.145, y2)
        for y in (y1 + 0.25, y2 - 0.25):
            rect("Via1", middle - 0.095, y - 0.095, middle + 0.095, y + 0.095)
    rect("Metal2", -10.5, ya + 1.75, -x0, ya + 2.75)
    rect("Metal2", x0, ya + 0.25, 10.5, ya + 1.25)
    stack(-10.5, ya + 1.75, -9.0, ya + 2.75, "Metal2", "Metal5")
    stack(9.0, ya + 0.25, 10.5, ya + 1.25, "Metal2", "Metal5")

    # gate and its feed line
    line = GATE_LINES[bit]
    rect("GatPoly", x0 + 0.24, ya + 3.18, x0 + 0.51 * (fingers - 1) + 0.57, ya + 3.56)
    for k in range(fingers):
        middle = x0 + 0.405 + 0.51 * k
        rect("Cont", middle - 0.08, ya + 3.29, middle + 0.08, ya + 3.45)
    rect("Metal1", min(x0 + 0.25, line - 0.25), ya + 3.2, max(-x0 - 0.25, line + 0.25), ya + 3.54)
    cuts("Via1", line - 0.25, ya + 3.2, line + 0.25, ya + 3.54)
    rect("Metal2", line - 0.25, ya + 3.2, line + 0.25, ya + 3.54)
    cuts("Via2", line - 0.25, ya + 3.2, line + 0.25, ya + 3.54)
    rect("Metal3", line - 0.25, RZ - 0.35, line + 0.25, ya + 3.54)

    # tie under the switch, to the ground line
    place("ptap1", {"w": f"{width:.2f}u", "l": "0.7u"}, x0, ya - 1.15)
    rect("Metal1", x0, ya - 1.15, GND_X[1], ya - 0.45)
    stack(GND_X[0], ya - 1.15, GND_X[1], ya - 0.45, "Metal1", "Metal3")

    # capacitors, top plates to the collector trunks
    pair("cmim", {"w": f"{size}u", "l": f"{size}u"}, 11.0, centre - size / 2)
    sym("TopMetal1", 11.0 + size / 2, centre - 1.0, 29.5, centre + 1.0)

    # plate lines down to the plate resistors
    plate = PLATE_LINES[bit]
    rect("Metal4", 9.0, ya + 0.25, plate + 0.25, ya + 1.25)
    rect("Metal4", -plate - 0.25, ya + 1.75, -9.0, ya + 2.75)
    cuts("Via3", plate - 0.25, ya + 0.25, plate + 0.25, ya + 1.25)
    cuts("Via3", -plate - 0.25, ya + 1.75, -plate + 0.25, ya + 2.75)
    rect("Metal3", plate - 0.25, RZ - 0.35, plate + 0.25, ya + 1.25)
    rect("Metal3", -plate - 0.25, RZ - 0.35, -plate + 0.25, ya + 2.75)

# Bank resistors: plates to GND, gate feeds from BAND3..0
for bit in range(4):
    plate = PLATE_LINES[bit]
    pair("rppd", {"w": "0.5u", "l": "38.5u", "b": 0}, plate - 0.25, RZ - 0.43 - 38.5)
    stack(plate - 0.3, RZ - 0.35, plate + 0.3, RZ + 0.05, "Metal1", "Metal3", mirror=True)
    cuts("Via1", plate - 0.23, RZ - 38.5 - 0.86, plate + 0.23, RZ - 38.5 - 0.56, mirror=True)
    line = GATE_LINES[bit]
    place("rppd", {"w": "0.5u", "l": "19.2u", "b": 0}, line - 0.25, RZ - 0.43 - 19.2)
    stack(line - 0.3, RZ - 0.35, line + 0.3, RZ + 0.05, "Metal1", "Metal3")
    foot = RZ - 19.2 - 0.86
    stack(line - 0.3, foot - 0.05, line + 0.3, foot + 0.35, "Metal1", "Metal3")
    rect("Metal3", line - 0.25, BOTTOM, line + 0.25, foot + 0.35)
    pin("Metal3", f"BAND{bit}", line - 0.25, BOTTOM, line + 0.25, BOTTOM + 1.0)

# Ground: tail sources, bank ties and plate resistors, varactor ties, CT
GND_Y = (RZ - 39.8, RZ - 39.0)
rect("Metal2", -(COLUMNS[1] + 21.7), GND_Y[0], COLUMNS[1] + 21.7, GND_Y[1])
for bit in range(4):
    plate = PLATE_LINES[bit]
    sym("Metal2", plate - 0.25, GND_Y[0], plate + 0.25, RZ - 39.06)
sym("Metal2", COLUMNS[1] + 20.7, GND_Y[0], COLUMNS[1] + 21.7, TIE_LOW + 0.8)
rect("Metal3", GND_X[0], BOTTOM, GND_X[1], -15.65)
cuts("Via2", GND_X[0], -16.85, GND_X[1], -15.65)
cuts("Via2", GND_X[0], GND_Y[0], GND_X[1], GND_Y[1])
pin("Metal3", "GND", GND_X[0], BOTTOM, GND_X[1], BOTTOM + 1.0)

# VBN to both gate resistors. Its Metal5 line rises between the collector risers, with
# an open mirror image on the left, so that C1 and C2 see the same load from it.
VBN_X = 1.2
stack(RG_X - 0.05, -30.5, RG_X + 0.55, -30.06, "Metal1", "Metal4")
rect("Metal4", -(VBN_X + 0.5), -30.5, RG_X + 0.55, -30.06)
sym("Metal5", VBN_X, -30.5, VBN_X + 0.5, MTC_Y - 0.1)
cuts("Via4", VBN_X, -30.5, VBN_X + 0.5, -30.06, mirror=True)
rect("Metal5", VBN_X, MTC_Y - 0.6, RGC_X + 0.55, MTC_Y - 0.1)
rect("Metal5", RGC_X - 0.05, MTC_Y - 0.6, RGC_X + 0.55, RGC_Y)
rect("Metal3", RG_X, BOTTOM, RG_X + 0.5, -30.06)
pin("Metal3", "VBN", RG_X, BOTTOM, RG_X + 0.5, BOTTOM + 1.0)

# VREF from both bias resistors
sym("Metal2", RV_X + 0.02, -80.6, RV_X + 0.48, RV_Y - 0.13)
rect("Metal2", -(RV_X + 0.48), -80.6, RV_X + 0.48, -79.8)
cuts("Via1", RV_X + 0.02, RV_Y - 0.43, RV_X + 0.48, RV_Y - 0.13, mirror=True)
rect("Metal3", -5.0, BOTTOM, -4.5, -79.8)
cuts("Via2", -5.0, -80.6, -4.5, -79.8)
pin("Metal3", "VREF", -5.0, BOTTOM, -4.5, BOTTOM + 1.0)

# VT: series resistor from VTUNE, and its capacitor to ground
RT_X = 36.0
place("rppd", {"w": "0.5u", "l": "3.9u", "b": 0}, RT_X, -81.33)
stack(RT_X - 0.05, -77.35, RT_X + 0.55, -76.95, "Metal1", "Metal4")
rect("Metal4", RT_X - 0.05, -77.35, RT_X + 0.55, VT_Y + 1.2)
stack(RT_X - 0.05, -81.81, RT_X + 0.55, -81.41, "Metal1", "Metal3")
rect("Metal3", RT_X, BOTTOM, RT_X + 0.5, -81.41)
pin("Metal3", "VTUNE", RT_X, BOTTOM, RT_X + 0.5, BOTTOM + 1.0)
CT_X, CT_Y = 40.0, GND_Y[1] + 3.0
place("cmim", {"w": "26u", "l": "26u"}, CT_X, CT_Y)
rect("TopMetal1", CT_X + 1.0, CT_Y + 20.0, CT_X + 5.0, VT_Y + 1.8)
rect("Metal4", CT_X + 1.0, VT_Y - 0.6, CT_X + 5.0, VT_Y + 1.8)
stack(CT_X + 1.0, VT_Y - 0.6, CT_X + 5.0, VT_Y + 1.8, "Metal4", "TopMetal1")
rect("Metal5", CT_X - 2.0, GND_Y[0], CT_X + 2.0, CT_Y + 2.0)
stack(CT_X - 2.0, GND_Y[0], CT_X - 0.7, GND_Y[1] + 0.5, "Metal2", "Metal5")

# Base injection in the lower corners: Ck from INJ (top plate) to the cold end, Rk to VCC
CK_X, CK_Y = 75.0, -117.0
pair("cmim", {"w": "25.8u", "l": "25.8u"}, CK_X, CK_Y)
sym("TopMetal1", CK_X + 18.0, BOTTOM, CK_X + 21.0, CK_Y + 1.0)
sym("Metal5", CK_X + 3.0, BOTTOM, CK_X + 5.0, CK_Y)
pin("TopMetal1", "INJP", CK_X + 18.0, BOTTOM, CK_X + 21.0, BOTTOM + 2.0)
pin("TopMetal1", "INJN", -(CK_X + 21.0), BOTTOM, -(CK_X + 18.0), BOTTOM + 2.0)
pin("Metal5", "COLD1", CK_X + 3.0, BOTTOM, CK_X + 5.0, BOTTOM + 1.0)
pin("Metal5", "COLD2", -(CK_X + 5.0), BOTTOM, -(CK_X + 3.0), BOTTOM + 1.0)

# cold-end resistors, and VCC along the bottom edge
RK_X, RK_Y = 102.5, -121.0
pair("rppd", {"w": "1u", "l": "1.9u", "b": 0}, RK_X, RK_Y)
stack(RK_X, RK_Y + 1.9, RK_X + 1.0, RK_Y + 3.0, "Metal1", "Metal5", mirror=True)
sym("Metal5", CK_X + 26.0, RK_Y + 1.9, RK_X + 1.0, CK_Y + 0.2)
stack(RK_X, RK_Y - 0.45, RK_X + 1.0, RK_Y + 0.1, "Metal1", "Metal4", mirror=True)
sym("Metal4", RK_X, BOTTOM, RK_X + 1.0, RK_Y + 0.1)
rect("Metal4", -(RK_X + 1.0), BOTTOM, RK_X + 1.0, BOTTOM + 1.0)

# Written
drawing.write()
