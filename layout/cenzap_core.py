import contextlib
import io
import math
import os
import sys

ROOT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [ROOT, ROOT + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "MIM": (36, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}

# GatPoly strap rules (Cnt.a, Cnt.b, Cnt.d, Cnt.e, M1.c1)
CONTACT = 0.16
CONTACT_SPACE = 0.18
POLY_ENCLOSURE = 0.07
METAL1_ENCLOSURE = 0.05
STRAP_WIDTH = CONTACT + 2 * POLY_ENCLOSURE
OXIDE_OVER_STRAP = 0.27
MIN_AREA = 0.144  # Metal2 to Metal5, um2
OXIDE_CLOSING = 0.45  # fills ThickGateOx gaps under 0.9 um (TGO.e wants 0.86)


# SHARED HELPERS

def layer_index(layout, name, datatype=None):
    number, drawing = LAYERS[name]
    return layout.layer(number, drawing if datatype is None else datatype)


def device(layout, pcell, **params):
    declaration = db.Library.library_by_name(LIBRARY).layout().pcell_declaration(pcell)
    if declaration is None:
        raise ValueError(f"{LIBRARY} has no PCell {pcell}")
    defaults = {decl.name: decl.default for decl in declaration.get_parameters()}
    for name, value in params.items():
        if name not in defaults:
            raise ValueError(f"{pcell} has no parameter {name}")
        if isinstance(defaults[name], int) and not isinstance(value, int):
            raise TypeError(f"{pcell}.{name} must be an int, not {value!r}")

    # The PCells print their own tracebacks and return a half-drawn cell.
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        cell = layout.create_cell(pcell, LIBRARY, params)
    sys.stdout.write(printed.getvalue())
    if "ERROR" in printed.getvalue():
        raise RuntimeError(f"{pcell} {params}: the PCell failed")
    if cell is None or cell.bbox().empty():
        raise RuntimeError(f"{pcell} {params}: the PCell drew nothing")
    return cell


def place(top, cell, x, y, rotation=0, mirror=False):
    transform = db.DCplxTrans(1.0, rotation, mirror, db.DVector(x, y))
    return top.insert(db.DCellInstArray(cell.cell_index(), transform))


def box(cell, layer, x1, y1, x2, y2):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    return cell.shapes(layer_index(cell.layout(), layer)).insert(shape)


def via(cell, x, y, bottom, top, columns=1, rows=1):
    stack = device(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                   vn_columns=columns, vn_rows=rows)
    instance = place(cell, stack, x, y)

    # A small stack leaves its inner metals under the minimum area (M2.d to M5.d).
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    if bottom in metals and top in metals:
        for metal in metals[metals.index(bottom) + 1:metals.index(top)]:
            pad = shapes_of(instance, metal).bbox().to_dtype(cell.layout().dbu)
            if pad.width() * pad.height() < MIN_AREA:
                half = math.sqrt(MIN_AREA) / 2 + 0.01
                half_x, half_y = max(half, pad.width() / 2), max(half, pad.height() / 2)
                box(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)
    return instance


def label(cell, layer, text, x, y):
    index = layer_index(cell.layout(), layer, datatype=25)
    return cell.shapes(index).insert(db.DText(text, x, y))


def shapes_of(instance, layer):  # merged, in the parent's frame
    layout = instance.cell.layout()
    region = db.Region(instance.cell.begin_shapes_rec(layer_index(layout, layer)))
    region.transform(instance.cplx_trans)
    return region.merged()


def gate_strap(top, instance, side="top"):
    turns = {"top": 0, "right": 90, "bottom": 180, "left": 270}
    if side not in turns:
        raise ValueError(f"side must be one of {sorted(turns)}")
    dbu = top.layout().dbu

    # Work in a frame where the strap side is up.
    frame = db.DCplxTrans(1.0, turns[side], False, 0, 0)
    back = frame.inverted()
    fingers = [polygon.bbox().to_dtype(dbu).transformed(frame)
               for polygon in shapes_of(instance, "GatPoly").each()]
    active = shapes_of(instance, "Activ").bbox().to_dtype(dbu).transformed(frame)
    oxide = shapes_of(instance, "ThickGateOx").bbox().to_dtype(dbu).transformed(frame)
    if not fingers or any(finger.height() <= finger.width() for finger in fingers):
        raise ValueError(f"the fingers do not run towards side {side}")

    # Poly bar on the finger ends
    left = min(finger.left for finger in fingers)
    right = max(finger.right for finger in fingers)
    bottom = max(finger.top for finger in fingers)
    if active.top >= bottom:
        raise ValueError("the fingers end inside Activ")
    strap = db.DBox(left, bottom, right, bottom + STRAP_WIDTH)

    # Contact row and Metal1 pad
    pitch = CONTACT + CONTACT_SPACE
    count = max(1, math.floor((strap.width() - 2 * POLY_ENCLOSURE + CONTACT_SPACE) / pitch + 1e-9))
    start = strap.center().x - (count * pitch - CONTACT_SPACE) / 2
    y1 = bottom + POLY_ENCLOSURE
    contacts = [db.DBox(start + i * pitch, y1, start + i * pitch + CONTACT, y1 + CONTACT)
                for i in range(count)]
    pad = db.DBox(contacts[0].left - METAL1_ENCLOSURE, y1 - METAL1_ENCLOSURE,
                  contacts[-1].right + METAL1_ENCLOSURE, y1 + CONTACT + METAL1_ENCLOSURE)

    cover = oxide + strap.enlarged(OXIDE_OVER_STRAP, OXIDE_OVER_STRAP)
    for layer, shape in [("GatPoly", strap), ("Metal1", pad), ("ThickGateOx", cover)] + \
                        [("Cont", contact) for contact in contacts]:
        shape = shape.transformed(back)
        box(top, layer, shape.left, shape.bottom, shape.right, shape.top)
    centre = back * pad.center()
    return centre.x, centre.y


def merge_thick_oxide(cell):
    index = layer_index(cell.layout(), "ThickGateOx")
    step = int(round(OXIDE_CLOSING / cell.layout().dbu))
    oxide = db.Region(cell.begin_shapes_rec(index)).merged()
    if oxide.is_empty():
        return
    oxide = oxide.sized(step).sized(-step)
    cell.shapes(index).insert(oxide)


# DETECTOR

def draw_detector(layout):
    top = layout.create_cell("cenzap_detector")
    resistor_l, mim_w, mim_l = 38.0, 35.06, 38.0

    # Resistor on the left, VDD end down
    resistor = device(layout, "rppd", w="0.5u", l=f"{resistor_l}u", b="0", ps="0.18u")
    place(top, resistor, 0, 0)
    head = 0.28  # contact row centre past each end of the body

    # RC stack on the resistor top, Metal1 to TopMetal1
    rc_y = resistor_l + head
    rc_stack = via(top, 0.25, rc_y, "Metal1", "TopMetal1")
    island = shapes_of(rc_stack, "Metal5").bbox().to_dtype(layout.dbu)
    label(top, "Metal1", "RC", 0.25, rc_y)

    # MIM to the right, its bottom plate 0.6 um clear of the stack's Metal5
    mim = device(layout, "cmim", w=f"{mim_w}u", l=f"{mim_l}u")
    mim_x = island.right + 0.6 - mim.dbbox().left
    mim_instance = place(top, mim, mim_x, 0)

    # Top plate to the stack, overlapping the plate corner by 2 um each way (TM1.a)
    plate = shapes_of(mim_instance, "TopMetal1").bbox().to_dtype(layout.dbu)
    pad = shapes_of(rc_stack, "TopMetal1").bbox().to_dtype(layout.dbu)
    box(top, "TopMetal1", pad.left, min(pad.bottom, plate.top - 2.0), plate.left + 2.0, pad.top)

    # VDD: resistor bottom, also on Metal2
    vdd_y = -head
    via(top, 0.25, vdd_y, "Metal1", "Metal2", 2, 2)
    label(top, "Metal1", "VDD", 0.25, vdd_y)

    # VSS: bottom plate down to Metal1, with the substrate tie under it
    vss_x, vss_y = mim_x + mim_w - 1.0, -0.6
    via(top, vss_x, vss_y, "Metal1", "Metal5", 2, 2)
    tap = device(layout, "ptap1", w="0.78u", l="0.78u")
    place(top, tap, vss_x - 0.39, vss_y - 0.78)
    label(top, "Metal1", "VSS", vss_x, vss_y)
    return top


# MAIN

def main(argv):
    outdir = argv[1] if len(argv) > 1 else "build/gds"
    os.makedirs(outdir, exist_ok=True)
    drawers = [globals()[name] for name in ("draw_detector", "draw_driver", "draw_latch")
               if name in globals()]
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    for draw in drawers:
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        top = draw(layout)
        path = os.path.join(outdir, top.name + ".gds")
        layout.write(path, options)
        box_um = top.dbbox()
        print(f"{path}: {box_um.width():.2f} x {box_um.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
