# Lilkeep tile layout

import math
import sys

# Cell grid, um
CELL_WIDTH = 6.8
CELL_HEIGHT = 3.14
NODE_X = (0.85, 1.97, 4.87, 5.99)
READ_X = 3.42
PMOS_Y = CELL_HEIGHT - 0.94
NWELL_Y = PMOS_Y - 0.31

# Metal2 track centres in the cell, um
RWL_Y = 0.44
BITLINE_Y = 1.02
WWL_Y = 1.45
JUMPER_Y = 1.86
WRAP_Q1_Y = 2.27
WRAP_QN2_Y = 2.695

# Storage nodes
# The label text is the schematic's instance path, which the extraction turns into xr3c3_q1.
NODES = ("q1", "qn1", "q2", "qn2")
SENSITIVE_PAIRS = (("q1", "q2"), ("qn1", "qn2"))
MIN_PAIR_DISTANCE = 2.0
NODE_LABEL = "xr{row}c{column}.{node}"

# Tile frame, um
TAP_WIDTH = 2.0
PRECHARGE_Y = -1.6
TOP_STRAP_Y = (0.4, 0.81)

# Layers (layer, datatype)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PSD = (14, 0)
TEXT_DATATYPE = 25


def rect_distance(a, b):
    """Least edge-to-edge distance of two rectangles (x1, y1, x2, y2), 0 when they touch."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


def pair_distance(first, second):
    """Least edge-to-edge distance between any rectangle of first and any of second."""
    if not first or not second:
        raise ValueError("a node has no diffusion")
    return min(rect_distance(a, b) for a in first for b in second)


def check_pairs(diffusions, minimum=MIN_PAIR_DISTANCE):
    """Least distance of each sensitive pair over every cell, and whether all meet minimum.

    diffusions maps a cell name to a dict from node name to its rectangles.
    """
    least = {}
    for cell, nodes in diffusions.items():
        for pair in SENSITIVE_PAIRS:
            distance = pair_distance(nodes[pair[0]], nodes[pair[1]])
            if pair not in least or distance < least[pair][0]:
                least[pair] = (distance, cell)
    passed = all(distance >= minimum for distance, _ in least.values())
    return least, passed


class Drawing:
    """Boxes, vias and labels on one layout cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        import pya
        self.cell.shapes(self.layer(spec)).insert(pya.DBox(x1, y1, x2, y2))

    def label(self, spec, text, x, y):
        import pya
        text_layer = self.layer((spec[0], TEXT_DATATYPE))
        self.cell.shapes(text_layer).insert(pya.DText(text, pya.DTrans(x, y)))

    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(self, x, y):
        self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def place(self, device, x, y, width):
        """Place a device PCell turned upright, its Activ x +- width/2 wide from y upwards."""
        import pya
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DTrans.R90, x + width / 2, y)))

    def place_tap(self, device, x, y):
        """Place a tap PCell unturned, the lower left corner of its Activ at x, y."""
        import pya
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, y)))


def make_devices(layout):
    """Create each PCell variant once."""
    def make(name, params):
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            sys.exit(f"lk_tile: the PDK has no PCell {name}; set KLAYOUT_PATH to its klayout folder")
        return cell

    # Make the n-tap 1 um wide, because the nBuLay that its PCell draws must be (NBL.a).
    return {
        "pulldown": make("nmos", {"w": "0.3u", "l": "0.13u", "ng": 1}),
        "pullup": make("pmos", {"w": "0.15u", "l": "0.35u", "ng": 1}),
        "precharge": make("pmos", {"w": "0.5u", "l": "0.13u", "ng": 1}),
        "ptap": make("ptap1", {"w": "0.6u", "l": "0.4u"}),
        "ntap": make("ntap1", {"w": "1u", "l": "0.6u"}),
    }


def bypass_x(column):
    """Left and right edge of the Metal1 riser that joins a node's NMOS and PMOS drains."""
    x = NODE_X[column]
    return (x - 0.5, x - 0.34) if column == 2 else (x - 0.74, x - 0.58)


def node_diffusions():
    """Activ rectangles of each storage node in cell coordinates."""
    rects = {}
    for column, node in enumerate(NODES):
        x = NODE_X[column]
        rects[node] = [
            (x - 0.15, 0.36, x + 0.15, 0.66),
            (x - 0.15, PMOS_Y, x + 0.15, PMOS_Y + 0.37),
        ]
    return rects


def draw_cell(draw, devices):
    """Draw lk_cell with VSS on its lower edge and VDD on its upper edge."""
    height = CELL_HEIGHT
    width = CELL_WIDTH
    pmos_y = PMOS_Y

    # Draw the rails, the well and the implant
    # Odd rows are mirrored, so each rail is shared with the neighbouring row.
    draw.box(METAL1, 0, -0.1, width, 0.1)
    draw.box(METAL1, 0, height - 0.1, width, height + 0.1)
    draw.box(NWELL, 0, NWELL_Y, width, height)
    draw.box(PSD, 0, pmos_y - 0.18, width, height)

    # Place the four storage node columns
    # Pull-down and access device share the node's diffusion, and the pull-up sits above.
    for column, x in enumerate(NODE_X):
        draw.place(devices["pulldown"], x, -0.15, 0.3)
        draw.place(devices["pulldown"], x, 0.36, 0.3)
        draw.place(devices["pullup"], x, pmos_y, 0.3)

        # Contact the pull-down gate, driven by the next node
        draw.box(GATPOLY, x + 0.22, 0.19, x + 0.61, 0.51)
        draw.box(CONT, x + 0.38, 0.28, x + 0.54, 0.44)
        draw.box(METAL1, x + 0.33, 0.28, x + 0.59, 0.44)

        # Contact the pull-up gate, driven by the previous node
        draw.box(GATPOLY, x - 0.445, pmos_y + 0.37, x - 0.145, pmos_y + 0.72)
        draw.box(CONT, x - 0.375, pmos_y + 0.44, x - 0.215, pmos_y + 0.6)
        draw.box(METAL1, x - 0.375, pmos_y + 0.39, x - 0.215, pmos_y + 0.65)

        # Stack the bitline contact up to Metal3
        draw.box(METAL1, x - 0.145, BITLINE_Y - 0.16, x + 0.145, BITLINE_Y + 0.16)
        draw.via1(x, BITLINE_Y)
        draw.box(METAL2, x - 0.37, BITLINE_Y - 0.1, x + 0.37, BITLINE_Y + 0.1)
        draw.via2(x, BITLINE_Y)
        draw.box(METAL3, x - 0.1, 0, x + 0.1, height)

        # Run the node past the bitline contact to the PMOS drain
        left, right = bypass_x(column)
        bottom = 0.28 if column in (1, 3) else 0.43
        draw.box(METAL1, left, bottom, right, pmos_y + 0.18)
        draw.box(METAL1, left, 0.43, x, 0.59)
        draw.box(METAL1, left, pmos_y + 0.02, x + 0.08, pmos_y + 0.18)

        # Strap the node over its PMOS to the next pull-up gate
        # The strap is off centre to clear the pull-up gate contact of its own column.
        draw.box(METAL1, x - 0.03, pmos_y + 0.02, x + 0.13, pmos_y + 0.6)
        if column < 3:
            draw.box(METAL1, x - 0.03, pmos_y + 0.44, NODE_X[column + 1] - 0.215, pmos_y + 0.6)

    # Join the access gates in poly and strap them to WWL
    # The poly climbs over the read port, which would otherwise gate N10 with WWL.
    draw.box(GATPOLY, 0, 0.7, READ_X - 0.51, 0.83)
    draw.box(GATPOLY, READ_X - 0.64, 0.7, READ_X - 0.51, 1.68)
    draw.box(GATPOLY, READ_X - 0.64, 1.55, READ_X + 0.89, 1.68)
    draw.box(GATPOLY, READ_X + 0.76, 0.7, READ_X + 0.89, 1.68)
    draw.box(GATPOLY, READ_X + 0.76, 0.7, width, 0.83)
    draw.box(GATPOLY, READ_X - 0.15, 1.55, READ_X + 0.15, 1.85)
    draw.box(CONT, READ_X - 0.08, 1.62, READ_X + 0.08, 1.78)
    draw.box(METAL1, READ_X - 0.145, WWL_Y - 0.105, READ_X + 0.145, 1.83)
    draw.via1(READ_X, WWL_Y)

    # Place the read port
    # The middle contact of N9 and N10 connects to nothing, so its metal is widened to the minimum area.
    draw.place(devices["pulldown"], READ_X, -0.15, 0.3)
    draw.place(devices["pulldown"], READ_X, 0.36, 0.3)
    draw.box(METAL1, READ_X - 0.15, 0.35, READ_X + 0.15, 0.67)
    draw.box(GATPOLY, READ_X - 0.62, 0.19, READ_X - 0.22, 0.51)
    draw.box(CONT, READ_X - 0.55, 0.28, READ_X - 0.39, 0.44)
    draw.box(METAL1, READ_X - 0.6, 0.28, READ_X - 0.34, 0.44)
    draw.box(GATPOLY, READ_X + 0.28, 0.615, READ_X + 0.58, 0.915)
    draw.box(CONT, READ_X + 0.35, 0.685, READ_X + 0.51, 0.845)
    draw.box(METAL1, READ_X + 0.35, RWL_Y - 0.145, READ_X + 0.56, 0.895)
    draw.via1(READ_X + 0.455, RWL_Y)
    draw.box(METAL1, READ_X - 0.145, BITLINE_Y - 0.16, READ_X + 0.145, BITLINE_Y + 0.145)
    draw.via1(READ_X, BITLINE_Y)
    draw.box(METAL2, READ_X - 0.37, BITLINE_Y - 0.1, READ_X + 0.37, BITLINE_Y + 0.1)

    # Drop qn1 to the read port gate
    draw.box(METAL1, READ_X - 0.6, 0.28, READ_X - 0.44, pmos_y + 0.6)

    # Jump from q2 over the read port to the pull-down gate of qn1
    x1, x2 = NODE_X[1], NODE_X[2]
    draw.box(METAL1, x1 + 0.38, 0.28, x1 + 0.54, JUMPER_Y + 0.105)
    draw.box(METAL1, x1 + 0.315, JUMPER_Y - 0.105, x1 + 0.605, JUMPER_Y + 0.105)
    draw.via1(x1 + 0.46, JUMPER_Y)
    draw.box(METAL1, x2 - 0.56, JUMPER_Y - 0.105, x2 - 0.27, JUMPER_Y + 0.105)
    draw.via1(x2 - 0.415, JUMPER_Y)
    draw.box(METAL2, x1 + 0.315, JUMPER_Y - 0.1, x2 - 0.265, JUMPER_Y + 0.1)

    # Close the ring from q1 to the pull-down gate of qn2
    x0, x3 = NODE_X[0], NODE_X[3]
    draw.box(METAL1, x0 - 0.805, WRAP_Q1_Y - 0.105, x0 - 0.515, WRAP_Q1_Y + 0.105)
    draw.via1(x0 - 0.66, WRAP_Q1_Y)
    draw.box(METAL1, x3 + 0.38, 0.28, x3 + 0.54, WRAP_Q1_Y + 0.105)
    draw.box(METAL1, x3 + 0.315, WRAP_Q1_Y - 0.105, x3 + 0.605, WRAP_Q1_Y + 0.105)
    draw.via1(x3 + 0.46, WRAP_Q1_Y)
    draw.box(METAL2, x0 - 0.81, WRAP_Q1_Y - 0.1, x3 + 0.605, WRAP_Q1_Y + 0.1)

    # Close the ring from qn2 to the pull-up gate of q1
    draw.box(METAL1, x0 - 0.62, pmos_y + 0.39, x0 - 0.215, pmos_y + 0.65)
    draw.via1(x0 - 0.365, WRAP_QN2_Y)
    draw.box(METAL1, x3 - 0.03, pmos_y + 0.39, x3 + 0.59, pmos_y + 0.6)
    draw.via1(x3 + 0.445, WRAP_QN2_Y)
    draw.box(METAL2, x0 - 0.51, WRAP_QN2_Y - 0.1, x3 + 0.59, WRAP_QN2_Y + 0.1)

    # Run the word lines
    draw.box(METAL2, 0, WWL_Y - 0.1, width, WWL_Y + 0.1)
    draw.box(METAL2, 0, RWL_Y - 0.1, width, RWL_Y + 0.1)


def row_y(row, y):
    """Tile y of a cell coordinate y in row, whose odd rows are mirrored."""
    return row * CELL_HEIGHT + y if row % 2 == 0 else (row + 1) * CELL_HEIGHT - y


def tile_diffusions():
    """Storage node diffusions of every cell, in tile coordinates."""
    cells = {}
    for row in range(4):
        for column in range(4):
            offset = column * CELL_WIDTH
            nodes = {}
            for node, rects in node_diffusions().items():
                nodes[node] = []
                for x1, y1, x2, y2 in rects:
                    low, high = sorted((row_y(row, y1), row_y(row, y2)))
                    nodes[node].append((x1 + offset, low, x2 + offset, high))
            cells[f"r{row}c{column}"] = nodes
    return cells


def draw_frame(draw, devices):
    """Draw the precharge row, the tap columns and the bitline straps around the cells."""
    width = 4 * CELL_WIDTH
    height = 4 * CELL_HEIGHT

    # Draw the tap columns and the supply straps
    for side in (-1, 1):
        inner = 0.0 if side < 0 else width
        left, right = sorted((inner, inner + side * TAP_WIDTH))
        vss_x = inner + side * 0.4
        vdd_x = inner + side * 1.3
        for row in range(5):
            y = row * CELL_HEIGHT
            draw.box(METAL1, left, y - 0.1, right, y + 0.1)
            if row % 2 == 0:
                draw.place_tap(devices["ptap"], inner + side * 1.1 - 0.3, y - 0.2)
                draw.box(METAL1, vss_x - 0.15, y - 0.15, vss_x + 0.15, y + 0.15)
                draw.via1(vss_x, y)
            else:
                draw.box(NWELL, left, y - CELL_HEIGHT + NWELL_Y, right, y + CELL_HEIGHT - NWELL_Y)
                draw.place_tap(devices["ntap"], inner + side * 1.1 - 0.5, y - 0.3)
                draw.box(METAL1, vdd_x - 0.15, y - 0.15, vdd_x + 0.15, y + 0.15)
                draw.via1(vdd_x, y)
        draw.box(METAL2, vss_x - 0.15, -0.2, vss_x + 0.15, height + 0.2)

        # Tie the precharge well to the VDD strap
        draw.place_tap(devices["ntap"], inner + side * 1.1 - 0.5, -1.99)
        draw.box(METAL1, vdd_x - 0.15, -1.84, vdd_x + 0.15, -1.54)
        draw.via1(vdd_x, -1.69)
        draw.box(METAL2, vdd_x - 0.15, -1.84, vdd_x + 0.15, 3 * CELL_HEIGHT + 0.2)

    # Draw the precharge row
    draw.box(NWELL, -TAP_WIDTH, -2.25, width + TAP_WIDTH, -0.48)
    draw.box(METAL1, 0, -1.8, width, -1.56)
    draw.box(METAL2, 0, -1.25, width, -1.05)
    for column in range(4):
        x = column * CELL_WIDTH + READ_X
        draw.place(devices["precharge"], x, PRECHARGE_Y, 0.5)
        draw.box(METAL1, x - 0.25, -1.8, x + 0.25, -1.37)
        draw.box(GATPOLY, x + 0.4, -1.3, x + 0.73, -1.0)
        draw.box(CONT, x + 0.5, -1.23, x + 0.66, -1.07)
        draw.box(METAL1, x + 0.43, -1.3, x + 0.73, -0.98)
        draw.via1(x + 0.58, -1.15)
        draw.box(METAL1, x - 0.145, -1.09, x + 0.145, -0.5)
        draw.via1(x, -0.65)
        draw.box(METAL2, x - 0.37, -0.75, x + 0.37, -0.55)

    # Run the read bitlines and land each read port and precharge drain on them
    for column in range(4):
        x = column * CELL_WIDTH + READ_X
        draw.box(METAL3, x - 0.1, -0.8, x + 0.1, height + 0.96)
        draw.via2(x, -0.65)
        for row in range(4):
            draw.via2(x, row_y(row, BITLINE_Y))

    # Strap the two lines of each write bitline above the top row
    for column in range(4):
        offset = column * CELL_WIDTH
        x0, x1, x2, x3 = (offset + x for x in NODE_X)
        for x in (x0, x1, x2, x3):
            draw.box(METAL3, x - 0.1, height, x + 0.1, height + 0.96)
        for (a, b), y in zip(((x0, x2), (x1, x3)), TOP_STRAP_Y):
            draw.via2(a, height + y)
            draw.via2(b, height + y)
            draw.box(METAL2, a - 0.145, height + y - 0.1, b + 0.145, height + y + 0.1)


def draw_labels(draw):
    """Label every port on its metal, and the storage nodes for bench probes."""
    height = 4 * CELL_HEIGHT
    draw.label(METAL1, "VSS", -0.2, 0)
    draw.label(METAL1, "VDD", -0.2, CELL_HEIGHT)
    draw.label(METAL1, "VDDP", 0.2, -1.68)
    draw.label(METAL2, "PRE_N", 0.2, -1.15)
    for row in range(4):
        draw.label(METAL2, f"RWL{row}", 0.2, row_y(row, RWL_Y))
        draw.label(METAL2, f"WWL{row}", 0.2, row_y(row, WWL_Y))
    for column in range(4):
        offset = column * CELL_WIDTH
        draw.label(METAL3, f"BL{column}", offset + NODE_X[0], height + 0.9)
        draw.label(METAL3, f"BLB{column}", offset + NODE_X[1], height + 0.9)
        draw.label(METAL3, f"RBL{column}", offset + READ_X, height + 0.9)
    for row in range(4):
        for column in range(4):
            for x, node in zip(NODE_X, NODES):
                draw.label(METAL1, NODE_LABEL.format(row=row, column=column, node=node),
                           column * CELL_WIDTH + x + 0.05, row_y(row, CELL_HEIGHT - 0.6))


def main(output):
    import pya

    layout = pya.Layout()
    layout.dbu = 0.001
    devices = make_devices(layout)

    # Draw the cell once
    print("lk_tile: drawing lk_cell")
    cell = layout.create_cell("lk_cell")
    draw_cell(Drawing(layout, cell), devices)

    # Place it 16 times, odd rows mirrored onto the shared rails
    print("lk_tile: placing 16 cells")
    top = layout.create_cell("lk_tile")
    for row in range(4):
        for column in range(4):
            if row % 2 == 0:
                trans = pya.DTrans(column * CELL_WIDTH, row * CELL_HEIGHT)
            else:
                trans = pya.DTrans(pya.DTrans.M0, column * CELL_WIDTH, (row + 1) * CELL_HEIGHT)
            top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    # Draw the frame and the labels
    tile = Drawing(layout, top)
    draw_frame(tile, devices)
    draw_labels(tile)

    # Check the sensitive pair spacing
    least, passed = check_pairs(tile_diffusions())
    for (first, second), (distance, where) in least.items():
        print(f"lk_tile: least distance {first} to {second} is {distance:.3f} um (cell {where})")
    if not passed:
        print(f"lk_tile: a sensitive pair is under {MIN_PAIR_DISTANCE} um apart", file=sys.stderr)
        sys.exit(1)

    # Write the GDS
    box = top.dbbox()
    print(f"lk_tile: cell {CELL_WIDTH} x {CELL_HEIGHT} um, tile {box.width():.2f} x {box.height():.2f} um")
    layout.write(output)
    print(f"lk_tile: wrote {output}")


if __name__ == "__main__":
    if "output" not in globals():
        sys.exit("lk_tile: give the GDS path with klayout -rd output=PATH")
    main(output)  # noqa: F821
