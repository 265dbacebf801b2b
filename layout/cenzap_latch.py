import math

import klayout.db as db

from common import (
    CONT, CONT_TO_ACTIV, POLY_OVER_CONT, box, columns, device, gate_strap, label, layer,
    merge_thick_oxide, mos, place, rail_riser, shapes_of, snap, via
)


# LATCH

def draw_latch(layout):
    # sizes: total width and length in um, fingers
    hold_p = (16, 0.45, 2)
    hold_n = (0.3, 2, 1)
    sense_n = (1, 2, 1)
    arm_n = (1, 0.45, 1)
    arm_p = (0.5, 100, 1)
    header_p = (4, 0.45, 1)
    stack_p = (2, 1, 1)
    set_n = (4, 0.45, 1)
    fast_n = (10, 0.45, 1)

    # resistor stripes: w, l of one stripe, stripe space; counts of stripes
    stripe = (0.5, 9.9, 0.18)
    resistor_gap = 1.0        # poly to poly from the divider to XRH, clear of XRH's pushed-out top head
    divider = "BABABBABABBABABABBABABBABAB"   # XRA (A) and XRB (B) stripes, left to right
    load = 41
    set_stripes = 19

    # floor plan
    vss_top = 1.5
    band_bottom = 2.0         # NMOS Activ bottoms
    resistor_y = 2.2          # stripe origin, EXTBlock 0.42 clear of the tap's pSD
    divider_y = 2.8           # leaves room under the divider for its two link tracks
    track_offset = 0.6        # XRA's link tracks lie outside XRB's, which run on the heads
    arm_well_bottom = 14.2    # XAU's pSD 0.31 clear of XRH's top head's pSD (pSD.b)
    well_margin = 0.62        # thick-oxide NWell over P+Activ (NW.c1)
    nmos_gap = 0.8            # Activ to Activ in a row
    rail_gap = 0.5
    rail_width = 2.0
    tap_margin = 0.3
    wire_width = 0.28
    riser_width = 0.26
    pad_half = 0.13           # gate pads from gate_strap
    via_pitch = 0.41

    # Metal2 tracks
    n2_y = 3.0
    gs_y = 4.0
    hold_y = 7.5
    armb_y = 9.0
    set_y = 12.31

    top = layout.create_cell("cenzap_latch")

    def activ(instance):
        return shapes_of(instance, "Activ").bbox().to_dtype(layout.dbu)

    def wire(layer_name, x1, y1, x2, y2, width=wire_width):
        half = width / 2
        box(top, layer_name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def link(x, y):
        via(top, x, y, "Metal1", "Metal2")

    # A gate pad with a via on it is under M1.d's 0.09 um2, so it grows in y.
    def pad_link(gate):
        box(top, "Metal1", gate[0] - pad_half, gate[1] - 0.2, gate[0] + pad_half, gate[1] + 0.2)
        link(gate[0], gate[1])

    def resistor(pcell, stripes, length):
        width, _, space = stripe
        return device(layout, pcell, w=f"{width}u", l=f"{length}u", b=str(stripes - 1), ps=f"{space}u")

    def heads(instance):
        found = [head.bbox().to_dtype(layout.dbu) for head in shapes_of(instance, "Metal1").each_merged()]
        return sorted(found, key=lambda head: (head.bottom, head.left))

    # NMOS ROW, sources down to VSS
    fast = place(top, mos(layout, "nmosHV", fast_n), 1.7, band_bottom)
    setter = place(top, mos(layout, "nmosHV", set_n), activ(fast).right + nmos_gap, band_bottom)
    arm = place(top, mos(layout, "nmosHV", arm_n), activ(setter).right + nmos_gap, band_bottom)

    # Hold pair and rail sense side by side, all in one orientation
    keeper = place(top, mos(layout, "nmosHV", hold_n), activ(arm).right + nmos_gap, band_bottom)
    sense = place(top, mos(layout, "nmosHV", sense_n), activ(keeper).right + nmos_gap, band_bottom)
    pull_up_cell = mos(layout, "pmosHV", hold_p)
    pull_up_x = activ(sense).right + 2 * well_margin
    pull_up = place(top, pull_up_cell, pull_up_x, arm_well_bottom - well_margin - hold_p[0] / hold_p[2])

    # PMOS hanging from the VDD well
    header_cell = mos(layout, "pmosHV", header_p)
    header = place(top, header_cell, activ(pull_up).right + nmos_gap, arm_well_bottom - well_margin - header_p[0])

    # STACK DIODES
    # Every group in stack_wells shares one n-well, tied below its first diode
    # to that diode's source. XS1 and XS2 are placed for 2 um of p-well between
    # separate wells, which keeps their ties' nBuLay the 3.2 um of NBL.c apart.
    stack_cell = mos(layout, "pmosHV", stack_p)
    tap_y, stack_y = 2.2, 4.2
    stack_1_x = activ(pull_up).right + well_margin + 1.8 + well_margin
    stack_1 = place(top, stack_cell, stack_1_x, stack_y)
    stack_2_x = activ(stack_1).right + well_margin + 2.0 + well_margin
    stack_2 = place(top, stack_cell, stack_2_x, stack_y)
    stack_tap = device(layout, "ntap1", w="1u", l="1u")

    stack_wells = [[stack_1], [stack_2]]
    for group in stack_wells:
        first = activ(group[0])
        last = activ(group[-1])
        tap_x = first.center().x - 0.5
        place(top, stack_tap, tap_x, tap_y)
        box(top, "NWell", first.left - well_margin, tap_y - 0.24, last.right + well_margin,
            first.top + well_margin)
        source = columns(group[0])[0]
        box(top, "Metal1", source.left, tap_y + 0.8, tap_x + 0.5, source.bottom + 0.1)

    # SET RESISTOR, VSS head at the bottom left
    set_x = activ(stack_2).right + well_margin + 1.0 + 0.2
    set_resistor = place(top, resistor("rhigh", set_stripes, stripe[1]), set_x, resistor_y)

    # DIVIDER: XRA and XRB interleaved stripe by stripe on one pitch, one piece a
    # stripe, with a shorted dummy at each end. The pattern is mirrored about
    # its middle stripe, so both legs share one centroid.
    for member in "AB":
        places = [index for index, name in enumerate(divider) if name == member]
        if 2 * sum(places) != len(places) * (len(divider) - 1):
            raise RuntimeError(f"divider leg {member} is off the common centroid")
    width_r, length_r, space_r = stripe
    pitch = width_r + space_r
    piece = resistor("rppd", 1, length_r)
    array_x = set_resistor.dbbox().right + 1.2
    stripes = [place(top, piece, array_x + index * pitch, divider_y) for index in range(len(divider) + 2)]
    pieces = stripes[1:-1]
    dummies = [stripes[0], stripes[-1]]

    # XRH beside the divider, with a dummy as long as its body at its far end.
    # The PCell pushes the top head out by an amount that depends on b.
    load_x = array_x + (len(divider) + 1) * pitch + width_r + resistor_gap
    load_resistor = place(top, resistor("rppd", load, length_r), load_x, resistor_y)
    poly_head = 0.43
    body = db.Region(load_resistor.cell.begin_shapes_rec(layer(layout, "GatPoly"))).bbox().height() * layout.dbu
    length = snap(body - 2 * poly_head)
    cell = device(layout, "rppd", w=f"{width_r}u", l=f"{length:.3f}u", b="0", ps=f"{space_r}u")
    load_dummy_x = load_x + load * pitch
    dummies.append(place(top, cell, load_dummy_x, resistor_y))
    array_right = load_dummy_x + width_r

    # ARM PMOS along the strip, gate strap below it
    arm_p_cell = mos(layout, "pmosHV", arm_p)
    arm_pull = place(top, arm_p_cell, 0.9, arm_well_bottom + well_margin)
    width = math.ceil((max(activ(arm_pull).right + well_margin, array_right) + tap_margin) / 0.01) * 0.01

    # RAILS AND TAPS
    vdd_bottom = activ(arm_pull).top + rail_gap
    height = vdd_bottom + rail_width
    box(top, "Metal1", 0, 0, width, vss_top)
    box(top, "Metal2", 0, 0, width, vss_top)
    box(top, "Metal1", 0, vdd_bottom, width, height)
    box(top, "Metal2", 0, vdd_bottom, width, height)
    place(top, device(layout, "ptap1", w=f"{width - 2 * tap_margin:.2f}u", l="0.78u"), tap_margin,
          (vss_top - 0.78) / 2)
    place(top, device(layout, "ntap1", w=f"{width - 2 * tap_margin:.2f}u", l="1u"), tap_margin,
          vdd_bottom + (rail_width - 1.0) / 2)
    box(top, "NWell", 0, arm_well_bottom, width, height)
    rail_vias = int((width - 1.0 + 0.22) // via_pitch)
    for y in (vss_top / 2, vdd_bottom + rail_width / 2):
        via(top, width / 2, y, "Metal1", "Metal2", rail_vias, 2)

    for instance in (fast, setter, arm, keeper, sense):
        rail_riser(top, columns(instance)[0], vss_top, riser_width)
    for instance in (pull_up, header):
        for column in columns(instance)[0::2]:
            rail_riser(top, column, vdd_bottom, riser_width)
    rail_riser(top, columns(arm_pull)[-1], vdd_bottom, riser_width)

    # GATE STRAPS
    fast_gate = gate_strap(top, fast, "top")
    setter_gate = gate_strap(top, setter, "top")
    arm_gate = gate_strap(top, arm, "top")
    keeper_gate = gate_strap(top, keeper, "top")
    sense_gate = gate_strap(top, sense, "top")
    pull_up_gate = gate_strap(top, pull_up, "bottom")
    header_gate = gate_strap(top, header, "bottom")
    stack_1_gate = gate_strap(top, stack_1, "top")
    stack_2_gate = gate_strap(top, stack_2, "top")

    # XAU's strap is one short tap on its 100 um gate, because a full-length
    # one adds about 2 fF of poly over the n-well to HOLD. It sits over the gap
    # between the divider and XRH, so that the HOLD drop from it to the pair
    # crosses none of the divider's link tracks.
    arm_gate_poly = shapes_of(arm_pull, "GatPoly").bbox().to_dtype(layout.dbu)
    arm_active = activ(arm_pull)
    centre = load_x - resistor_gap / 2
    strap_half = CONT / 2 + POLY_OVER_CONT
    box(top, "GatPoly", centre - strap_half, arm_active.bottom - (CONT_TO_ACTIV + CONT + POLY_OVER_CONT),
        centre + strap_half, arm_gate_poly.bottom + 0.01)
    box(top, "Cont", centre - CONT / 2, arm_active.bottom - CONT_TO_ACTIV - CONT, centre + CONT / 2,
        arm_active.bottom - CONT_TO_ACTIV)
    arm_pull_gate = (centre, arm_active.bottom - CONT_TO_ACTIV - CONT / 2)

    def pad_riser(gate, y):
        box(top, "Metal1", gate[0] - pad_half, min(gate[1], y), gate[0] + pad_half, max(gate[1], y))

    def drain_riser(column, y):
        box(top, "Metal1", column.left, min(column.bottom, y), column.right, max(column.top, y))

    # N2: XSF drain to the left edge
    fast_drain = columns(fast)[1]
    link(fast_drain.center().x, n2_y)
    wire("Metal2", 0, n2_y, fast_drain.center().x, n2_y)
    label(top, "Metal2", "N2", 0.1, n2_y)

    # DIVIDER LEGS
    # Each leg runs from the right end to the left, its pieces joined in turn at
    # the top and the bottom. XRB's links run on Metal2 over the heads, XRA's on
    # a second track further out, reached by Metal1 under XRB's track. XRB
    # starts at VSS at the bottom, XRA at HOLD at the top, and both end at the
    # bottom of the two leftmost stripes, which form GS.
    def other(side):
        return "top" if side == "bottom" else "bottom"

    def head(index, side):
        low, high = heads(pieces[index])
        return low if side == "bottom" else high

    def tap(index, side, outer):  # a head brought to its leg's track
        end = head(index, side)
        x, y = end.center().x, end.center().y
        if outer:
            y += track_offset if side == "top" else -track_offset
            box(top, "Metal1", end.left, min(end.bottom, y - 0.105), end.right, max(end.top, y + 0.105))
        link(x, y)
        return x, y

    legs = {}
    for member, first_side in (("B", "bottom"), ("A", "top")):
        order = [index for index in reversed(range(len(divider))) if divider[index] == member]
        side = first_side
        for here, there in zip(order, order[1:]):
            side = other(side)
            start, end = tap(here, side, member == "A"), tap(there, side, member == "A")
            wire("Metal2", start[0], start[1], end[0], end[1])
        legs[member] = (order[0], order[-1], other(side))
    if sorted((legs["A"][1], legs["B"][1])) != [0, 1] or legs["A"][2] != "bottom" or legs["B"][2] != "bottom":
        raise RuntimeError("divider legs do not end side by side at the bottom left")

    # GS: the legs' ends joined, out past the left dummy to XNA's gate
    pad_riser(sense_gate, gs_y)
    link(sense_gate[0], gs_y)
    gs_low, gs_high = sorted((head(legs["A"][1], "bottom"), head(legs["B"][1], "bottom")), key=lambda end: end.left)
    box(top, "Metal1", gs_low.left, gs_low.bottom, gs_high.right, gs_high.top)
    gs_x, gs_track = tap(0, "bottom", False)
    gs_exit = array_x - 0.6
    wire("Metal2", gs_exit, gs_track, gs_x, gs_track)
    wire("Metal2", gs_exit, gs_track, gs_exit, gs_y)
    wire("Metal2", sense_gate[0], gs_y, gs_exit, gs_y)

    # HB: XNA and XSH drains, hold pair gates, XRH; its track runs through XPB's gate pad
    hb_y = pull_up_gate[1]
    setter_drain = columns(setter)[1]
    link(setter_drain.center().x, hb_y)
    pad_riser(keeper_gate, hb_y)
    link(keeper_gate[0], hb_y)
    sense_drain = columns(sense)[1]
    drain_riser(sense_drain, hb_y)
    link(sense_drain.center().x, hb_y)
    link(*pull_up_gate)
    load_low = heads(load_resistor)[0]
    link(load_low.center().x, load_low.center().y)
    wire("Metal2", load_low.center().x, load_low.center().y, load_low.center().x, hb_y)
    wire("Metal2", setter_drain.center().x, hb_y, load_low.center().x, hb_y)

    # HOLD: hold pair drains, XAR and XAU gates, XRA, the left edge
    pad_riser(arm_gate, hold_y)
    link(arm_gate[0], hold_y)
    keeper_drain = columns(keeper)[1]
    drain_riser(keeper_drain, hold_y)
    link(keeper_drain.center().x, hold_y)
    pull_up_drain = columns(pull_up)[1]
    link(pull_up_drain.center().x, hold_y)
    pad_link(arm_pull_gate)
    wire("Metal2", arm_pull_gate[0], hold_y, arm_pull_gate[0], arm_pull_gate[1])
    wire("Metal2", 0, hold_y, arm_pull_gate[0], hold_y)
    hold_x, hold_track = tap(legs["A"][0], "top", True)
    wire("Metal2", arm_pull_gate[0], arm_pull_gate[1], hold_x, arm_pull_gate[1])
    wire("Metal2", hold_x, hold_track, hold_x, arm_pull_gate[1])
    label(top, "Metal2", "HOLD", 0.1, hold_y)

    # VDD and VSS ends of the resistors
    load_high = heads(load_resistor)[-1]
    box(top, "Metal1", load_high.left, load_high.top, load_high.right, vdd_bottom)
    for low in (head(legs["B"][0], "bottom"), heads(set_resistor)[0]):
        box(top, "Metal1", low.left, vss_top, low.right, low.bottom)
    for instance in dummies:
        low, high = heads(instance)
        box(top, "Metal1", low.left, vss_top, low.right, high.top)

    # STACK: Y0 from the header drain, Y1 between the diodes, SET out
    header_drain = columns(header)[1]
    stack_1_source, stack_1_drain = columns(stack_1)
    stack_2_source, stack_2_drain = columns(stack_2)
    y0_jog = 7.0
    drain_riser(header_drain, y0_jog)
    wire("Metal1", header_drain.center().x, y0_jog, stack_1_source.center().x, y0_jog, riser_width)
    drain_riser(stack_1_source, y0_jog)

    y1_bar = 3.55
    for gate, drain in ((stack_1_gate, stack_1_drain), (stack_2_gate, stack_2_drain)):
        box(top, "Metal1", gate[0] - pad_half, gate[1] - pad_half, drain.right, gate[1] + pad_half)
        box(top, "Metal1", drain.left, drain.bottom, drain.right, gate[1])
    drain_riser(stack_1_drain, y1_bar)
    drain_riser(stack_2_source, y1_bar)
    wire("Metal1", stack_1_drain.center().x, y1_bar, stack_2_source.center().x, y1_bar, 0.3)

    # SET: diode stack, XR3, XC3, XSH and XSF gates
    pad_link(fast_gate)
    pad_riser(setter_gate, set_y)
    link(setter_gate[0], set_y)
    drain_riser(stack_2_drain, set_y)
    link(stack_2_drain.center().x, set_y)
    set_high = heads(set_resistor)[-1]
    link(set_high.center().x, set_high.center().y)
    wire("Metal2", set_high.center().x, set_y, set_high.center().x, set_high.center().y)
    wire("Metal2", fast_gate[0], set_y, set_high.center().x, set_y)

    # ARMB: XAR drain, XAU drain, header gate, XCA
    arm_drain = columns(arm)[1]
    drain_riser(arm_drain, armb_y)
    link(arm_drain.center().x, armb_y)
    arm_pull_drain = columns(arm_pull)[0]
    drain_riser(arm_pull_drain, armb_y)
    link(arm_pull_drain.center().x, armb_y)
    pad_riser(header_gate, armb_y)
    link(header_gate[0], armb_y)

    # MIMS over the stack and XR3, top plates up to VDD on TopMetal1
    arm_mim = (10.0, 10.0)
    set_mim = (8.0, 8.0)
    arm_cap = place(top, device(layout, "cmim", w=f"{arm_mim[0]}u", l=f"{arm_mim[1]}u"), 20.0, 4.0)
    arm_plate = shapes_of(arm_cap, "Metal5").bbox().to_dtype(layout.dbu)
    set_cap = place(top, device(layout, "cmim", w=f"{set_mim[0]}u", l=f"{set_mim[1]}u"),
                    arm_plate.right + 0.8 + 0.6, 5.5)
    set_plate = shapes_of(set_cap, "Metal5").bbox().to_dtype(layout.dbu)
    via(top, arm_plate.left + 0.35, armb_y, "Metal2", "Metal5", 2, 2)
    wire("Metal2", arm_pull_drain.center().x, armb_y, arm_plate.left + 0.35, armb_y)
    via(top, set_plate.left + 0.35, set_y, "Metal2", "Metal5", 2, 2)
    for cap in (arm_cap, set_cap):
        plate = shapes_of(cap, "TopMetal1").bbox().to_dtype(layout.dbu)
        x = plate.center().x
        stack = via(top, x, vdd_bottom + rail_width / 2, "Metal2", "TopMetal1")
        pad = shapes_of(stack, "TopMetal1").bbox().to_dtype(layout.dbu)
        box(top, "TopMetal1", x - 1.0, plate.top - 2.0, x + 1.0, pad.top)

    # RAIL LABELS
    label(top, "Metal1", "VSS", 0.1, vss_top / 2)
    label(top, "Metal1", "VDD", 0.1, vdd_bottom + rail_width / 2)

    merge_thick_oxide(top)
    return top
