# ============================================================================
# layout_capbank.py           klayout.db generator of the band-bank unit
# ============================================================================

from .. import kit
from ..draw import Canvas, shapes_of
from .params import CapbankUnit

# ----------------------------------------------------------------------------
# Layers and rules beyond kit.py (GDS layer, datatype; nm)
# ----------------------------------------------------------------------------

EXTBLOCK      = (111, 0)
POLYRES       = (128, 0)
VIA4          = (66, 0)
METAL5        = (67, 0)
METAL5_TXT    = (67, 25)
TOPVIA1       = (125, 0)
TOPMETAL1     = (126, 0)

TOPVIA1_SIZE  = 420
TOPVIA1_SPACE = 420
TOPVIA1_M5    = 100   # Metal5 enclosure
TOPVIA1_TM1   = 420   # TopMetal1 enclosure
MIM_M5        = 600   # cmim Metal5 plate beyond its MIM
MIM_TM1       = 80    # cmim TopMetal1 plate inside its MIM
EXTBLOCK_PSD  = 310   # EXTBlock to unrelated pSD

# ----------------------------------------------------------------------------
# Floor plan (nm)
# ----------------------------------------------------------------------------

BUS        = 600    # A, B, BIT and BITB straps
BUS_GAP    = 1000
RING_W     = 600
RING_GAP   = 400    # ring to the A bus
RES_GAP    = 250    # centre line to the inner edge of a resistor's EXTBlock
SWITCH_GAP = 400    # resistor column to the switch Activ
PULL_GAP   = 600    # pull-down Activ to the switch Activ
ISLAND     = 1460   # Metal5 landing under the TopVia1 pair
TAB        = 1640   # TopMetal1 from the top plate down to the landing
PLATE_GAP  = 360    # BIT strap to the Metal5 plates


def capbank_unit(layout, p: CapbankUnit):
    cell = layout.create_cell(p.name)
    c = Canvas(layout, cell)
    if p.switch_ng % 2:
        raise RuntimeError(f"{p.name}: the switch is drawn as two mirrored halves and "
                           f"needs an even switch_ng, got {p.switch_ng}")

    cap = c.pcell("cmim", {"w": f"{p.cap_w_um}u", "l": f"{p.cap_w_um}u"})
    half = c.pcell("nmos", {"w": f"{p.switch_w_um / 2}u", "l": f"{p.switch_l_um}u",
                            "ng": str(p.switch_ng // 2)})
    pull = c.pcell("nmos", {"w": f"{p.pull_w_um}u", "l": f"{p.switch_l_um}u", "ng": "1"})
    res = c.pcell("rppd", {"w": f"{p.res_w_um}u", "l": f"{p.res_l_um}u", "b": str(p.res_bends)})

    def mirrored(spec, x1, y1, x2, y2):
        c.box(spec, x1, y1, x2, y2)
        c.box(spec, -x2, y1, -x1, y2)

    # PCell geometry
    half_activ = shapes_of(layout, half, kit.ACTIV)[0]
    half_strips = sorted(shapes_of(layout, half, kit.METAL1), key=lambda b: b.left)
    half_gates = sorted(shapes_of(layout, half, kit.GATPOLY), key=lambda b: b.left)
    pull_activ = shapes_of(layout, pull, kit.ACTIV)[0]
    pull_strips = sorted(shapes_of(layout, pull, kit.METAL1), key=lambda b: b.left)
    pull_gate = shapes_of(layout, pull, kit.GATPOLY)[0]
    res_ends = sorted(shapes_of(layout, res, kit.METAL1), key=lambda b: b.bottom)
    res_block = shapes_of(layout, res, EXTBLOCK)[0]
    res_body = shapes_of(layout, res, POLYRES)[0]
    if len(half_strips) != p.switch_ng // 2 + 1 or len(pull_strips) != 2:
        raise RuntimeError(f"{p.name}: nmos pcell gave {len(half_strips)} and "
                           f"{len(pull_strips)} strips")

    # an odd res_bends leaves both rppd ends at the bottom, with no top end for BITB
    if len(res_ends) != 2 or res_ends[-1].bottom < res_body.top:
        raise RuntimeError(f"{p.name}: the pull-ups run from A or B at the bottom to BITB "
                           f"at the top and need an even res_bends, got {p.res_bends}")
    finger = half_activ.height()
    cap_nm = round(p.cap_w_um * 1000)
    plate = cap_nm + 2 * MIM_M5

    # ------------------------------------------------------------------------
    # Rows, bottom up
    # ------------------------------------------------------------------------

    bus_a = (RING_W + RING_GAP, RING_W + RING_GAP + BUS)
    bus_b = (bus_a[1] + BUS_GAP, bus_a[1] + BUS_GAP + BUS)
    bus_y = {"A": bus_a, "B": bus_b}
    y_act = bus_b[1] + 200
    gate_poly = (y_act + finger + 100, y_act + finger + 540)
    gate_m1 = (y_act + finger + 210, y_act + finger + 470)
    bit = ((gate_m1[0] + gate_m1[1] - BUS) // 2, (gate_m1[0] + gate_m1[1] + BUS) // 2)
    plate_y = bit[1] + PLATE_GAP
    mim_y = plate_y + MIM_M5

    # resistor bottom ends between the buses, so that neither crosses the other net
    end = res_ends[0]
    res_y = (bus_a[1] + bus_b[0]) // 2 - (end.bottom + end.top) // 2
    res_top = res_y + res_ends[-1].top
    ring_inner = res_y + res_block.top + EXTBLOCK_PSD + 100
    ring_top = max(ring_inner + RING_W, plate_y + plate)

    # resistor column: top ends inward, bottom ends outward
    res_x = -RES_GAP - res_block.right
    column = RES_GAP + res_block.width()
    edge_x = column + plate

    # ------------------------------------------------------------------------
    # Devices, left side drawn and mirrored
    # ------------------------------------------------------------------------

    switch_right = -column - SWITCH_GAP
    switch_x = switch_right - half_activ.right
    pull_x = switch_x + half_activ.left - PULL_GAP - pull_activ.right
    for device, activ, x in ((half, half_activ, switch_x), (pull, pull_activ, pull_x)):
        c.place(device, x, y_act - activ.bottom)
        c.place(device, -x, y_act - activ.bottom, mirror=True)
    c.place(res, res_x, res_y)
    c.place(res, -res_x, res_y, mirror=True)
    cap_x = -column - MIM_M5 - cap_nm
    c.place(cap, cap_x, mim_y)
    c.place(cap, -cap_x, mim_y, mirror=True)

    # strip to its bus: left strips A, B, A, ...; the mirrored half has them swapped
    reach = {"A": [], "B": []}

    def to_bus(x1, x2, net):
        low, high = bus_y[net]
        xm = (x1 + x2) // 2
        c.box(kit.METAL1, x1, low + 60, x2, y_act)
        c.via1(xm - 155, low + 60, xm + 155, high - 60)
        reach[net] += [xm - 155, xm + 155]

    for k, strip in enumerate(half_strips):
        near, far = ("A", "B") if k % 2 == 0 else ("B", "A")
        to_bus(switch_x + strip.left, switch_x + strip.right, near)
        to_bus(-switch_x - strip.right, -switch_x - strip.left, far)

    # pull-downs: drain to the bus, source to the ring
    source, drain = pull_strips
    to_bus(pull_x + drain.left, pull_x + drain.right, "A")
    to_bus(-pull_x - drain.right, -pull_x - drain.left, "B")
    mirrored(kit.METAL1, pull_x + source.left, 0, pull_x + source.right, y_act)

    # gates: one poly bar a side, pull-down gate run up to it
    bar_left = pull_x + pull_gate.left
    bar_right = switch_x + half_gates[-1].right
    mirrored(kit.GATPOLY, pull_x + pull_gate.left, y_act + pull_activ.top,
             pull_x + pull_gate.right, gate_poly[1])
    mirrored(kit.GATPOLY, bar_left, gate_poly[0], bar_right, gate_poly[1])
    for sign in (1, -1):
        x1, x2 = sorted((sign * bar_left, sign * bar_right))
        c.box(kit.METAL1, x1, gate_m1[0], x2, gate_m1[1])
        c.cuts(kit.CONT, x1, gate_m1[0], x2, gate_m1[1], kit.CONT_SIZE, 200, 80, 50)
        c.via1(x1, gate_m1[0], x2, gate_m1[1], margin_y=35)

    # resistor ends: A down to its bus, B up to its own
    ra1, ra2 = res_x + end.left, res_x + end.right
    c.box(kit.METAL1, ra1, bus_a[0] + 60, ra2, res_y + end.top)
    c.box(kit.METAL1, -ra2, res_y + end.bottom, -ra1, bus_b[1] - 60)
    c.via1(ra1, bus_a[0] + 60, ra2, bus_a[1] - 60)
    c.via1(-ra2, bus_b[0] + 60, -ra1, bus_b[1] - 60)
    reach["A"] += [ra1, ra2]
    reach["B"] += [-ra2, -ra1]

    # ------------------------------------------------------------------------
    # A and B landings: TopMetal1 plate down to the buses
    # ------------------------------------------------------------------------

    land_x = pull_x + (drain.left + drain.right) // 2
    land_y = (bus_a[0] + bus_b[1]) // 2
    i1, i2 = land_x - ISLAND // 2, land_x + ISLAND // 2
    j1, j2 = land_y - ISLAND // 2, land_y + ISLAND // 2
    pad = ISLAND // 2 - TOPVIA1_M5 + TOPVIA1_TM1
    for sign in (1, -1):
        x1, x2 = sorted((sign * i1, sign * i2))
        c.via2(x1, j1, x2, j2)
        c.via3(x1, j1, x2, j2)
        c.box(METAL5, x1, j1, x2, j2)
        c.cuts(VIA4, x1, j1, x2, j2, kit.VIA_SIZE, kit.VIA_SPACE, 60)
        c.cuts(TOPVIA1, x1, j1, x2, j2, TOPVIA1_SIZE, TOPVIA1_SPACE, TOPVIA1_M5)
    mirrored(TOPMETAL1, land_x - pad, land_y - pad, land_x + pad, land_y + pad)
    mirrored(TOPMETAL1, land_x - TAB // 2, land_y, land_x + TAB // 2, mim_y + MIM_TM1 + 500)
    reach["A"] += [i1, i2]
    reach["B"] += [-i2, -i1]

    # buses on Metal2
    for net, (low, high) in bus_y.items():
        c.box(kit.METAL2, min(reach[net]), low, max(reach[net]), high)

    # ------------------------------------------------------------------------
    # Straps, substrate ring and BITB
    # ------------------------------------------------------------------------

    c.ptap_ring(-edge_x, 0, edge_x, ring_top, RING_W)
    c.box(kit.METAL2, -edge_x, bit[0], edge_x, bit[1])
    bitb = (ring_top - (RING_W + BUS) // 2, ring_top - (RING_W - BUS) // 2)
    c.box(kit.METAL2, -edge_x, bitb[0], edge_x, bitb[1])

    # resistor tops joined, then up to the BITB strap
    top_end = res_ends[-1]
    c.box(kit.METAL1, res_x + top_end.left, res_y + top_end.bottom,
          -res_x - top_end.left, res_y + top_end.top)
    c.via1(-300, res_y + top_end.bottom, 300, res_top, margin_y=55)
    c.box(kit.METAL2, -300, res_y + top_end.bottom, 300, bitb[1])

    # port labels
    y_cap = mim_y + cap_nm // 2
    c.text(METAL5_TXT, "P", -edge_x + 300, y_cap)
    c.text(METAL5_TXT, "N", edge_x - 300, y_cap)
    c.text(kit.METAL2_TXT, "BIT", -edge_x + 300, (bit[0] + bit[1]) // 2)
    c.text(kit.METAL2_TXT, "BITB", -edge_x + 300, (bitb[0] + bitb[1]) // 2)
    c.text(kit.METAL1_TXT, "VSS", -edge_x + RING_W // 2, ring_top // 2)
    return cell
