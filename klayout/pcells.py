# ----------------------------------------------------------------------------
# pcells.py    SG13_dev PCell instances and their terminals
# ----------------------------------------------------------------------------

import json
import sys

import pya

# ============================================================================
# Inputs
# ============================================================================

LIBRARY     = "SG13_dev"
PIN_TYPES   = {2}
LABEL_LAYER = (63, 0)
ACTIV       = (1, 0)
METAL1      = 8
GATPOLY     = 5
MOS_KINDS   = ("pmos", "nmos", "pmosHV", "nmosHV")


def fail(message):
    sys.stderr.write("pcells: " + message + "\n")
    sys.exit(1)


def argument(name):
    value = globals().get(name)
    if not value:
        fail("missing -rd " + name)
    return value


devices_path = argument("devices")
gds_path     = argument("gds")
json_path    = argument("terminals")

try:
    with open(devices_path) as handle:
        device_list = json.load(handle)
except (OSError, ValueError) as error:
    fail("cannot read device list %s: %s" % (devices_path, error))

library = pya.Library.library_by_name(LIBRARY)
if library is None:
    fail("library %s not found; set KLAYOUT_PATH to the kit's klayout folder" % LIBRARY)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

# ============================================================================
# Terminal shapes
# ============================================================================


def labels_of(cell):
    index = layout.find_layer(*LABEL_LAYER)
    found = []
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            point = shapes.trans() * shape.text_pos
            found.append((shape.text_string, point))
        shapes.next()
    return found


def pins_of(cell):
    pins = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype not in PIN_TYPES:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            box = shapes.shape().bbox().transformed(shapes.trans())
            pins.append(((info.layer, info.datatype), box))
            shapes.next()
    return pins


def mos_terminals(cell, pins):
    """Source and drain pins from left to right on Metal1, the gate on GatPoly."""
    metal = sorted((item for item in pins if item[0][0] == METAL1), key=lambda item: item[1].left)
    poly  = [item for item in pins if item[0][0] == GATPOLY]
    if len(metal) != 2 or len(poly) != 1 or len(metal) + len(poly) != len(pins):
        fail("%s: expected source, drain and gate pins, found %d on Metal1, %d on GatPoly of %d"
             % (cell.name, len(metal), len(poly), len(pins)))
    return [("S",) + metal[0], ("D",) + metal[1], ("G",) + poly[0]]


def terminals_of(cell, kind):
    pins   = pins_of(cell)
    labels = labels_of(cell)
    named  = []
    if kind in MOS_KINDS:
        named = mos_terminals(cell, pins)
        pins  = []
    for layer, box in pins:
        names = [text for text, point in labels if box.contains(point) and len(text) <= 2]
        named.append((names[0] if names else None, layer, box))

    # Resistor ends carry no label, so they are numbered from the bottom.
    if kind in ("rppd", "rhigh", "rsil"):
        ends = sorted(named, key=lambda item: (item[2].bottom, item[2].left))
        named = [(str(number + 1), layer, box) for number, (_, layer, box) in enumerate(ends)]

    result = []
    for name, layer, box in named:
        if name is None:
            fail("%s: pin on %d/%d at %s has no label" % (cell.name, layer[0], layer[1], box))
        result.append({"name": name, "layer": list(layer),
                       "rect": [box.left, box.bottom, box.right, box.top]})
    return result


# ============================================================================
# Device cells
# ============================================================================

top     = layout.create_cell("DEVICES")
records = {}
for device in device_list.get("devices", []):
    name   = device.get("name")
    kind   = device.get("pcell")
    params = device.get("params", {})
    if not name or not kind:
        fail("device entry without name or pcell: %r" % device)
    if layout.cell(name) is not None:
        fail("device %s listed twice" % name)
    declaration = library.layout().pcell_declaration(kind)
    if declaration is None:
        fail("%s: no PCell %s in %s" % (name, kind, LIBRARY))
    known = {parameter.name for parameter in declaration.get_parameters()}
    for key in params:
        if key not in known:
            fail("%s: PCell %s has no parameter %s" % (name, kind, key))
    variant = layout.create_cell(kind, LIBRARY, params)
    if variant is None:
        fail("%s: PCell %s refused %r" % (name, kind, params))
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    bbox = cell.bbox()
    records[name] = {
        "pcell":     kind,
        "bbox":      [bbox.left, bbox.bottom, bbox.right, bbox.top],
        "terminals": terminals_of(cell, kind),
    }

    # Rows of MOS fingers are spaced by their diffusion, not by their wells.
    if kind in MOS_KINDS:
        active = cell.bbox_per_layer(layout.layer(*ACTIV))
        records[name]["active"] = [active.left, active.bottom, active.right, active.top]
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))

# Plain geometry only, so that other readers see no PCell context.
top.delete()
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(gds_path, options)
with open(json_path, "w") as handle:
    json.dump({"generator": "klayout/pcells.py, run by kaldo generate",
               "dbu_um":    layout.dbu,
               "cells":     records},
              handle, indent=1, sort_keys=True)
