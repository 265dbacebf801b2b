import klayout.db as db

from common import (
    CONT, CONT_TO_ACTIV, CUT_OHM, METAL1_ENDCAP, METAL1_TO_ACTIV_END, SHEET_OHM, ZAP_AMPS, ZAP_BUDGET, box, columns,
    cut_array, cut_rating, device, gate_strap, label, line_rating, merge_thick_oxide, mos, parallel,
    place, plane, shapes_of, snap, spread
)


# CLAMP

def zap_path(clamp):
    # Metal resistance from the VDD plane's bottom edge to the drains, and from
    # the sources to the VSS plane's bottom edge, with the fingers as equal
    # parallel paths and the channel left out. Also the largest load at 4 kV
    # against each strap's pulse rating.
    parts, loads = {}, []

    def cuts(net, cut):
        count = len(clamp["cuts"][(net, cut)])
        parts[(net, cut)] = CUT_OHM[cut] / count
        loads.append((f"{net} {cut}", ZAP_AMPS / count / cut_rating(cut)))

    def straps(net, name, items, rating):
        total, worst = 0.0, 0.0
        for ohm_per_um, density, feed, drains in items:
            resistance, share = spread(ohm_per_um, density, feed, drains)
            total += resistance
            worst = max(worst, share)
        parts[(net, name)] = total
        loads.append((f"{net} {name}", ZAP_AMPS * worst / rating))

    for net in ("VDD", "VSS"):
        for cut in ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1"):
            cuts(net, cut)
        column = clamp["column"]
        straps(net, "columns", [(column["ohm_per_um"], density, feed, drains)
                                for item, density, feed, drains in clamp["columns"] if item == net],
               column["rating"])
        bar = clamp["bar"]
        straps(net, "bars", [(bar["ohm_per_um"], density, feed, drains)
                             for item, density, feed, drains in clamp["bars"] if item == net],
               bar["rating"])

    # VDD: TopMetal2 plane down to the TopMetal1 stripes
    cuts("VDD", "TopVia2")
    stripe = clamp["vdd_stripe"]
    straps("VDD", "TopMetal1 stripes", [(stripe["ohm_per_um"], density, feed, drains)
                                        for density, feed, drains in clamp["vdd_stripes"]],
           stripe["rating"])
    top_plane = clamp["vdd_plane"]

    def top_width(y):
        slits = sum(1 for low, high in top_plane["slits"] if low < y < high)
        return top_plane["width"] - slits * top_plane["slit_width"]

    parts[("VDD", "TopMetal2 plane")] = plane(SHEET_OHM["TopMetal2"], top_width,
                                              [y for _, y in clamp["cuts"][("VDD", "TopVia2")]])
    narrowest = min(top_width((low + high) / 2) for low, high in top_plane["slits"])
    loads.append(("VDD TopMetal2 plane", ZAP_AMPS / (line_rating("TopMetal2") * narrowest)))

    # VSS: TopMetal1 stripes into the strip along the bottom edge
    vss = clamp["vss_plane"]
    parts[("VSS", "TopMetal1 plane")] = plane(
        SHEET_OHM["TopMetal1"], lambda y: vss["strip_width"] if y < vss["strip_top"] else vss["stripes_width"],
        [y for _, y in clamp["cuts"][("VSS", "TopVia1")]])
    entries = [y for _, y in clamp["cuts"][("VSS", "TopVia1")]]
    above = sum(1 for y in entries if y > vss["strip_top"]) / len(entries)
    loads.append(("VSS TopMetal1 stripes", ZAP_AMPS * above / (line_rating("TopMetal1") * vss["stripes_width"])))
    return parts, loads


def draw_clamp(layout):
    rows = (84, 84, 82)         # fingers a row, 250 in all
    finger = (20, 0.45)         # w, l of one finger
    width = 80.0
    channel = 3.0               # the macro's sense lines run here: no Metal3 to Metal5
    ring = 1.0                  # guard ring Activ
    ring_margin = 0.3
    ring_gap = 1.2              # device Activ to ring Activ, 0.4 um clear of the strap oxide (TGO.b)
    column_m1 = 0.28            # not over 0.3 um, so M1.b's 0.18 um to the gate strap holds
    column_m2 = 0.36            # not over 0.39 um, so Mn.b's 0.21 um holds between columns
    bar_nets = ("VSS", "VDD", "VSS", "VDD")   # Metal3 to Metal5 bars of a row, from the bottom
    bar_space = 0.3
    spine = (3.2, 4.6)          # GATE on Metal2, mirrored on the right
    stripe_nets = ["VSS", "VDD"] * 6 + ["VSS"]
    stripe_widths = {"VSS": 4.34, "VDD": 3.99}
    stripe_space = 1.64         # TM1.b
    strip_top = 4.0             # VSS TopMetal1 strip along the bottom edge, the pin
    strip_left = 3.7            # leaves the corner to the macro's VDD sense tap
    strap_space = {"Via1": 0.22, "Via2": 0.22, "Via3": (0.22, 0.29), "Via4": (0.22, 0.29),
                   "TopVia1": 0.42, "TopVia2": 1.06}   # V1.b, Vn.b, Vn.b1, TV1.b, TV2.b

    top = layout.create_cell("cenzap_clamp")
    clamp = {"cuts": {}, "columns": [], "bars": [], "vdd_stripes": []}

    def record(net, cut, centres):
        clamp["cuts"].setdefault((net, cut), []).extend(centres)

    def cuts(net, cut, area):
        space = strap_space[cut]
        space_x, space_y = space if isinstance(space, tuple) else (space, space)
        centres = cut_array(top, cut, area, space_x, space_y)
        if net:
            record(net, cut, centres)
        return centres

    ring_y = [ring_margin]
    activ_y = []
    for _ in rows:
        activ_y.append(ring_y[-1] + ring + ring_gap)
        ring_y.append(activ_y[-1] + finger[0] + ring_gap)
    height = ring_y[-1] + ring + ring_margin
    right_spine = (width - spine[1], width - spine[0])

    # TOPMETAL1 STRIPES, VSS at both ends
    stripes = []
    x = channel
    for net in stripe_nets:
        stripes.append((net, x, x + stripe_widths[net]))
        x += stripe_widths[net] + stripe_space
    if abs(stripes[-1][2] - (width - channel)) > 1e-6:
        raise RuntimeError("TopMetal1 stripes do not fill the plane")
    vdd_bottom = strip_top + stripe_space
    for net, x1, x2 in stripes:
        if net == "VSS":
            box(top, "TopMetal1", max(x1, strip_left), 0, x2, strip_top)
        box(top, "TopMetal1", x1, strip_top if net == "VSS" else vdd_bottom, x2, height)
    box(top, "TopMetal1", strip_left, 0, width - channel, strip_top)

    # VSS stripes: 30.4 um in all for 2.67 A, 7.3 um needed at 2.7 um/A
    # VDD plane: 68.4 um beside the slits for 2.67 A, 4.6 um needed at 1.7 um/A
    box(top, "TopMetal2", channel, 0, width - channel, height)

    # Slits over two VSS stripes, clear of every TopVia2, keep the plane
    # under 30 um wide between slits (Slt.c). They run along the current.
    slit_width = 2.8
    slit_spans = [(6.0, 26.0), (29.0, 49.0), (52.0, height - 1.0)]
    slits = []
    for net, x1, x2 in (stripes[4], stripes[8]):
        centre = (x1 + x2) / 2
        for low, high in slit_spans:
            box(top, "TopMetal2Slit", centre - slit_width / 2, low, centre + slit_width / 2, high)
            slits.append((low, high))

    # ROWS
    bar_height = (finger[0] - (len(bar_nets) - 1) * bar_space) / len(bar_nets)
    m1_rating = line_rating("Metal1") * column_m1 + line_rating("Metal2") * column_m2
    clamp["column"] = {"ohm_per_um": parallel(SHEET_OHM["Metal1"] / column_m1, SHEET_OHM["Metal2"] / column_m2),
                       "rating": m1_rating}
    clamp["bar"] = {"ohm_per_um": parallel(*(SHEET_OHM[metal] / bar_height for metal in ("Metal3", "Metal4", "Metal5"))),
                    "rating": sum(line_rating(metal) * bar_height for metal in ("Metal3", "Metal4", "Metal5"))}
    fingers_total = sum(rows)
    vdd_tv1 = []   # y spans of the TopVia1 arrays on drain bars, for the VDD stripes
    for fingers, y0 in zip(rows, activ_y):
        device_cell = mos(layout, "nmosHV", (finger[0] * fingers, finger[1], fingers))
        activ_width = device_cell.dbbox().width() - 2 * 0.27   # the PCell's oxide is 0.27 um past Activ
        x0 = snap(width / 2 - activ_width / 2)
        instance = place(top, device_cell, x0, y0)
        activ = shapes_of(instance, "Activ").bbox().to_dtype(layout.dbu)
        contacts = shapes_of(instance, "Cont")
        y1 = y0 + finger[0]

        # Columns, sources even and drains odd
        # 21 mA a column at 4 kV (two fingers) against 49 mA for 0.28 um of
        # Metal1 and 0.36 um of Metal2 at 14.7 and 12.2 um/A. Per cut: 0.37 mA
        # a contact (1.1 mA), 0.44 mA a Via1 and 0.97 mA a Via2 (1.6 mA).
        bar_spans = [(y0 + index * (bar_height + bar_space), y0 + index * (bar_height + bar_space) + bar_height)
                     for index in range(len(bar_nets))]
        contact_columns = columns(instance)
        for index, column in enumerate(contact_columns):
            net = "VSS" if index % 2 == 0 else "VDD"
            x = column.center().x
            box(top, "Metal1", x - column_m1 / 2, y0, x + column_m1 / 2, y1)
            box(top, "Metal2", x - column_m2 / 2, y0, x + column_m2 / 2, y1)
            count = contacts.interacting(db.Region(column.to_itype(layout.dbu))).count()
            record(net, "Cont", [None] * count)
            cuts(net, "Via1", (x - column_m1 / 2 + 0.01, y0 + 0.05, x + column_m1 / 2 - 0.01, y1 - 0.05))
            spans = []
            for bar_net, (low, high) in zip(bar_nets, bar_spans):
                if bar_net == net:
                    cuts(net, "Via2", (x - column_m2 / 2 + 0.005, low + 0.05, x + column_m2 / 2 - 0.005, high - 0.05))
                    spans.append((low, high))
            served = 1 if index in (0, len(contact_columns) - 1) else 2
            clamp["columns"].append((net, served / fingers_total / finger[0], (y0, y1), spans))

        # Bars on Metal3 to Metal5
        # 0.45 A a bar at 4 kV, at most 30 mA of it in one piece against 1.18 A
        # for three 4.8 um bars at 12.2 um/A. Per cut: 0.26 mA a Via3 and Via4
        # (1.6 mA), 3.8 mA a TopVia1 (9.1 mA).
        bar_left = contact_columns[0].center().x - column_m2 / 2
        bar_right = contact_columns[-1].center().x + column_m2 / 2
        for net, (low, high) in zip(bar_nets, bar_spans):
            for metal in ("Metal3", "Metal4", "Metal5"):
                box(top, metal, bar_left, low, bar_right, high)
            for cut in ("Via3", "Via4"):
                cuts(net, cut, (bar_left + 0.05, low + 0.05, bar_right - 0.05, high - 0.05))
            spans = []
            for stripe_net, x1, x2 in stripes:
                if stripe_net != net:
                    continue
                bottom = 0 if net == "VSS" else vdd_bottom
                area = (max(bar_left + 0.1, x1 + 0.42), max(low + 0.1, bottom + 0.42),
                        min(bar_right - 0.1, x2 - 0.42), min(high - 0.1, height - 0.42))
                centres = cuts(net, "TopVia1", area)
                if centres:
                    spans.append((min(x for x, _ in centres) - 0.21, max(x for x, _ in centres) + 0.21))
                    if net == "VDD":
                        vdd_tv1.append((x1, (min(y for _, y in centres) - 0.21, max(y for _, y in centres) + 0.21)))
            share = fingers / fingers_total / bar_nets.count(net)
            clamp["bars"].append((net, share / activ.width(), (activ.left, activ.right), spans))

        # Gate straps at both ends of the fingers, out to the spines at both sides
        for side in ("top", "bottom"):
            gate_strap(top, instance, side)
            if side == "top":
                pad = (y1 + METAL1_TO_ACTIV_END, y1 + CONT_TO_ACTIV + CONT + METAL1_ENDCAP)
            else:
                pad = (y0 - CONT_TO_ACTIV - CONT - METAL1_ENDCAP, y0 - METAL1_TO_ACTIV_END)
            box(top, "Metal1", spine[0], pad[0], activ.left + 1.0, pad[1])
            box(top, "Metal1", activ.right - 1.0, pad[0], right_spine[1], pad[1])
            for left, right in (spine, right_spine):
                cuts(None, "Via1", (left + 0.05, pad[0] + 0.01, right - 0.05, pad[1] - 0.01))

    # VDD STRIPES
    # 0.45 A a stripe at 4 kV, at most 34 mA of it in one piece against 1.46 A
    # at 2.7 um/A. 6.7 mA a TopVia2 (50 mA).
    vdd_tv2 = []
    for net, x1, x2 in stripes:
        if net != "VDD":
            continue
        centres = cuts("VDD", "TopVia2", (x1 + 0.5, vdd_bottom + 0.5, x2 - 0.5, height - 0.5))
        vdd_tv2.append((x1, centres))
    count = sum(len(centres) for _, centres in vdd_tv2)
    for x1, centres in vdd_tv2:
        feed = (min(y for _, y in centres) - 0.45, max(y for _, y in centres) + 0.45)
        drains = [span for left, span in vdd_tv1 if left == x1]
        density = len(centres) / count / (feed[1] - feed[0])
        clamp["vdd_stripes"].append((density, feed, drains))
    stripe_width = stripe_widths["VDD"]
    clamp["vdd_stripe"] = {"ohm_per_um": SHEET_OHM["TopMetal1"] / stripe_width,
                           "rating": line_rating("TopMetal1") * stripe_width}
    clamp["vdd_plane"] = {"width": width - 2 * channel, "slits": slits, "slit_width": slit_width}
    clamp["vss_plane"] = {"strip_top": strip_top, "strip_width": width - channel - strip_left,
                          "stripes_width": sum(x2 - x1 for net, x1, x2 in stripes if net == "VSS")}

    # GUARD RING, tied up to the VSS stripes
    # The sides run the whole height and the rows fit between them. Abutted
    # ends would put the pieces' contacts too close (Cnt.b), and Metal1 over
    # each piece fills the notches between their own Metal1.
    tap_row = device(layout, "ptap1", w=f"{width - 2 * (ring_margin + ring):.2f}u", l=f"{ring}u")
    tap_side = device(layout, "ptap1", w=f"{ring}u", l=f"{height - 2 * ring_margin:.2f}u")
    for x in (ring_margin, width - ring_margin - ring):
        place(top, tap_side, x, ring_margin)
        box(top, "Metal1", x + 0.08, ring_margin + 0.03, x + ring - 0.08, height - ring_margin - 0.03)
    strap_left, strap_right = spine[1] + 0.4, right_spine[0] - 0.4
    for y in ring_y:
        place(top, tap_row, ring_margin + ring, y)
        box(top, "Metal1", ring_margin + 0.08, y + 0.03, width - ring_margin - 0.08, y + ring - 0.03)
        for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
            box(top, metal, strap_left, y, strap_right, y + ring)
        cuts(None, "Via1", (strap_left + 0.05, y + 0.08, strap_right - 0.05, y + ring - 0.08))
        for cut in ("Via2", "Via3", "Via4"):
            cuts(None, cut, (strap_left + 0.05, y + 0.05, strap_right - 0.05, y + ring - 0.05))
        if y + ring < strip_top:
            spans, ceiling = [(strip_left, width - channel)], strip_top
        else:
            spans, ceiling = [(x1, x2) for net, x1, x2 in stripes if net == "VSS"], height
        for x1, x2 in spans:
            cuts(None, "TopVia1", (max(strap_left + 0.1, x1 + 0.42), max(y + 0.1, 0.42),
                                   min(strap_right - 0.1, x2 - 0.42), min(y + ring - 0.1, ceiling - 0.42)))

    # GATE SPINES, out at the top edge
    spine_bottom = activ_y[0] - CONT_TO_ACTIV - CONT - METAL1_ENDCAP - 0.05
    for left, right in (spine, right_spine):
        box(top, "Metal2", left, spine_bottom, right, height)
        label(top, "Metal2", "GATE", (left + right) / 2, height - 0.5)

    box(top, "prBoundary", 0, 0, width, height)

    # PINS ALONG THE BOTTOM EDGE
    label(top, "TopMetal2", "VDD", width / 2, strip_top / 2)
    label(top, "TopMetal1", "VSS", width / 2, strip_top / 2)

    merge_thick_oxide(top)

    parts, loads = zap_path(clamp)
    vdd = sum(value for (net, _), value in parts.items() if net == "VDD")
    vss = sum(value for (net, _), value in parts.items() if net == "VSS")
    name, worst = max(loads, key=lambda load: load[1])
    verdict = "over" if vdd + vss > ZAP_BUDGET else "within"
    print(f"cenzap_clamp: zap path metal {vdd + vss:.3f} Ohm (VDD {vdd:.3f}, VSS {vss:.3f}), {verdict} its "
          f"{ZAP_BUDGET} Ohm budget")
    print(f"cenzap_clamp: at {ZAP_AMPS} A for 200 ns the most loaded is {name}, {100 * worst:.0f} % of its rating")
    if worst > 1:
        raise RuntimeError(f"{name} is too small for {ZAP_AMPS} A")
    return top
