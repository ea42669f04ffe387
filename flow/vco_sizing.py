# ============================================================================
# vco_sizing.py               writes the VCO's sizing table and sizes
# ============================================================================
# Run as: .venv/bin/python flow/vco_sizing.py [--rst doc/vco_sizing.rst]
#         [--sizes lcosc/vco/chosen.py]

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import tiling  # noqa: E402
from lcosc import kit  # noqa: E402
from lcosc.primitives.params import SIZES  # noqa: E402
from lcosc.spiral.model import read_stack  # noqa: E402
from lcosc.vco import design, sizing  # noqa: E402

CAPS       = "doc/cell_capacitance.csv"
LOSS       = "doc/cell_loss.csv"
LARGE      = "doc/varactor_large_signal.csv"
COVER      = "doc/vco_cover_factors.csv"   # the cover run on which the tank was chosen
BUDGET_UM2 = 90000.0    # spiral outline, of the core's 0.3 mm2
MIRRORS    = ("tail_mirror_1x8", "tail_mirror_1x40")
BIAS       = "varactor_bias_r1k5"
PAIR_NX    = 8          # the tiling's pair
CELL_N     = 14         # varactor devices a side in each array cell
BANK       = {"c200": "capbank_unit_c200", "c400": "capbank_unit_c400"}
CORNERS    = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def chosen_tank():
    data = sizing.read_table(CAPS)
    measured = tiling.read_large_signal(LARGE)
    locked = sizing.Case("locked", tiling.LOCKED, tiling.L_BAND, tiling.Q_RANGE)
    return sizing.search(data, [locked], tiling.L_GRID, tiling.N_GRID, couples=(10,),
                         large_signal=measured)[1]


def sized_tank():
    """(the tiling's small-signal tank, the tank of the tiling with the cover bench's factors
    and the 1 % margin at each ISM edge, in whole varactor cells), doc/band_tiling.rst,
    sections 1 and 6."""
    data = sizing.read_table(CAPS)
    measured = tiling.read_large_signal(LARGE)
    factors = sizing.read_cover_factors(COVER)
    return chosen_tank(), tiling.cover_tank(data, measured, factors, CELL_N)


def main():
    parser = argparse.ArgumentParser(description="size the VCO core")
    parser.add_argument("--rst", default="doc/vco_sizing.rst")
    parser.add_argument("--sizes", default="lcosc/vco/chosen.py")
    args = parser.parse_args()
    stack = read_stack()
    caps = sizing.read_table(CAPS)
    loss = design.read_loss(LOSS)

    # tank of the tiling, at the inductance of the cover bench's re-size
    tiled, tank = sized_tank()
    spiral_nh = tank.l_nh - sizing.lead_inductance_nh()
    choices = design.spiral_choices(spiral_nh, stack, BUDGET_UM2)
    best = design.best_spiral(choices)
    cells = math.ceil(tank.n_var / CELL_N)
    devices = cells * CELL_N
    couple_um = design.cap_side_um(tank.couple * CELL_N * kit.NPN13G2_NX10_CBC_F * 1e12)

    # tank loss at each corner and code
    rp = {(c, code): design.tank_rp(best.spiral, stack, c, loss, caps, tank.lsb_units, devices, code)
          for c in CORNERS for code in (0, 7)}
    rp_least = {c: min(rp[c, 0], rp[c, 7]) for c in CORNERS}
    rp_most = {c: max(rp[c, 0], rp[c, 7]) for c in CORNERS}
    (low, low_corner), (high, high_corner) = design.tail_window(rp_least, rp_most)

    # mirror, reference and tail current
    mirror, ibias = design.choose_mirror([SIZES[name] for name in MIRRORS], low, high)
    tail = ibias * mirror.ratio
    gates = {SIZES[name].name: design.gate_charge_ns(SIZES[name], design.reference(low, SIZES[name].ratio))
             for name in MIRRORS}
    if tail > high:
        raise SystemExit(f"vco_sizing: {tail * 1e3:.3f} mA is over the window's {high * 1e3:.3f} mA")
    bias_ua = max(design.figure(loss, c, "bias.idd_r1k5_ua") for c in CORNERS)
    supply = design.check_supply(tail, ibias, bias_ua)
    worst = design.worst_corner(rp_least)
    gain = design.check_gain(tail, rp_least[worst], design.TEMPS[worst])
    nx_least = design.least_nx(tail)
    if nx_least > PAIR_NX:
        raise SystemExit(f"vco_sizing: the pair needs Nx = {nx_least}, over the tiling's {PAIR_NX}")

    # tail filter against the mirror's output resistance
    rout = {c: design.mirror_rout(design.figure(loss, c, f"mirror.err_x{mirror.ratio}_015_pct"),
                                  design.figure(loss, c, f"mirror.err_x{mirror.ratio}_060_pct"), 2e-3)
            for c in CORNERS}
    tail_pf = max(design.tail_cap_pf(r) for r in rout.values())
    tail_side = design.cap_side_um(tail_pf)
    # ... written below
    write_sizes(args.sizes, best.spiral, mirror, ibias, tail_side, tank, cells, couple_um)
    write_rst(args.rst, tiled, tank, spiral_nh, choices, best, rp, rp_least, rp_most, low, low_corner, high,
              high_corner, mirror, ibias, tail, gates, bias_ua, supply, worst, gain, nx_least, rout,
              tail_pf, tail_side, cells, devices, couple_um)


def write_sizes(path, spiral, mirror, ibias, tail_side, tank, cells, couple_um):
    lines = [
        "# " + "=" * 76,
        "# chosen.py                   sizes of the VCO from its sizing code",
        "# " + "=" * 76,
        "# Generated by flow/vco_sizing.py, do not edit.",
        "",
        "from ..primitives.params import SIZES, BiasedVaractorArray",
        "from ..spiral.model import Spiral",
        "from .cells import Mos, VcoSizes",
        "",
        "CHOSEN = VcoSizes(",
        f"    spiral=Spiral({spiral.shape!r}, {spiral.turns}, {spiral.width_um!r}, {spiral.space_um!r}, "
        f"{spiral.inner_um!r}, {spiral.scheme!r}),",
        f"    lead_um={sizing.LEAD_LENGTH_UM!r}, lead_pitch_um={sizing.LEAD_PITCH_UM!r},",
        f"    pair=SIZES[\"hbt_pair_nx{PAIR_NX}\"],",
        f"    mirror=SIZES[{mirror.name!r}], ibias_a={ibias:.6g},",
        "    en_switch=Mos(4.0, 0.13), en_pull=Mos(1.0, 0.13),",
        "    inverter_n=Mos(1.0, 0.13), inverter_p=Mos(2.0, 0.13),",
        f"    tail_cap_um={tail_side:.3f}, tail_caps=1,",
        f"    bank_unit=SIZES[{BANK[tank.unit]!r}],",
        f"    varactor=BiasedVaractorArray(\"varactor_array_vb_n{CELL_N}\", n_per_side={CELL_N}, "
        f"couple_w_um={couple_um:.3f},",
        "                                 res_l_um=40.0, res_bends=0),",
        f"    varactor_cells={cells},",
        f"    bias=SIZES[{BIAS!r}],",
        ")",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"vco_sizing: {path}")


def write_rst(path, tiled, tank, spiral_nh, choices, best, rp, rp_least, rp_most, low, low_corner, high,
              high_corner, mirror, ibias, tail, gates, bias_ua, supply, worst, gain, nx_least, rout,
              tail_pf, tail_side, cells, devices, couple_um):
    s = best.spiral
    lines = [
        ".. Generated by flow/vco_sizing.py, do not edit.",
        f".. Inputs: {CAPS}, {LOSS}, {LARGE} (the band tiling) and the spiral model.",
        "",
        "==========",
        "VCO sizing",
        "==========",
        "",
        "1 Tank",
        "======",
        "",
        f"The band tiling (doc/band_tiling.rst) closes with a total inductance of {tiled.l_nh:.2f} nH, "
        f"{tiled.n_var} varactor devices a side at a coupling ratio of {tiled.couple:g} and an LSB of "
        f"{tank.lsb_units} {tank.unit} unit. "
        + ("" if tank == tiled else
           f"The cover bench on the pre-layout view runs each point 2 % to 3 % above its small-signal "
           f"resonance (doc/vco_cover.rst), so the tank is the one that the tiling closes with the "
           f"bench's factor at each point, a margin of 1 % at each ISM edge and whole varactor cells "
           f"(doc/band_tiling.rst, section 6; doc/band_tiling_attempts.rst, attempt 8): "
           f"{tank.l_nh:.2f} nH and {tank.n_var} varactor devices a side. ")
        + f"The spiral takes {spiral_nh:.3f} nH of the total, less the leads "
        f"({sizing.LEAD_LENGTH_UM:g} um at a {sizing.LEAD_PITCH_UM:g} um pitch). The varactor is "
        f"{cells} array cells of {CELL_N} devices a side ({devices} in all), each with a coupling "
        f"cap_cmim of {couple_um:.3f} um.",
        "",
        "2 Spiral",
        "========",
        "",
        "The spiral is a parallel-branch octagon from the model with the TopMetal1 shunt's share of "
        "the current (doc/spiral_inductance_check.rst), with the inner diameter solved for the "
        "inductance at 2.44 GHz, drawn by the generator and inside an outline "
        f"of {BUDGET_UM2:.0f} um2. The search runs over 2 and 4 turns, widths of 6 um to 12 um and "
        "spaces of 2 um to 3 um, inside the grid on which the model's L was checked against the "
        "filament solve. Spirals of 3 turns are left out, because there the model lies up to 5.6 % "
        "over the solve. The following table lists every spiral of the search by its Q at 2.44 GHz "
        "and 125 C.",
        "",
    ]
    rows = [(c.spiral.turns, f"{c.spiral.width_um:g}", f"{c.spiral.space_um:g}", f"{c.spiral.inner_um:.2f}",
             f"{c.spiral.outer_um:.1f}", f"{c.l_nh:.3f}", f"{c.q_tt:.2f}", f"{c.q_hot:.2f}")
            for c in sorted(choices, key=lambda c: -c.q_hot)]
    tiling.table(lines, ("Turns", "Width (um)", "Space (um)", "Inner (um)", "Outer (um)", "L (nH)", "Q at 27 C",
                  "Q at 125 C"), rows)
    lines += [
        f"The chosen spiral has {s.turns} turns of {s.width_um:g} um at {s.space_um:g} um, an inner "
        f"diameter of {s.inner_um:.2f} um and an outer one of {s.outer_um:.1f} um. Its Q is "
        f"{best.q_tt:.2f} at 27 C and {best.q_hot:.2f} at 125 C, where Rs is {best.rs_hot:.3f} ohm. "
        "Spirals of 4 turns that reach the inductance have holes too small for the generator's "
        "crossings and leads, and wider 2-turn spirals leave the outline. The outline of "
        f"{BUDGET_UM2:.0f} um2 leaves room for the rest of the core inside the 300000 um2 of the "
        "area row; with the shunt in the model, no 2-turn spiral of 60000 um2 reaches the inductance.",
        "",
        "3 Tank loss and tail current",
        "============================",
        "",
        "The differential parallel resistance of the tank at 2.44 GHz is that of the spiral at the "
        "corner's temperature, the bank units (on or off) and the varactor arrays with their bias "
        "feed at the lower Q of the two VTUNE ends, each from its extracted cell "
        f"({LOSS}). The following table gives it at each corner for codes 0 and 7.",
        "",
    ]
    rows = [(c, f"{rp[c, 0]:.1f}", f"{rp[c, 7]:.1f}",
             f"{design.swing_vpp(tail, rp_least[c]):.3f}", f"{design.swing_vpp(tail, rp_most[c]):.3f}",
             f"{design.start_gain(tail, rp_least[c], design.TEMPS[c]):.2f}") for c in CORNERS]
    tiling.table(lines, ("Corner", "Rp code 0 (ohm)", "Rp code 7 (ohm)", "Swing, least Rp (Vpp)",
                  "Swing, greatest Rp (Vpp)", "gm Rp / 2"), rows)
    lines += [
        "The swing is that of a fully switched pair, (4 / pi) I Rp differential peak to peak, and "
        "gm Rp / 2 is taken at balance with gm = I / (2 VT) at the corner's temperature. The tail "
        f"current must give at least {design.SWING_LEAST:g} Vpp (1.5 times the swing row, for the "
        "pair's own losses) and a gain of 3 at every corner, and must keep the swing under "
        f"{design.SWING_MOST:g} Vpp, where the collector-base junctions open. That window runs from "
        f"{low * 1e3:.3f} mA ({low_corner}) to {high * 1e3:.3f} mA ({high_corner}).",
        "",
        "When EN closes its switch, IBIAS charges every gate of the mirror from VSS, and that "
        "charge sets the start-up (the oscillation grows only once the tail current is there). "
        f"The time to charge the gate oxide (the kit's toxo of 2.24 nm) to {design.V_GATE:g} V is "
        + ", ".join(f"{ns:.1f} ns for {name}" for name, ns in gates.items())
        + f" at the IBIAS that gives the window's least tail current. The mirror of the highest "
        f"ratio that charges within {design.GATE_NS:g} ns, with IBIAS raised where it needs to be "
        f"and the tail still inside the window, is {mirror.name} (ratio {mirror.ratio}), so IBIAS "
        f"is {ibias * 1e6:.0f} uA and the tail {tail * 1e3:.3f} mA. The least gain is {gain:.2f} at "
        f"{worst}. The supply current at 1.2 V "
        f"is the tail, IBIAS and the VB branch (at most {bias_ua:.0f} uA, ff_cold), "
        f"{supply:.3f} mA against the 5 mA row. The bank's pull-ups draw nothing at rest, because "
        "each is fed from its bit's inverse.",
        "",
        "4 Pair, mirror and tail filter",
        "==============================",
        "",
        f"The kit's npn13G2 knee current is 2.25 mA a stripe. Holding the tail current under a "
        f"quarter of the knee asks Nx = {nx_least} at least. The pair is hbt_pair_nx{PAIR_NX}, whose "
        "capacitance the band tiling holds.",
        "",
        "The tail filter's reactance at 2 f0 must be under a tenth of the tail node resistance seen "
        "from the pair, which is the mirror's output resistance. It follows from the mirror's ratio "
        "error at 0.15 V and 0.6 V at 2 mA (primitives sign-off) and is given below.",
        "",
    ]
    rows = [(c, f"{rout[c]:.0f}", f"{design.tail_cap_pf(rout[c]):.3f}") for c in CORNERS]
    tiling.table(lines, ("Corner", "Mirror output resistance (ohm)", "Least tail capacitance (pF)"), rows)
    lines += [
        f"The tail filter is one cap_cmim of {tail_side:.3f} um ({tail_side ** 2 * 1.5e-3:.3f} pF), "
        f"at least the {tail_pf:.3f} pF that the worst corner asks.",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"vco_sizing: {path}")


if __name__ == "__main__":
    main()
