# ilfd_inbuf layout, drawn with klayout.db from the kit's PCells
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Drawing  # noqa: E402

drawing = Drawing("ilfd_inbuf")
rect, cuts, stack = drawing.rect, drawing.cuts, drawing.stack
place, pin, strip_vias = drawing.place, drawing.pin, drawing.strip_vias


# Sizes from the schematic
SINK_FINGERS = 30
CSER_SIZE = 8.0
RB_LENGTH = 20.0
RIGHT = 38.0
TOP = 33.0

# Shunt at the RFIN pin: RFIN on its upper contact, GND on its lower one
RSH_X, RSH_Y = 1.0, 4.5
place("rppd", {"w": "10u", "l": "1.5u", "b": 0}, RSH_X, RSH_Y)
strip_vias(RSH_X + 0.1, RSH_X + 9.9, RSH_Y + 1.78)
rect("Metal2", RSH_X, RSH_Y + 1.55, RSH_X + 10.0, RSH_Y + 3.7)
stack(RSH_X, RSH_Y + 2.1, RSH_X + 10.0, RSH_Y + 3.7, "Metal2", "TopMetal1")
rect("TopMetal1", 0.0, RSH_Y + 2.1, RSH_X + 10.0, RSH_Y + 6.1)
pin("TopMetal1", "RFIN", 0.0, RSH_Y + 2.1, 2.0, RSH_Y + 6.1)
strip_vias(RSH_X + 0.1, RSH_X + 9.9, RSH_Y - 0.28)
rect("Metal2", RSH_X, 2.5, RSH_X + 10.0, RSH_Y - 0.05)
rect("Metal3", RSH_X, 0.0, RSH_X + 10.0, RSH_Y - 0.5)
cuts("Via2", RSH_X, 2.5, RSH_X + 10.0, RSH_Y - 0.5)
pin("Metal3", "GND", RSH_X, 0.0, RSH_X + 10.0, 1.0)

# Series capacitor, RFIN on the top plate, the base on the bottom plate
CSER_X, CSER_Y = 2.0, 12.5
place("cmim", {"w": f"{CSER_SIZE}u", "l": f"{CSER_SIZE}u"}, CSER_X, CSER_Y)
rect("TopMetal1", CSER_X + 1.0, RSH_Y + 5.0, CSER_X + CSER_SIZE - 1.0, CSER_Y + 1.0)

# Base: bottom plate, bias resistor and follower base on one Metal2 line. Its top edge and
# the collector strap's lower edge keep 0.24 um from the follower's emitter pad, the kit's
# space beside a Metal2 line wider than 0.39 um (Mn.e).
BASE_Y = (10.4, 10.975)
stack(9.4, 10.0, 11.4, 11.4, "Metal2", "Metal5")
rect("Metal5", 9.4, 10.0, 11.4, CSER_Y)
RB_X, RB_Y = 13.0, 10.98
place("rppd", {"w": "0.5u", "l": f"{RB_LENGTH}u", "b": 0}, RB_X, RB_Y)
cuts("Via1", RB_X + 0.02, RB_Y - 0.43, RB_X + 0.48, RB_Y - 0.13)

# Follower, collector up to VCC, emitter out to the right
QF_X, QF_Y = 25.85, 12.0
place("npn13G2", {"Nx": 1}, QF_X, QF_Y)
strip_vias(QF_X - 0.9, QF_X + 0.9, QF_Y - 1.14)
rect("Metal2", 9.4, BASE_Y[0], QF_X + 0.9, BASE_Y[1])
strip_vias(QF_X - 0.9, QF_X + 0.9, QF_Y + 1.13)
rect("Metal2", QF_X - 0.9, QF_Y + 1.01, QF_X + 0.9, QF_Y + 3.0)
cuts("Via2", QF_X - 0.9, QF_Y + 1.5, QF_X + 0.9, QF_Y + 3.0)
rect("Metal3", QF_X - 0.9, QF_Y + 1.5, QF_X + 0.9, TOP)
rect("Metal3", QF_X - 0.9, QF_Y - 0.7, 32.0, QF_Y + 0.7)
cuts("Via2", QF_X - 0.9, QF_Y - 0.7, QF_X + 0.9, QF_Y + 0.7)

# VCC along the top edge, from the collector and the bias resistor
RB_TOP = RB_Y + RB_LENGTH
stack(RB_X - 0.05, RB_TOP + 0.06, RB_X + 0.55, RB_TOP + 0.5, "Metal1", "Metal3")
rect("Metal3", RB_X - 0.05, RB_TOP + 0.06, QF_X + 0.9, TOP)
pin("Metal3", "VCC", RB_X - 0.05, TOP - 1.0, QF_X + 0.9, TOP)

# Sink, the same device and straps as the core's tail
SINK_X, SINK_Y = 17.0, 3.0
SINK_RIGHT = SINK_X + 0.58 * SINK_FINGERS + 0.3
place("nmos", {"w": f"{4 * SINK_FINGERS}u", "l": "0.2u", "ng": str(SINK_FINGERS)}, SINK_X, SINK_Y)
for k in range(SINK_FINGERS + 1):
    centre = SINK_X + 0.15 + 0.58 * k
    y1, y2 = (SINK_Y + 2.7, SINK_Y + 3.8) if k % 2 else (SINK_Y + 0.2, SINK_Y + 1.3)
    rect("Metal1", centre - 0.145, y1, centre + 0.145, y2)
    for y in (y1 + 0.3, y2 - 0.3):
        rect("Via1", centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)
rect("Metal2", SINK_X, SINK_Y + 2.65, SINK_RIGHT, SINK_Y + 3.85)                 # drains, INJ
cuts("Via2", SINK_X + 0.2, SINK_Y + 2.65, SINK_RIGHT - 0.2, SINK_Y + 3.85)
rect("Metal3", SINK_X, SINK_Y + 2.65, SINK_RIGHT, SINK_Y + 3.85)
rect("Metal2", RSH_X, SINK_Y + 0.15, SINK_RIGHT + 2.15, SINK_Y + 1.35)          # sources, GND
rect("GatPoly", SINK_X + 0.24, SINK_Y - 0.56, SINK_X + 0.58 * (SINK_FINGERS - 1) + 0.64, SINK_Y - 0.18)
for k in range(SINK_FINGERS):
    centre = SINK_X + 0.44 + 0.58 * k
    rect("Cont", centre - 0.08, SINK_Y - 0.45, centre + 0.08, SINK_Y - 0.29)
rect("Metal1", SINK_X + 0.3, SINK_Y - 0.54, SINK_RIGHT - 0.3, SINK_Y - 0.2)

# INJ from the drain bus up to the emitter and out to the right edge
rect("Metal3", 30.0, SINK_Y + 2.65, 32.0, QF_Y + 0.7)
rect("Metal3", 32.0, QF_Y - 0.7, RIGHT, QF_Y + 0.7)
pin("Metal3", "INJ", RIGHT - 1.0, QF_Y - 0.7, RIGHT, QF_Y + 0.7)

# VBN up from the bottom edge to the gate strap
cuts("Via1", 28.0, SINK_Y - 0.54, 29.0, SINK_Y - 0.2)
rect("Metal2", 28.0, 0.0, 29.0, SINK_Y - 0.2)
pin("Metal2", "VBN", 28.0, 0.0, 29.0, 1.0)

# Substrate ties on both sides of the sink and the follower, on the source bus
TIE_LOW, TIE_HIGH = SINK_Y - 0.1, QF_Y + 3.8
for x in (SINK_X - 2.15, SINK_RIGHT + 1.15):
    place("ptap1", {"w": "1u", "l": f"{TIE_HIGH - TIE_LOW:.1f}u"}, x, TIE_LOW)
    rect("pSD", x - 0.2, TIE_LOW - 0.2, x + 1.2, TIE_HIGH + 0.2)
    cuts("Via1", x, SINK_Y + 0.15, x + 1.0, SINK_Y + 1.35)

# Written
drawing.write()
