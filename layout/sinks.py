# Current sinks of an output buffer's two followers, as both output buffers draw them


def draw(drawing, x, y, fingers, edge):
    """Two mirrored NMOS sinks at (x, y) with their drain buses out to edge and VBN down the
    axis to its pin; returns the right end of a sink's source bus."""
    rect, sym, stack, pair, pin = drawing.rect, drawing.sym, drawing.stack, drawing.pair, drawing.pin

    # Sinks, drains up to the emitter, sources down to ground, gate along the lower edge
    pair("nmos", {"w": f"{4 * fingers}u", "l": "0.2u", "ng": str(fingers)}, x, y)
    for k in range(fingers + 1):
        centre = x + 0.15 + 0.58 * k
        y1, y2 = (y + 2.7, y + 3.8) if k % 2 else (y + 0.2, y + 1.3)
        sym("Metal1", centre - 0.145, y1, centre + 0.145, y2)
        for via in (y1 + 0.3, y2 - 0.3):
            sym("Via1", centre - 0.095, via - 0.095, centre + 0.095, via + 0.095)
    sink_right = x + 0.58 * fingers + 0.3
    sym("Metal2", x, y + 2.65, edge, y + 3.85)          # drains, EP and EN
    sym("Metal2", x, y + 0.15, sink_right, y + 1.35)    # sources, GND
    sym("GatPoly", x + 0.24, y - 0.56, x + 0.58 * (fingers - 1) + 0.64, y - 0.18)
    for k in range(fingers):
        centre = x + 0.44 + 0.58 * k
        sym("Cont", centre - 0.08, y - 0.45, centre + 0.08, y - 0.29)

    # VBN: both gates on one Metal1 line across the axis, down the axis to the pin
    rect("Metal1", -(sink_right - 0.3), y - 0.54, sink_right - 0.3, y - 0.2)
    stack(-0.4, y - 0.54, 0.4, y - 0.2, "Metal1", "Metal3")
    rect("Metal3", -0.4, 0.0, 0.4, y - 0.2)
    pin("Metal3", "VBN", -0.4, 0.0, 0.4, 1.0)
    return sink_right
