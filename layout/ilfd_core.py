# ilfd_core layout, drawn with klayout.db from the kit's PCells
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Drawing  # noqa: E402
import quad  # noqa: E402
import tank  # noqa: E402

drawing = Drawing("ilfd_core")
rect, sym, cuts, stack = drawing.rect, drawing.sym, drawing.cuts, drawing.stack
place, pair, pin, strip_vias = drawing.place, drawing.pair, drawing.pin, drawing.strip_vias


# Sizes from the schematic
TAIL_FINGERS = 30
CC_WIDTH = 15.0
CC_LENGTH = 18.2
RG_X = 8.0
RG_LENGTH = 2.0
TOP = 14.0
BOTTOM = -126.0

# Switching pair, cross-quad, with its emitters, bases and collector risers
quad.draw(drawing, top=TOP, riser_top=TOP)
pin("TopMetal1", "C2", 3.15, TOP - 2.0, 6.85, TOP)
pin("TopMetal1", "C1", -6.85, TOP - 2.0, -3.15, TOP)
pin("TopMetal1", "VCC", -1.3, TOP - 2.0, 1.3, TOP)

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
rect("Metal2", -11.6, -16.85, 11.6, -15.65)                  # sources, GND
rect("GatPoly", x0 + 0.24, -17.56, x0 + 0.58 * (TAIL_FINGERS - 1) + 0.64, -17.18)
for k in range(TAIL_FINGERS):
    centre = x0 + 0.44 + 0.58 * k
    rect("Cont", centre - 0.08, -17.45, centre + 0.08, -17.29)
rect("Metal1", x0 + 0.3, -17.54, -x0 - 0.3, -17.2)
cuts("Via1", -1.0, -17.54, 1.0, -17.2)

# Injection: Cc from INJ to the gate, Rg from VBN
rect("Metal2", -1.0, -19.8, 1.0, -17.25)
stack(-1.0, -19.8, 1.0, -18.6, "Metal2", "Metal5")
rect("Metal5", -1.0, -20.6, 1.0, -18.6)
place("cmim", {"w": f"{CC_WIDTH}u", "l": f"{CC_LENGTH}u"}, -CC_WIDTH / 2, -21.0 - CC_LENGTH)
rect("Metal2", 1.0, -19.8, RG_X + 0.48, -19.3)
rect("Metal2", RG_X + 0.02, RG_LENGTH - 29.87, RG_X + 0.48, -19.3)
place("rppd", {"w": "0.5u", "l": f"{RG_LENGTH}u", "b": 0}, RG_X, -30.0)
cuts("Via1", RG_X + 0.02, RG_LENGTH - 29.87, RG_X + 0.48, RG_LENGTH - 29.57)

# Collector trunks on TopMetal1, from the pins down the tank's inner edge
sym("TopMetal1", 3.15, TOP - 3.5, 29.5, TOP)
sym("TopMetal1", 27.5, -81.0, 29.5, TOP)
stack(27.5, -11.3, 29.5, -9.7, "Metal4", "TopMetal1")
stack(-29.5, -10.1, -27.5, -8.5, "Metal4", "TopMetal1")

# Ties beside the pair and the tail, on the tail's source bus
pair("ptap1", {"w": "1u", "l": "22.5u"}, 10.0, -17.0)
sym("pSD", 9.8, -17.2, 11.2, 5.7)
cuts("Via1", 10.0, -16.85, 11.0, -15.65, mirror=True)

# Varactors, bank, ground, VREF and VT
tank.draw(drawing, series_size=42.0, bottom=BOTTOM)

# VBN from the gate resistor
stack(RG_X - 0.05, -30.5, RG_X + 0.55, -30.06, "Metal1", "Metal3")
rect("Metal3", RG_X, BOTTOM, RG_X + 0.5, -30.06)
pin("Metal3", "VBN", RG_X, BOTTOM, RG_X + 0.5, BOTTOM + 1.0)

# INJ straight down from the coupling capacitor's top plate
rect("TopMetal1", -1.0, BOTTOM, 1.0, -21.0 - CC_LENGTH / 2)
pin("TopMetal1", "INJ", -1.0, BOTTOM, 1.0, BOTTOM + 2.0)

# Written
drawing.write()
