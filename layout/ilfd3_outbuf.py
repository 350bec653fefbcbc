# ilfd3_outbuf layout, drawn with klayout.db from the kit's PCells
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Drawing  # noqa: E402
import sinks  # noqa: E402

drawing = Drawing("ilfd3_outbuf")
rect, sym, cuts, stack = drawing.rect, drawing.sym, drawing.cuts, drawing.stack
place, pair, pin, strip_vias = drawing.place, drawing.pair, drawing.pin, drawing.strip_vias

# The N side (INN, OUTN) is drawn on the right and mirrored to the left for INP and OUTP.
SINK_FINGERS = 20
MIM_X, MIM_Y, MIM_SIZE = 2.0, 2.0, 18.0
EDGE = MIM_X + MIM_SIZE + 1.5
TIE_Y = 22.0
SINK_X, SINK_Y = 1.0, 24.0
FOLLOWER_X, FOLLOWER_Y = 4.075, 33.0
VCC_X = 6.5
TOP = 39.0

# Followers, flipped so that the base faces the input pin above
pair("npn13G2", {"Nx": 1}, FOLLOWER_X, FOLLOWER_Y, flip_y=True)

# base up to INP and INN
strip_vias(FOLLOWER_X - 0.45, FOLLOWER_X + 0.45, FOLLOWER_Y + 1.14, mirror=True)
sym("Metal2", FOLLOWER_X - 0.45, FOLLOWER_Y + 1.015, FOLLOWER_X + 0.45, FOLLOWER_Y + 1.34)
cuts("Via2", FOLLOWER_X - 0.25, FOLLOWER_Y + 1.015, FOLLOWER_X + 0.25, FOLLOWER_Y + 1.34, mirror=True)
sym("Metal3", FOLLOWER_X - 0.25, FOLLOWER_Y + 1.015, FOLLOWER_X + 0.25, TOP)
pin("Metal3", "INN", FOLLOWER_X - 0.25, TOP - 1.0, FOLLOWER_X + 0.25, TOP)
pin("Metal3", "INP", -FOLLOWER_X - 0.25, TOP - 1.0, -FOLLOWER_X + 0.25, TOP)

# The emitter's Metal2 takes the left part of the strip below the device, so the
# collector gets its vias on the right part only.
strip_vias(FOLLOWER_X + 0.075, FOLLOWER_X + 0.925, FOLLOWER_Y - 1.13, mirror=True)
sym("Metal2", FOLLOWER_X + 0.05, FOLLOWER_Y - 1.4, FOLLOWER_X + 1.3, FOLLOWER_Y - 0.98)
cuts("Via2", FOLLOWER_X + 0.4, FOLLOWER_Y - 1.4, FOLLOWER_X + 1.3, FOLLOWER_Y - 0.98, mirror=True)

# collector out to a VCC riser; one Metal4 bar joins both risers
sym("Metal3", FOLLOWER_X + 0.4, FOLLOWER_Y - 1.4, VCC_X + 1.0, FOLLOWER_Y - 0.98)
sym("Metal3", VCC_X, FOLLOWER_Y - 1.4, VCC_X + 1.0, TOP)
rect("Metal4", -VCC_X - 1.0, TOP - 1.6, VCC_X + 1.0, TOP - 0.6)
cuts("Via3", VCC_X, TOP - 1.6, VCC_X + 1.0, TOP - 0.6, mirror=True)
pin("Metal3", "VCC", VCC_X, TOP - 0.5, VCC_X + 1.0, TOP)

# emitter straight down to the sink's drain bus
sym("Metal2", FOLLOWER_X - 0.925, SINK_Y + 2.65, FOLLOWER_X - 0.2, FOLLOWER_Y)

# Sinks, drains up to the emitter, sources down to ground, gate along the lower edge;
# VBN down the axis
sink_right = sinks.draw(drawing, SINK_X, SINK_Y, SINK_FINGERS, EDGE)

# Substrate ties under each sink, joined to the sources at both ends
pair("ptap1", {"w": f"{sink_right - SINK_X:.2f}u", "l": "0.7u"}, SINK_X, TIE_Y)
cuts("Via1", SINK_X + 0.2, TIE_Y + 0.11, sink_right - 0.2, TIE_Y + 0.59, mirror=True)
rect("Metal2", -EDGE, TIE_Y, EDGE, TIE_Y + 0.7)
sym("Metal2", SINK_X, TIE_Y, SINK_X + 1.0, SINK_Y + 1.35)
sym("Metal2", sink_right - 1.0, TIE_Y, sink_right, SINK_Y + 1.35)
pin("Metal2", "GND", EDGE - 1.0, TIE_Y, EDGE, TIE_Y + 0.7)

# Coupling capacitors, bottom plate on the emitter, top plate down to the output pin
pair("cmim", {"w": f"{MIM_SIZE}u", "l": f"{MIM_SIZE}u"}, MIM_X, MIM_Y)
stack(EDGE - 1.5, SINK_Y + 2.65, EDGE, SINK_Y + 3.85, "Metal2", "Metal5", mirror=True)
sym("Metal5", EDGE - 1.5, MIM_Y + MIM_SIZE - 1.0, EDGE, SINK_Y + 3.85)
sym("TopMetal1", 9.5, 0.0, 12.5, MIM_Y + 1.0)
pin("TopMetal1", "OUTN", 9.5, 0.0, 12.5, 1.64)
pin("TopMetal1", "OUTP", -12.5, 0.0, -9.5, 1.64)

# Written
drawing.write()
