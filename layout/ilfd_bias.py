# ilfd_bias layout, drawn with klayout.db from the kit's PCells
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Drawing  # noqa: E402

drawing = Drawing("ilfd_bias")
rect, cuts, stack, place, pin = drawing.rect, drawing.cuts, drawing.stack, drawing.place, drawing.pin


def unit(x, y, source_low):
    """One mirror unit (w=8u l=0.2u ng=2), gate contacted along its lower edge.
    The outer strips are the source; source_low puts their vias in the lower half."""
    place("nmos", {"w": "8u", "l": "0.2u", "ng": "2"}, x, y)
    for k in range(3):
        centre = x + 0.15 + 0.58 * k
        low = (k != 1) == source_low
        y1, y2 = (y + 0.2, y + 1.3) if low else (y + 2.7, y + 3.8)
        rect("Metal1", centre - 0.145, y1, centre + 0.145, y2)
        for level in (y1 + 0.3, y2 - 0.3):
            rect("Via1", centre - 0.095, level - 0.095, centre + 0.095, level + 0.095)
    rect("GatPoly", x + 0.24, y - 0.56, x + 1.22, y - 0.18)
    for k in range(2):
        centre = x + 0.44 + 0.58 * k
        rect("Cont", centre - 0.08, y - 0.45, centre + 0.08, y - 0.29)


# Capacitors: VBN (2 pF) on the left, VREF (1 pF) on the right, bottom plates on GND
place("cmim", {"w": "37u", "l": "37u"}, 2.0, 12.0)
place("cmim", {"w": "26u", "l": "26u"}, 43.0, 12.0)
rect("Metal5", 39.0, 14.0, 43.0, 20.0)

# VREF divider: four equal segments, side by side and turned the same way
# Ends alternate so that VCC, VR2 and GND fall on the left, VR1 and VREF on the right.
SEGMENTS = {"Rtop1": 59.5, "Rtop2": 57.0, "Rtop3": 54.5, "Rbottom": 52.0}
for y in SEGMENTS.values():
    place("rppd", {"w": "1u", "l": "72u", "b": 0}, 74.0, y, rotate=1)
    for x in (1.57, 74.13):
        cuts("Via1", x, y + 0.02, x + 0.3, y + 0.98)
rect("Metal2", 74.13, 57.02, 74.43, 60.48)                    # VR1
rect("Metal2", 1.57, 54.52, 1.87, 57.98)                      # VR2
rect("Metal2", 74.13, 52.02, 74.43, 55.48)                    # VREF

# VCC down the left edge
rect("Metal2", 0.0, 59.52, 1.87, 60.48)
cuts("Via2", 0.0, 59.52, 0.5, 60.48)
rect("Metal3", 0.0, 0.0, 0.5, 60.48)
pin("Metal3", "VCC", 0.0, 0.0, 0.5, 1.0)

# Divider foot onto the VBN capacitor's bottom plate
rect("Metal2", 1.57, 50.2, 1.87, 52.98)
stack(1.2, 50.2, 3.2, 51.4, "Metal2", "Metal5")
rect("Metal5", 1.4, 49.0, 3.2, 51.4)

# VREF from the divider tap to its capacitor's top plate and the pin
rect("Metal2", 72.5, 44.0, 74.43, 52.98)
stack(70.0, 44.0, 74.43, 47.5, "Metal2", "TopMetal1")
rect("TopMetal1", 66.5, 36.0, 74.43, 47.5)
rect("TopMetal1", 60.0, 0.0, 62.5, 13.0)
pin("TopMetal1", "VREF", 60.0, 0.0, 62.5, 2.0)

# Mirror reference beside the VBN pin, drain shifter next to it
REF_X, SHIFT_X, UNIT_Y = 44.0, 47.0, 4.0
unit(REF_X, UNIT_Y, source_low=True)
unit(SHIFT_X, UNIT_Y, source_low=False)
rect("Metal1", 42.6, UNIT_Y - 0.54, REF_X + 1.16, UNIT_Y - 0.2)       # reference gate, IREF
rect("Metal1", SHIFT_X + 0.3, UNIT_Y - 0.54, 50.2, UNIT_Y - 0.2)     # shifter gate, VR1
rect("Metal2", REF_X + 0.58, UNIT_Y + 2.65, SHIFT_X + 1.46, UNIT_Y + 3.85)   # DREF

# Ground: reference sources, substrate tie and both bottom plates
place("ptap1", {"w": "5.2u", "l": "1u"}, 43.8, 1.2)
rect("Metal2", REF_X, 1.2, REF_X + 1.46, UNIT_Y + 1.35)
stack(44.0, 1.2, 46.0, 2.2, "Metal1", "Metal5")
rect("Metal5", 44.0, 0.0, 46.0, 12.0)
pin("Metal5", "GND", 44.0, 0.0, 46.0, 1.0)

# IREF: reference gate, shifter drain and the filter resistor
rect("Metal2", 42.6, UNIT_Y - 0.64, 43.3, UNIT_Y - 0.1)
cuts("Via1", 42.6, UNIT_Y - 0.54, 43.3, UNIT_Y - 0.2)
cuts("Via2", 42.6, UNIT_Y - 0.64, 43.3, UNIT_Y - 0.1)
rect("Metal3", 42.6, 0.0, 43.3, 9.0)
pin("Metal3", "IREF", 42.6, 0.0, 43.3, 1.0)
rect("Metal2", SHIFT_X + 0.58, UNIT_Y + 0.15, SHIFT_X + 0.88, UNIT_Y + 1.35)
cuts("Via2", SHIFT_X + 0.58, UNIT_Y + 0.15, SHIFT_X + 0.88, UNIT_Y + 1.35)
rect("Metal3", SHIFT_X + 0.45, UNIT_Y + 0.15, SHIFT_X + 1.0, 9.0)
rect("Metal3", 39.0, 8.13, SHIFT_X + 1.0, 9.0)

# Filter resistor from IREF up top to VBN below
FILTER_X = 39.0
place("rppd", {"w": "2u", "l": "4u", "b": 0}, FILTER_X, UNIT_Y)
stack(FILTER_X + 0.02, UNIT_Y + 4.13, FILTER_X + 1.98, UNIT_Y + 4.43, "Metal1", "Metal3")
rect("Metal2", 35.0, UNIT_Y - 0.53, FILTER_X + 1.98, UNIT_Y - 0.03)
cuts("Via1", FILTER_X + 0.02, UNIT_Y - 0.43, FILTER_X + 1.98, UNIT_Y - 0.13)

# VBN: the capacitor's top plate straight down to the pin
stack(35.0, 1.4, 37.5, UNIT_Y - 0.03, "Metal2", "TopMetal1")
rect("TopMetal1", 35.0, 0.0, 37.5, 13.0)
pin("TopMetal1", "VBN", 35.0, 0.0, 37.5, 2.0)

# VR1 down the right edge to the shifter's gate
rect("Metal2", 74.13, 58.5, 76.0, 59.5)
cuts("Via2", 75.5, 58.5, 76.0, 59.5)
rect("Metal3", 75.5, 9.6, 76.0, 59.5)
rect("Metal3", 49.5, 9.6, 76.0, 10.2)
rect("Metal3", 49.5, UNIT_Y - 0.64, 50.2, 10.2)
rect("Metal2", 49.5, UNIT_Y - 0.64, 50.2, UNIT_Y - 0.1)
cuts("Via1", 49.5, UNIT_Y - 0.54, 50.2, UNIT_Y - 0.2)
cuts("Via2", 49.5, UNIT_Y - 0.64, 50.2, UNIT_Y - 0.1)

# Written
drawing.write()
