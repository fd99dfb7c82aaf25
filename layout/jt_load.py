from common import UM

# 1235 um of rhigh in 20 serial segments of 61.75 um, with one dummy segment at
# each end of the row so that every active segment sees the same neighbours
SEGMENTS = 20
SEGMENT_L = 61.75
PITCH = 1.4


def draw(sheet):
    cell = sheet.layout.create_cell("jt_load")

    # active chain, its first segment at x = PITCH
    chain = sheet.device("rhigh", w="0.5u", l=f"{SEGMENT_L}u", b="0", NumberOfSegments=SEGMENTS,
                         SegmentConnection="Serial", SegmentSpacing=f"{PITCH}u")
    sheet.place(cell, chain, PITCH, 0)

    # dummies, both ends on VSS
    dummy = sheet.device("rhigh", w="0.5u", l=f"{SEGMENT_L}u", b="0")
    for x in (0, PITCH * (SEGMENTS + 1)):
        sheet.place(cell, dummy, x, 0)

    # segment ends sit at y = -0.41 to -0.15 and SEGMENT_L + 0.15 to + 0.41
    bottom, top = (-0.41, -0.15), (SEGMENT_L + 0.15, SEGMENT_L + 0.41)
    last = PITCH * SEGMENTS

    # substrate ties under the row, one row of ptap across the whole width
    width = PITCH * (SEGMENTS + 1) + 0.5
    tap = sheet.device("ptap1", w=f"{width}u", l="0.78u")
    sheet.place(cell, tap, 0, -3.0)

    # dummies tied to VSS, at both ends
    for x in (0, PITCH * (SEGMENTS + 1)):
        sheet.box(cell, "Metal1", x + 0.02, -2.3, x + 0.48, bottom[1])
        sheet.box(cell, "Metal1", x + 0.02, top[0], x + 0.48, top[1])
        sheet.box(cell, "Metal1", x + 0.02, top[0], x + 0.48, top[1])
    for x in (0, PITCH * (SEGMENTS + 1)):
        sheet.box(cell, "Metal1", x + 0.02, top[0], x + 0.48, top[1] + 1.0)
    sheet.box(cell, "Metal1", 0.02, top[1] + 0.6, PITCH * (SEGMENTS + 1) + 0.48, top[1] + 1.0)

    # chain ends: P at the first segment, VSS at the last
    sheet.box(cell, "Metal1", last + 0.02, -2.3, last + 0.48, bottom[1])
    sheet.port(cell, "Metal1", "P", PITCH + 0.02, -2.0, PITCH + 0.48, bottom[1])
    sheet.port(cell, "Metal1", "VSS", -0.5, -3.0, width, -2.22)
    return cell
