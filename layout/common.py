import contextlib
import io
import math
import os
import sys

import klayout.db as db

KIT_PYTHON = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT_PYTHON, KIT_PYTHON + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LIBRARY = "SG13_dev"
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "MIM": (36, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "TopMetal2Slit": (134, 24),
    "prBoundary": (189, 4),
}
TEXT_TYPE = 25

# SG13G2 RULES USED BY THE STRAPS (um)
POLY_TO_ACTIV = 0.10      # Gat.d is 0.07
CONT = 0.16
CONT_TO_ACTIV = 0.23      # Cnt.e is 0.14
POLY_OVER_CONT = 0.07
METAL1_TO_ACTIV_END = 0.18
METAL1_ENDCAP = 0.05
TGO_OVER_POLY = 0.34
TGO_SPACE = 0.86
MIN_AREA = 0.144          # Metal2 to Metal5, um2


# SHARED HELPERS

def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def device(layout, pcell, **params):
    library = db.Library.library_by_name(LIBRARY)
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        raise RuntimeError(f"{LIBRARY} has no PCell {pcell}")
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = sorted(set(params) - known)
    if unknown:
        raise RuntimeError(f"{pcell} has no parameter {', '.join(unknown)}")

    # The kit's PCells print their errors and return a partial cell, so
    # their output is caught and read.
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(printed):
        cell = layout.create_cell(pcell, LIBRARY, params)
    if "ERROR" in printed.getvalue():
        raise RuntimeError(f"{pcell} {params} failed:\n{printed.getvalue()}")
    if cell is None or cell.is_empty() or cell.bbox().empty():
        raise RuntimeError(f"{pcell} {params} drew nothing")
    return cell


def snap(value, grid=0.005):
    return round(value / grid) * grid


def place(top, cell, x, y, rotation=0, mirror=False):
    trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
    return top.insert(db.DCellInstArray(cell.cell_index(), trans))


def box(cell, layer_name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), layer_name)).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, x, y, bottom, top, columns=1, rows=1):
    x, y = snap(x), snap(y)
    stack = device(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                   vn_columns=int(columns), vn_rows=int(rows))
    instance = place(cell, stack, x, y)

    # A small stack leaves its inner metals under the minimum area (M2.d to M5.d).
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    for metal in metals[metals.index(bottom) + 1:metals.index(top)]:
        pad = shapes_of(instance, metal).bbox().to_dtype(cell.layout().dbu)
        if pad.width() * pad.height() < MIN_AREA:
            half = math.sqrt(MIN_AREA) / 2 + 0.01
            half_x, half_y = max(half, pad.width() / 2), max(half, pad.height() / 2)
            box(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)
    return instance


def shapes_of(instance, layer_name):
    layout = instance.cell.layout()
    found = db.Region(instance.cell.begin_shapes_rec(layer(layout, layer_name)))
    return found.transformed(instance.cplx_trans)


def mos(layout, pcell, size):  # size: total width and length in um, fingers
    width, length, fingers = size
    return device(layout, pcell, w=f"{width}u", l=f"{length}u", ng=str(fingers))


def columns(instance):  # Metal1 source and drain columns, left to right
    layout = instance.cell.layout()
    bars = [bar.bbox().to_dtype(layout.dbu) for bar in shapes_of(instance, "Metal1").each_merged()]
    return sorted(bars, key=lambda bar: bar.left)


def rail_riser(top, column, rail_y, width):  # Metal1 from a source column to a rail
    x = column.center().x
    if rail_y < column.bottom:
        box(top, "Metal1", x - width / 2, rail_y, x + width / 2, column.bottom)
    else:
        box(top, "Metal1", x - width / 2, column.top, x + width / 2, rail_y)


def gate_strap(top, instance, side="top"):
    dbu = top.layout().dbu
    active = shapes_of(instance, "Activ").bbox().to_dtype(dbu)
    fingers = [poly.bbox().to_dtype(dbu) for poly in shapes_of(instance, "GatPoly").each_merged()]
    direction = 1 if side == "top" else -1
    edge = active.top if side == "top" else active.bottom

    def span(near, far):
        return sorted((edge + direction * near, edge + direction * far))

    poly_y = span(POLY_TO_ACTIV, CONT_TO_ACTIV + CONT + POLY_OVER_CONT)
    cont_y = span(CONT_TO_ACTIV, CONT_TO_ACTIV + CONT)
    metal_y = span(METAL1_TO_ACTIV_END, CONT_TO_ACTIV + CONT + METAL1_ENDCAP)
    left = min(finger.left for finger in fingers)
    right = max(finger.right for finger in fingers)
    box(top, "GatPoly", left, poly_y[0], right, poly_y[1])

    centres = [finger.center().x for finger in fingers]
    for x in centres:
        box(top, "Cont", x - CONT / 2, cont_y[0], x + CONT / 2, cont_y[1])
    pad = db.DBox(min(centres) - CONT / 2 - METAL1_ENDCAP, metal_y[0],
                  max(centres) + CONT / 2 + METAL1_ENDCAP, metal_y[1])
    box(top, "Metal1", pad.left, pad.bottom, pad.right, pad.top)
    return pad.center().x, pad.center().y


def label(cell, layer_name, text, x, y):
    number, _ = LAYERS[layer_name]
    cell.shapes(cell.layout().layer(number, TEXT_TYPE)).insert(db.DText(text, x, y))


def merge_thick_oxide(cell):
    layout = cell.layout()
    oxide = db.Region(cell.begin_shapes_rec(layer(layout, "ThickGateOx")))

    # The drawn straps lie outside the devices' own oxide.
    straps = db.Region(cell.shapes(layer(layout, "GatPoly")))
    oxide += straps.sized(round(TGO_OVER_POLY / layout.dbu))

    # Closing by half the spacing merges every pair closer than TGO.e.
    half = math.ceil(TGO_SPACE / 2 / layout.dbu)
    merged = oxide.merged().sized(half).sized(-half)
    cell.shapes(layer(layout, "ThickGateOx")).insert(merged)


# METAL AND CUT RESISTANCE
# Every computed resistance takes the maximum figures of the SG13G2 process
# specification: sheet resistances (section 2.13) and contact and via
# resistances (section 2.14). The kit's technology LEF of the standard-cell
# library (sg13g2_tech.lef, RESISTANCE RPERSQ and RESISTANCE of each layer)
# gives the same figures.
SHEET_OHM = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103,
             "TopMetal1": 0.021, "TopMetal2": 0.0145}
CUT_OHM = {"Cont": 22.0, "Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0, "TopVia2": 2.2}

# Typical figures of the same sections, with the metal thicknesses of
# section 2.16, for the pulse rating alone
TYPICAL_SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
                     "TopMetal1": 0.018, "TopMetal2": 0.011}
TYPICAL_CUT_OHM = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2,
                   "TopVia2": 1.1}
METAL_UM = {"Metal1": 0.42, "Metal2": 0.49, "Metal3": 0.49, "Metal4": 0.49, "Metal5": 0.49,
            "TopMetal1": 2.0, "TopMetal2": 3.0}
CUT_SIZE = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42,
            "TopVia2": 0.9}
CUT_HEIGHT = {"Cont": 0.64, "Via1": 0.54, "Via2": 0.54, "Via3": 0.54, "Via4": 0.54, "TopVia1": 0.85,
              "TopVia2": 2.8}

# PULSE RATING
# The kit rates its metals for electromigration only (section 2.15, 11 years
# at 105 C). A 200 ns zap is limited by heating instead: lines fail when they
# melt, at a current set by their thickness, heat capacity and the pulse
# width (K. Banerjee, A. Amerasekera, C. Hu, "Characterization of VLSI
# circuit interconnect heating and failure under ESD conditions", IRPS 1996).
# We found no published figure for this kit's metals, so every strap is held
# to the adiabatic bound: the whole Joule heat of 2.67 A for 200 ns stays in
# the conductor and may raise it by 100 K, a sixth of the rise that melts
# AlCu. That gives 14.7 um/A of Metal1, 12.2 um/A of Metal2 to Metal5,
# 2.7 um/A of TopMetal1 and 1.7 um/A of TopMetal2, and per cut 1.1 mA a
# contact, 1.6 mA a Via1 to Via4, 9 mA a TopVia1 and 50 mA a TopVia2. The
# vias take aluminium's heat capacity, the lower of Al and W.
# The bound takes the typical resistances, since only they come with the
# thicknesses that hold the heat. The maximum figures would put up to 2.2
# times the heat into a cut (Via1 to Via4, 20 against 9 Ohm), which the factor
# of six between the 100 K allowed and the melting rise still covers.
ZAP_AMPS = 2.67            # 4 kV HBM peak
ZAP_BUDGET = 0.1           # Ohm of metal from the VDD pin to the VSS pin
ZAP_SECONDS = 200e-9
HEAT_CAPACITY = 2.42e-12   # J/(um3 K)
HEAT_RISE = 100.0          # K


def line_rating(metal):  # A per um of width
    return math.sqrt(HEAT_CAPACITY * HEAT_RISE * METAL_UM[metal] / (TYPICAL_SHEET_OHM[metal] * ZAP_SECONDS))


def cut_rating(cut):  # A per cut
    volume = CUT_SIZE[cut] ** 2 * CUT_HEIGHT[cut]
    return math.sqrt(HEAT_CAPACITY * HEAT_RISE * volume / (TYPICAL_CUT_OHM[cut] * ZAP_SECONDS))


def cut_array(cell, cut, area, space_x, space_y=None):  # centred in area, returns the centres
    size = CUT_SIZE[cut]
    space_y = space_x if space_y is None else space_y
    x1, y1, x2, y2 = area
    if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
        return []
    axes = []
    for low, high, space in ((x1, x2, space_x), (y1, y2, space_y)):
        count = int((high - low - size) / (size + space) + 1e-6) + 1
        slack = high - low - size - (count - 1) * (size + space)
        start = snap(low + size / 2 + math.floor(slack / 2 / 0.005 + 1e-6) * 0.005)
        axes.append([snap(start + index * (size + space)) for index in range(count)])
    shapes = cell.shapes(layer(cell.layout(), cut))
    half = size / 2
    centres = [(x, y) for x in axes[0] for y in axes[1]]
    for x, y in centres:
        shapes.insert(db.DBox(x - half, y - half, x + half, y + half))
    return centres


def spread(ohm_per_um, density, feed, drains):
    # A strap fed evenly along feed (density: share of the zap current per um)
    # and drained at the edges of the drain intervals. Returns its resistance
    # as seen by the whole current (dissipated power over current squared) and
    # the largest share that one piece of it carries.
    low, high = feed
    drains = sorted((max(low, a), min(high, b)) for a, b in drains if b > low and a < high)
    if not drains:
        raise RuntimeError("a strap of the zap path has no via to the next level")
    pieces = [drains[0][0] - low, high - drains[-1][1]]
    for (_, end), (start, _) in zip(drains, drains[1:]):
        pieces += [max(0.0, start - end) / 2] * 2
    resistance = sum(density ** 2 * piece ** 3 * ohm_per_um / 3 for piece in pieces)
    return resistance, density * max(pieces)


def plane(ohm_per_square, width_at, entries):
    # A plane fed at its bottom edge (y = 0) that gives the current away at the
    # entries' heights, an equal share each.
    heights = sorted(entries)
    total, below, steps = 0.0, 0.0, 200
    for index, height in enumerate(heights):
        share = 1 - index / len(heights)
        step = (height - below) / steps
        for count in range(steps):
            total += share ** 2 * ohm_per_square * step / width_at(below + (count + 0.5) * step)
        below = height
    return total


def parallel(*resistances):
    return 1 / sum(1 / resistance for resistance in resistances)
