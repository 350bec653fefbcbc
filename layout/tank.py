# Tank of one transformer-coupled oscillator, as the divider's core and the variant's half
# draw it: the varactors behind their series MIMs, the switched bank with its resistors,
# the ground bus, VREF and the VT network. The caller has drawn the collector trunks.


def draw(drawing, series_size, bottom):
    """The tank, with series MIMs of series_size um a side and pins on the edge at bottom."""
    rect, sym, cuts, stack = drawing.rect, drawing.sym, drawing.cuts, drawing.stack
    place, pair, pin, strip_vias = drawing.place, drawing.pair, drawing.pin, drawing.strip_vias
    CS_SIZE, BOTTOM = series_size, bottom

    # Varactor series capacitors, C at the top plate
    # Its top right corner stays at (75, -2), where the VA strap leaves it.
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
