# ----------------------------------------------------------------------------
# make_cases.py    Guard ring test layouts around a real npn13G2
# ----------------------------------------------------------------------------

import os

import pya

# ----------------------------------------------------------------------------
# Layers and dimensions (um)
# ----------------------------------------------------------------------------

ACTIV       = (1, 0)
PSD         = (14, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL1_TEXT = (8, 25)
METAL2      = (10, 0)
VIA1        = (19, 0)

RING_WIDTH     = 0.6
PSD_ENCLOSURE  = 0.18
CONT_SIZE      = 0.16
CONT_PITCH     = 0.36
CONT_ENCLOSURE = 0.07
VIA_SIZE       = 0.19
STRAP_MARGIN   = 0.3
GAP_LENGTH     = 1.0
GRID_STEP      = 0.005
TRANS_RIGHT    = 2.45     # right edge of the npn13G2 TRANS body

RING_INNER     = pya.DBox(-4.0, -3.95, 4.0, 4.4)
RING_SIDES     = ("left", "right", "bottom", "top")
OUTSIDE_NPN    = pya.DVector(20.0, 0.0)


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

def new_case(name):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(name)


def draw(layout, cell, layer, box):
    cell.shapes(layout.layer(*layer)).insert(box)


def place_npn(layout, cell, offset=pya.DVector()):
    npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
    if npn is None:
        raise RuntimeError("npn13G2 PCell not found in library SG13_dev (is KLAYOUT_PATH set?)")
    cell.insert(pya.DCellInstArray(npn.cell_index(), pya.DTrans(offset)))


def ring_bars(inner, gap):
    """Named bars around inner; a gap takes that length out of the right bar at mid height."""
    outer  = inner.enlarged(RING_WIDTH, RING_WIDTH)
    left   = pya.DBox(outer.left, outer.bottom, inner.left, outer.top)
    right  = pya.DBox(inner.right, outer.bottom, outer.right, outer.top)
    bottom = pya.DBox(inner.left, outer.bottom, inner.right, inner.bottom)
    top    = pya.DBox(inner.left, inner.top, inner.right, outer.top)
    if not gap:
        return [("left", left), ("right", right), ("bottom", bottom), ("top", top)]
    middle = inner.center().y
    lower  = pya.DBox(right.left, right.bottom, right.right, middle - gap / 2)
    upper  = pya.DBox(right.left, middle + gap / 2, right.right, right.top)
    return [("left", left), ("right", lower), ("right", upper), ("bottom", bottom), ("top", top)]


def contacts(bar):
    horizontal = bar.width() > bar.height()
    length     = bar.width() if horizontal else bar.height()
    count      = int((length - 2 * CONT_ENCLOSURE - CONT_SIZE) / CONT_PITCH) + 1
    span       = (count - 1) * CONT_PITCH
    squares    = []
    for index in range(count):
        along = -span / 2 + index * CONT_PITCH
        centre = bar.center() + (pya.DVector(along, 0) if horizontal else pya.DVector(0, along))
        squares.append(pya.DBox(centre.x - CONT_SIZE / 2, centre.y - CONT_SIZE / 2,
                                centre.x + CONT_SIZE / 2, centre.y + CONT_SIZE / 2))
    return squares


def draw_ring(layout, cell, gap=0.0, contacted_sides=RING_SIDES, label="VSS", inner=RING_INNER):
    for side, bar in ring_bars(inner, gap):
        draw(layout, cell, ACTIV, bar)
        draw(layout, cell, PSD, bar.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE))
        draw(layout, cell, METAL1, bar)
        if side in contacted_sides:
            for square in contacts(bar):
                draw(layout, cell, CONT, square)
    if label:
        left_bar = pya.DPoint(inner.left - RING_WIDTH / 2, inner.center().y)
        cell.shapes(layout.layer(*METAL1_TEXT)).insert(pya.DText(label, pya.DTrans(left_bar.to_v())))


def draw_strap_to_pad(layout, cell, label):
    """A Metal1 pad right of the ring, tied to the ring's Metal1 through Via1 and Metal2."""
    ring_point = pya.DPoint(RING_INNER.right + RING_WIDTH / 2, RING_INNER.center().y)
    pad        = pya.DBox(8.0, -1.0, 10.0, 1.0).moved(pya.DVector(0, ring_point.y))
    pad_point  = pad.center()
    half       = VIA_SIZE / 2
    draw(layout, cell, METAL1, pad)
    for point in (ring_point, pad_point):
        draw(layout, cell, VIA1, pya.DBox(point.x - half, point.y - half, point.x + half, point.y + half))
    strap = pya.DBox(ring_point, pad_point).enlarged(STRAP_MARGIN, STRAP_MARGIN)
    draw(layout, cell, METAL2, strap)
    cell.shapes(layout.layer(*METAL1_TEXT)).insert(pya.DText(label, pya.DTrans(pad_point.to_v())))


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def closed(layout, cell):
    place_npn(layout, cell)
    draw_ring(layout, cell)


def gap_in_ring(layout, cell):
    place_npn(layout, cell)
    draw_ring(layout, cell, gap=GAP_LENGTH)


def one_step_gap(layout, cell):
    place_npn(layout, cell)
    draw_ring(layout, cell, gap=GRID_STEP)


def ring_over_device(layout, cell):
    place_npn(layout, cell)
    inner = pya.DBox(RING_INNER.left, RING_INNER.bottom, TRANS_RIGHT - GRID_STEP, RING_INNER.top)
    draw_ring(layout, cell, inner=inner)


def ring_just_clear(layout, cell):
    place_npn(layout, cell)
    inner = pya.DBox(RING_INNER.left, RING_INNER.bottom, TRANS_RIGHT + GRID_STEP, RING_INNER.top)
    draw_ring(layout, cell, inner=inner)


def no_ring(layout, cell):
    place_npn(layout, cell)


def vdd_label(layout, cell):
    place_npn(layout, cell)
    draw_ring(layout, cell, label="VDD")


def no_contacts(layout, cell):
    place_npn(layout, cell)
    draw_ring(layout, cell, contacted_sides=())


def one_outside(layout, cell):
    place_npn(layout, cell)
    place_npn(layout, cell, OUTSIDE_NPN)
    draw_ring(layout, cell)


def no_npn(layout, cell):
    draw_ring(layout, cell)


def contacts_on_bottom_only(layout, cell):
    place_npn(layout, cell)
    draw_ring(layout, cell, contacted_sides=("bottom",))


def vss_through_metal2(layout, cell):
    place_npn(layout, cell)
    draw_ring(layout, cell, label=None)
    draw_strap_to_pad(layout, cell, "VSS")


CASES = [closed, gap_in_ring, one_step_gap, ring_over_device, ring_just_clear, no_ring,
         vdd_label, no_contacts, one_outside, no_npn, contacts_on_bottom_only, vss_through_metal2]

# Write every case
os.makedirs(out, exist_ok=True)
for case in CASES:
    layout, cell = new_case(case.__name__)
    case(layout, cell)
    layout.write(os.path.join(out, f"{case.__name__}.gds"))
