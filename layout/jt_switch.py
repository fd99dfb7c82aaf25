# driver columns: one gate poly runs from the nmos up to the pmos of each column
INNER = 1.4
OUTER = 2.6
HALF = 0.435

# rows, bottom edge of each diffusion; the substrate ties sit low because pSD
# must keep 0.3 um from the nmos gate poly
Y_PTAP = -0.22
Y_NMOS = 1.0
Y_PMOS = 2.25
Y_NTAP = 2.85
Y_SWITCH = 4.41
Y_CASCODE = 4.94

# tracks between the rows: gate contacts (lower) and the nor outputs (upper)
LOWER = 1.565
UPPER = 1.985
GATE_BAND = 4.145

WIDTH = 4.0
TOP = 6.95


def draw(sheet):
    cell = sheet.layout.create_cell("jt_switch")

    def box(layer, x1, y1, x2, y2):
        sheet.box(cell, layer, x1, y1, x2, y2)

    def via(x, y):
        box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        box("Metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def gate_contact(x, y, metal_width=0.29):
        box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box("Metal1", x - metal_width / 2, y - 0.105, x + metal_width / 2, y + 0.105)

    def pad(x, y_row):
        """Metal1 over a source or drain of a minimum device, x at its centre."""
        return x - 0.08, y_row + 0.02, x + 0.08, y_row + 0.28

    nmos = sheet.device("nmos", w="0.15u", l="0.13u")
    pmos = sheet.device("pmos", w="0.15u", l="0.13u")
    cascode = sheet.device("pmos", w="1u", l="1u")

    # substrate ties under the nmos row, n-well ties over the pmos row
    sheet.place(cell, sheet.device("ptap1", w=f"{2 * WIDTH - 0.1}u", l="0.78u"), -WIDTH + 0.05, Y_PTAP)
    sheet.place(cell, sheet.device("ntap1", w=f"{2 * WIDTH - 0.5}u", l="1u"), -WIDTH + 0.25, Y_NTAP)
    sheet.port(cell, "Metal1", "VSS", -WIDTH + 0.05, Y_PTAP + 0.09, WIDTH - 0.05, Y_PTAP + 0.69)
    sheet.port(cell, "Metal1", "VDD", -WIDTH + 0.25, Y_NTAP + 0.03, WIDTH - 0.25, Y_NTAP + 0.97)

    box("NWell", -WIDTH, 1.75, WIDTH, TOP)
    box("pSD", -OUTER - HALF - 0.18, Y_PMOS - 0.225, OUTER + HALF + 0.18, Y_PMOS + 0.525)
    box("pSD", -1.9, Y_SWITCH - 0.225, 1.9, Y_CASCODE + 1.86)

    # load branch left of x = 0, dump branch right of it, drawn as mirror
    # images about the axis through S so that cl and cd, gl and gd see the
    # same parasitics

    # driver: inverter on the axis, the gl nor left, the gd nor right
    columns = (-OUTER, -INNER, 0.0, INNER, OUTER)
    for x in columns:
        sheet.place(cell, nmos, x - HALF, Y_NMOS)
        sheet.place(cell, pmos, x - HALF, Y_PMOS)
        box("GatPoly", x - 0.065, Y_NMOS + 0.3, x + 0.065, Y_PMOS)
        gate_contact(x, LOWER, 0.43 if abs(x) == OUTER else 0.29)

    # rails: nmos sources down to VSS, pmos sources up to VDD
    for x in (-OUTER - 0.285, -INNER + 0.285, -0.285, INNER - 0.285, OUTER + 0.285):
        x1, _, x2, y2 = pad(x, Y_NMOS)
        box("Metal1", x1, Y_PTAP + 0.6, x2, y2)
    for x in (-INNER + 0.285, -0.285, INNER - 0.285):
        x1, y1, x2, _ = pad(x, Y_PMOS)
        box("Metal1", x1, y1, x2, Y_NTAP + 0.1)

    # nor outputs, mirrored: the shared nmos drain, a strap up to the upper
    # track, out past the outer column and up to the pmos drain
    for side in (-1, 1):
        middle = side * (INNER + OUTER) / 2
        inner_drain = side * (INNER + 0.285)
        outer_drain = side * (OUTER - 0.285)
        end = side * (OUTER + 0.285)
        far = side * 3.3
        box("Metal1", inner_drain, Y_NMOS + 0.02, outer_drain, Y_NMOS + 0.28)
        box("Metal1", inner_drain, Y_PMOS + 0.02, outer_drain, Y_PMOS + 0.28)
        box("Metal1", middle - 0.08, Y_NMOS + 0.02, middle + 0.08, UPPER + 0.105)
        box("Metal1", middle - 0.08 * side, UPPER - 0.105, far + 0.145 * side, UPPER + 0.105)
        box("Metal1", end - 0.08, UPPER, end + 0.08, Y_PMOS + 0.28)

        # up past the n-well ties to the switch gate
        via(far, UPPER)
        box("Metal2", far - 0.1, UPPER - 0.145, far + 0.1, GATE_BAND + 0.145)
        via(far, GATE_BAND)
        box("Metal1", far, GATE_BAND - 0.08, side * 0.155, GATE_BAND + 0.08)

    # Q into the load nor and the inverter
    box("Metal1", -INNER - 0.145, LOWER - 0.105, 0.145, LOWER + 0.105)
    sheet.port(cell, "Metal1", "Q", -1.0, LOWER - 0.105, -0.4, LOWER + 0.105)

    # qb into the dump nor
    strap = INNER / 2
    box("Metal1", 0.205, Y_NMOS + 0.02, strap + 0.08, Y_NMOS + 0.28)
    box("Metal1", 0.205, Y_PMOS + 0.02, strap + 0.08, Y_PMOS + 0.28)
    box("Metal1", strap - 0.08, Y_NMOS + 0.02, strap + 0.08, Y_PMOS + 0.28)
    box("Metal1", strap - 0.08, LOWER - 0.105, INNER, LOWER + 0.105)

    # cross-coupling, the only driver wiring that is not mirrored:
    # gl over the nmos row, gd on the upper track
    gl_x = -(INNER + OUTER) / 2
    via(gl_x, Y_NMOS + 0.15)
    box("Metal2", gl_x - 0.145, Y_NMOS + 0.05, OUTER + 0.1, Y_NMOS + 0.25)
    box("Metal2", OUTER - 0.1, Y_NMOS + 0.05, OUTER + 0.1, LOWER + 0.145)
    via(OUTER, LOWER)
    gd_x = (INNER + OUTER) / 2
    via(gd_x, UPPER)
    box("Metal2", -OUTER - 0.1, UPPER - 0.1, gd_x + 0.145, UPPER + 0.1)
    box("Metal2", -OUTER - 0.1, LOWER - 0.145, -OUTER + 0.1, UPPER + 0.1)
    via(-OUTER, LOWER)

    # matched switches share S on the axis: cl | gl | S | gd | cd
    sheet.place(cell, pmos, -0.72, Y_SWITCH)
    sheet.place(cell, pmos, -0.15, Y_SWITCH)
    for side in (-1, 1):
        gate_contact(side * 0.285, GATE_BAND, 0.26)
        box("GatPoly", side * 0.285 - 0.065, GATE_BAND, side * 0.285 + 0.065, Y_SWITCH)

    # S on Metal2 up the axis
    box("Metal1", -0.175, Y_SWITCH + 0.02, 0.175, Y_SWITCH + 0.28)
    box("Via1", -0.095, Y_SWITCH + 0.055, 0.095, Y_SWITCH + 0.245)
    box("Metal2", -0.1, Y_SWITCH + 0.005, 0.1, TOP - 0.2)
    sheet.port(cell, "Metal2", "S", -0.1, TOP - 0.2, 0.1, TOP)

    # cascodes turned so their sources face the switch drains; xmcd is xmcl mirrored
    sheet.place(cell, cascode, -0.6, Y_CASCODE, rotation=1)
    sheet.place(cell, cascode, 0.6, Y_CASCODE, rotation=1, mirror=True)
    for side in (-1, 1):
        box("Metal1", side * 0.49, Y_SWITCH + 0.02, side * 0.65, Y_CASCODE + 0.23)

    # one poly bar joins both cascode gates, contacted on the axis
    box("GatPoly", -0.42, Y_CASCODE + 0.69, 0.42, Y_CASCODE + 0.99)
    box("Cont", -0.08, Y_CASCODE + 0.76, 0.08, Y_CASCODE + 0.92)
    box("Metal1", -0.08, Y_CASCODE + 0.71, 0.08, TOP - 0.2)
    sheet.port(cell, "Metal1", "VCASC", -0.08, TOP - 0.5, 0.08, TOP - 0.2)

    # drains: PL at the load cascode, VSS down the right edge for the dump
    # cascode; both nets are held, so this strap is left unmirrored
    drain = (Y_CASCODE + 1.45, Y_CASCODE + 1.61)
    sheet.port(cell, "Metal1", "PL", -1.6, drain[0], -0.6, drain[1])
    box("Metal1", 0.6, drain[0], 3.8, drain[1])
    strap_x = 3.8
    via(strap_x, sum(drain) / 2)
    box("Metal2", strap_x - 0.1, Y_PTAP + 0.245, strap_x + 0.1, sum(drain) / 2 + 0.145)
    via(strap_x, Y_PTAP + 0.39)
    return cell
