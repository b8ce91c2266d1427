#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gc_array.py    draws the gain-cell array in klayout.db
# ----------------------------------------------------------------------------

import argparse
import pathlib

import klayout.db as kdb

# ----------------------------------------------------------------------------
# sky130 layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
LICON  = (66, 44)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA    = (68, 44)
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
VIA3   = (70, 44)
MET4   = (71, 20)
CAPM   = (89, 44)
NSDM   = (93, 44)
PSDM   = (94, 20)
NPC    = (95, 20)
LVTN   = (125, 44)
LABELS = {MET1: (68, 5), MET2: (69, 5)}

# ----------------------------------------------------------------------------
# geometry in nm
# ----------------------------------------------------------------------------

ROWS = 16
COLUMNS = 16
TIMING_STACKS = 2
PHYSICAL_ROWS = ROWS + 2
PHYSICAL_COLUMNS = COLUMNS + 1 + TIMING_STACKS

ROW_PITCH = 3600
COLUMN_PITCH = 3400

# horizontal met1 tracks in cell coordinates; vss lies on the cell's lower edge
TRACK_WIDTH = 230
TRACK_Y = {"vss": 0, "wwa": 1000, "wwb": 1600, "rwl": 2900}

# vertical met2 bitlines (x centre)
WBL_X = 790
RBL_X = 1810
BITLINE_WIDTH = 300

MIM_SIDE = 3000


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(kdb.Box(x1, y1, x2, y2))


def square(cell, layer, x, y, side):
    half = side // 2
    box(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*LABELS[layer])).insert(kdb.Text(text, kdb.Trans(x, y)))


def via_stack(cell, x, y):
    """mcon, met1 pad and via at one point."""
    square(cell, MCON, x, y, 170)
    square(cell, MET1, x, y, 320)
    square(cell, VIA, x, y, 150)


# ----------------------------------------------------------------------------
# gain cell
# ----------------------------------------------------------------------------

def gain_cell(name, write_track):
    """Three-transistor cell: write device left, read stack right.

    The lower edge holds the vss contacts and the tap, the upper edge the
    read bitline contact, and both are shared with the mirrored neighbour.
    """
    cell = layout.create_cell(name)
    top = ROW_PITCH

    # write device, wbl below and the storage node above
    box(cell, DIFF, 580, -145, 1000, 2540)
    box(cell, POLY, 120, 250, 1130, 2250)
    square(cell, LICON, WBL_X, 0, 170)
    square(cell, LICON, WBL_X, 2395, 170)

    # write gate contact on its wordline track
    gate_y = TRACK_Y[write_track]
    square(cell, LICON, 285, gate_y, 170)
    box(cell, LI, 200, gate_y - 170, 370, gate_y + 170)
    square(cell, MCON, 285, gate_y, 170)
    square(cell, NPC, 285, gate_y, 370)

    # wbl from the shared contact up to its via
    box(cell, LI, 705, -165, 875, 570)
    via_stack(cell, WBL_X, 485)

    # storage device, gate strapped to the storage node
    box(cell, DIFF, 1600, -145, 2600, 3000)
    box(cell, POLY, 1470, 250, 2730, 2750)
    box(cell, POLY, 1120, 2480, 1600, 2750)
    square(cell, LICON, 1285, 2615, 170)
    square(cell, NPC, 1285, 2615, 370)
    box(cell, LI, 705, 2230, 1450, 2780)

    # read device, low threshold
    # The lvtn and the nitride cut run to the row edge and merge with the
    # mirrored row's, since apart they would break lvtn.2 and npc.2.
    box(cell, DIFF, 1600, 3000, 2020, top + 145)
    box(cell, POLY, 1470, 3250, 3050, 3400)
    box(cell, POLY, 2720, 3190, 3050, 3460)
    box(cell, LVTN, 1420, 3070, 2200, top)
    square(cell, LICON, 2885, 3325, 170)
    box(cell, NPC, 2700, 3140, 3070, top)
    box(cell, LI, 2800, 2815, 2970, 3490)
    square(cell, MCON, 2885, TRACK_Y["rwl"], 170)

    # rbl contact and via, shared with the row above
    square(cell, LICON, RBL_X, top, 170)
    box(cell, LI, 1725, top - 165, 1895, top + 165)
    via_stack(cell, RBL_X, top)

    # vss contacts and substrate tap
    box(cell, TAP, 2880, -205, 3290, 205)
    box(cell, PSDM, 2755, -330, 3415, 330)
    box(cell, LI, 1620, -85, 3250, 85)
    for x in (1785, 2415, 3085):
        square(cell, LICON, x, 0, 170)
        square(cell, MCON, x, 0, 170)

    # bitlines
    box(cell, MET2, WBL_X - BITLINE_WIDTH // 2, 0, WBL_X + BITLINE_WIDTH // 2, top)
    box(cell, MET2, RBL_X - BITLINE_WIDTH // 2, 0, RBL_X + BITLINE_WIDTH // 2, top)
    return cell


# ----------------------------------------------------------------------------
# array
# ----------------------------------------------------------------------------

def row_y(row, local_y):
    """Chip y of a cell-local y; odd rows are mirrored about their centre."""
    if row % 2:
        return (row + 1) * ROW_PITCH - local_y
    return row * ROW_PITCH + local_y


def track(cell, y, x1, x2):
    box(cell, MET1, x1, y - TRACK_WIDTH // 2, x2, y + TRACK_WIDTH // 2)


def draw_array():
    top = layout.create_cell("gc_array")
    cell_a = gain_cell("gc3t_a", "wwa")
    cell_b = gain_cell("gc3t_b", "wwb")

    width = PHYSICAL_COLUMNS * COLUMN_PITCH
    height = PHYSICAL_ROWS * ROW_PITCH
    data_end = COLUMNS * COLUMN_PITCH
    strap_x = -1350

    # cells: even data columns and both replicas on wwa's track
    for row in range(PHYSICAL_ROWS):
        for column in range(PHYSICAL_COLUMNS):
            cell = cell_b if column < COLUMNS and column % 2 else cell_a
            x = column * COLUMN_PITCH
            if row % 2:
                trans = kdb.Trans(kdb.Trans.M0, x, (row + 1) * ROW_PITCH)
            else:
                trans = kdb.Trans(x, row * ROW_PITCH)
            top.insert(kdb.CellInstArray(cell.cell_index(), trans))

    # vss tracks on every other row edge, tied to the left strap
    for row in range(0, PHYSICAL_ROWS + 1, 2):
        y = row * ROW_PITCH
        track(top, y, strap_x - 250, width)
        square(top, MET1, strap_x, y, 320)
        square(top, VIA, strap_x, y, 150)
    box(top, MET2, strap_x - 150, -160, strap_x + 150, height + 160)
    label(top, MET2, "vss", strap_x, height // 2)

    # dummy rows: every gate track on vss
    for row in (0, PHYSICAL_ROWS - 1):
        for name in ("wwa", "wwb", "rwl"):
            y = row_y(row, TRACK_Y[name])
            track(top, y, strap_x - 250, width)
            square(top, MET1, strap_x, y, 320)
            square(top, VIA, strap_x, y, 150)

    # wordlines of the data rows, with the replica write wordline on wwa's track
    for data_row in range(ROWS):
        row = data_row + 1
        wwa_y = row_y(row, TRACK_Y["wwa"])
        wwb_y = row_y(row, TRACK_Y["wwb"])
        rwl_y = row_y(row, TRACK_Y["rwl"])
        track(top, wwa_y, -300, data_end - 100)
        track(top, wwb_y, -300, data_end - 100)
        track(top, rwl_y, -300, width)
        track(top, wwa_y, data_end + 50, width)
        label(top, MET1, f"wwa{data_row}", -200, wwa_y)
        label(top, MET1, f"wwb{data_row}", -200, wwb_y)
        label(top, MET1, f"rwl{data_row}", -200, rwl_y)
        label(top, MET1, f"wwr{data_row}", width - 100, wwa_y)

    # bitline ends and their labels
    for column in range(PHYSICAL_COLUMNS):
        x = column * COLUMN_PITCH
        for bitline_x in (WBL_X, RBL_X):
            box(top, MET2, x + bitline_x - BITLINE_WIDTH // 2, -500,
                x + bitline_x + BITLINE_WIDTH // 2, height + 300)
    for column in range(COLUMNS):
        x = column * COLUMN_PITCH
        label(top, MET2, f"wbl{column}", x + WBL_X, -400)
        label(top, MET2, f"rbl{column}", x + RBL_X, -400)
    ref_x = COLUMNS * COLUMN_PITCH
    label(top, MET2, "ref", ref_x + RBL_X, -400)
    label(top, MET2, "rwbl", ref_x + WBL_X, -400)
    label(top, MET2, "tim", ref_x + COLUMN_PITCH + RBL_X, -400)

    # replica write bitline and timing bitline joined above the top row
    rwbl_y = height + 700
    tim_y = height + 1400
    replica_x = [ref_x + k * COLUMN_PITCH for k in range(1 + TIMING_STACKS)]
    for x in replica_x:
        box(top, MET2, x + WBL_X - 150, height, x + WBL_X + 150, rwbl_y + 160)
        square(top, VIA, x + WBL_X, rwbl_y, 150)
    box(top, MET1, replica_x[0] + WBL_X - 160, rwbl_y - 160, replica_x[-1] + WBL_X + 160, rwbl_y + 160)
    for x in replica_x[1:]:
        box(top, MET2, x + RBL_X - 150, height, x + RBL_X + 150, tim_y + 160)
        square(top, VIA, x + RBL_X, tim_y, 150)
    box(top, MET1, replica_x[1] + RBL_X - 160, tim_y - 160, replica_x[-1] + RBL_X + 160, tim_y + 160)

    draw_timing_plate(top, replica_x[1], height)

    # implants: nsdm everywhere but the taps
    psdm = kdb.Region(top.begin_shapes_rec(layout.layer(*PSDM)))
    nsdm = kdb.Region(kdb.Box(-600, -750, width + 500, height + 750)) - psdm
    top.shapes(layout.layer(*NSDM)).insert(nsdm)
    return top


def draw_timing_plate(top, column_x, height):
    """MIM plate on tim over the first timing column's top rows.

    The top plate (met4) reaches tim through a met3 island on that column's
    read bitline, and the bottom plate (met3) drops to the top vss track.
    """
    left = column_x + 600
    bottom = height - 400 - MIM_SIDE
    box(top, CAPM, left, bottom, left + MIM_SIDE, bottom + MIM_SIDE)
    box(top, MET3, left - 200, bottom - 200, left + MIM_SIDE + 200, bottom + MIM_SIDE + 200)
    box(top, MET4, left, bottom, left + MIM_SIDE, bottom + MIM_SIDE)
    vias = (MIM_SIDE - 1000) // 700 + 1
    for i in range(vias):
        for j in range(vias):
            square(top, VIA3, left + 500 + 700 * i, bottom + 500 + 700 * j, 200)

    # The island keeps 1.2 um from the bottom plate, as the kit's capm.2b asks.
    island_x = column_x + RBL_X
    island_y = bottom - 200 - 1200 - 600
    square(top, VIA2, island_x, island_y, 200)
    square(top, MET3, island_x, island_y, 600)
    square(top, VIA3, island_x, island_y, 200)
    box(top, MET4, island_x - 300, island_y - 300, island_x + 300, bottom + 300)

    # bottom plate to vss, between the column's bitlines and clear of the plate
    stub_x = column_x + 3000
    box(top, MET3, stub_x - 300, bottom + MIM_SIDE, stub_x + 300, height + 200)
    square(top, MET1, stub_x, height, 320)
    square(top, VIA, stub_x, height, 150)
    square(top, MET2, stub_x, height, 400)
    square(top, VIA2, stub_x, height, 200)


def main():
    parser = argparse.ArgumentParser(description="Draw the gain-cell array.")
    parser.add_argument("--out", default="build/gds/gc_array.gds")
    arguments = parser.parse_args()

    draw_array()
    out = pathlib.Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


layout = kdb.Layout()
layout.dbu = 0.001

if __name__ == "__main__":
    main()
