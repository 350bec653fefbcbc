# ilfd3_half layout, drawn with klayout.db from the kit's PCells
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Drawing  # noqa: E402
import quad  # noqa: E402
import tank  # noqa: E402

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

# Switching pair, cross-quad, with its emitters, bases and collector risers
quad.draw(drawing, top=TOP, riser_top=TRUNK)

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
# Its collector and base straps keep 0.24 um from the emitter's Metal2 pad, the kit's space
# beside a Metal2 line wider than 0.39 um (Mn.e).
QC_COLLECTOR, QC_BASE = QC_Y - 1.01, QC_Y + 1.025
pair("npn13G2", {"Nx": 1}, QC_X, QC_Y, flip_y=True)
strip_vias(QC_X - 0.8, QC_X + 0.8, QC_Y - 1.13, mirror=True)
sym("Metal2", QC_X - 0.925, 17.0, QC_X + 0.925, QC_COLLECTOR)
stack(QC_X - 0.925, 16.0, QC_X + 0.925, QC_COLLECTOR, "Metal2", "TopMetal1", mirror=True)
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
stack(QC_X - 0.975, QC_BASE, QC_X + 0.975, 21.5, "Metal2", "Metal4", mirror=True)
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

# Varactors, bank, ground, VREF and VT, as in the divider's core
tank.draw(drawing, series_size=28.1, bottom=BOTTOM)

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
