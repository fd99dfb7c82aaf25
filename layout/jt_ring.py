import pya

from common import UM

# layers beyond common.LAYERS, for the timing capacitors
UPPER = {
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "Metal4": (50, 0),
}

# the five ring stages are columns at one pitch, drawn by one function with the
# same devices, wires and capacitor, so that their delays match
STAGES = 5
PITCH = 3.6
X0 = 3.0

# starving units, one column each
UNIT_PITCH = 0.9
STAGE_UNITS = 2
UNITS_FIRST = 4
UNITS_SECOND = 16

# rows, bottom to top
Y_LONG_N = 0.0
Y_ENABLE = 11.0
Y_SWITCH_N = 12.2
Y_WELL = 13.65
Y_SWITCH_P = 14.0
Y_LONG_P = 15.4
Y_NTAP = 17.9
Y_PTAP = -1.3

# wiring heights
Y_JOG = (13.3, 13.56)
Y_HOP = 13.43
Y_RETURN = 14.9
Y_TAP = 12.3
Y_LADDER_N = (3.0, 3.3)
Y_LADDER_P = (16.1, 16.4)

# timing capacitor of a stage, relative to the stage's column
MIM_X, MIM_Y, MIM_SIZE = 0.12, 11.0, 1.22
VIA_TOP = (0.73, 13.43)


def draw(sheet):
    cell = sheet.layout.create_cell("jt_ring")

    def box(layer, x1, y1, x2, y2):
        if layer in UPPER:
            number, datatype = UPPER[layer]
            cell.shapes(sheet.layout.layer(number, datatype)).insert(
                pya.Box(round(min(x1, x2) * UM), round(min(y1, y2) * UM),
                        round(max(x1, x2) * UM), round(max(y1, y2) * UM)))
        else:
            sheet.box(cell, layer, x1, y1, x2, y2)

    devices = {}

    def device(kind, w, l):
        key = (kind, w, l)
        if key not in devices:
            devices[key] = sheet.device(kind, w=f"{w}u", l=f"{l}u")
        return devices[key]

    def column(kind, w, l, x, y):
        """A MOS turned a quarter so that its channel runs up the column, Activ from x to x + 0.3.
        Returns its lower and upper contact pads and its gate."""
        child = device(kind, w, l)
        transform = sheet.place(cell, child, x + 0.3, y, rotation=1)
        pads = sorted(set(sheet.shapes_of(child, "Metal1", transform)), key=lambda b: b[1])
        gate = sheet.shapes_of(child, "GatPoly", transform)[0]
        return pads[0], pads[-1], gate

    poly_contact = sheet.device("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
    via1 = sheet.device("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)
    via_top = sheet.device("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=1, vn_rows=1)
    via_m5 = sheet.device("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=1, vn_rows=1)

    mim = sheet.device("cmim", w=f"{MIM_SIZE}u", l=f"{MIM_SIZE}u")

    def strap(x, y1, y2):
        box("Metal1", x + 0.02, y1, x + 0.28, y2)

    def gate_input(x, gates, y_contact=13.5):
        """Gates of a switch pair joined on poly at the column's left, one contact."""
        for gate in gates:
            box("GatPoly", x - 0.68, gate[1], x - 0.05, gate[1] + 0.13)
        box("GatPoly", x - 0.68, gates[0][1], x - 0.52, gates[-1][1] + 0.13)
        sheet.place(cell, poly_contact, x - 0.6, y_contact)

    def pads(x, y, layers):
        # the via stack's own pads are under the 0.144 um2 minimum area of Metal2 to Metal4
        for layer in layers:
            box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def to_vss(x, pad):
        strap(x, Y_PTAP + 0.6, pad[3])

    def to_vdd(x, pad):
        strap(x, pad[1], Y_NTAP + 0.3)

    # ring stages
    def stage(index):
        x = X0 + index * PITCH
        switch_n = column("nmos", 0.15, 0.13, x, Y_SWITCH_N)
        switch_p = column("pmos", 0.15, 0.13, x, Y_SWITCH_P)

        # starving devices, two unit columns a side joined at their inner pads
        units_n = [column("nmos", 0.15, 10, x + k * UNIT_PITCH, Y_LONG_N) for k in range(STAGE_UNITS)]
        units_p = [column("pmos", 0.3, 1, x + k * UNIT_PITCH, Y_LONG_P) for k in range(STAGE_UNITS)]
        right = x + (STAGE_UNITS - 1) * UNIT_PITCH + 0.3
        for k in range(STAGE_UNITS):
            to_vss(x + k * UNIT_PITCH, units_n[k][0])
            to_vdd(x + k * UNIT_PITCH, units_p[k][1])
        low_n, long_p = units_n[0], units_p[0]
        box("Metal1", x, low_n[1][1], right, low_n[1][3])
        box("Metal1", x, long_p[0][1], right, long_p[0][3])

        if index > 0:
            strap(x, low_n[1][1], switch_n[0][3])
        strap(x, switch_n[1][1], switch_p[0][3])
        strap(x, switch_p[1][1], long_p[0][3])

        # output one pitch to the right on Metal2, into the next stage's input contact
        gate_input(x, [switch_n[2], switch_p[2]])
        box("Metal1", x - 0.73, 12.95, x - 0.47, 13.58)
        sheet.place(cell, via1, x - 0.6, Y_HOP)
        box("Metal1", x + 0.02, Y_JOG[0], x + 0.86, Y_JOG[1])
        box("Metal2", x + 0.6, Y_HOP - 0.1, x + PITCH - 0.5, Y_HOP + 0.1)

        # timing capacitor: bottom plate on the shared Metal5 VSS strip, top
        # plate widened to the TopMetal1 minimum and taken down at the hop's start,
        # which keeps the node's wiring short
        sheet.place(cell, mim, x + MIM_X, MIM_Y)
        sheet.place(cell, via_top, x + VIA_TOP[0], VIA_TOP[1])
        pads(x + VIA_TOP[0], VIA_TOP[1], ("Metal3", "Metal4"))
        box("TopMetal1", x + VIA_TOP[0] - 0.82, MIM_Y - 0.02, x + VIA_TOP[0] + 0.82, VIA_TOP[1] + 0.82)
        return x, low_n, switch_n, switch_p

    columns = [stage(index) for index in range(STAGES)]

    # enable devices of stage 0: a series nmos in the row left free in every
    # stage, and a pmos beside the switch pmos
    x, low_n, switch_n, switch_p = columns[0]
    enable_n = column("nmos", 0.15, 0.13, x, Y_ENABLE)
    strap(x, low_n[1][1], enable_n[0][3])
    strap(x, enable_n[1][1], switch_n[0][3])
    enable_p = column("pmos", 0.15, 0.13, x + 1.2, Y_SWITCH_P)
    box("Metal1", x + 0.02, enable_p[0][1], x + 1.48, enable_p[0][3])
    box("Metal1", x + 0.02, enable_p[1][1], x + 1.48, enable_p[1][3])
    for gate in (enable_n[2], enable_p[2]):
        y = (gate[1] + gate[3]) / 2
        box("GatPoly", gate[2] - 0.05, y - 0.065, x + 2.05, y + 0.065)
        sheet.place(cell, poly_contact, x + 1.9, y)
    box("Metal1", x + 1.77, enable_n[2][1] - 0.1, x + 2.03, enable_p[2][3] + 0.1)
    sheet.port(cell, "Metal1", "EN", x + 1.77, 12.4, x + 2.03, 13.4)

    # return from stage 4 to stage 0 over the p rows, clear of the Metal5 strip;
    # n4 alone carries this wire
    x_turn = X0 + (STAGES - 1) * PITCH + PITCH - 0.6
    box("Metal2", x_turn - 0.1, Y_HOP - 0.1, x_turn + 0.1, Y_RETURN + 0.1)
    box("Metal2", X0 - 0.7, Y_RETURN - 0.1, x_turn + 0.1, Y_RETURN + 0.1)
    box("Metal2", X0 - 0.7, Y_HOP - 0.1, X0 - 0.5, Y_RETURN + 0.1)
    x_end = x_turn + 1.8

    # shared bottom plate, tied down to VSS at the left
    box("Metal5", X0 - 2.5, MIM_Y - 0.6, X0 + (STAGES - 1) * PITCH + MIM_X + MIM_SIZE + 0.6, MIM_Y + MIM_SIZE + 0.6)
    sheet.place(cell, via_m5, X0 - 2.07, MIM_Y + 0.6)
    pads(X0 - 2.07, MIM_Y + 0.6, ("Metal2", "Metal3", "Metal4"))
    box("Metal1", X0 - 2.2, Y_PTAP + 0.6, X0 - 1.94, MIM_Y + 0.71)

    # sharpener: one switch pair over its own starving units; the fingers of the
    # schematic's ng=4 and ng=16 devices are the ring's unit devices, one a column,
    # so their ratio to the ring's units holds (LVS merges them back)
    def taper(x, units, switch_p_width):
        switch_n = column("nmos", 0.15, 0.13, x, Y_SWITCH_N)
        switch_p = column("pmos", switch_p_width, 0.13, x, Y_SWITCH_P)
        units_n = [column("nmos", 0.15, 10, x + k * UNIT_PITCH, Y_LONG_N) for k in range(units)]
        units_p = [column("pmos", 0.3, 1, x + k * UNIT_PITCH, Y_LONG_P) for k in range(units)]
        right = x + (units - 1) * UNIT_PITCH + 0.3
        for k in range(units):
            to_vss(x + k * UNIT_PITCH, units_n[k][0])
            to_vdd(x + k * UNIT_PITCH, units_p[k][1])
        top = units_n[0][1]
        box("Metal1", x, top[1] - 0.05, right, top[3] + 0.05)
        strap(x, top[1] - 0.05, switch_n[0][3])
        strap(x, switch_n[1][1], switch_p[0][3])
        bottom = units_p[0][0]
        box("Metal1", x, bottom[1] - 0.05, right, bottom[3] + 0.05)
        strap(x, switch_p[1][1], bottom[3] + 0.05)
        gate_input(x, [switch_n[2], switch_p[2]])
        return right

    x_first = x_end
    x_second = x_first + UNITS_FIRST * UNIT_PITCH + 0.7
    taper(x_first, UNITS_FIRST, 0.3)

    # sharpener input taken from n2 at stage 3's input, under the hops
    x_tap = X0 + 3 * PITCH - 0.6
    sheet.place(cell, via1, x_first - 0.6, Y_HOP)
    box("Metal1", x_first - 0.73, 12.95, x_first - 0.47, 13.58)
    box("Metal2", x_tap - 0.1, Y_TAP - 0.1, x_tap + 0.1, Y_HOP + 0.1)
    box("Metal2", x_tap - 0.1, Y_TAP - 0.1, x_first - 0.5, Y_TAP + 0.1)
    box("Metal2", x_first - 0.7, Y_TAP - 0.1, x_first - 0.5, Y_HOP + 0.1)
    right = taper(x_second, UNITS_SECOND, 0.15)
    x_driver = right + 1.2

    # stage outputs to the next input, on Metal1 between the switch rows
    box("Metal1", x_first + 0.02, Y_JOG[0], x_second - 0.47, Y_JOG[1])
    box("Metal1", x_second + 0.02, Y_JOG[0], x_driver - 0.47, Y_JOG[1])
    box("Metal1", x_second - 0.73, Y_JOG[0], x_second - 0.47, 13.58)
    box("Metal1", x_driver - 0.73, Y_JOG[0], x_driver - 0.47, 13.58)

    # clock driver
    driver_n = column("nmos", 0.15, 0.35, x_driver, Y_SWITCH_N)
    driver_p = column("pmos", 0.15, 0.25, x_driver, Y_SWITCH_P)
    to_vss(x_driver, driver_n[0])
    to_vdd(x_driver, driver_p[1])
    strap(x_driver, driver_n[1][1], driver_p[0][3])
    gate_input(x_driver, [driver_n[2], driver_p[2]])
    box("Metal1", x_driver + 0.02, Y_JOG[0], x_driver + 1.3, Y_JOG[1] + 0.2)
    sheet.port(cell, "Metal1", "CLK", x_driver + 0.9, Y_JOG[0], x_driver + 1.3, Y_JOG[1] + 0.2)

    # starving gates: one poly ladder a row across every unit, contacted at the left
    x_last = right - 0.3
    box("GatPoly", X0 - 1.0, Y_LADDER_N[0], x_last + 0.405, Y_LADDER_N[1])
    box("GatPoly", X0 - 1.0, Y_LADDER_P[0], x_last + 0.48, Y_LADDER_P[1])
    for name, (y1, y2) in (("VRN", Y_LADDER_N), ("VRP", Y_LADDER_P)):
        sheet.place(cell, poly_contact, X0 - 0.85, (y1 + y2) / 2)
        sheet.port(cell, "Metal1", name, X0 - 1.0, y1 - 0.1, X0 - 0.7, y2 + 0.1)

    # substrate ties under the n rows, n-well ties over the p rows
    x_left, x_right = X0 - 2.6, x_driver + 1.6
    sheet.place(cell, sheet.device("ptap1", w=f"{x_right - x_left:.2f}u", l="0.78u"), x_left, Y_PTAP)
    sheet.place(cell, sheet.device("ntap1", w=f"{x_right - x_left:.2f}u", l="1u"), x_left, Y_NTAP)
    box("NWell", x_left - 0.3, Y_WELL, x_right + 0.3, Y_NTAP + 1.24)

    # one pSD over both p rows; the devices' own pSD leave gaps under 0.31 um between rows
    box("pSD", X0 - 0.5, Y_SWITCH_P - 0.18, x_driver + 0.6, Y_LONG_P + 1.86)
    sheet.port(cell, "Metal1", "VSS", x_left + 0.2, Y_PTAP + 0.1, x_left + 2.0, Y_PTAP + 0.68)
    sheet.port(cell, "Metal1", "VDD", x_left + 0.2, Y_NTAP + 0.1, x_left + 2.0, Y_NTAP + 0.9)
    return cell
