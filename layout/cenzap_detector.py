from common import box, device, label, place, shapes_of, via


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
