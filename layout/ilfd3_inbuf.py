# ilfd3_inbuf layout, drawn with klayout.db from the kit's PCells
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Drawing  # noqa: E402

drawing = Drawing("ilfd3_inbuf")
rect, sym, cuts, stack = drawing.rect, drawing.sym, drawing.cuts, drawing.stack
place, pair, pin, strip_vias = drawing.place, drawing.pair, drawing.pin, drawing.strip_vias

# The N side (XQ1, CN, FN, INN) is drawn on the right and mirrored to the P side.
FINGERS = 40
TIE_Y = 1.0
SINK_X, SINK_Y = 1.0, 3.0
TAIL_Y = 8.5
FOLLOWER_X, FOLLOWER_Y = 15.5, 12.0
PAIR_X, PAIR_Y = 4.0, 16.5
RC_X, RC_Y = 3.0, 21.5
CF_X, CF_Y, CF_SIZE = 7.0, 16.5, 16.3
RF_X, RF_Y = 25.2, 13.6
CX_Y, CX_SIZE = 22.0, 5.8
RAIL_Y = 36.0
STACK_Y = (40.0, 42.0)
RB_X, RB_Y = 1.75, 42.0
RB_LENGTH = 20.0
CIN_X, CIN_Y, CIN_SIZE = 5.0, 43.0, 6.0
RSH_X, RSH_Y = 17.5, 44.5
CB_X, CB_Y, CB_SIZE = -30.9, 42.4, 26.0
RISER = (28.0, 31.0)
TOP = CB_Y + CB_SIZE + 0.6

# Sinks, drains up to INP and INN, sources down to ground, gates along the lower edge
pair("nmos", {"w": f"{4 * FINGERS}u", "l": "0.2u", "ng": str(FINGERS)}, SINK_X, SINK_Y)
for k in range(FINGERS + 1):
    centre = SINK_X + 0.15 + 0.58 * k
    y1, y2 = (SINK_Y + 2.7, SINK_Y + 3.8) if k % 2 else (SINK_Y + 0.2, SINK_Y + 1.3)
    sym("Metal1", centre - 0.145, y1, centre + 0.145, y2)
    for y in (y1 + 0.3, y2 - 0.3):
        sym("Via1", centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)
sink_right = SINK_X + 0.58 * FINGERS + 0.3
sym("Metal2", SINK_X, SINK_Y + 2.65, sink_right, SINK_Y + 3.85)          # drains, INP and INN
sym("Metal2", SINK_X, SINK_Y + 0.15, sink_right, SINK_Y + 1.35)          # sources, GND
sym("GatPoly", SINK_X + 0.24, SINK_Y - 0.56, SINK_X + 0.58 * (FINGERS - 1) + 0.64, SINK_Y - 0.18)
for k in range(FINGERS):
    centre = SINK_X + 0.44 + 0.58 * k
    sym("Cont", centre - 0.08, SINK_Y - 0.45, centre + 0.08, SINK_Y - 0.29)
rect("Metal1", -(sink_right - 0.3), SINK_Y - 0.54, sink_right - 0.3, SINK_Y - 0.2)

# outputs down to the bottom edge
sym("Metal3", 21.0, 0.0, 22.5, SINK_Y + 3.85)
cuts("Via2", 21.0, SINK_Y + 2.65, 22.5, SINK_Y + 3.85, mirror=True)
pin("Metal3", "INN", 21.0, 0.0, 22.5, 1.0)
pin("Metal3", "INP", -22.5, 0.0, -21.0, 1.0)

# Substrate ties under each sink, joined to the sources at both ends
pair("ptap1", {"w": f"{sink_right - SINK_X:.2f}u", "l": "0.7u"}, SINK_X, TIE_Y)
cuts("Via1", SINK_X + 0.2, TIE_Y + 0.11, sink_right - 0.2, TIE_Y + 0.59, mirror=True)
rect("Metal2", -RISER[1], TIE_Y, RISER[1], TIE_Y + 0.7)
sym("Metal2", SINK_X, TIE_Y, SINK_X + 1.0, SINK_Y + 1.35)
sym("Metal2", sink_right - 1.0, TIE_Y, sink_right, SINK_Y + 1.35)

# Tail on the axis, gate strap along its lower edge
tail_half = (0.58 * FINGERS + 0.3) / 2
x0 = -tail_half
place("nmos", {"w": f"{4 * FINGERS}u", "l": "0.2u", "ng": str(FINGERS)}, x0, TAIL_Y)
for k in range(FINGERS + 1):
    centre = x0 + 0.15 + 0.58 * k
    y1, y2 = (TAIL_Y + 2.7, TAIL_Y + 3.8) if k % 2 else (TAIL_Y + 0.2, TAIL_Y + 1.3)
    rect("Metal1", centre - 0.145, y1, centre + 0.145, y2)
    for y in (y1 + 0.3, y2 - 0.3):
        rect("Via1", centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)
rect("Metal2", x0, TAIL_Y + 2.65, tail_half, TAIL_Y + 3.85)               # drains, TAIL
cuts("Via2", -2.0, TAIL_Y + 2.65, 2.0, TAIL_Y + 3.85)
rect("Metal3", -2.0, TAIL_Y + 2.65, 2.0, TAIL_Y + 3.85)
rect("Metal2", x0, TAIL_Y + 0.15, tail_half, TAIL_Y + 1.35)               # sources, GND
rect("GatPoly", x0 + 0.24, TAIL_Y - 0.56, x0 + 0.58 * (FINGERS - 1) + 0.64, TAIL_Y - 0.18)
for k in range(FINGERS):
    centre = x0 + 0.44 + 0.58 * k
    rect("Cont", centre - 0.08, TAIL_Y - 0.45, centre + 0.08, TAIL_Y - 0.29)
rect("Metal1", x0 + 0.3, TAIL_Y - 0.54, tail_half - 0.3, TAIL_Y - 0.2)

# tail sources down to the sink sources, across the output buses
sym("Metal3", 9.5, SINK_Y + 0.15, 11.0, TAIL_Y + 1.35)
cuts("Via2", 9.5, SINK_Y + 0.15, 11.0, SINK_Y + 1.35, mirror=True)
cuts("Via2", 9.5, TAIL_Y + 0.15, 11.0, TAIL_Y + 1.35, mirror=True)

# VBN up the axis from the bottom edge to both gate straps
stack(-0.4, SINK_Y - 0.54, 0.4, SINK_Y - 0.2, "Metal1", "Metal3")
stack(-0.4, TAIL_Y - 0.54, 0.4, TAIL_Y - 0.2, "Metal1", "Metal3")
rect("Metal3", -0.4, 0.0, 0.4, TAIL_Y - 0.2)
pin("Metal3", "VBN", -0.4, 0.0, 0.4, 1.0)

# Pair, collectors up, bases down, emitters joined across the axis
pair("npn13G2", {"Nx": 1}, PAIR_X, PAIR_Y)
rect("Metal2", -PAIR_X - 0.925, PAIR_Y - 0.785, PAIR_X + 0.925, PAIR_Y + 0.77)
rect("Metal3", -0.6, TAIL_Y + 2.65, 0.6, PAIR_Y + 0.77)
cuts("Via2", -0.6, PAIR_Y - 0.785, 0.6, PAIR_Y + 0.77)
cuts("Via3", -0.6, PAIR_Y - 0.785, 0.6, PAIR_Y + 0.77)
rect("Metal4", -0.6, PAIR_Y - 0.785, 0.6, CX_Y + 1.2)

# B1 and B2 rise on Metal4 beside the tail line to the stacks under the top band. The base
# and collector straps keep 0.24 um from the emitters' Metal2 line, the kit's space beside a
# Metal2 line wider than 0.39 um (Mn.e); so do the followers' base straps below.
BASE_TOP = PAIR_Y - 1.025
strip_vias(PAIR_X - 0.9, PAIR_X + 0.9, PAIR_Y - 1.14, mirror=True)
sym("Metal2", PAIR_X - 0.975, PAIR_Y - 1.6, PAIR_X + 0.975, BASE_TOP)
stack(PAIR_X - 0.9, PAIR_Y - 1.6, PAIR_X + 0.9, BASE_TOP, "Metal2", "Metal4", mirror=True)
sym("Metal4", 1.2, PAIR_Y - 1.6, PAIR_X + 0.9, BASE_TOP)
sym("Metal4", 1.2, PAIR_Y - 1.6, 1.8, STACK_Y[1])

# Collector loads, CN from the collector to the load and up to the follower MIM
pair("rppd", {"w": "2u", "l": "2.8u", "b": 0}, RC_X, RC_Y)
strip_vias(PAIR_X - 0.9, PAIR_X + 0.9, PAIR_Y + 1.13, mirror=True)
sym("Metal2", RC_X - 0.05, PAIR_Y + 1.01, RC_X + 2.05, RC_Y - 0.13)
cuts("Via1", RC_X + 0.02, RC_Y - 0.43, RC_X + 1.98, RC_Y - 0.13, mirror=True)
stack(RC_X - 0.05, PAIR_Y + 1.7, RC_X + 2.05, PAIR_Y + 3.7, "Metal2", "TopMetal1", mirror=True)
sym("TopMetal1", RC_X - 0.05, PAIR_Y + 1.7, CF_X + 1.5, PAIR_Y + 3.7)
stack(RC_X + 0.02, RC_Y + 2.93, RC_X + 1.98, RC_Y + 3.23, "Metal1", "Metal3", mirror=True)
sym("Metal3", RC_X + 0.5, RC_Y + 2.93, RC_X + 1.5, RAIL_Y + 1.0)

# Follower MIMs, collector on the top plate, follower base on the bottom plate
pair("cmim", {"w": f"{CF_SIZE}u", "l": f"{CF_SIZE}u"}, CF_X, CF_Y)

# Followers, flipped so that the base faces its MIM
pair("npn13G2", {"Nx": 4}, FOLLOWER_X, FOLLOWER_Y, flip_y=True)
strip_vias(FOLLOWER_X - 0.9, FOLLOWER_X + 6.45, FOLLOWER_Y + 1.14, mirror=True)
FOLLOWER_BASE = FOLLOWER_Y + 1.025
sym("Metal2", FOLLOWER_X - 0.975, FOLLOWER_BASE, RF_X + 0.5, FOLLOWER_Y + 1.6)
stack(FOLLOWER_X, FOLLOWER_BASE, FOLLOWER_X + 5.0, FOLLOWER_Y + 1.6, "Metal2", "Metal5",
      mirror=True)
sym("Metal5", FOLLOWER_X, FOLLOWER_BASE, FOLLOWER_X + 5.0, CF_Y)

# emitter straight down to the sink's drain bus
sym("Metal2", FOLLOWER_X - 0.5, SINK_Y + 2.65, FOLLOWER_X + 5.0, FOLLOWER_Y)

# collector out to a VCC riser on Metal4
strip_vias(FOLLOWER_X + 5.7, FOLLOWER_X + 6.45, FOLLOWER_Y - 1.24, mirror=True)
sym("Metal2", FOLLOWER_X + 5.6, FOLLOWER_Y - 2.0, 27.0, FOLLOWER_Y - 1.0)
stack(26.0, FOLLOWER_Y - 2.0, 27.0, FOLLOWER_Y - 1.0, "Metal2", "Metal4", mirror=True)
sym("Metal4", 26.0, FOLLOWER_Y - 2.0, 27.0, RAIL_Y + 1.0)
cuts("Via3", 26.0, RAIL_Y, 27.0, RAIL_Y + 1.0, mirror=True)

# Follower base resistors, FN at the lower end, VCC at the upper end
pair("rppd", {"w": "0.5u", "l": "20u", "b": 0}, RF_X, RF_Y)
cuts("Via1", RF_X + 0.02, RF_Y - 0.43, RF_X + 0.48, RF_Y - 0.13, mirror=True)
stack(RF_X - 0.05, RF_Y + 20.13, RF_X + 0.55, RF_Y + 20.43, "Metal1", "Metal3", mirror=True)
sym("Metal3", RF_X, RF_Y + 20.13, RF_X + 0.5, RAIL_Y + 1.0)

# VCC rail across the block, and up the axis to the base resistors and the pin
rect("Metal3", -27.0, RAIL_Y, 27.0, RAIL_Y + 1.0)
rect("Metal3", -0.5, RAIL_Y, 0.5, TOP)
pin("Metal3", "VCC", -0.5, TOP - 1.0, 0.5, TOP)

# Ties beside the pair, reaching ground through the tail's source drops
pair("ptap1", {"w": "1u", "l": "5u"}, 9.5, 13.6)
sym("pSD", 9.3, 13.4, 10.7, 18.8)
stack(9.5, 13.8, 10.5, 14.8, "Metal1", "Metal4", mirror=True)
sym("Metal4", 9.5, TAIL_Y + 0.5, 10.5, 14.8)
cuts("Via3", 9.5, TAIL_Y + 0.5, 10.5, TAIL_Y + 1.35, mirror=True)

# Common-mode cancel XCx on the axis, TAIL on its bottom plate
place("cmim", {"w": f"{CX_SIZE}u", "l": f"{CX_SIZE}u"}, -CX_SIZE / 2, CX_Y)
cuts("Via4", -0.6, CX_Y - 0.4, 0.6, CX_Y + 1.2)

# Base stacks below the top band; B1 and B2 resistors stand on them
stack(1.0, STACK_Y[0], 3.0, STACK_Y[1], "Metal1", "TopMetal1", mirror=True)
pair("rppd", {"w": "0.5u", "l": f"{RB_LENGTH}u", "b": 0}, RB_X, RB_Y)
stack(RB_X - 0.05, RB_Y + RB_LENGTH + 0.13, RB_X + 0.55, RB_Y + RB_LENGTH + 0.43,
      "Metal1", "Metal3", mirror=True)
rect("Metal3", -RB_X - 0.5, RB_Y + RB_LENGTH, RB_X + 0.5, RB_Y + RB_LENGTH + 0.6)

# B1: XCx top plate below, XCin bottom plate above
rect("TopMetal1", 0.8, CX_Y + 2.0, 3.0, STACK_Y[1])
place("cmim", {"w": f"{CIN_SIZE}u", "l": f"{CIN_SIZE}u"}, CIN_X, CIN_Y)
rect("Metal5", 1.0, STACK_Y[0], CIN_X + 1.0, CIN_Y)

# B2: the 1 pF MIM to ground at the top left
place("cmim", {"w": f"{CB_SIZE}u", "l": f"{CB_SIZE}u"}, CB_X, CB_Y)
rect("TopMetal1", -7.0, STACK_Y[0], -1.0, CB_Y + 2.0)

# Shunt at the RFIN pin: RFIN on its upper contact, GND on its lower one
place("rppd", {"w": "10u", "l": "1.5u", "b": 0}, RSH_X, RSH_Y)
strip_vias(RSH_X + 0.1, RSH_X + 9.9, RSH_Y + 1.78)
rect("Metal2", RSH_X, RSH_Y + 1.55, RSH_X + 10.0, RSH_Y + 3.7)
stack(RSH_X, RSH_Y + 2.1, RSH_X + 10.0, RSH_Y + 3.7, "Metal2", "TopMetal1")
rect("TopMetal1", CIN_X + 3.0, RSH_Y + 2.1, RISER[1], RSH_Y + 5.5)
pin("TopMetal1", "RFIN", RISER[1] - 2.0, RSH_Y + 2.1, RISER[1], RSH_Y + 5.5)
strip_vias(RSH_X + 0.1, RSH_X + 9.9, RSH_Y - 0.28)
rect("Metal2", RSH_X, STACK_Y[0] + 0.5, RSH_X + 10.0, RSH_Y - 0.05)
rect("Metal3", RSH_X, STACK_Y[0] + 0.5, RISER[1], RSH_Y - 0.5)
cuts("Via2", RSH_X, STACK_Y[0] + 0.5, RSH_X + 10.0, RSH_Y - 0.5)
pin("Metal3", "GND", RISER[1] - 1.0, STACK_Y[0] + 0.5, RISER[1], RSH_Y - 0.5)

# Ground risers on both edges: the shunt on the right, the 1 pF bottom plate on the left
sym("Metal3", RISER[0], TIE_Y, RISER[1], RSH_Y - 0.5)
cuts("Via2", RISER[0], TIE_Y, RISER[1], TIE_Y + 0.7, mirror=True)
stack(-RISER[1], CB_Y + 0.5, -RISER[0], CB_Y + 3.0, "Metal3", "Metal5")
rect("Metal3", -RISER[1], RSH_Y - 0.5, -RISER[0], CB_Y + 3.0)

# Written
drawing.write()
