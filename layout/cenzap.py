import os
import sys

import klayout.db as db

from common import (
    CUT_OHM, LAYERS, SHEET_OHM, TEXT_TYPE, ZAP_AMPS, ZAP_BUDGET, box, cut_array, cut_rating, device, label, layer,
    line_rating, parallel, place, plane, shapes_of, snap, via
)
from cenzap_clamp import draw_clamp
from cenzap_detector import draw_detector
from cenzap_driver import draw_driver
from cenzap_latch import draw_latch
from cenzap_reverse import draw_reverse


# MACRO

MACRO_WIDTH = 80.0        # one pad pitch of the kit's I/O ring
SENSE_CHANNEL = 3.0       # x 0 to 3 and 77 to 80, kept free of the clamp's Metal3 to Metal5
FEED_LIMIT = 1.0          # Ohm, each of stage 3's feeds from its pin

# Currents that the core's feeds and the n-well ring are rated for (PULSE
# RATING): the largest over the five corners of the hbm deck on the drawn
# leaves at 4 and -4 kV (signoff sim signoff/cenzap.toml hbm --at kv=4,-4),
# in a scratch copy whose top cell metered each feed with a zero-volt source
# and carried the ring as the kit's dsub_4kv_mod (area 158 um2, perimeter
# 164 um, the ring's n-well). Each largest figure came at ss_cold.
STAGE3_AMPS = 0.060       # both of stage 3's feeds: XP3's source, 4 kV (59.7 mA; VSS3 9.0 mA)
SENSE_AMPS = {"VDD": 0.001, "VSS": 0.0065}   # 4 kV (0.76 and 6.5 mA)
RING_AMPS = 0.73          # the ring at -4 kV (0.727 A of the 2.67 A)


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


def stripe_ends(clamp_instance, on_strip):  # the clamp's TopMetal1 stripe ends at its top edge
    # The VSS stripes are one piece with the strip along the pin edge, the VDD ones are not.
    layout = clamp_instance.cell.layout()
    metal = shapes_of(clamp_instance, "TopMetal1")
    outline = clamp_instance.dbbox()
    comb = db.Region([piece for piece in metal.each_merged() if piece.bbox().bottom == round(outline.bottom / layout.dbu)])
    ends = metal & db.Region(db.DBox(outline.left, outline.top - 0.5, outline.right, outline.top).to_itype(layout.dbu))
    chosen = ends.interacting(comb) if on_strip else ends.not_interacting(comb)
    return [end.bbox().to_dtype(layout.dbu) for end in chosen.each_merged()]


def vss_stripes(clamp_instance):  # the clamp's TopMetal1 stripes that belong to the strip along the pin edge
    return stripe_ends(clamp_instance, on_strip=True)


def stop_over_rating(loads, message):  # loads: (name, share of its rating)
    over = [name for name, load in loads if load > 1]
    if over:
        raise RuntimeError(f"{message}: {', '.join(over)}")


def trace(layout, cell, stack):  # nets of cell on the layers of stack, each joined to the next
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    traced = {name: tracer.make_layer(layer(layout, name), name) for name in stack}
    for name in stack:
        tracer.connect(traced[name])
    for lower, upper in zip(stack, stack[1:]):
        tracer.connect(traced[lower], traced[upper])
    tracer.extract_netlist()
    return tracer, traced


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
    tracer, traced = trace(layout, reverse, stack)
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


def vdd_stripes(clamp_instance):  # the clamp's TopMetal1 stripes on VDD, at its top edge
    return stripe_ends(clamp_instance, on_strip=False)


def flat(cell, layer_name):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), layer_name)))


def cuts_in(cell, cut, area):  # cuts of the flattened cell that lie inside area, a DBox
    inside = flat(cell, cut).inside(db.Region(area.to_itype(cell.layout().dbu)))
    return inside.count(), inside


def cut_centre(cuts, dbu):  # mean centre of a cut array, in um
    centres = [piece.bbox().center() for piece in cuts.each()]
    return db.DPoint(sum(point.x for point in centres) / len(centres) * dbu,
                     sum(point.y for point in centres) / len(centres) * dbu)


def column(region, ohm_per_square, low, high, dbu, step=0.25):
    # A run straight up through region from y low to high, its width taken
    # at each step from the drawn metal.
    frame = region.bbox()
    count = max(1, round((high - low) / step))
    step = (high - low) / count
    total = 0.0
    for index in range(count):
        y = round((low + (index + 0.5) * step) / dbu)
        width = (region & db.Region(db.Box(frame.left, y - 1, frame.right, y + 1))).area() / 2 * dbu
        if width <= 0:
            raise RuntimeError(f"no metal at y {y * dbu:.2f} um between {low:.2f} and {high:.2f} um")
        total += ohm_per_square * step / width
    return total


def stack_parts(cell, net, area, cuts, parts, loads, amps):  # a via stack's cut arrays inside area
    for cut in cuts:
        count, _ = cuts_in(cell, cut, area)
        if count == 0:
            parts[(net, cut)] = float("inf")
            loads.append((f"{net} {cut} (none)", float("inf")))
            continue
        parts[(net, cut)] = CUT_OHM[cut] / count
        loads.append((f"{net} {cut} ({count})", amps / count / cut_rating(cut)))


def draw_ring(top, clamp_instance, clamp_top, zone, stack_span):
    # An n-well ring on VDD across the whole width, above the clamp's top
    # guard ring. Its stack, between the GATE stubs, rises into the clamp's
    # VDD TopMetal1 stripes, carried on over it, and their TopVia2 into the plane.
    layout = top.layout()
    tap_height = 1.5
    tap = device(layout, "ntap1", w=f"{MACRO_WIDTH - 0.6:.2f}u", l=f"{tap_height}u")
    ring = place(top, tap, 0.3, clamp_top + 0.6)
    low, high = clamp_top + 0.3, clamp_top + zone - 0.2
    box(top, "Metal1", 0.46, low, MACRO_WIDTH - 0.46, high)
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        box(top, metal, stack_span[0], low, stack_span[1], high)
    stack = (stack_span[0] + 0.1, low + 0.1, stack_span[1] - 0.1, high - 0.1)
    for cut in ("Via1", "Via2", "Via3", "Via4"):
        cut_array(top, cut, stack, 0.22, 0.29)   # Vn.b, Vn.b1
    for stripe in vdd_stripes(clamp_instance):
        box(top, "TopMetal1", stripe.left, clamp_top - 1.0, stripe.right, high)
        cut_array(top, "TopVia1", (stripe.left + 0.42, low + 0.1, stripe.right - 0.42, high - 0.42), 0.42)
        cut_array(top, "TopVia2", (stripe.left + 0.5, clamp_top + 0.6, stripe.right - 0.5, high - 0.5), 1.06)
    return ring, (0.3, low, MACRO_WIDTH - 0.3, high)


def stage3_feeds(top, feeds):
    # Resistance of stage 3's feeds, from the bottom edge of each plane (the
    # pin) to the Metal1 of the stage 3 rail that the sources' risers meet.
    # Each plane is a run straight up its drawn width, the VSS stripes of the
    # clamp are parallel paths into the bar as in the reverse path, and the
    # spread of the current inside each cut array is left out.
    layout = top.layout()
    dbu = layout.dbu
    parts, loads = {}, []
    upper = ("TopVia1", "Via4", "Via3", "Via2", "Via1")

    # VDD3: TopMetal2 plane, TopVia2 into the pad, the pad, the stack on the rail
    _, top_vias = cuts_in(top, "TopVia2", feeds["vdd3_pad"])
    stack_parts(top, "VDD3", feeds["vdd3_pad"], ["TopVia2"], parts, loads, STAGE3_AMPS)
    stack_parts(top, "VDD3", feeds["vdd3_rail"], upper, parts, loads, STAGE3_AMPS)
    if top_vias.count():
        entry = cut_centre(top_vias, dbu)
        metal = flat(top, "TopMetal2").merged() - flat(top, "TopMetal2Slit")
        parts[("VDD3", "TopMetal2 plane")] = column(metal, SHEET_OHM["TopMetal2"], 0.0, entry.y, dbu)
        _, pad_vias = cuts_in(top, "TopVia1", feeds["vdd3_rail"])
        if pad_vias.count():
            pad = feeds["vdd3_pad"]
            parts[("VDD3", "TopMetal1 pad")] = (SHEET_OHM["TopMetal1"] * abs(entry.y - cut_centre(pad_vias, dbu).y)
                                                / pad.width())

    # VSS3: the clamp's VSS stripes into the bar and along it to the right
    # strip, up the strip, across the plane over the driver, the stack
    stack_parts(top, "VSS3", feeds["vss3_rail"], upper, parts, loads, STAGE3_AMPS)
    bar_low, bar_high = feeds["vss_bar"]
    strip = feeds["vss_strip"]
    paths = []
    for stripe in feeds["vss_stripes"]:
        down = SHEET_OHM["TopMetal1"] * (bar_low + bar_high) / 2 / stripe.width()
        along = SHEET_OHM["TopMetal1"] * max(0.0, strip.center().x - stripe.center().x) / (bar_high - bar_low)
        paths.append(down + along)
    parts[("VSS3", "TopMetal1 stripes and bar")] = parallel(*paths)
    plane_over = feeds["vss_plane"]
    parts[("VSS3", "TopMetal1 strip")] = (SHEET_OHM["TopMetal1"] * (plane_over.center().y - (bar_low + bar_high) / 2)
                                          / strip.width())
    _, rail_vias = cuts_in(top, "TopVia1", feeds["vss3_rail"])
    if rail_vias.count():
        parts[("VSS3", "TopMetal1 over the driver")] = (SHEET_OHM["TopMetal1"]
                                                        * (strip.left - cut_centre(rail_vias, dbu).x)
                                                        / plane_over.height())
    loads.append(("VSS3 TopMetal1 strip", STAGE3_AMPS / (line_rating("TopMetal1") * strip.width())))
    loads.append(("VSS3 TopMetal1 over the driver", STAGE3_AMPS / (line_rating("TopMetal1") * plane_over.height())))
    return parts, loads


def sense_lines(top, lines):
    # Resistance of the sense lines from the pin to the Metal2 rail where a
    # tap lands: the cut arrays at both ends and each drawn leg at its width.
    results, loads = {}, []
    for name, legs in lines.items():
        amps = SENSE_AMPS[name.split()[0]]
        total = 0.0
        for leg in legs:
            if leg[0] == "cuts":
                _, instance = leg
                for cut in ("Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
                    count = shapes_of(instance, cut).count()
                    if count:
                        total += CUT_OHM[cut] / count
                        loads.append((f"{name}, {cut} ({count})", amps / count / cut_rating(cut)))
            else:
                metal, length, width = leg
                total += SHEET_OHM[metal] * length / width
                loads.append((f"{name}, {metal} {width:g} um", amps / (line_rating(metal) * width)))
        results[name] = total
    return results, loads


def kelvin_check(top, taps, probes):
    # The sense lines may meet the planes only at the pins. With the cuts of
    # the two pin taps taken out, the metal is traced and each probe must lie
    # on the net of its sense line or away from it.
    layout = top.layout()
    metals = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
              "TopMetal1", "TopVia2", "TopMetal2"]
    copy = db.Layout()
    copy.dbu = layout.dbu
    cell = copy.create_cell("kelvin")
    away = db.Region()
    for tap in taps:
        away.insert(tap.to_itype(layout.dbu))
    for name in metals:
        shapes = flat(top, name)
        if "Via" in name:
            shapes = shapes.not_interacting(away)
        cell.shapes(layer(copy, name)).insert(shapes)
    tracer, traced = trace(copy, cell, metals)

    def net(name, point):
        found = tracer.probe_net(traced[name], point)
        if found is None:
            raise RuntimeError(f"no {name} at {point} for the sense line check")
        return found.cluster_id

    for text, (name, point), (line_name, line_point), joined in probes:
        if (net(name, point) == net(line_name, line_point)) != joined:
            raise RuntimeError(text)


def draw_macro(layout):
    detector = draw_detector(layout)
    driver = draw_driver(layout)
    latch = draw_latch(layout)
    clamp = draw_clamp(layout)
    reverse, reverse_drawn = draw_reverse(layout)
    top = layout.create_cell("cenzap")
    dbu = layout.dbu

    # floor plan
    ring_zone = 5.4           # clamp top to the band: the n-well ring and its stack
    band = 5.0                # ring to the core: the GATE bar and the HOLD and N2 jogs
    gate_bar = (0.5, 1.5)     # bottom above the ring, width
    stack_gap = 1.0           # reverse path to driver
    detector_gap = 2.0        # driver to the detector's tap, clear of stage 3's TopMetal1 pad
    plane_gap = 1.64          # TM1.b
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
    band_bottom = clamp_top + ring_zone
    core_bottom = band_bottom + band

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

    # GATE: the bar above the ring joins both stubs, and one drop from the
    # driver's spine comes down on the right
    stubs = sorted((piece.bbox().to_dtype(dbu) for piece in shapes_of(clamp_instance, "Metal2").each_merged()
                    if abs(piece.bbox().top * dbu - clamp_top) < 1e-6), key=lambda stub: stub.left)
    if len(stubs) != 2:
        raise RuntimeError(f"cenzap_clamp has {len(stubs)} Metal2 stubs at its top edge, not 2")
    bar_bottom, bar_top = band_bottom + gate_bar[0], band_bottom + gate_bar[0] + gate_bar[1]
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

    # N-WELL RING between the clamp's top guard ring and the core, its stack
    # 0.4 um clear of the GATE stubs
    ring, ring_stack = draw_ring(top, clamp_instance, clamp_top, ring_zone,
                                 (stubs[0].right + 0.4, stubs[-1].left - 0.4))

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
    # across the ring and the band into the reverse path's own planes. The VSS
    # stripes rise through stubs into a bar 1.64 um above the VDD stripes'
    # ends over the ring (TM1.b).
    # TopMetal2 bridge: 74 um, 4.5 um needed for 2.67 A at 1.7 um/A (PULSE RATING)
    # TopMetal1 bar: 74 um, 7.2 um needed at 2.7 um/A (PULSE RATING)
    box(top, "TopMetal2", SENSE_CHANNEL, clamp_top - 1.0, MACRO_WIDTH - SENSE_CHANNEL, core_bottom)
    reverse_plane = shapes_of(reverse_instance, "TopMetal2").bbox().to_dtype(dbu)
    box(top, "TopMetal2", reverse_plane.left, core_bottom - 1.0, reverse_plane.right, core_bottom + 1.0)

    # The plane over the ring and the reverse path's VSS half is wider than
    # 30 um both ways, so the clamp's right slit goes on above the clamp, over
    # a VSS stub and clear of the reverse path's TopVia2 (Slt.c, Slt.b, Slt.h4).
    slits = [slit.bbox().to_dtype(dbu) for slit in shapes_of(clamp_instance, "TopMetal2Slit").each_merged()]
    last = max(slits, key=lambda slit: (slit.right, slit.top))
    reverse_vias = shapes_of(reverse_instance, "TopVia2").bbox().to_dtype(dbu)
    slit_top = min(last.top + 3.0 + 20.0, reverse_vias.bottom - 1.0)
    box(top, "TopMetal2Slit", last.left, last.top + 3.0, last.right, slit_top)
    vss_bar = (ring_stack[3] + plane_gap, core_bottom)
    box(top, "TopMetal1", SENSE_CHANNEL, vss_bar[0], MACRO_WIDTH - SENSE_CHANNEL, vss_bar[1])
    reverse_vss = min((piece.bbox().to_dtype(dbu) for piece in shapes_of(reverse_instance, "TopMetal1").each_merged()),
                      key=lambda piece: piece.bottom)
    box(top, "TopMetal1", reverse_vss.left, core_bottom - 1.0, reverse_vss.right, core_bottom + 1.0)
    for stripe in vss_stripes(clamp_instance):
        box(top, "TopMetal1", stripe.left, clamp_top - 1.0, stripe.right, vss_bar[0] + 0.3)

    # PLANES OVER THE DRIVER
    # Stage 3 takes VDD3 from the TopMetal2 plane, carried on over the driver,
    # and VSS3 from the TopMetal1 bar through a strip up the right channel and
    # a plane over the driver's NMOS. Each reaches its rail through a stack of
    # every cut that fits over it.
    def rail(name):
        point = pin(driver_instance, name, "Metal1")
        for piece in shapes_of(driver_instance, "Metal2").each_merged():
            found = piece.bbox().to_dtype(dbu)
            if found.contains(point):
                return found
        raise RuntimeError(f"cenzap_driver has no Metal2 rail under its label {name}")

    driver_box = driver_instance.dbbox()
    vdd3_rail, vss3_rail = rail("VDD3"), rail("VSS3")
    strip = db.DBox(reverse_outline.right + plane_gap, vss_bar[0], MACRO_WIDTH - 0.1, driver_y + 10.0)
    vss_plane = db.DBox(vss3_rail.left, reverse_outline.top + plane_gap, strip.right, strip.top)
    for shape in (strip, vss_plane):
        box(top, "TopMetal1", shape.left, shape.bottom, shape.right, shape.top)

    # The pad, and the TopMetal2 over the driver with it, stays under 30 um
    # wide, so the plane needs no slit there (Slt.c).
    pad_right = min(vdd3_rail.right, strip.left - plane_gap)
    vdd3_pad = db.DBox(max(vdd3_rail.left, pad_right - 29.0), vss_plane.top + plane_gap, pad_right, driver_box.top)
    box(top, "TopMetal1", vdd3_pad.left, vdd3_pad.bottom, vdd3_pad.right, vdd3_pad.top)
    box(top, "TopMetal2", vdd3_pad.left, reverse_outline.top - 1.0, vdd3_pad.right, driver_box.top)
    for feed_rail, metal_top in ((vss3_rail, vss_plane), (vdd3_rail, vdd3_pad)):
        for metal in ("Metal3", "Metal4", "Metal5"):
            box(top, metal, feed_rail.left, feed_rail.bottom, feed_rail.right, feed_rail.top)
        inner = (feed_rail.left + 0.1, feed_rail.bottom + 0.1, feed_rail.right - 0.1, feed_rail.top - 0.1)
        for cut in ("Via2", "Via3", "Via4"):
            cut_array(top, cut, inner, 0.22, 0.29)   # Vn.b, Vn.b1
        cut_array(top, "TopVia1", (max(inner[0], metal_top.left + 0.42), max(inner[1], metal_top.bottom + 0.42),
                                   min(inner[2], metal_top.right - 0.42), min(inner[3], metal_top.top - 0.42)), 0.42)
    cut_array(top, "TopVia2", (vdd3_pad.left + 0.5, vdd3_pad.bottom + 0.5, vdd3_pad.right - 0.5, vdd3_pad.top - 0.5),
              1.06)

    # REVERSE PATH AND RING against the pulse rating
    parts, loads = reverse_path(clamp_instance, reverse_instance, vss_bar, reverse_drawn)
    vdd = sum(value for (net, _), value in parts.items() if net == "VDD")
    vss = sum(value for (net, _), value in parts.items() if net == "VSS")
    largest = sorted(parts.items(), key=lambda part: -part[1])[:3]
    verdict = "over" if vdd + vss > ZAP_BUDGET else "within"
    print(f"cenzap: reverse path metal {vdd + vss:.3f} Ohm (VDD {vdd:.3f}, VSS {vss:.3f}), {verdict} the zap path's "
          f"{ZAP_BUDGET} Ohm budget; largest " + ", ".join(f"{net} {name} {value:.3f}" for (net, name), value in largest))
    ring_parts, ring_loads = {}, []
    ring_area = db.DBox(*ring_stack)
    contacts = shapes_of(ring, "Cont").count()
    ring_parts[("ring", "Cont")] = CUT_OHM["Cont"] / contacts
    ring_loads.append((f"ring Cont ({contacts})", RING_AMPS / contacts / cut_rating("Cont")))
    stack_parts(top, "ring", ring_area, ("Via1", "Via2", "Via3", "Via4", "TopVia1"), ring_parts, ring_loads, RING_AMPS)
    tv2_area = db.DBox(ring_area.left, clamp_top + 0.1, ring_area.right, ring_area.top)
    stack_parts(top, "ring", tv2_area, ("TopVia2",), ring_parts, ring_loads, RING_AMPS)
    for kind, found in loads.items():
        name, worst = max(found, key=lambda load: load[1])
        print(f"cenzap: at {ZAP_AMPS} A for 200 ns the reverse path's most loaded {kind}: {name}, "
              f"{100 * worst:.0f} % of the rating")
    name, worst = max(ring_loads, key=lambda load: load[1])
    print(f"cenzap: n-well ring beside the reverse path, {sum(ring_parts.values()):.3f} Ohm of cuts from its "
          f"Metal1 to the VDD TopMetal1 stripes and the TopMetal2 plane; at {RING_AMPS} A, its share of a -4 kV "
          f"zap, the most loaded: {name}, {100 * worst:.0f} % of the rating")
    loads["ring"] = ring_loads
    stop_over_rating([load for found in loads.values() for load in found],
                     "over the rating in the reverse path and the ring")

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
    # The rails of the latch, the detector and stages 1 and 2 meet only the
    # sense lines, never the planes, so the zap current's drop in the planes
    # stays out of what the latch senses.
    latch_vdd_x = latch_outline.left + 1.0
    latch_vss_x = latch_outline.right - 0.75
    driver_vss = pin(driver_instance, "VSS", "Metal1")
    driver_vdd = pin(driver_instance, "VDD", "Metal1")
    driver_vss_y, driver_vdd_y = driver_vss.y, driver_vdd.y
    link = (latch_vss_x, stack_left + 1.0, 0.8)   # Metal2 from the latch's VSS rail into the driver's
    box(top, "Metal2", link[0], driver_vss_y - link[2] / 2, link[1], driver_vss_y + link[2] / 2)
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
    vdd_tap_stack = place(top, via_stack, vdd_tap[0], vdd_tap[1])
    latch_taps = [core_bottom + 10.0, driver_vdd_y, latch_outline.top - 8.0]
    wire("Metal4", vdd_tap[0], vdd_tap[1], vdd_tap[0], latch_taps[-1], sense_width)
    latch_vias = []
    for y in latch_taps:
        wire("Metal4", vdd_tap[0], y, latch_vdd_x, y, 1.0)
        latch_vias.append(via(top, latch_vdd_x, y, "Metal2", "Metal4", 2, 2))
    wire("Metal4", latch_vdd_x, driver_vdd_y, stack_left + 0.6, driver_vdd_y, 1.0)
    driver_vdd_via = via(top, stack_left + 0.6, driver_vdd_y, "Metal2", "Metal4", 2, 2)

    # VSS sense line up the right channel, from the pin strip's corner, into
    # the VSS rail of stages 1 and 2 across the middle of the driver
    vss_x = MACRO_WIDTH - SENSE_CHANNEL / 2
    vss_tap_y = 2.0
    box(top, "TopMetal1", MACRO_WIDTH - SENSE_CHANNEL - 0.5, 0, MACRO_WIDTH - 0.1, 4.0)
    vss_tap_stack = via(top, vss_x, vss_tap_y, "Metal4", "TopMetal1", 3, 3)
    detector_vss = pin(detector_instance, "VSS")
    wire("Metal4", vss_x, vss_tap_y, vss_x, detector_vss.y, sense_width)
    wire("Metal4", detector_vss.x, detector_vss.y, vss_x, detector_vss.y, 1.0)
    vss_rail = rail("VSS")
    branch_y = driver_y + 15.0
    drop = snap(vss_rail.center().x)
    wire("Metal4", drop, branch_y, vss_x, branch_y, 1.0)
    wire("Metal4", drop, driver_vss_y, drop, branch_y, 1.0)
    driver_vss_via = via(top, drop, driver_vss_y, "Metal2", "Metal4", 3, 3)

    # FEEDS OF THE CORE
    feeds = {"vdd3_rail": vdd3_rail, "vss3_rail": vss3_rail, "vdd3_pad": vdd3_pad, "vss_plane": vss_plane,
             "vss_strip": strip, "vss_bar": vss_bar, "vss_stripes": vss_stripes(clamp_instance)}
    parts, loads = stage3_feeds(top, feeds)
    for net in ("VDD3", "VSS3"):
        total = sum(value for (name, _), value in parts.items() if name == net)
        largest = sorted(((part, value) for (name, part), value in parts.items() if name == net), key=lambda item: -item[1])
        print(f"cenzap: stage 3's {net} feed {total:.3f} Ohm from the pin to its Metal1 rail (limit {FEED_LIMIT} Ohm); "
              f"largest " + ", ".join(f"{part} {value:.3f}" for part, value in largest[:3]))
        missing = [part for part, value in largest if value == float("inf")]
        if missing:
            raise RuntimeError(f"stage 3's {net} feed has no {', '.join(missing)} from the plane to its rail")
        if total > FEED_LIMIT:
            raise RuntimeError(f"stage 3's {net} feed is {total:.3f} Ohm, over {FEED_LIMIT} Ohm")
    name, worst = max(loads, key=lambda load: load[1])
    print(f"cenzap: at {1000 * STAGE3_AMPS:.0f} mA, stage 3's peak supply current, the most loaded of its feeds: "
          f"{name}, {100 * worst:.0f} % of the rating")
    stop_over_rating(loads, f"stage 3's feeds over the rating at {1000 * STAGE3_AMPS:.0f} mA")

    sense_vdd = [("cuts", vdd_tap_stack), ("Metal4", core_bottom + 10.0 - vdd_tap[1], sense_width)]
    sense_vss = [("cuts", vss_tap_stack), ("Metal4", branch_y - vss_tap_y, sense_width),
                 ("Metal4", vss_x - drop, 1.0), ("Metal4", branch_y - driver_vss_y, 1.0), ("cuts", driver_vss_via)]
    lines = {
        "VDD sense line to the latch": sense_vdd + [("Metal4", latch_vdd_x - vdd_tap[0], 1.0),
                                                    ("cuts", latch_vias[0])],
        "VDD sense line to stages 1 and 2": [("cuts", vdd_tap_stack),
                                             ("Metal4", driver_vdd_y - vdd_tap[1], sense_width),
                                             ("Metal4", stack_left + 0.6 - vdd_tap[0], 1.0),
                                             ("cuts", driver_vdd_via)],
        "VSS sense line to stages 1 and 2": sense_vss,
        "VSS sense line to the latch": sense_vss + [("Metal2", drop - link[1], vss_rail.height()),
                                                    ("Metal2", link[1] - link[0], link[2])],
    }
    resistances, loads = sense_lines(top, lines)
    for name, value in resistances.items():
        print(f"cenzap: {name} {value:.1f} Ohm from the pin to the rail")
    name, worst = max(loads, key=lambda load: load[1])
    print(f"cenzap: at {1000 * SENSE_AMPS['VDD']:.1f} and {1000 * SENSE_AMPS['VSS']:.1f} mA, the VDD and VSS "
          f"sense lines' peaks, the most loaded of them: {name}, {100 * worst:.0f} % of the rating")
    stop_over_rating(loads, "sense lines over the rating")

    vdd_trunk = ("Metal4", db.DPoint(vdd_tap[0], core_bottom))
    vss_trunk = ("Metal4", db.DPoint(vss_x, core_bottom))
    kelvin_check(top, [vdd_tap_stack.dbbox(), vss_tap_stack.dbbox()], [
        ("the VDD sense line meets the VDD plane away from the pin",
         ("TopMetal2", db.DPoint(MACRO_WIDTH / 2, 1.0)), vdd_trunk, False),
        ("the VSS sense line meets the VSS plane away from the pin",
         ("TopMetal1", db.DPoint(MACRO_WIDTH / 2, 1.0)), vss_trunk, False),
        ("stage 3's VDD3 feed meets the VDD sense line", ("Metal1", vdd3_rail.center()), vdd_trunk, False),
        ("stage 3's VSS3 feed meets the VSS sense line", ("Metal1", vss3_rail.center()), vss_trunk, False),
        ("stages 1 and 2 are off the VDD sense line", ("Metal1", driver_vdd), vdd_trunk, True),
        ("stages 1 and 2 are off the VSS sense line", ("Metal1", driver_vss), vss_trunk, True),
        ("the latch is off the VSS sense line", ("Metal2", db.DPoint(latch_vss_x, driver_vss_y)), vss_trunk, True),
        ("the detector is off the VDD sense line", ("Metal1", detector_vdd), vdd_trunk, True),
        ("the detector is off the VSS sense line", ("Metal1", detector_vss), vss_trunk, True),
        ("the n-well ring meets the VDD sense line", ("Metal1", db.DPoint(MACRO_WIDTH / 2, ring_stack[1] + 0.5)),
         vdd_trunk, False),
    ])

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
