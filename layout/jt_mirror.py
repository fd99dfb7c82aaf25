# mirror fingers, 2u x 40u each, in a column of rows 2.7 um apart
FINGER_W = 2.0
FINGER_L = 40.0
ROW_PITCH = 2.7

# cell rows, bottom up
PTAP_Y = 0.0
NMOS_Y = 2.0
NTAP_LOW_Y = 3.6
XMB_Y = 5.4
XM3_Y = 6.7
COLUMN_Y = 8.4
NTAP_TOP_Y = 24.8

# the column holds dummy, A, B, B, A, dummy, with A = xm1 and B = xm2 (common centroid)
PATTERN = "DABBAD"

# vertical lines right of the column
X1_LINE = 41.6
IREF_LINE = 52.15
VSS_LINE = 45.435
VCASC_LINE = 47.34

WIDTH = 70.74


def via1(sheet, cell, x, y):
    sheet.box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    sheet.box(cell, "Metal1", x - 0.155, y - 0.145, x + 0.155, y + 0.145)
    sheet.box(cell, "Metal2", x - 0.155, y - 0.145, x + 0.155, y + 0.145)


def gate_contacts(sheet, cell, xs, y):
    """One row of contacts on poly at height y, with the Metal1 over them."""
    for x in xs:
        sheet.box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    sheet.box(cell, "Metal1", min(xs) - 0.13, y - 0.08, max(xs) + 0.13, y + 0.08)


def draw(sheet):
    cell = sheet.layout.create_cell("jt_mirror")

    # mirror column
    finger = sheet.device("pmos", w=f"{FINGER_W}u", l=f"{FINGER_L}u")
    rows = [COLUMN_Y + ROW_PITCH * i for i in range(len(PATTERN))]
    for y in rows:
        sheet.place(cell, finger, 0, y)
    a_rows = [i for i, kind in enumerate(PATTERN) if kind == "A"]
    b_rows = [i for i, kind in enumerate(PATTERN) if kind == "B"]
    right = 40.45

    # one pSD over the column, since the fingers' own are closer than pSD.b
    sheet.box(cell, "pSD", -0.18, rows[0] - 0.3, FINGER_L + 0.86, rows[-1] + FINGER_W + 0.3)

    # one poly sheet over the gates of A and B, contacted in the gaps between them
    poly_x1, poly_x2 = 0.34, 40.34
    sheet.box(cell, "GatPoly", poly_x1, rows[1] - 0.18, poly_x2, rows[4] + FINGER_W + 0.18)
    contacts = [36.5 + 0.5 * k for k in range(8)]
    gaps = [rows[i] + FINGER_W + (ROW_PITCH - FINGER_W) / 2 for i in (1, 2, 3)]
    for y in gaps:
        gate_contacts(sheet, cell, contacts, y)

    # dummies tied to VDD: gate contacted on the outer side, drain strapped to the rail
    for y, side in ((rows[0], -1), (rows[5] + FINGER_W, 1)):
        strip = y + side * 0.22
        sheet.box(cell, "GatPoly", poly_x1, y, poly_x2, y + side * 0.37)
        xs = [1.0 + 0.5 * k for k in range(78)]
        for x in xs:
            sheet.box(cell, "Cont", x - 0.08, strip - 0.08, x + 0.08, strip + 0.08)
        sheet.box(cell, "Metal1", 0.07, strip - 0.08, right + 0.16, strip + 0.08)
        sheet.box(cell, "Metal1", right, y, right + 0.16, strip)

    # A drains to x1 on Metal2
    for i in a_rows:
        sheet.box(cell, "Metal1", right, rows[i] + 0.7, X1_LINE + 0.155, rows[i] + 1.3)
        via1(sheet, cell, X1_LINE, rows[i] + 1.0)
    sheet.box(cell, "Metal2", X1_LINE - 0.15, 9.95, X1_LINE + 0.15, rows[a_rows[-1]] + 1.145)

    # B drains joined across their gap, out to S
    sheet.box(cell, "Metal1", right, rows[b_rows[0]], right + 0.16, rows[b_rows[1]] + FINGER_W)
    sheet.box(cell, "Metal1", right, rows[b_rows[0]] + 1.0, 43.1, rows[b_rows[1]] + 1.0)
    via1(sheet, cell, 42.8, gaps[1])
    sheet.port(cell, "Metal2", "S", 42.4, gaps[1] - 0.6, 43.2, gaps[1] + 0.6)

    # gate strips of the A-B gaps run out to the IREF line
    for y in (gaps[0], gaps[2]):
        sheet.box(cell, "Metal1", contacts[-1], y - 0.08, IREF_LINE + 0.15, y + 0.08)
    sheet.box(cell, "Metal1", IREF_LINE - 0.15, XM3_Y + 0.5 + 0.14, IREF_LINE + 0.15, gaps[2] + 0.08)
    sheet.port(cell, "Metal1", "IREF", IREF_LINE - 0.15, 11.0, IREF_LINE + 0.15, 12.0)

    # xm3 and xmb are contacted at one end of their gates only, as the poly carries no current

    # cascode bias source xm3, gate on IREF from its top side
    xm3 = sheet.device("pmos", w="0.5u", l="70u")
    sheet.place(cell, xm3, 0, XM3_Y)
    top = XM3_Y + 0.5
    sheet.box(cell, "GatPoly", 51.2, top, 53.1, top + 0.37)
    gate_contacts(sheet, cell, [51.6, 52.15, 52.7], top + 0.22)

    # VCASC diode xmb, gate strip on its top side joined to its drain
    xmb = sheet.device("pmos", w="0.15u", l="50u")
    sheet.place(cell, xmb, 0, XMB_Y)
    top = XMB_Y + 0.3
    sheet.box(cell, "GatPoly", 47.0, top, 50.37, top + 0.37)
    gate_contacts(sheet, cell, [48.2 + 0.5 * k for k in range(4)], top + 0.22)
    sheet.box(cell, "Metal1", 47.0, top + 0.14, 50.67, top + 0.30)
    sheet.box(cell, "Metal1", 50.51, XMB_Y + 0.02, 50.67, top + 0.30)
    via1(sheet, cell, VCASC_LINE, top + 0.22)

    # reference branch beside the column: xmdum (copy of the switch), then xmc (copy of the cascode)
    dum_x, dum_y = 45.0, 9.95
    xmdum = sheet.device("pmos", w="0.15u", l="0.13u")
    sheet.place(cell, xmdum, dum_x, dum_y)
    xmc_x, xmc_y = 46.5, 9.6
    xmc = sheet.device("pmos", w="1u", l="1u")
    sheet.place(cell, xmc, xmc_x, xmc_y)
    sheet.box(cell, "pSD", dum_x - 0.18, xmc_y - 0.3, xmc_x + 1.86, xmc_y + 1.3)

    # x1 over to xmdum
    sheet.box(cell, "Metal2", X1_LINE - 0.15, 9.95, 45.13, 10.25)
    sheet.box(cell, "Metal1", 44.8, dum_y + 0.02, dum_x + 0.23, dum_y + 0.28)
    via1(sheet, cell, 44.98, dum_y + 0.15)

    # x2 between them
    sheet.box(cell, "Metal1", dum_x + 0.64, dum_y + 0.02, xmc_x + 0.23, dum_y + 0.28)

    # xmc drain to IREF
    sheet.box(cell, "Metal1", xmc_x + 1.45, 9.9, IREF_LINE + 0.15, 10.3)

    # xmdum gate to VSS, pad below it
    sheet.box(cell, "GatPoly", dum_x + 0.285, dum_y - 0.42, dum_x + 0.585, dum_y - 0.08)
    sheet.box(cell, "Cont", VSS_LINE - 0.08, dum_y - 0.35, VSS_LINE + 0.08, dum_y - 0.19)
    sheet.box(cell, "Metal1", VSS_LINE - 0.155, 9.05, VSS_LINE + 0.155, dum_y - 0.19)
    via1(sheet, cell, VSS_LINE, 9.25)

    # xmc gate to VCASC, pad below it
    sheet.box(cell, "GatPoly", xmc_x + 0.34, xmc_y - 0.37, xmc_x + 1.34, xmc_y)
    sheet.box(cell, "Cont", VCASC_LINE - 0.08, xmc_y - 0.30, VCASC_LINE + 0.08, xmc_y - 0.14)
    sheet.box(cell, "Metal1", VCASC_LINE - 0.155, 8.75, VCASC_LINE + 0.155, xmc_y - 0.14)
    via1(sheet, cell, VCASC_LINE, 8.95)

    # nmos pair below the n-well: xmn2 drives VCASC, xmn1 is the nb diode
    nmos = sheet.device("nmos", w="0.5u", l="2u")
    xmn2_x, xmn1_x = 47.5, 54.0
    sheet.place(cell, nmos, xmn2_x, NMOS_Y)
    sheet.place(cell, nmos, xmn1_x, NMOS_Y)
    top = NMOS_Y + 0.5
    for x in (xmn2_x, xmn1_x):
        sheet.box(cell, "GatPoly", x + 0.34, top, x + 2.34, top + 0.41)
        for k in range(3):
            cx = x + 0.84 + 0.5 * k
            sheet.box(cell, "Cont", cx - 0.08, top + 0.18, cx + 0.08, top + 0.34)

    # nb: gates of both, drain of xmn1, drain of xm3
    sheet.box(cell, "Metal1", xmn2_x + 0.71, top + 0.18, WIDTH - 0.13, top + 0.34)
    sheet.box(cell, "Metal1", xmn1_x + 2.45, NMOS_Y, xmn1_x + 2.61, top + 0.34)
    sheet.box(cell, "Metal1", WIDTH - 0.29, top + 0.18, WIDTH - 0.13, XM3_Y + 0.5)

    # sources to the substrate tie row
    for x in (xmn2_x + 2.45, xmn1_x + 0.07):
        sheet.box(cell, "Metal1", x, PTAP_Y + 0.5, x + 0.16, NMOS_Y + 0.5)

    # xmn2 drain to VCASC
    sheet.box(cell, "Metal1", VCASC_LINE - 0.24, NMOS_Y, xmn2_x + 0.23, NMOS_Y + 0.5)
    via1(sheet, cell, VCASC_LINE, NMOS_Y + 0.25)
    sheet.box(cell, "Metal2", VCASC_LINE - 0.15, NMOS_Y + 0.1, VCASC_LINE + 0.15, 9.1)
    sheet.port(cell, "Metal2", "VCASC", VCASC_LINE - 0.15, 3.5, VCASC_LINE + 0.15, 4.5)

    # VSS line up to xmdum's gate
    via1(sheet, cell, VSS_LINE, PTAP_Y + 0.39)
    sheet.box(cell, "Metal2", VSS_LINE - 0.15, PTAP_Y + 0.25, VSS_LINE + 0.15, 9.4)

    # substrate ties by the nmos pair, across the whole width
    ptap = sheet.device("ptap1", w=f"{WIDTH + 0.6}u", l="0.78u")
    sheet.place(cell, ptap, -0.6, PTAP_Y)
    sheet.port(cell, "Metal1", "VSS", 1.0, PTAP_Y + 0.14, 10.0, PTAP_Y + 0.64)

    # n-well ties, above the column and under the xmb row, 1 um wide for NBL.a
    low = sheet.device("ntap1", w="44u", l="1u")
    sheet.place(cell, low, 0, NTAP_LOW_Y)
    high = sheet.device("ntap1", w=f"{WIDTH}u", l="1u")
    sheet.place(cell, high, 0, NTAP_TOP_Y)
    sheet.port(cell, "Metal1", "VDD", 1.0, NTAP_TOP_Y + 0.1, 10.0, NTAP_TOP_Y + 0.9)

    # VDD rail along the left edge: every source, both dummies, both tie rows
    sheet.box(cell, "Metal1", -0.6, NTAP_LOW_Y + 0.03, 0.23, NTAP_TOP_Y + 0.97)

    # one n-well over every pmos
    sheet.box(cell, "NWell", -1.0, NTAP_LOW_Y - 0.24, WIDTH + 0.31, NTAP_TOP_Y + 1.24)
    return cell
