"""The first integrator's capacitor array and its switches, written as build/layout/cdac1.gds."""

import sys
from pathlib import Path

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LABEL, PIN = 5, 16

# ARRAY
CAP = 6.92             # capm side, w = l of the schematic
PLATE = CAP + 2 * 0.6  # bottom plate, wide enough for a via2 outside the capm
PITCH_X = 10.0         # four switch groups under each column
LINE = 0.3             # summing-side line width
LINE_SPACE = 1.6       # topp to topn, wide to keep the summing nodes apart
CLEARANCE = 0.5        # line to plate edge
PITCH_Y = PLATE + 2 * (CLEARANCE + LINE) + LINE_SPACE
STRIP = 0.4            # top-plate strip over one via3 column, narrow to keep the summing nodes light
WIRE = 0.3             # bottom-plate wire width
ROWS = COLUMNS = 4
ARRAY_BASE = 12.8      # lower edge of the bottom dummy row

# SWITCH ROW
GROUP = PITCH_X / ROWS  # one group of four switches under each bottom-plate wire
TOP_SWITCH_X = 8.0      # top-plate switches, this far outside the core, clear of the groups

# Each wire sits under its column's plates, one for each row, straight above its group.
WIRE_OFFSETS = tuple(GROUP * (row + 0.5) - PITCH_X / 2 for row in range(ROWS))

# DRAWING
cell = gdstk.Cell("cdac1")


def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((grid(x0), grid(y0)), (grid(x1), grid(y1)), layer=layer[0], datatype=layer[1]))


def label(layer, text, x0, y0, x1, y1):
    box((layer[0], PIN), x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (grid((x0 + x1) / 2), grid((y0 + y1) / 2)), layer=layer[0], texttype=LABEL))


def cuts(layer, x0, y0, x1, y1, size, space):
    """An array of square cuts centred in a box."""
    columns = max(1, int((x1 - x0 + space) // (size + space)))
    rows = max(1, int((y1 - y0 + space) // (size + space)))
    left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            box(layer, x, y, x + size, y + size)


def licons(x0, y0, x1, y1):
    cuts(LICON, x0, y0, x1, y1, 0.17, 0.17)


def mcons(x0, y0, x1, y1):
    cuts(MCON, x0, y0, x1, y1, 0.17, 0.19)


def li_to_met1(x, y):
    """mcon centred on (x, y), with a small met1 pad."""
    box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(MET1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def poly_contact(x, y, text=None):
    """Poly pad with licon, li and mcon at (x, y); the met1 pad carries the label."""
    box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(MET1, x - 0.145, y - 0.185, x + 0.145, y + 0.185)
    if text:
        label(MET1, text, x - 0.145, y - 0.185, x + 0.145, y + 0.185)


def via_stack(x, y, top, mcon=True):
    """li up to metal `top` (2, 3 or 4) at (x, y)."""
    if mcon:
        box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(MET1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(MET2, x - 0.16, y - 0.185, x + 0.16, y + 0.185)
    if top >= 3:
        box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if top >= 4:
        box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# SWITCH ROW LEVELS
PH1_RAIL = (0.10, 0.50)
VCMI_RAIL = (0.70, 1.10)
VSS_RAIL = (1.30, 1.80)
VREFN_RAIL = (1.96, 2.26)
N_BOTTOM = 3.05
N_TOP = N_BOTTOM + 1.0           # nfet w = 1
PH1D_BUS = (N_TOP + 0.34, N_TOP + 0.64)
VINN_RAIL = (N_TOP + 0.30, N_TOP + 0.60)
VINP_RAIL = (N_TOP + 0.80, N_TOP + 1.10)
P_BOTTOM = N_TOP + 1.5
P_TOP = P_BOTTOM + 2.0           # pfet w = 2
PH1DB_BUS = (P_BOTTOM - 0.64, P_BOTTOM - 0.34)
NWELL_BOTTOM = N_TOP + 0.5
VREFP_RAIL = (P_TOP + 0.74, P_TOP + 1.04)
VDD_RAIL = (P_TOP + 1.20, P_TOP + 1.70)
NWELL_TOP = VDD_RAIL[1] + 0.18
PH2_RAIL = (10.40, 10.80)
TOP_SWITCH = (2.15, 10.15)       # w = 8

GROUP_SPAN = (-0.5, COLUMNS * PITCH_X + 0.5)
LEFT_SWITCH = -TOP_SWITCH_X
RIGHT_SWITCH = COLUMNS * PITCH_X + TOP_SWITCH_X
ROW_SPAN = (LEFT_SWITCH - 2.0, RIGHT_SWITCH + 2.0)


def rails():
    for rail in (PH1_RAIL, VCMI_RAIL, VSS_RAIL, PH2_RAIL):
        box(MET1, ROW_SPAN[0], rail[0], ROW_SPAN[1], rail[1])
    for rail in (VREFN_RAIL, VINN_RAIL, VINP_RAIL, VREFP_RAIL, VDD_RAIL):
        box(MET1, GROUP_SPAN[0], rail[0], GROUP_SPAN[1], rail[1])
    for text, rail in (("ph1", PH1_RAIL), ("vcmi", VCMI_RAIL), ("vss", VSS_RAIL), ("ph2", PH2_RAIL),
                       ("vrefn", VREFN_RAIL), ("vinn", VINN_RAIL), ("vinp", VINP_RAIL), ("vrefp", VREFP_RAIL),
                       ("vdd", VDD_RAIL)):
        x = GROUP_SPAN[1] - 0.5
        label(MET1, text, x - 0.2, rail[0], x + 0.2, rail[1])

    # substrate and n-well taps under the rails
    box(TAP, GROUP_SPAN[0], VSS_RAIL[0], GROUP_SPAN[1], VSS_RAIL[1])
    box(PSDM, GROUP_SPAN[0] - 0.125, VSS_RAIL[0] - 0.125, GROUP_SPAN[1] + 0.125, VSS_RAIL[1] + 0.125)
    box(TAP, GROUP_SPAN[0], VDD_RAIL[0], GROUP_SPAN[1], VDD_RAIL[1])
    box(NSDM, GROUP_SPAN[0] - 0.125, VDD_RAIL[0] - 0.125, GROUP_SPAN[1] + 0.125, VDD_RAIL[1] + 0.125)
    box(NWELL, GROUP_SPAN[0] - 0.3, NWELL_BOTTOM, GROUP_SPAN[1] + 0.3, NWELL_TOP)
    for rail in (VSS_RAIL, VDD_RAIL):
        licons(GROUP_SPAN[0] + 0.1, rail[0] + 0.12, GROUP_SPAN[1] - 0.1, rail[1] - 0.12)
        box(LI, GROUP_SPAN[0], rail[0] + 0.04, GROUP_SPAN[1], rail[1] - 0.04)
        mcons(GROUP_SPAN[0] + 0.1, rail[0] + 0.12, GROUP_SPAN[1] - 0.1, rail[1] - 0.12)

    # shared gates on poly, contacted at the left end
    for text, bus in (("ph1d", PH1D_BUS), ("ph1db", PH1DB_BUS)):
        box(POLY, GROUP_SPAN[0] - 0.9, bus[0], GROUP_SPAN[1], bus[1])
        x, y = GROUP_SPAN[0] - 0.715, (bus[0] + bus[1]) / 2
        box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box(LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)
        box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box(MET1, x - 0.145, bus[0], x + 0.145, bus[1])
        label(MET1, text, x - 0.145, bus[0], x + 0.145, bus[1])
    box(NPC, GROUP_SPAN[0] - 0.9, PH1D_BUS[0] - 0.035, GROUP_SPAN[0] - 0.53, PH1DB_BUS[1] + 0.035)


def switch_group(x, gate_p, gate_n, vin):
    """XMrp and XMip share a pdiff, XMrn and XMin an ndiff; the bottom plate is the middle of both."""
    # pfets: vrefp | gp | bot | ph1db | vin
    box(DIFF, x - 0.775, P_BOTTOM, x + 0.775, P_TOP)
    box(POLY, x - 0.49, P_BOTTOM - 0.13, x - 0.14, P_TOP + 0.13)
    box(POLY, x + 0.14, PH1DB_BUS[1] - 0.01, x + 0.49, P_TOP + 0.13)
    # nfets: vrefn | gn | bot | ph1d | vin
    box(DIFF, x - 0.775, N_BOTTOM, x + 0.775, N_TOP)
    box(POLY, x - 0.29, N_BOTTOM - 0.13, x - 0.14, N_TOP + 0.13)
    box(POLY, x + 0.14, N_BOTTOM - 0.13, x + 0.29, PH1D_BUS[0] + 0.01)
    for bottom, top in ((P_BOTTOM, P_TOP), (N_BOTTOM, N_TOP)):
        for middle in (-0.63, 0.0, 0.63):
            licons(x + middle - 0.085, bottom + 0.06, x + middle + 0.085, top - 0.06)

    # source and drain columns on li
    box(LI, x - 0.085, N_BOTTOM - 0.03, x + 0.085, P_TOP + 0.03)
    box(LI, x + 0.545, N_BOTTOM - 0.03, x + 0.715, P_TOP + 0.03)
    box(LI, x - 0.715, P_BOTTOM - 0.03, x - 0.545, VREFP_RAIL[1])
    box(LI, x - 0.715, VREFN_RAIL[0], x - 0.545, N_TOP + 0.03)
    li_to_met1(x - 0.63, sum(VREFP_RAIL) / 2)
    li_to_met1(x - 0.63, sum(VREFN_RAIL) / 2)
    li_to_met1(x + 0.63, sum(vin) / 2)

    # own gates
    poly_contact(x - 0.24, P_TOP + 0.415, gate_p)
    poly_contact(x - 0.24, N_BOTTOM - 0.415, gate_n)
    box(POLY, x - 0.375, P_TOP + 0.13, x - 0.14, P_TOP + 0.3)
    box(POLY, x - 0.375, N_BOTTOM - 0.3, x - 0.14, N_BOTTOM - 0.13)

    # bottom plate up to the array on met2
    via_stack(x, P_BOTTOM + 0.3, 2)

    box(PSDM, x - 0.9, P_BOTTOM - 0.125, x + 0.9, P_TOP + 0.125)
    box(NSDM, x - 0.9, N_BOTTOM - 0.125, x + 0.9, N_TOP + 0.125)
    box(LVTN, x - 1.0, N_BOTTOM - 0.18, x + 1.0, P_TOP + 0.18)


def top_switches(x, summing_net, mirror):
    """XMc and XMs of one side share the top-plate contact: vcmi | ph1 | top | ph2 | sum, mirrored on the right."""
    sign = -1 if mirror else 1
    bottom, top = TOP_SWITCH
    box(DIFF, x - 0.575, bottom, x + 0.575, top)
    ph1_gate, ph2_gate = x - sign * 0.215, x + sign * 0.215
    box(POLY, ph1_gate - 0.075, PH1_RAIL[0] + 0.04, ph1_gate + 0.075, top + 0.13)
    box(POLY, ph2_gate - 0.075, bottom - 0.13, ph2_gate + 0.075, PH2_RAIL[1] - 0.04)
    poly_contact(ph1_gate, sum(PH1_RAIL) / 2)
    poly_contact(ph2_gate, sum(PH2_RAIL) / 2)
    for middle in (-0.43, 0.0, 0.43):
        licons(x + middle - 0.085, bottom + 0.06, x + middle + 0.085, top - 0.06)
        box(LI, x + middle - 0.085, bottom, x + middle + 0.085, top)

    # vcmi down to its rail, the summing node on met1, the top plate up to met4
    vcmi_x, summing_x = x - sign * 0.43, x + sign * 0.43
    box(LI, vcmi_x - 0.085, VCMI_RAIL[0], vcmi_x + 0.085, bottom)
    li_to_met1(vcmi_x, sum(VCMI_RAIL) / 2)
    mcons(summing_x - 0.085, bottom + 0.06, summing_x + 0.085, top - 0.06)
    box(MET1, summing_x - 0.145, bottom, summing_x + 0.145, top)
    label(MET1, summing_net, summing_x - 0.145, bottom, summing_x + 0.145, top)
    mcons(x - 0.085, bottom + 0.06, x + 0.085, top - 0.06)
    box(MET1, x - 0.145, bottom, x + 0.145, top)
    via_stack(x, sum(TOP_SWITCH) / 2, 4, mcon=False)

    # substrate tap on the outer side
    tap_x = x - sign * 1.35
    box(TAP, tap_x - 0.25, bottom, tap_x + 0.25, top)
    licons(tap_x - 0.085, bottom + 0.12, tap_x + 0.085, top - 0.12)
    box(LI, tap_x - 0.085, VSS_RAIL[0], tap_x + 0.085, top)
    li_to_met1(tap_x, sum(VSS_RAIL) / 2)

    box(NSDM, x - 0.7, bottom - 0.125, x + 0.7, top + 0.125)
    outer, inner = tap_x - sign * 0.375, x - sign * 0.7
    box(PSDM, min(outer, inner), bottom - 0.125, max(outer, inner), top + 0.125)
    box(LVTN, x - 0.5, bottom - 0.18, x + 0.5, top + 0.18)


# ARRAY PLACES
HALF_PLATE, HALF_CAP = PLATE / 2, CAP / 2
SPINE = 0.6
TOPP_SPINE = -PITCH_X - HALF_PLATE - 1.24 - SPINE
TOPN_SPINE = COLUMNS * PITCH_X - TOPP_SPINE - SPINE


def column_x(column):
    return PITCH_X * column + PITCH_X / 2


def row_y(row):
    return ARRAY_BASE + HALF_PLATE + PITCH_Y * (row + 1)


def is_p(row, column):
    return row == column or row + column == ROWS - 1


def capacitor(x, y):
    """Bottom plate on met3, capm, and a met4 strip over a via3 column as the top plate."""
    box(MET3, x - HALF_PLATE, y - HALF_PLATE, x + HALF_PLATE, y + HALF_PLATE)
    box(CAPM, x - HALF_CAP, y - HALF_CAP, x + HALF_CAP, y + HALF_CAP)
    box(MET4, x - STRIP / 2, y - HALF_CAP + 0.075, x + STRIP / 2, y + HALF_CAP - 0.075)
    cuts(VIA3, x - STRIP / 2 + 0.065, y - HALF_CAP + 0.14, x + STRIP / 2 - 0.065, y + HALF_CAP - 0.14, 0.2, 0.2)


def channels():
    """Each gap between rows holds a topp line under a topn line, so that every unit sees topp just
    above it and topn just below it, and a P unit is the mirror image of an N unit."""
    for channel in range(ROWS + 1):
        low = row_y(channel - 1) + HALF_PLATE + CLEARANCE
        high = row_y(channel) - HALF_PLATE - CLEARANCE
        box(MET4, TOPP_SPINE, low, TOPN_SPINE - 0.3, low + LINE)
        box(MET4, TOPP_SPINE + SPINE + 0.3, high - LINE, TOPN_SPINE + SPINE, high)
    top = row_y(ROWS) - HALF_PLATE - CLEARANCE
    jog = sum(TOP_SWITCH) / 2
    for spine, switch in ((TOPP_SPINE, LEFT_SWITCH), (TOPN_SPINE, RIGHT_SWITCH)):
        box(MET4, spine, jog - 0.25, spine + SPINE, top)
        box(MET4, min(spine, switch), jog - 0.25, max(spine + SPINE, switch), jog + 0.25)


def unit(row, column):
    x, y = column_x(column), row_y(row)
    capacitor(x, y)
    reach = HALF_PLATE + CLEARANCE + LINE
    if is_p(row, column):
        box(MET4, x - STRIP / 2, y, x + STRIP / 2, y + reach)
    else:
        box(MET4, x - STRIP / 2, y - reach, x + STRIP / 2, y)

    # Every bottom-plate wire runs from its group up to the top dummy row, so that all have one
    # length and each crosses every channel's topp and topn line once.
    wire = x + WIRE_OFFSETS[row]
    box(MET2, wire - WIRE / 2, P_BOTTOM + 0.115, wire + WIRE / 2, row_y(ROWS))
    box(VIA2, wire - 0.1, y - HALF_CAP - 0.4, wire + 0.1, y - HALF_CAP - 0.2)


def dummies():
    """A ring of units with both plates on vcmi."""
    ring = [(row, column) for row in range(-1, ROWS + 1) for column in range(-1, COLUMNS + 1)
            if row in (-1, ROWS) or column in (-1, COLUMNS)]
    for row, column in ring:
        x, y = column_x(column), row_y(row)
        capacitor(x, y)
        box(MET4, x, y - 0.25, x + HALF_CAP + 0.405, y + 0.25)
        box(VIA3, x + HALF_CAP + 0.14, y - 0.1, x + HALF_CAP + 0.34, y + 0.1)
    for row in (-1, ROWS):
        box(MET3, column_x(-1), row_y(row) - 0.5, column_x(COLUMNS), row_y(row) + 0.5)
    for column in (-1, COLUMNS):
        box(MET3, column_x(column) - 0.5, row_y(-1), column_x(column) + 0.5, row_y(ROWS))

    # down to the vcmi rail
    x, y = column_x(-1) + 0.5, row_y(-1) - HALF_CAP - 0.3
    box(MET2, x - 0.15, sum(VCMI_RAIL) / 2 - 0.16, x + 0.15, y + 0.185)
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(VIA1, x - 0.075, sum(VCMI_RAIL) / 2 - 0.075, x + 0.075, sum(VCMI_RAIL) / 2 + 0.075)


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/layout/cdac1.gds")
    rails()
    count = {True: 0, False: 0}
    for column in range(COLUMNS):
        for row in range(ROWS):
            p_side = is_p(row, column)
            number = count[p_side]
            count[p_side] += 1
            if p_side:
                gates, vin = (f"pos_enb{number}", f"neg_en{number}"), VINP_RAIL
            else:
                gates, vin = (f"neg_enb{number}", f"pos_en{number}"), VINN_RAIL
            switch_group(column_x(column) + WIRE_OFFSETS[row], *gates, vin)
            unit(row, column)
    dummies()
    channels()
    top_switches(LEFT_SWITCH, "sump", False)
    top_switches(RIGHT_SWITCH, "sumn", True)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(out)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
