# Draws sram_array from the kit's PCells: klayout -zz -r layout/sram_array.py -rd output=build/gds/sram_array.gds
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "netlist"))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from gen_array import COLUMNS, ROWS, cell_sizes  # noqa: E402
from layers import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PIN, PSD, VIA1, VIA2  # noqa: E402

# The PCells draw a 0.30 um contacted square at each end, 0.07 um from the gate.
SQUARE = 0.30
GATE_SPACE = 0.07
CUT = 0.16                  # Cont
VIA = 0.19                  # Via1 and Via2
LANDING = 0.29              # metal around a via, 0.05 um past it on every side

# Cell plan, in um. Current runs along the bitline (y). The left column holds PD0 under PG0 on one
# diffusion, the n-well in the middle holds PU0 and PU1, and the right column is the left one turned
# by 180 degrees about the centre, so the whole cell is point-symmetric.
LEFT = 0.32                 # left column from the cell edge: room for the shared wordline contact
WELL_SPACE = 0.62           # n diffusion to p diffusion across the n-well edge (0.31 each side)
MIDDLE = 0.90               # PU0 to PU1 pitch: both gate contacts sit between them
BITLINE_OFFSET = 0.61       # bitline track right of the left column, clear of the VSS landing
GAP = 0.75                  # live array to dummy ring, so that no diffusion or gate contact is shared
RAIL = 0.30                 # VSS lines on Metal3, one on each row edge
WORDLINE = 0.20


def grid(value):
    return round(value / 0.005) * 0.005


class Plan:
    """Coordinates of the cell, from the device sizes of netlist/sram_cell.sp."""

    def __init__(self, sizes):
        self.sizes = {name: float(value.rstrip("u")) for name, value in sizes.items()}
        s = self.sizes
        n_pd = 2 * SQUARE + 2 * GATE_SPACE + s["lpd"]
        n_pg = 2 * SQUARE + 2 * GATE_SPACE + s["lpg"]
        self.height = grid(n_pd + n_pg - 2 * SQUARE)
        self.pd_gate = (-SQUARE / 2 + SQUARE + GATE_SPACE, -SQUARE / 2 + SQUARE + GATE_SPACE + s["lpd"])
        self.q_square = -SQUARE / 2 + n_pd - SQUARE
        self.pg_gate = (self.q_square + SQUARE + GATE_SPACE, self.q_square + SQUARE + GATE_SPACE + s["lpg"])
        self.pu_gate = (-SQUARE / 2 + SQUARE + GATE_SPACE, -SQUARE / 2 + SQUARE + GATE_SPACE + s["lpu"])
        self.pu_drain = self.pu_gate[1] + GATE_SPACE
        self.left = LEFT
        self.pu0 = LEFT + SQUARE + WELL_SPACE
        self.pu1 = self.pu0 + MIDDLE
        self.width = grid(self.pu0 + self.pu1 + SQUARE)
        self.bitline = LEFT + BITLINE_OFFSET
        self.vss = LEFT + SQUARE / 2
        self.vdd = self.pu0 + SQUARE / 2
        # a gate contact right of PU0, clear of the pull-up's own poly end (0.11 um past its diffusion)
        self.gate_contact_x = self.pu0 + SQUARE + 0.11 + SQUARE / 2
        self.wordline_y = self.height / 2

    def reflect(self, box):
        return pya.DBox(self.width - box.right, self.height - box.top, self.width - box.left, self.height - box.bottom)


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            # KLayout ends with status 0 after sys.exit in a script, and 1 after an exception
            raise RuntimeError("the kit's PCell library SG13_dev is not loaded (set KLAYOUT_PATH to the kit's klayout folder)")
        self.devices = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def device(self, model, width, length):
        key = (model, width, length)
        if key not in self.devices:
            declaration = self.library.layout().pcell_declaration(model)
            parameters = {"w": f"{width:g}u", "l": f"{length:g}u", "ng": 1}
            self.devices[key] = self.layout.add_pcell_variant(self.library, declaration.id(), parameters)
        return self.devices[key]

    def box(self, cell, spec, left, bottom, right, top):
        cell.shapes(self.layer(spec)).insert(pya.DBox(grid(left), grid(bottom), grid(right), grid(top)))

    def square(self, cell, spec, x, y, side):
        self.box(cell, spec, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


class Cell:
    """One half of a point-symmetric cell; every shape and device is drawn twice."""

    def __init__(self, drawing, plan, name):
        self.drawing, self.plan = drawing, plan
        self.cell = drawing.layout.create_cell(name)

    def box(self, spec, left, bottom, right, top):
        box = pya.DBox(grid(left), grid(bottom), grid(right), grid(top))
        for shape in (box, self.plan.reflect(box)):
            self.cell.shapes(self.drawing.layer(spec)).insert(shape)

    def square(self, spec, x, y, side):
        self.box(spec, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def device(self, model, width, length, x, y):
        """A PCell with its current along y: diffusion from (x, y) to (x + 0.3, y + its length)."""
        index = self.drawing.device(model, width, length)
        placed = pya.DCplxTrans(1, 90, False, x + SQUARE, y)
        turned = pya.DCplxTrans(1, 180, False, self.plan.width, self.plan.height) * placed
        for trans in (placed, turned):
            self.cell.insert(pya.DCellInstArray(index, trans))

    def contact(self, x, y):
        self.square(CONT, x, y, CUT)

    def via_stack(self, x, y, top):
        """Metal1 up to metal `top` (2 or 3) on a cell edge; landings are long enough for the area rules."""
        self.box(METAL1, x - LANDING / 2, y - 0.2, x + LANDING / 2, y + 0.2)
        self.square(VIA1, x, y, VIA)
        if top == 3:
            self.box(METAL2, x - LANDING / 2, y - 0.25, x + LANDING / 2, y + 0.25)
            self.square(VIA2, x, y, VIA)


def devices(cell, plan):
    s = plan.sizes
    cell.device("nmos", s["wpd"], s["lpd"], plan.left, -SQUARE / 2)
    cell.device("nmos", s["wpg"], s["lpg"], plan.left, plan.q_square)
    cell.device("pmos", s["wpu"], s["lpu"], plan.pu0, -SQUARE / 2)


def wells_and_rails(cell, plan):
    """N-well and p implant over both pull-ups, the VDD lines over them and the VSS lines on the row edges."""
    cell.box(NWELL, plan.pu0 - 0.31, 0, plan.width / 2, plan.height)
    cell.box(PSD, plan.pu0 - 0.23, 0, plan.width / 2, plan.height)
    cell.box(METAL2, plan.vdd - 0.1, 0, plan.vdd + 0.1, plan.height)
    cell.box(METAL3, 0, -RAIL / 2, plan.width, RAIL / 2)


def live_cell(drawing, plan):
    """sram_cell: PD0 and PG0 share Q's contact; the wordline and supply contacts are shared with neighbours."""
    cell = Cell(drawing, plan, "sram_cell")
    devices(cell, plan)
    wells_and_rails(cell, plan)
    left, pu0, pu1, h = plan.left, plan.pu0, plan.pu1, plan.height
    pd_low, pd_high = plan.pd_gate
    pg_low, pg_high = plan.pg_gate
    pg_middle = (pg_low + pg_high) / 2
    pad = SQUARE / 2

    # QB gate line, PD0 to PU0
    cell.box(GATPOLY, left + SQUARE, pd_low, pu0, pd_high)
    # PG0 gate to the wordline contact on the cell edge, shared with the mirrored neighbour
    cell.box(GATPOLY, 0, pg_low, left, pg_high)
    cell.box(GATPOLY, -pad, pg_middle - pad, pad, pg_middle + pad)
    cell.contact(0, pg_middle)
    # Metal1 reaches down, away from the row edge, where the next row's wordline contact faces it
    cell.box(METAL1, -LANDING / 2, pg_middle - 0.3, LANDING / 2, pg_middle + VIA / 2 + 0.01)
    cell.square(VIA1, 0, pg_middle, VIA)
    cell.box(METAL2, -LANDING / 2, plan.wordline_y - LANDING / 2, LANDING / 2, pg_middle + LANDING / 2)
    cell.square(VIA2, 0, plan.wordline_y, VIA)
    cell.box(METAL3, 0, plan.wordline_y - WORDLINE / 2, plan.width, plan.wordline_y + WORDLINE / 2)

    # contact of the Q gate line (PD1 and PU1) right of PU0; the line is as tall as PU1's gate, so
    # that it leaves no poly notch below the contact
    line_low, line_high = h - pd_high, h - pd_low
    contact_y = (line_low + line_high) / 2
    contact_x = plan.gate_contact_x
    cell.box(GATPOLY, contact_x - pad, contact_y - pad, contact_x + pad, contact_y + pad)
    cell.box(GATPOLY, contact_x, min(line_low, h - plan.pu_gate[1]), pu1 + 0.1, line_high)
    cell.contact(contact_x, contact_y)

    # Q: shared PD0/PG0 contact to PU0's drain and to the Q gate line
    shared_y = plan.q_square + SQUARE / 2
    drain_y = plan.pu_drain + SQUARE / 2
    middle = (shared_y + drain_y) / 2
    cell.box(METAL1, left + 0.02, middle - 0.08, pu0 + SQUARE - 0.02, middle + 0.08)
    cell.box(METAL1, pu0 + 0.02, drain_y + 0.01, contact_x + CUT / 2 + 0.05, contact_y + CUT / 2)

    # supplies: VSS up to Metal3 at the bottom edge, VDD to the Metal2 line over PU0
    cell.via_stack(plan.vss, 0, 3)
    cell.via_stack(plan.vdd, 0, 2)

    # bitline: PG0's outer contact to the Metal2 track
    cell.box(METAL1, left + 0.02, h - LANDING / 2, plan.bitline + LANDING / 2, h + LANDING / 2)
    cell.square(VIA1, plan.bitline, h, VIA)
    cell.box(METAL2, plan.bitline - 0.1, 0, plan.bitline + 0.1, h)
    return cell.cell


def dummy_cell(drawing, plan):
    """sram_dummy: the same devices with every n terminal on VSS and every p terminal on VDD."""
    cell = Cell(drawing, plan, "sram_dummy")
    devices(cell, plan)
    wells_and_rails(cell, plan)
    left, pu0 = plan.left, plan.pu0
    pd_low, pd_high = plan.pd_gate
    pg_low, pg_high = plan.pg_gate
    pad = SQUARE / 2

    # n gates to contacts on the cell edge, shared with the mirrored dummy beside
    for low, high in ((pd_low, pd_high), (pg_low, pg_high)):
        middle = (low + high) / 2
        cell.box(GATPOLY, 0, low, left, high)
        cell.box(GATPOLY, -pad, middle - pad, pad, middle + pad)
        cell.contact(0, middle)
        cell.box(METAL1, -CUT / 2 - 0.05, middle - CUT / 2, left + 0.1, middle + CUT / 2)

    # PU0's gate to a contact on its right
    pu_low, pu_high = plan.pu_gate
    gate_x = plan.gate_contact_x
    gate_middle = (pd_low + pd_high) / 2
    cell.box(GATPOLY, pu0 + SQUARE, pu_low, gate_x, pu_high)
    cell.box(GATPOLY, gate_x - pad, gate_middle - pad, gate_x + pad, gate_middle + pad)
    cell.contact(gate_x, gate_middle)
    cell.box(METAL1, pu0 + 0.02, gate_middle - CUT / 2, gate_x + CUT / 2 + 0.05, gate_middle + CUT / 2)

    # every contact of a column on one strap
    cell.box(METAL1, plan.vss - LANDING / 2, -0.08, plan.vss + LANDING / 2, plan.height + 0.08)
    cell.box(METAL1, plan.vdd - LANDING / 2, -0.08, plan.vdd + LANDING / 2, plan.pu_drain + SQUARE - 0.07)
    cell.via_stack(plan.vss, 0, 3)
    cell.via_stack(plan.vdd, 0, 2)
    return cell.cell


def tile(plan, column, row):
    """Odd columns are mirrored in x and odd rows in y, so neighbours share their edge contacts. The
    dummy ring stands GAP off the live array."""
    flip_x, flip_y = column % 2 == 1, row % 2 == 1
    x = (column + flip_x) * plan.width + GAP * ((column >= COLUMNS) - (column < 0))
    y = (row + flip_y) * plan.height + GAP * ((row >= ROWS) - (row < 0))
    if flip_x:
        return pya.DCplxTrans(1, 180, not flip_y, x, y)
    return pya.DCplxTrans(1, 0, flip_y, x, y)


def across(plan, column, x):
    """Array x of a cell's own x, in the given column."""
    return tile(plan, column, 0).disp.x + (-x if column % 2 else x)


def label(drawing, cell, spec, name, box):
    pin = PIN[spec]
    cell.shapes(drawing.layer(pin)).insert(box)
    cell.shapes(drawing.layer(pin)).insert(pya.DText(name, box.center().x, box.center().y))


def edges(drawing, top, plan):
    """Ties above and below the ring, supply straps and rails, the bitline and wordline ends and every pin."""
    w, h = plan.width, plan.height
    left, right = -GAP - w, COLUMNS * w + GAP + w
    ring_bottom, ring_top = -GAP - h, ROWS * h + GAP + h
    strap = (left - 0.6, left - 0.1), (right + 0.1, right + 0.6)
    ntap = (ring_bottom - 0.6, ring_top + 0.6)
    ptap = (ntap[0] - 0.84, ntap[1] + 0.84)
    edge = ptap[0] - 0.65
    box = lambda spec, *corners: drawing.box(top, spec, *corners)

    # n-well ties under the VDD lines, p implant over the ring's gaps
    for column in range(-1, COLUMNS + 1):
        well = sorted(across(plan, column, x) for x in (plan.pu0 - 0.31, w - plan.pu0 + 0.31))
        box(NWELL, well[0], ntap[0] - 0.39, well[1], ntap[1] + 0.39)
        implant = sorted(across(plan, column, x) for x in (plan.pu0 - 0.23, w - plan.pu0 + 0.23))
        box(PSD, implant[0], ring_bottom, implant[1], ring_top)
        diffusion = sorted(across(plan, column, x) for x in (plan.pu0, w - plan.pu0))
        for y in ntap:
            box(ACTIV, diffusion[0], y - SQUARE / 2, diffusion[1], y + SQUARE / 2)
            box(METAL1, diffusion[0] + 0.005, y - LANDING / 2, diffusion[1] - 0.005, y + LANDING / 2)
        for x in (across(plan, column, plan.vdd), across(plan, column, w - plan.vdd)):
            box(METAL2, x - 0.1, ntap[0] - 0.2, x + 0.1, ntap[1] + 0.2)
            for y in ntap:
                drawing.square(top, CONT, x, y, CUT)
                drawing.square(top, VIA1, x, y, VIA)
                drawing.square(top, VIA2, x, y, VIA)

    # substrate ties: a p+ strip with a contact every micron
    for y in ptap:
        box(ACTIV, strap[0][0], y - SQUARE / 2, strap[1][1], y + SQUARE / 2)
        box(PSD, strap[0][0] - 0.1, y - SQUARE / 2 - 0.1, strap[1][1] + 0.1, y + SQUARE / 2 + 0.1)
        box(METAL1, strap[0][0] + 0.005, y - LANDING / 2, strap[1][1] - 0.005, y + LANDING / 2)
        x = strap[0][0] + 0.25
        while x < strap[1][1] - 0.2:
            drawing.square(top, CONT, x, y, CUT)
            x += 1.0
        for low, high in strap:
            drawing.square(top, VIA1, (low + high) / 2, y, VIA)

    # VSS: straps on Metal2 at both sides, joined by the Metal3 line on every row edge
    for low, high in strap:
        box(METAL2, low, ptap[0] - 0.25, high, ptap[1] + 0.25)
    rows = [row * h for row in range(ROWS + 1)] + [ring_bottom, -GAP, ROWS * h + GAP, ring_top]
    for y in rows:
        box(METAL3, strap[0][0], y - RAIL / 2, strap[1][1], y + RAIL / 2)
        for low, high in strap:
            drawing.square(top, VIA2, (low + high) / 2, y, VIA)
    label(drawing, top, METAL2, "VSS", pya.DBox(strap[0][0], ptap[0] - 0.25, strap[0][1], ptap[0] + 0.25))

    # VDD rails on Metal3 over the n-well ties
    for y in ntap:
        box(METAL3, strap[0][0], y - RAIL / 2, strap[1][1], y + RAIL / 2)
    label(drawing, top, METAL3, "VDD", pya.DBox(strap[0][0], ntap[0] - RAIL / 2, strap[0][1], ntap[0] + RAIL / 2))

    # bitlines down to the pins on the bottom edge
    for column in range(COLUMNS):
        for name, x in ((f"BL{column}", plan.bitline), (f"BLB{column}", w - plan.bitline)):
            x = across(plan, column, x)
            box(METAL2, x - 0.1, edge, x + 0.1, ROWS * h + 0.15)
            label(drawing, top, METAL2, name, pya.DBox(x - 0.1, edge, x + 0.1, edge + 0.3))

    # wordlines out to the pins on the left edge
    for row in range(ROWS):
        y = row * h + plan.wordline_y
        box(METAL3, strap[0][0] - 0.6, y - WORDLINE / 2, COLUMNS * w + LANDING / 2, y + WORDLINE / 2)
        label(drawing, top, METAL3, f"WL{row}", pya.DBox(strap[0][0] - 0.6, y - WORDLINE / 2, strap[0][0] - 0.3, y + WORDLINE / 2))


def main():
    output = globals().get("output") or os.path.join(ROOT, "build", "gds", "sram_array.gds")
    drawing = Drawing()
    plan = Plan(cell_sizes(os.path.join(ROOT, "netlist", "sram_cell.sp")))
    live = live_cell(drawing, plan)
    dummy = dummy_cell(drawing, plan)
    top = drawing.layout.create_cell("sram_array")
    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            inside = 0 <= row < ROWS and 0 <= column < COLUMNS
            cell = live if inside else dummy
            top.insert(pya.DCellInstArray(cell.cell_index(), tile(plan, column, row)))
    edges(drawing, top, plan)
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    drawing.layout.write(output)
    print(f"sram_array.py: cell {plan.width:.3f} by {plan.height:.3f} um, wrote {output}")


main()
