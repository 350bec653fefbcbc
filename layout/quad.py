# Switching pair of one transformer-coupled oscillator, as the divider's core and the
# variant's half draw it: the cross-quad, its emitter channel, the base tracks and the
# collector risers


def draw(drawing, top, riser_top):
    """The pair, with B1 and B2 pinned on the edge at top and the collector risers up to
    riser_top."""
    rect, sym, cuts, stack = drawing.rect, drawing.sym, drawing.cuts, drawing.stack
    pair, pin, strip_vias = drawing.pair, drawing.pin, drawing.strip_vias
    TOP, RISER_TOP = top, riser_top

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
    sym("TopMetal1", 3.15, 6.2, 6.85, RISER_TOP)
    strip_vias(3.3, 6.7, -5.44, mirror=True)
    sym("Metal2", 3.15, -5.6, 6.85, -5.28)
    cuts("Via2", 4.2, -5.6, 5.8, -5.28, mirror=True)
    sym("Metal3", 4.2, -10.8, 5.8, -5.28)
    rect("Metal4", -29.5, -9.6, 5.8, -9.0)                       # track of C1
    rect("Metal4", -5.8, -10.8, 29.5, -10.2)                     # track of C2
    cuts("Via3", 4.2, -9.6, 5.8, -9.0)
    cuts("Via3", -5.8, -10.8, -4.2, -10.2)
