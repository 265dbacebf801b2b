import os
import sys

import klayout.db as db

from common import (
    CUT_OHM, LAYERS, SHEET_OHM, TEXT_TYPE, ZAP_AMPS, box, cut_rating, device, label, layer, line_rating,
    parallel, place, plane, shapes_of, via
)
from cenzap_clamp import draw_clamp
from cenzap_detector import draw_detector
from cenzap_driver import draw_driver
from cenzap_latch import draw_latch
from cenzap_reverse import draw_reverse


# MACRO

MACRO_WIDTH = 80.0        # one pad pitch of the kit's I/O ring
SENSE_CHANNEL = 3.0       # x 0 to 3 and 77 to 80, kept free of the clamp's Metal3 to Metal5


def child_labels(instance):  # {text: [(layer name, DPoint)]} of a placed leaf
    layout = instance.cell.layout()
    found = {}
    for name in ("Metal1", "Metal2", "Metal3", "TopMetal1", "TopMetal2"):
        number, _ = LAYERS[name]
        index = layout.find_layer(number, TEXT_TYPE)
        if index is None:
            continue
        for shape in instance.cell.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext.transformed(instance.dcplx_trans)
            found.setdefault(text.string, []).append((name, db.DPoint(text.x, text.y)))
    return found


def pin(instance, text, layer_name=None):
    places = [point for name, point in child_labels(instance)[text] if layer_name in (None, name)]
    if len(places) != 1:
        raise RuntimeError(f"{instance.cell.name} has {len(places)} labels {text}")
    return places[0]


def vss_stripes(clamp_instance):  # the clamp's TopMetal1 stripes that belong to the strip along the pin edge
    layout = clamp_instance.cell.layout()
    metal = shapes_of(clamp_instance, "TopMetal1")
    outline = clamp_instance.dbbox()
    comb = [piece for piece in metal.each_merged() if piece.bbox().bottom == round(outline.bottom / layout.dbu)]
    ends = metal & db.Region(db.DBox(outline.left, outline.top - 0.5, outline.right, outline.top).to_itype(layout.dbu))
    return [end.bbox().to_dtype(layout.dbu) for end in ends.interacting(db.Region(comb)).each_merged()]


def reverse_path(clamp_instance, reverse_instance, vss_bar, drawn):
    # Metal resistance of a negative zap's path, VDD pin to VSS pin, the diode
    # and its own combs and ring left out: the clamp's TopMetal2 plane, the
    # bridge, the reverse path's cuts and planes, the TopMetal1 bar and stubs,
    # the clamp's VSS stripes. The spread between the reverse path's cut
    # arrays inside its plates, and crowding where the planes narrow to it,
    # are left out. Also the load of every cut array and strap at 2.67 A.
    layout = clamp_instance.cell.layout()
    dbu = layout.dbu
    parts, loads = {}, {"cuts": [], "straps": list(drawn["straps"])}

    # Cuts that draw_reverse placed, each on the net that its metals join
    reverse = reverse_instance.cell
    stack = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
             "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, reverse, []))
    traced = {name: tracer.make_layer(layer(layout, name), name) for name in stack}
    for name in stack:
        tracer.connect(traced[name])
    for lower, upper in zip(stack, stack[1:]):
        tracer.connect(traced[lower], traced[upper])
    tracer.extract_netlist()
    plane_centre = db.Region(reverse.begin_shapes_rec(layer(layout, "TopMetal2"))).bbox().center()
    vdd_net = tracer.probe_net(traced["TopMetal2"], plane_centre).cluster_id
    counts = {}
    for cut in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
        for shape in db.Region(reverse.shapes(layer(layout, cut))).each():
            found = tracer.probe_net(traced[cut], shape.bbox().center())
            net = "VDD" if found.cluster_id == vdd_net else "VSS"
            counts[(net, cut)] = counts.get((net, cut), 0) + 1
    if counts != drawn["counts"]:
        raise RuntimeError(f"cenzap_reverse: cuts drawn {drawn['counts']}, traced {counts}")
    for (net, cut), count in counts.items():
        parts[(net, cut)] = CUT_OHM[cut] / count
        loads["cuts"].append((f"{net} {cut} ({count})", ZAP_AMPS / count / cut_rating(cut)))

    def centroid(cuts):  # mean height of a cut array's centres, in um
        centres = [piece.bbox().center().y * dbu for piece in cuts.each()]
        return sum(centres) / len(centres)

    # VDD: the clamp's plane, beside its slits, then the bridge and the reverse
    # path's plane up to the middle of its TopVia2
    plane_box = shapes_of(clamp_instance, "TopMetal2").bbox().to_dtype(dbu)
    slits = [slit.bbox().to_dtype(dbu) for slit in shapes_of(clamp_instance, "TopMetal2Slit").each_merged()]

    def plane_width(y):
        return plane_box.width() - sum(slit.width() for slit in slits if slit.bottom < y < slit.top)

    outline = reverse_instance.dbbox()
    parts[("VDD", "TopMetal2 plane")] = plane(SHEET_OHM["TopMetal2"], plane_width, [plane_box.top])
    parts[("VDD", "TopMetal2 bridge")] = SHEET_OHM["TopMetal2"] * (outline.bottom - plane_box.top) / plane_box.width()
    parts[("VDD", "TopMetal2 of the reverse path")] = (SHEET_OHM["TopMetal2"]
                                                       * (centroid(shapes_of(reverse_instance, "TopVia2")) - outline.bottom)
                                                       / outline.width())
    loads["straps"].append(("VDD TopMetal2 bridge", ZAP_AMPS / (line_rating("TopMetal2") * outline.width())))

    # VSS: the bar hands the current to every VSS stripe, sideways for those
    # beside the reverse path's VSS TopMetal1, then down the stubs and stripes
    # to the strip. Each stripe takes its share by conductance.
    vss_metal = min(shapes_of(reverse_instance, "TopMetal1").each_merged(), key=lambda piece: piece.bbox().bottom)
    entry = vss_metal.bbox().to_dtype(dbu)
    stripes = vss_stripes(clamp_instance)
    bar_height = vss_bar[1] - vss_bar[0]
    paths = []
    for stripe in stripes:
        beside = max(0.0, entry.left - stripe.right, stripe.left - entry.right)
        across = stripe.width() if beside > 0 else min(stripe.right, entry.right) - max(stripe.left, entry.left)
        sideways = SHEET_OHM["TopMetal1"] * (beside + stripe.width() / 2) / bar_height if beside > 0 else 0.0
        down = SHEET_OHM["TopMetal1"] * (vss_bar[0] + 0.5 * bar_height) / across
        paths.append(sideways + down)
    parts[("VSS", "TopMetal1 bar and stripes")] = parallel(*paths)
    shares = [parts[("VSS", "TopMetal1 bar and stripes")] / path for path in paths]
    for side, beside in (("left", lambda stripe: stripe.right <= entry.left),
                         ("right", lambda stripe: stripe.left >= entry.right)):
        current = ZAP_AMPS * sum(share for stripe, share in zip(stripes, shares) if beside(stripe))
        loads["straps"].append((f"VSS TopMetal1 bar, {side} of the reverse path",
                                current / (line_rating("TopMetal1") * bar_height)))
    loads["straps"].append(("VSS TopMetal1 stub", max(ZAP_AMPS * share / (line_rating("TopMetal1") * stripe.width())
                                                      for stripe, share in zip(stripes, shares))))
    vss_vias = shapes_of(reverse_instance, "TopVia1") & db.Region(vss_metal)
    parts[("VSS", "TopMetal1 of the reverse path")] = (SHEET_OHM["TopMetal1"] * (centroid(vss_vias) - outline.bottom)
                                                       / entry.width())
    return parts, loads


def draw_macro(layout):
    detector = draw_detector(layout)
    driver = draw_driver(layout)
    latch = draw_latch(layout)
    clamp = draw_clamp(layout)
    reverse, reverse_drawn = draw_reverse(layout)
    top = layout.create_cell("cenzap")
    dbu = layout.dbu

    # floor plan
    band = 5.0                # clamp top to the core: the GATE bar and the HOLD and N2 jogs
    gate_bar = (0.5, 1.5)     # bottom above the clamp, width
    stack_gap = 1.0           # reverse path to driver
    detector_gap = 1.0        # driver to the detector's tap
    signal_width = 0.4
    track_pitch = 0.9
    sense_width = 2.0
    gate_width = 2.0

    def wire(layer_name, x1, y1, x2, y2, width=signal_width):
        half = width / 2
        box(top, layer_name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    # CLAMP along the pin edge
    clamp_instance = place(top, clamp, 0, 0)
    clamp_box = clamp.dbbox()
    if abs(clamp_box.left) > 1e-6 or abs(clamp_box.bottom) > 1e-6 or abs(clamp_box.width() - MACRO_WIDTH) > 1e-6:
        raise RuntimeError(f"cenzap_clamp is {clamp_box}, not 80 um wide from the origin")
    clamp_top = clamp_box.top
    core_bottom = clamp_top + band

    # LATCH on its side, VDD rail on the left, VSS on the right, pins at the bottom
    latch_box = latch.dbbox()
    latch_left = SENSE_CHANNEL + 3.5
    latch_instance = place(top, latch, latch_left + latch_box.top, core_bottom - latch_box.left, rotation=90)
    latch_outline = latch_instance.dbbox()
    latch_right = latch_outline.right

    # REVERSE PATH on its side above the clamp, its VSS part facing the clamp
    stack_left = latch_right + 0.8 + 3 * track_pitch + 0.4
    reverse_box = reverse.dbbox()
    reverse_instance = place(top, reverse, stack_left - reverse_box.bottom, core_bottom + reverse_box.right,
                             rotation=270)
    reverse_outline = reverse_instance.dbbox()

    # DRIVER above the reverse path, DETECTOR above the driver
    driver_y = reverse_outline.top + stack_gap
    driver_instance = place(top, driver, stack_left, driver_y)
    detector_box = detector.dbbox()
    detector_x = stack_left - detector_box.left
    detector_y = driver_instance.dbbox().top + detector_gap - detector_box.bottom
    detector_instance = place(top, detector, detector_x, detector_y)

    # GATE: the bar along the clamp top joins both stubs, and one drop from
    # the driver's spine comes down on the right
    stubs = sorted((piece.bbox().to_dtype(dbu) for piece in shapes_of(clamp_instance, "Metal2").each_merged()
                    if abs(piece.bbox().top * dbu - clamp_top) < 1e-6), key=lambda stub: stub.left)
    if len(stubs) != 2:
        raise RuntimeError(f"cenzap_clamp has {len(stubs)} Metal2 stubs at its top edge, not 2")
    bar_bottom, bar_top = clamp_top + gate_bar[0], clamp_top + gate_bar[0] + gate_bar[1]
    box(top, "Metal2", stubs[0].left, bar_bottom, stubs[-1].right, bar_top)
    for stub in stubs:
        box(top, "Metal2", stub.left, clamp_top, stub.right, bar_bottom)
    spine = pin(driver_instance, "GATE")
    drop_x = stubs[-1].center().x
    gate_y = spine.y - 6.0
    via(top, spine.x - 1.0, gate_y, "Metal2", "Metal3", 3, 5)
    wire("Metal3", spine.x - 1.0, gate_y, drop_x, gate_y, gate_width)
    wire("Metal3", drop_x, gate_y, drop_x, (bar_bottom + bar_top) / 2, gate_width)
    via(top, drop_x, (bar_bottom + bar_top) / 2, "Metal2", "Metal3", 3, 2)

    # HOLD AND N2: latch ends down into the band, then up the track beside the latch
    tracks = [latch_right + 0.8 + index * track_pitch for index in range(3)]
    n2_track, hold_track, rc_track = tracks
    jogs = {"N2": (core_bottom - 0.8, n2_track), "HOLD": (core_bottom - 1.8, hold_track)}
    for name, (jog_y, track_x) in jogs.items():
        end = pin(latch_instance, name)
        wire("Metal2", end.x, jog_y, end.x, core_bottom, 0.28)
        via(top, end.x, jog_y, "Metal2", "Metal3")
        wire("Metal3", end.x, jog_y, track_x, jog_y)
        target = pin(driver_instance, name)
        wire("Metal3", track_x, jog_y, track_x, target.y)
        via(top, track_x, target.y, "Metal2", "Metal3")
        wire("Metal2", track_x, target.y, stack_left + 0.3, target.y, 0.3)

    # HOLD pin on the left edge
    hold_y = jogs["HOLD"][0]
    box(top, "Metal3", 0, hold_y - signal_width / 2, pin(latch_instance, "HOLD").x, hold_y + signal_width / 2)
    top.shapes(layout.layer(30, 2)).insert(db.DBox(0, hold_y - signal_width / 2, 1.0, hold_y + signal_width / 2))
    label(top, "Metal3", "HOLD", 0.2, hold_y)

    # RC: detector top left down the third track to the driver's input
    rc_source = pin(detector_instance, "RC")
    rc_target = pin(driver_instance, "RC")
    via(top, rc_track, rc_target.y, "Metal1", "Metal3")
    wire("Metal1", rc_track, rc_target.y, stack_left + 0.3, rc_target.y, 0.3)
    wire("Metal3", rc_track, rc_target.y, rc_track, rc_source.y)
    wire("Metal3", rc_track, rc_source.y, rc_source.x, rc_source.y)

    # PLANES OVER THE REVERSE PATH
    # The clamp's VDD TopMetal2 plane and VSS TopMetal1 stripes are carried
    # across the band into the reverse path's own planes. The VSS stripes
    # rise through stubs into a bar 1.64 um above the VDD stripes' ends (TM1.b).
    # TopMetal2 bridge: 74 um, 4.5 um needed for 2.67 A at 1.7 um/A (PULSE RATING)
    # TopMetal1 bar: 74 um, 7.2 um needed at 2.7 um/A (PULSE RATING)
    box(top, "TopMetal2", SENSE_CHANNEL, clamp_top - 1.0, MACRO_WIDTH - SENSE_CHANNEL, core_bottom)
    reverse_plane = shapes_of(reverse_instance, "TopMetal2").bbox().to_dtype(dbu)
    box(top, "TopMetal2", reverse_plane.left, core_bottom - 1.0, reverse_plane.right, core_bottom + 1.0)
    vss_bar = (clamp_top + 1.64, core_bottom)
    box(top, "TopMetal1", SENSE_CHANNEL, vss_bar[0], MACRO_WIDTH - SENSE_CHANNEL, vss_bar[1])
    reverse_vss = min((piece.bbox().to_dtype(dbu) for piece in shapes_of(reverse_instance, "TopMetal1").each_merged()),
                      key=lambda piece: piece.bottom)
    box(top, "TopMetal1", reverse_vss.left, core_bottom - 1.0, reverse_vss.right, core_bottom + 1.0)
    for stripe in vss_stripes(clamp_instance):
        box(top, "TopMetal1", stripe.left, clamp_top - 1.0, stripe.right, vss_bar[0] + 0.3)

    parts, loads = reverse_path(clamp_instance, reverse_instance, vss_bar, reverse_drawn)
    vdd = sum(value for (net, _), value in parts.items() if net == "VDD")
    vss = sum(value for (net, _), value in parts.items() if net == "VSS")
    largest = sorted(parts.items(), key=lambda part: -part[1])[:3]
    print(f"cenzap: reverse path metal {vdd + vss:.3f} Ohm (VDD {vdd:.3f}, VSS {vss:.3f}); largest "
          + ", ".join(f"{net} {name} {value:.3f}" for (net, name), value in largest))
    for kind, found in loads.items():
        name, worst = max(found, key=lambda load: load[1])
        print(f"cenzap: at {ZAP_AMPS} A for 200 ns the reverse path's most loaded {kind}: {name}, "
              f"{100 * worst:.0f} % of the rating")
    over = [name for found in loads.values() for name, load in found if load > 1]
    if over:
        raise RuntimeError(f"over the rating at {ZAP_AMPS} A in the reverse path: {', '.join(over)}")

    # PINS along the bottom edge, on the planes' bottom strips. The pin shapes
    # give the LEF its pin rectangles, which Magic would otherwise take from
    # whichever tile holds the label.
    pin_strip = 4.0
    vss_pin = (shapes_of(clamp_instance, "TopMetal1")
               & db.Region(db.DBox(0, 0, MACRO_WIDTH, pin_strip).to_itype(dbu))).bbox().to_dtype(dbu)
    vdd_pin = db.DBox(SENSE_CHANNEL, 0, MACRO_WIDTH - SENSE_CHANNEL, pin_strip)
    for name, metal, pin_layer, shape in (("VDD", "TopMetal2", (134, 2), vdd_pin), ("VSS", "TopMetal1", (126, 2), vss_pin)):
        top.shapes(layout.layer(*pin_layer)).insert(shape)
        label(top, metal, name, MACRO_WIDTH / 2, pin_strip / 2)

    # CORE RAILS
    # The core's rails meet only the sense lines, never the planes, so the
    # zap current's drop in the planes stays out of what the latch senses.
    latch_vdd_x = latch_outline.left + 1.0
    latch_vss_x = latch_outline.right - 0.75
    driver_box = driver_instance.dbbox()
    driver_vss_y = driver_box.bottom + 0.75
    driver_vdd_y = driver_box.top - 1.0
    box(top, "Metal2", latch_vss_x, driver_vss_y - 0.4, stack_left + 1.0, driver_vss_y + 0.4)
    detector_vdd = pin(detector_instance, "VDD")
    box(top, "Metal2", detector_vdd.x - 0.4, driver_vdd_y, detector_vdd.x + 0.4, detector_vdd.y)

    # VDD sense line up the left channel, from the plane's corner at the pin.
    # The clamp's VSS strip starts 1.64 um (TM1.b) past the stack's TopMetal1.
    vdd_tap = (1.1, 1.1)
    if vss_pin.left - (vdd_tap[0] + 0.95) < 1.64 - 1e-6:
        raise RuntimeError(f"the VSS strip at x {vss_pin.left} leaves no room for the VDD sense tap")
    box(top, "TopMetal2", vdd_tap[0] - 1.0, 0, SENSE_CHANNEL + 1.0, vdd_tap[1] + 1.0)
    via_stack = device(layout, "via_stack", b_layer="Metal4", t_layer="TopMetal2", vn_columns=2, vn_rows=2,
                       vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
    place(top, via_stack, vdd_tap[0], vdd_tap[1])
    latch_taps = [core_bottom + 10.0, driver_vdd_y, latch_outline.top - 8.0]
    wire("Metal4", vdd_tap[0], vdd_tap[1], vdd_tap[0], latch_taps[-1], sense_width)
    for y in latch_taps:
        wire("Metal4", vdd_tap[0], y, latch_vdd_x, y, 1.0)
        via(top, latch_vdd_x, y, "Metal2", "Metal4", 2, 2)
    wire("Metal4", latch_vdd_x, driver_vdd_y, stack_left + 0.6, driver_vdd_y, 1.0)
    via(top, stack_left + 0.6, driver_vdd_y, "Metal2", "Metal4", 1, 2)

    # VSS sense line up the right channel, from the pin strip's corner
    vss_x = MACRO_WIDTH - SENSE_CHANNEL / 2
    vss_tap_y = 2.0
    box(top, "TopMetal1", MACRO_WIDTH - SENSE_CHANNEL - 0.5, 0, MACRO_WIDTH - 0.1, 4.0)
    via(top, vss_x, vss_tap_y, "Metal4", "TopMetal1", 2, 2)
    driver_tap_x = driver_box.right - 0.6
    detector_vss = pin(detector_instance, "VSS")
    wire("Metal4", vss_x, vss_tap_y, vss_x, detector_vss.y, sense_width)
    wire("Metal4", driver_tap_x, driver_vss_y, vss_x, driver_vss_y, 1.0)
    via(top, driver_tap_x, driver_vss_y, "Metal2", "Metal4", 1, 2)
    wire("Metal4", detector_vss.x, detector_vss.y, vss_x, detector_vss.y, 1.0)

    box(top, "prBoundary", 0, 0, MACRO_WIDTH, top.dbbox().top)
    return top


# MAIN

def main(argv):
    outdir = argv[1] if len(argv) > 1 else "build/gds"
    os.makedirs(outdir, exist_ok=True)
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    macro = draw_macro(layout)
    tops = [top.name for top in layout.top_cells()]
    if tops != [macro.name]:
        raise RuntimeError(f"the macro left top cells {tops}")

    # Each leaf is written with the cells below it, then the whole macro.
    names = ("cenzap_detector", "cenzap_driver", "cenzap_latch", "cenzap_clamp", "cenzap_reverse", "cenzap")
    for name in names:
        cell = layout.cell(name)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.select_cell(cell.cell_index())
        layout.write(os.path.join(outdir, name + ".gds"), options)
        print(f"{name}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
