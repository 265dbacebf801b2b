import math

import klayout.db as db

from common import CUT_SIZE, SHEET_OHM, ZAP_AMPS, device, label, layer, line_rating, place, plane, shapes_of


# REVERSE PATH

def cut_grid(cell, cut, allowed, space_x, space_y):  # cuts on one grid wherever they fit in allowed, returns the count
    layout = cell.layout()
    grid = round(0.005 / layout.dbu)
    size = round(CUT_SIZE[cut] / layout.dbu)
    pitch_x = size + round(space_x / layout.dbu)
    pitch_y = size + round(space_y / layout.dbu)
    frame = allowed.bbox()
    candidates = db.Region()
    for x in range(math.ceil(frame.left / grid) * grid, frame.right - size + 1, pitch_x):
        for y in range(math.ceil(frame.bottom / grid) * grid, frame.top - size + 1, pitch_y):
            candidates.insert(db.Box(x, y, x + size, y + size))
    kept = candidates.inside(allowed)
    cell.shapes(layer(layout, cut)).insert(kept)
    return kept.count()


def draw_reverse(layout):
    # The kit's diodevss_4kv with PAD tied to VDD. Its substrate diode (VSS to
    # the n-well ring on VDD) carries nearly all of a negative zap; the PAD
    # diode adds a little. VDD is a Metal1 frame on the ring, brought up in a
    # column over the PAD spine and in bands below and above the ring. VSS is
    # the comb with Metal2 added around it, brought up in plates between the
    # bands. TopMetal2 over the whole cell is VDD.
    top = layout.create_cell("cenzap_reverse")
    dbu = layout.dbu
    diode = device(layout, "esd", model="diodevss_4kv")
    band = 4.5                 # frame below and above the ring
    width = 22.3               # enough Metal2 beside the VSS comb for its Via2
    ring_width = 1.35          # the PCell's n-well ring
    gap = 0.6                  # Mn.f between the two nets' plates
    top_gap = 1.64             # TM1.b
    vdd_column = 9.0           # VDD TopMetal1, wider than the metals below for TopVia2
    vdd_right = 1.8            # VDD Metal2 to Metal5 along the right edge, sized below
    via_space = (0.22, 0.29)   # Vn.b along x, Vn.b1 along y
    instance = place(top, diode, -diode.dbbox().left, band)
    height = diode.dbbox().height() + 2 * band

    ring = shapes_of(instance, "NWell").bbox().to_dtype(dbu)
    combs = sorted(shapes_of(instance, "Metal2").each_merged(), key=lambda piece: piece.bbox().left)
    pad_comb, vss_comb = (db.Region(comb) for comb in combs)
    pad_box, vss_box = (comb.bbox().to_dtype(dbu) for comb in combs)
    pad_spine_right = sorted({point.x * dbu for point in combs[0].each_point_hull()})[1]
    vss_spine_left = sorted({point.x * dbu for point in combs[1].each_point_hull()})[-2]

    def region(*boxes):
        found = db.Region()
        for x1, y1, x2, y2 in boxes:
            found.insert(db.DBox(x1, y1, x2, y2).to_itype(dbu))
        return found.merged()

    # METALS OF EACH NET
    inner = db.DBox(ring.left + ring_width, ring.bottom + ring_width, ring.right - ring_width, ring.top - ring_width)
    low, high = inner.bottom, inner.top     # the VDD bands lie below low and above high
    frame = region((0, 0, width, height)) - region((inner.left, inner.bottom, inner.right, inner.top))
    vdd = region((0, 0, pad_spine_right, height), (0, 0, width, low), (0, high, width, height),
                 (width - vdd_right, 0, width, height))
    vss_right = width - vdd_right - gap
    vdd_top = region((0, 0, vdd_column, height), (0, 0, width - top_gap, low), (0, high, width - top_gap, height))

    # VSS fingers widened up to the PAD fingers, and the spine out to the right
    def fingers(comb, spine):
        return [piece.bbox().to_dtype(dbu) for piece in (comb - region(spine)).each_merged()]

    pad_fingers = fingers(pad_comb, (pad_box.left, pad_box.bottom, pad_spine_right, pad_box.top))
    widened = [(vss_spine_left, low + gap, vss_right, high - gap)]
    for finger in fingers(vss_comb, (vss_spine_left, vss_box.bottom, vss_box.right, vss_box.top)):
        below = max([pad.top for pad in pad_fingers if pad.top <= finger.bottom] + [low])
        above = min([pad.bottom for pad in pad_fingers if pad.bottom >= finger.top] + [high])
        widened.append((finger.left, below + gap, vss_spine_left, above - gap))
    vss_metal2 = region(*widened)
    vss = region((pad_spine_right + gap, low + gap, vss_right, high - gap))
    vss_top = region((vdd_column + top_gap, low + top_gap, width, high - top_gap))
    plane = region((0, 0, width, height))
    for name, shapes in (("Metal1", frame), ("Metal2", vdd | vss_metal2), ("Metal3", vdd | vss), ("Metal4", vdd | vss),
                         ("Metal5", vdd | vss), ("TopMetal1", vdd_top | vss_top), ("TopMetal2", plane)):
        top.shapes(layer(layout, name)).insert(shapes)

    # CUTS, every one that fits between the metals of its net
    def cuts(cut, lower, upper, enclosure_lower, enclosure_upper, space):
        allowed = lower.sized(-round(enclosure_lower / dbu)) & upper.sized(-round(enclosure_upper / dbu))
        return cut_grid(top, cut, allowed, *space)

    counts = {("VDD", "Via1"): cuts("Via1", frame, vdd, 0.05, 0.05, via_space),
              ("VDD", "Via2"): cuts("Via2", vdd | pad_comb, vdd, 0.05, 0.05, via_space),
              ("VSS", "Via2"): cuts("Via2", vss_metal2 | vss_comb, vss, 0.05, 0.05, via_space)}
    for cut in ("Via3", "Via4"):
        counts[("VDD", cut)] = cuts(cut, vdd, vdd, 0.05, 0.05, via_space)
        counts[("VSS", cut)] = cuts(cut, vss, vss, 0.05, 0.05, via_space)
    counts[("VDD", "TopVia1")] = cuts("TopVia1", vdd, vdd_top, 0.1, 0.42, (0.42, 0.42))    # TV1.c, TV1.d, TV1.b
    counts[("VSS", "TopVia1")] = cuts("TopVia1", vss, vss_top, 0.1, 0.42, (0.42, 0.42))
    counts[("VDD", "TopVia2")] = cuts("TopVia2", vdd_top, plane, 0.5, 0.5, (1.06, 1.06))  # TV2.c, TV2.d, TV2.b

    # STRAPS that carry the current sideways, at 2.67 A (PULSE RATING)
    # The ring takes the substrate diode's current along its inner edge, so
    # its right side, under the VSS spine, gets 37 % of it. The frame's right
    # column hands half of that down and half up to the bands, on Metal1 to
    # Metal5 in parallel, shared by conductance.
    right_share = inner.height() / (2 * (inner.width() + inner.height()))
    right_column = [("Metal1", width - (ring.right - ring_width))]
    right_column += [(metal, vdd_right) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")]
    conductance = sum(strap / SHEET_OHM[metal] for metal, strap in right_column)
    straps = [("VDD right column", max(ZAP_AMPS * right_share / 2 * strap / SHEET_OHM[metal] / conductance
                                       / (line_rating(metal) * strap) for metal, strap in right_column))]

    # Each piece of Metal2 added to the VSS comb hands its Via2's share into
    # the comb across the edge they share.
    via2 = db.Region(top.shapes(layer(layout, "Via2")))
    added = []
    for piece in (vss_metal2 - vss_comb).each_merged():
        piece = db.Region(piece)
        share = via2.inside(piece).count() / counts[("VSS", "Via2")]
        edge = (piece.perimeter() + vss_comb.perimeter() - (piece | vss_comb).perimeter()) / 2 * dbu
        added.append(ZAP_AMPS * share / (line_rating("Metal2") * edge))
    straps.append(("VSS Metal2 added to the comb", max(added)))

    # Each VDD TopMetal1 band hands its TopVia1's share to the column.
    band_vias = db.Region(top.shapes(layer(layout, "TopVia1"))).interacting(region((vdd_column, 0, width, low)))
    straps.append(("VDD TopMetal1 band",
                   ZAP_AMPS * band_vias.count() / counts[("VDD", "TopVia1")] / (line_rating("TopMetal1") * low)))
    straps.append(("VSS TopMetal1 of the reverse path",
                   ZAP_AMPS / (line_rating("TopMetal1") * vss_top.bbox().height() * dbu)))
    straps.append(("VDD TopMetal2 of the reverse path", ZAP_AMPS / (line_rating("TopMetal2") * height)))

    label(top, "TopMetal2", "VDD", width / 2, height / 2)
    label(top, "TopMetal1", "VSS", (vdd_column + top_gap + width) / 2, height / 2)
    return top, {"counts": counts, "straps": straps}
