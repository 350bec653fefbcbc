# ilfd_outbuf layout, drawn with klayout.db from the kit's PCells
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Drawing  # noqa: E402
import sinks  # noqa: E402

drawing = Drawing("ilfd_outbuf")
rect, sym, cuts, stack = drawing.rect, drawing.sym, drawing.cuts, drawing.stack
place, pair, pin, strip_vias = drawing.place, drawing.pair, drawing.pin, drawing.strip_vias

# The P side (INP, OUTP) is the mirror image of the N side drawn on the right.
SINK_FINGERS = 40
SINK_X, SINK_Y = 1.0, 29.0
FOLLOWER_X, FOLLOWER_Y = 4.075, 38.0
TOP = 44.0
EDGE = 26.5

# Followers, flipped so that the base faces the input pin above
pair("npn13G2", {"Nx": 2}, FOLLOWER_X, FOLLOWER_Y, flip_y=True)

# base up to INP and INN
strip_vias(5.45, 5.95, FOLLOWER_Y + 1.14, mirror=True)
sym("Metal2", 5.45, FOLLOWER_Y + 1.015, 5.95, FOLLOWER_Y + 1.34)
cuts("Via2", 5.45, FOLLOWER_Y + 1.015, 5.95, FOLLOWER_Y + 1.34, mirror=True)
sym("Metal3", 5.45, FOLLOWER_Y + 1.015, 5.95, TOP)
pin("Metal3", "INN", 5.45, TOP - 1.0, 5.95, TOP)
pin("Metal3", "INP", -5.95, TOP - 1.0, -5.45, TOP)

# collector out to a VCC riser; one Metal4 bar joins both risers
strip_vias(4.85, 6.75, FOLLOWER_Y - 1.24, mirror=True)
sym("Metal2", 4.75, FOLLOWER_Y - 1.46, 6.85, FOLLOWER_Y - 1.02)
cuts("Via2", 4.75, FOLLOWER_Y - 1.46, 6.85, FOLLOWER_Y - 1.02, mirror=True)
sym("Metal3", 4.75, FOLLOWER_Y - 1.46, 9.5, FOLLOWER_Y - 1.02)
sym("Metal3", 8.5, FOLLOWER_Y - 1.46, 9.5, TOP)
rect("Metal4", -9.5, TOP - 1.6, 9.5, TOP - 0.6)
cuts("Via3", 8.5, TOP - 1.6, 9.5, TOP - 0.6, mirror=True)
pin("Metal3", "VCC", 8.5, TOP - 0.5, 9.5, TOP)

# emitter straight down to the sink's drain bus
sym("Metal2", 3.15, SINK_Y + 2.65, 4.35, FOLLOWER_Y)

# Sinks, drains up to the emitter, sources down to ground, gate along the lower edge;
# VBN down the axis
sink_right = sinks.draw(drawing, SINK_X, SINK_Y, SINK_FINGERS, EDGE)

# Substrate ties under each sink, joined to the sources at both ends
TIE_Y = 27.0
pair("ptap1", {"w": f"{sink_right - SINK_X:.2f}u", "l": "0.7u"}, SINK_X, TIE_Y)
cuts("Via1", SINK_X + 0.2, TIE_Y + 0.11, sink_right - 0.2, TIE_Y + 0.59, mirror=True)
rect("Metal2", -EDGE, TIE_Y, EDGE, TIE_Y + 0.7)
sym("Metal2", SINK_X, TIE_Y, SINK_X + 1.0, SINK_Y + 1.35)
sym("Metal2", sink_right - 1.0, TIE_Y, sink_right, SINK_Y + 1.35)
pin("Metal2", "GND", EDGE - 1.0, TIE_Y, EDGE, TIE_Y + 0.7)

# Coupling capacitors, bottom plate on the emitter, top plate down to the output pin
MIM_X, MIM_Y, MIM_SIZE = 2.0, 2.0, 23.0
pair("cmim", {"w": f"{MIM_SIZE}u", "l": f"{MIM_SIZE}u"}, MIM_X, MIM_Y)
stack(EDGE - 1.5, SINK_Y + 2.65, EDGE, SINK_Y + 3.85, "Metal2", "Metal5", mirror=True)
sym("Metal5", EDGE - 1.5, MIM_Y + MIM_SIZE - 1.0, EDGE, SINK_Y + 3.85)
sym("TopMetal1", 12.0, 0.0, 15.0, MIM_Y + 1.0)
pin("TopMetal1", "OUTN", 12.0, 0.0, 15.0, 1.64)
pin("TopMetal1", "OUTP", -15.0, 0.0, -12.0, 1.64)

# Written
drawing.write()
