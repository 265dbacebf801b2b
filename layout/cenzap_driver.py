import math

import klayout.db as db

from common import (
    box, columns, cut_array, device, gate_strap, label, layer, merge_thick_oxide, mos, place, rail_riser,
    shapes_of, via
)


# DRIVER

def draw_driver(layout):
    # sizes: total width and length in um, fingers
    stage1_p = (4, 0.45, 1)
    stage1_n = (0.3, 2.4, 1)
    stage2_p = (2, 0.45, 1)
    stage2_n = (40, 0.45, 4)
    stage3_p = (600, 0.45, 30)
    stage3_n = (100, 0.45, 10)
    bleed = (0.5, 5.73, 5, 0.18)   # w, l of one stripe, bends, stripe space: 38 um of rppd

    # floor plan
    rail_width = 3.0          # every rail, so that stage 3's rails hold the macro's via stacks
    vss_top = rail_width
    nmos_bottom = vss_top + 0.5
    channel = 3.5             # NMOS Activ top to PMOS Activ bottom, the gate straps' room
    rail_gap = 0.5            # PMOS Activ top to the VDD rail
    well_margin = 0.7         # XP2 Activ to the edge of VDD's n-well, past the PCell's 0.62 um
    well_gap = 2.2            # p-well between VDD's and VDD3's n-wells, with their taps' nBuLay (NBL.d)
    strip_inset = 1.3         # n-well edge at the gap to its top tap's Activ, for NBL.c
    rail_split = 0.6          # between a rail of stages 1 and 2 and one of stage 3
    tap_margin = 0.3          # cell edge to a tap's Activ
    tap_width = 1.0
    tap_clearance = 1.0       # PMOS Activ to the n-well tap columns, past the oxide
    n1_left = 0.6             # cell edge to XN1's Activ
    via_pitch = 0.41          # Via1 0.19 plus V1.b 0.22
    via_margin = 0.3
    gate_bar = 1.0            # GATE Metal2 bars across the stage 3 drains
    gate_spine = 2.0

    top = layout.create_cell("cenzap_driver")

    def finger_centres(instance):
        return sorted(poly.bbox().center().x * layout.dbu for poly in shapes_of(instance, "GatPoly").each_merged())

    def gate_centre(cell):
        return db.Region(cell.begin_shapes_rec(layer(layout, "GatPoly"))).bbox().center().x * layout.dbu

    def finger_height(size):
        return size[0] / size[2]

    def drain_vias(instance):
        for column in columns(instance)[1::2]:
            low, high = column.bottom + via_margin, column.top - via_margin
            rows = max(1, int((high - low + 0.12) // via_pitch))
            via(top, column.center().x, (low + high) / 2, "Metal1", "Metal2", 1, rows)

    def join_drains(instance):
        drains = columns(instance)[1::2]
        middle = drains[0].center().y
        box(top, "Metal2", drains[0].center().x - 0.1, middle - 0.2, drains[-1].center().x + 0.1, middle + 0.2)

    def source_ties(instance, rail_y):
        for column in columns(instance)[0::2]:
            rail_riser(top, column, rail_y, 0.4)

    nmos_top = nmos_bottom + max(finger_height(stage2_n), finger_height(stage3_n))
    pmos_bottom = nmos_top + channel
    pmos_top = pmos_bottom + finger_height(stage3_p)
    vdd_bottom = pmos_top + rail_gap
    height = vdd_bottom + rail_width

    # STAGE 1: XN1 is long, so it runs from the cell edge to under XP1's drain
    # and its gate strap reaches XP1's gate line on Metal1
    p1_cell = mos(layout, "pmosHV", stage1_p)
    n1_cell = mos(layout, "nmosHV", stage1_n)
    pmos_left = tap_margin + tap_width + tap_clearance
    p1 = place(top, p1_cell, pmos_left, pmos_bottom)
    gate1_x = pmos_left + gate_centre(p1_cell)
    n1 = place(top, n1_cell, n1_left, nmos_top - finger_height(stage1_n))

    # STAGE 2, XP2 above the third XN2 finger so that their drains line up
    stage2_x = max(shapes_of(p1, "Activ").bbox().right, shapes_of(n1, "Activ").bbox().right) * layout.dbu + 0.7
    n2 = place(top, mos(layout, "nmosHV", stage2_n), stage2_x, nmos_bottom)
    n2_fingers = finger_centres(n2)
    gate2_x = n2_fingers[min(2, len(n2_fingers) - 1)]
    p2_cell = mos(layout, "pmosHV", stage2_p)
    p2 = place(top, p2_cell, gate2_x - gate_centre(p2_cell), pmos_bottom)

    # STAGE 3 in its own n-well on VDD3, with a tie column on each side
    p2_right = shapes_of(p2, "Activ").bbox().right * layout.dbu
    n2_right = shapes_of(n2, "Activ").bbox().right * layout.dbu
    well_right = p2_right + well_margin
    well3_left = well_right + well_gap
    column3_x = well3_left + tap_margin
    stage3_x = max(column3_x + tap_width + tap_clearance, n2_right + 1.0 + rail_split)
    p3 = place(top, mos(layout, "pmosHV", stage3_p), stage3_x, pmos_bottom)
    n3 = place(top, mos(layout, "nmosHV", stage3_n), stage3_x, nmos_bottom)
    pmos_right = shapes_of(p3, "Activ").bbox().right * layout.dbu
    width = math.ceil((pmos_right + tap_clearance + tap_width + tap_margin) / 0.01) * 0.01

    # BLEED RESISTOR, both heads at the bottom
    bleed_w, bleed_l, bends, stripe_space = bleed
    resistor = device(layout, "rppd", w=f"{bleed_w}u", l=f"{bleed_l}u", b=str(bends), ps=f"{stripe_space}u")
    bleed_x = shapes_of(n3, "Activ").bbox().right * layout.dbu + 1.0
    rg = place(top, resistor, bleed_x, nmos_bottom + 1.1)
    heads = sorted((head.bbox().to_dtype(layout.dbu) for head in shapes_of(rg, "Metal1").each_merged()),
                   key=lambda head: head.left)

    # RAILS AND TAPS
    # VDD and VSS feed stages 1 and 2 on the left, VDD3 and VSS3 stage 3 on
    # the right. Every ptap lies on VSS, because Magic makes the substrate one
    # node: XN3 is within LU.b's 20 um of the VSS strip's end.
    vss_end = (n2_right + stage3_x - rail_split) / 2
    vdd_end = well_right + (well_gap - rail_split) / 2
    rails = {"VSS": (0, 0, vss_end, vss_top), "VSS3": (vss_end + rail_split, 0, width, vss_top),
             "VDD": (0, vdd_bottom, vdd_end, height), "VDD3": (vdd_end + rail_split, vdd_bottom, width, height)}
    for name, (x1, y1, x2, y2) in rails.items():
        for metal in ("Metal1", "Metal2"):
            box(top, metal, x1, y1, x2, y2)
        cut_array(top, "Via1", (x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1), 0.22, 0.29)
    tap_cell = device(layout, "ptap1", w=f"{vss_end - 2 * tap_margin:.2f}u", l="0.78u")
    place(top, tap_cell, tap_margin, (vss_top - 0.78) / 2)
    for x1, x2 in ((tap_margin, well_right - strip_inset), (well3_left + strip_inset, width - tap_margin)):
        well_cell = device(layout, "ntap1", w=f"{x2 - x1:.2f}u", l="1u")
        place(top, well_cell, x1, vdd_bottom + (rail_width - 1.0) / 2)
    box(top, "NWell", 0, pmos_bottom - 1.5, well_right, height)
    box(top, "NWell", well3_left, pmos_bottom - 1.5, width, height)

    # Well tie columns, so every PMOS lies within LU.a's 20 um. They stop
    # short of the top tap because the kit's taps carry nBuLay, whose pieces
    # must be 1.5 um apart (NBL.b).
    column_length = pmos_top - pmos_bottom - 1.0
    column_cell = device(layout, "ntap1", w=f"{tap_width}u", l=f"{column_length:.2f}u")
    for x in (tap_margin, column3_x, width - tap_margin - tap_width):
        place(top, column_cell, x, pmos_bottom)
        box(top, "Metal1", x + 0.13, pmos_bottom + column_length - 0.5, x + tap_width - 0.13, vdd_bottom)

    for instance in (n1, n2, n3):
        source_ties(instance, vss_top)
    for instance in (p1, p2, p3):
        source_ties(instance, vdd_bottom)
    vss_head = heads[0]
    box(top, "Metal1", vss_head.left, vss_top, vss_head.right, vss_head.bottom)

    # GATE STRAPS
    n1_gate, n_strap_y = [gate_strap(top, instance, "top") for instance in (n1, n2, n3)][0]
    p_strap_y = [gate_strap(top, instance, "bottom") for instance in (p1, p2, p3)][0][1]
    pad_half = 0.13
    link_y = (n_strap_y - pad_half, p_strap_y + pad_half)

    # RC: stage 1 gates
    box(top, "Metal1", gate1_x - pad_half, link_y[0], gate1_x + pad_half, link_y[1])
    box(top, "Metal1", n1_gate - pad_half, link_y[0], gate1_x, n_strap_y + pad_half)
    rc_y = (n_strap_y + p_strap_y) / 2
    box(top, "Metal1", 0, rc_y - 0.15, gate1_x, rc_y + 0.15)
    label(top, "Metal1", "RC", 0.1, rc_y)

    # HOLD: stage 1 drains to stage 2 gates
    drain_vias(p1)
    join_drains(p1)
    n1_drain = columns(n1)[1]
    via(top, n1_drain.center().x, n1_drain.center().y, "Metal1", "Metal2")
    # XN1's drain column is too short for M1.d, so its pad grows downwards.
    box(top, "Metal1", n1_drain.center().x - 0.145, n1_drain.center().y - 0.35, n1_drain.center().x + 0.145,
        n1_drain.center().y + 0.105)
    p1_drain = columns(p1)[1]
    box(top, "Metal2", min(p1_drain.center().x, n1_drain.center().x) - 0.1, n1_drain.center().y - 0.145,
        max(p1_drain.center().x, n1_drain.center().x) + 0.1, p1_drain.top - via_margin)
    box(top, "Metal1", gate2_x - pad_half, link_y[0], gate2_x + pad_half, link_y[1])
    hold_x = n2_fingers[0]
    via(top, hold_x, n_strap_y, "Metal1", "Metal2")
    box(top, "Metal2", 0, n_strap_y - 0.1, hold_x, n_strap_y + 0.1)
    label(top, "Metal2", "HOLD", 0.1, n_strap_y)

    # N2: stage 2 drains to stage 3 gates
    drain_vias(n2)
    drain_vias(p2)
    join_drains(p2)
    n2_drains = columns(n2)[1::2]
    p2_drain = columns(p2)[1]
    n2_exit = (nmos_bottom + nmos_top) / 2
    box(top, "Metal2", 0, n2_exit - 0.25, n2_drains[-1].right + 0.02, n2_exit + 0.25)
    box(top, "Metal2", p2_drain.center().x - 0.1, n2_exit - 0.25, p2_drain.center().x + 0.1,
        p2_drain.top - via_margin)
    label(top, "Metal2", "N2", 0.1, n2_exit)
    p3_fingers = finger_centres(p3)
    via(top, p3_fingers[0], p_strap_y, "Metal1", "Metal2")
    box(top, "Metal2", p2_drain.center().x - 0.1, p_strap_y - 0.1, p3_fingers[0], p_strap_y + 0.1)
    for x in finger_centres(n3):
        box(top, "Metal1", x - pad_half, link_y[0], x + pad_half, link_y[1])

    # GATE: stage 3 drains, bars to a spine on the right edge
    drain_vias(p3)
    drain_vias(n3)
    spine_left = width - gate_spine
    box(top, "Metal2", spine_left, nmos_bottom + via_margin, width, pmos_top - via_margin)
    first_drain = columns(p3)[1].left - 0.05
    for low, high in ((pmos_bottom, pmos_top), (nmos_bottom, nmos_top)):
        count = max(2, round((high - low) / 5.0) + 1)
        step = (high - low - 2 * via_margin - gate_bar) / (count - 1)
        for index in range(count):
            y = low + via_margin + index * step
            box(top, "Metal2", first_drain, y, spine_left, y + gate_bar)
    # The lowest NMOS bar passes over the resistor's GATE head.
    gate_head = heads[-1]
    via(top, gate_head.center().x, gate_head.center().y, "Metal1", "Metal2")
    label(top, "Metal2", "GATE", width - 0.1, (pmos_bottom + pmos_top) / 2)

    # RAIL LABELS
    label(top, "Metal1", "VSS", 0.1, vss_top / 2)
    label(top, "Metal1", "VDD", 0.1, vdd_bottom + rail_width / 2)
    label(top, "Metal1", "VSS3", width - 0.1, vss_top / 2)
    label(top, "Metal1", "VDD3", width - 0.1, vdd_bottom + rail_width / 2)

    merge_thick_oxide(top)
    return top
