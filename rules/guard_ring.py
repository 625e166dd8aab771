#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# guard_ring.py    Closed p+ guard ring around every npn13G2
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and constants
# ----------------------------------------------------------------------------

ACTIV       = (1, 0)
PSD         = (14, 0)
NWELL       = (31, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL1_TEXT = (8, 25)
METAL2      = (10, 0)
VIA1        = (19, 0)
TRANS       = (26, 0)
EMWIND      = (33, 0)

GDS_HEADER     = b"\x00\x06\x00\x02"
EMITTER_WIDTH  = 0.07
EMITTER_LENGTH = 0.9
GROUND_LABEL   = "VSS"


def fail(message):
    print(f"guard_ring: FAIL {message}")
    sys.exit(1)


# ----------------------------------------------------------------------------
# Layout loading
# ----------------------------------------------------------------------------

def load(path, cell_name):
    if not os.path.isfile(path):
        fail(f"cannot read {path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            fail(f"cannot read {path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        fail(f"cell {cell_name} not found in {path}")
    cell.flatten(True)
    return layout, cell


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


# ----------------------------------------------------------------------------
# Device recognition
# ----------------------------------------------------------------------------

def npn_devices(layout, cell):
    """Each TRANS body holding npn13G2 emitters, with the emitters' centre in um."""
    width  = round(EMITTER_WIDTH / layout.dbu)
    length = round(EMITTER_LENGTH / layout.dbu)
    trans  = region(layout, cell, TRANS).merged()
    emitters = (region(layout, cell, EMWIND)
                .inside(trans)
                .with_bbox_min(width, width + 1, False)
                .with_bbox_max(length, length + 1, False))
    devices = []
    for body in trans.interacting(emitters).each():
        body = db.Region(body)
        centre = emitters.interacting(body).bbox().center().to_dtype(layout.dbu)
        devices.append((body, centre))
    return devices


# ----------------------------------------------------------------------------
# Ring recognition
# ----------------------------------------------------------------------------

def ground_rings(layout, cell):
    """Merged p+ polygons contacted to a Metal1 net that carries a VSS label."""
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(info):
        return netlist.make_polygon_layer(layout.layer(*info))

    labels = [netlist.make_text_layer(layout.layer(*info)) for info in (METAL1_TEXT, METAL1_PIN)]
    pplus  = (layer(ACTIV) & layer(PSD)) - layer(NWELL)
    cont, metal1, via1, metal2 = layer(CONT), layer(METAL1), layer(VIA1), layer(METAL2)
    netlist.register(pplus, "pplus")

    # Connect each layer to itself, because the deep boolean above splits a ring
    # into pieces that would otherwise land on separate nets.
    for conductor in (pplus, cont, metal1, via1, metal2):
        netlist.connect(conductor)
    for lower, upper in ((pplus, cont), (cont, metal1), (metal1, via1), (via1, metal2)):
        netlist.connect(lower, upper)
    for label in labels:
        netlist.connect(metal1, label)
    netlist.extract_netlist()

    # Collect rings on VSS nets
    rings = db.Region()
    for net in netlist.netlist().top_circuit().each_net():
        texts = [netlist.texts_of_net(net, netlist.layer_index(label)) for label in labels]
        if any(text.string == GROUND_LABEL for collection in texts for text in collection.each()):
            rings += netlist.shapes_of_net(net, pplus)
    return rings.merged()


def ring_holes(rings):
    holes = db.Region()
    for ring in rings.each():
        for index in range(ring.holes()):
            holes.insert(db.Polygon(list(ring.each_point_hole(index))))
    return holes


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 2:
        fail("usage: guard_ring.py GDS CELL")
    path, cell_name = arguments
    layout, cell = load(path, cell_name)

    devices = npn_devices(layout, cell)
    if not devices:
        fail(f"cell {cell_name} has no npn13G2")

    # Devices outside every hole
    holes = ring_holes(ground_rings(layout, cell))
    open_devices = sorted((centre for body, centre in devices if body.inside(holes).is_empty()),
                          key=lambda centre: (centre.x, centre.y))
    for centre in open_devices:
        print(f"guard_ring: FAIL npn13G2 at ({centre.x:.3f}, {centre.y:.3f}) um "
              f"has no closed p+ ring tied to VSS")
    if open_devices:
        sys.exit(1)
    print(f"guard_ring: pass, {len(devices)} npn13G2 inside rings")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as error:
        fail(f"check could not run: {error}")
