# ============================================================================
# tiling.py                   writes the band tiling table of the VCO
# ============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lcosc.vco import sizing

LOCKED   = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
L_BAND   = 0.03          # stated error band of the total tank inductance
Q_RANGE  = (8, 15)       # inductor Q
LARGE_SIGNAL_VPP = 1.2    # largest drive of the large-signal runs, differential
L_GRID   = [x / 1000 for x in range(1500, 3001, 10)]
N_GRID   = range(60, 401, 2)


def summary_rows(results):
    rows = []
    for corner in dict.fromkeys(r.corner for r in results):
        mine = [r for r in results if r.corner == corner]
        rows.append((corner, min(r.worst_ratio for r in mine),
                     max(r.span[0] for r in mine), min(r.span[1] for r in mine),
                     min(r.low_margin_mhz for r in mine), min(r.high_margin_mhz for r in mine),
                     all(r.closes for r in mine)))
    return rows


def table(lines, header, rows):
    lines += [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    lines.append("")


def corner_table(lines, results, data):
    rows = [(c, f"{data[c]['varactor_vb.vb_v']:.3f}", f"{ratio:.3f}", f"{low:.4f}", f"{high:.4f}",
             f"{lm:.1f}", f"{hm:.1f}", "yes" if ok else "no")
            for c, ratio, low, high, lm, hm, ok in summary_rows(results)]
    table(lines, ("Corner", "VB (V)", "Worst width/step", "Span low (GHz)", "Span high (GHz)",
                  "Low margin (MHz)", "High margin (MHz)", "Closes"), rows)


def tank_text(tank):
    spiral = tank.l_nh - sizing.lead_inductance_nh()
    return (f"L = {tank.l_nh:.2f} nH ({spiral:.3f} nH of spiral), {tank.n_var} varactor devices "
            f"a side, coupling ratio {tank.couple:g}, LSB of {tank.lsb_units} {tank.unit} unit")


def large_signal_text(measured):
    """A sentence on the large-signal capacitances that the tiling takes or leaves."""
    taken, left = [], []
    for corner, ends in sorted(measured.items()):
        for end, ratio in sorted(ends.items()):
            where = f"{corner} at VTUNE = {'0 V' if end == 'lo' else '1.08 V'} ({100 * (ratio - 1):+.1f} %)"
            (taken if abs(ratio - 1) > sizing.LARGE_SIGNAL else left).append(where)
    limit = f"{100 * sizing.LARGE_SIGNAL:g} %"
    text = (f"The varactor's settled large-signal capacitance at a drive of {LARGE_SIGNAL_VPP:g} Vpp "
            "(doc/varactor_large_signal.csv, the largest drive measured, taken because the core's "
            "swing is not known yet) differs from the small-signal value at "
            + ", ".join(taken + left) + ". ")
    if taken:
        text += (f"Where it differs from the small-signal value by more than {limit}, the tiling "
                 "uses the large-signal figure: " + ", ".join(taken) + ".")
    else:
        text += f"None differs from the small-signal value by more than {limit}, so none is used."
    return text + (" The other corners, at which no large-signal run was made, take the "
                   "small-signal value.")


def read_large_signal(path, amplitude=LARGE_SIGNAL_VPP):
    """Corner -> VTUNE end -> large-signal over small-signal C of the biased array, at one
    drive amplitude, from the table of flow/large_signal.py."""
    import csv
    ratios = {}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows or not {"corner", "vtune_v", "amplitude_vpp", "c_ff", "ac_c_ff", "note"} <= set(rows[0]):
        raise SystemExit(f"tiling: {path} is not a table of flow/large_signal.py")
    for row in rows:
        try:
            vpp, vtune = float(row["amplitude_vpp"]), float(row["vtune_v"])
        except ValueError:
            raise SystemExit(f"tiling: {path}: amplitude or VTUNE of {row} is not a number") from None
        if abs(vpp - amplitude) > 1e-9:
            continue
        end = {0.0: "lo", 1.08: "hi"}.get(round(vtune, 2))
        if end is None:
            raise SystemExit(f"tiling: {path}: VTUNE {row['vtune_v']} is neither 0 nor 1.08 V")
        if row["note"].startswith("FAIL"):
            raise SystemExit(f"tiling: {path}: {row['corner']} at VTUNE {row['vtune_v']}: {row['note']}")
        try:
            ratio = float(row["c_ff"]) / float(row["ac_c_ff"])
        except (ValueError, ZeroDivisionError):
            raise SystemExit(f"tiling: {path}: C of {row['corner']} at VTUNE {row['vtune_v']} "
                             "is not a number") from None
        if end in ratios.setdefault(row["corner"], {}):
            raise SystemExit(f"tiling: {path}: {row['corner']} at VTUNE {row['vtune_v']} twice")
        ratios[row["corner"]][end] = ratio
    if not ratios:
        raise SystemExit(f"tiling: {path}: no run at {amplitude:g} Vpp")
    return ratios


def main():
    parser = argparse.ArgumentParser(description="write doc/band_tiling.rst")
    parser.add_argument("--table", default="doc/cell_capacitance.csv")
    parser.add_argument("--large-signal", default="doc/varactor_large_signal.csv",
                        help="table of flow/large_signal.py on the extracted biased array")
    parser.add_argument("--out", default="doc/band_tiling.rst")
    parser.add_argument("--cover", default="doc/vco_cover_factors.csv",
                        help="the cover bench's factors on which the VCO's tank was chosen")
    parser.add_argument("--latest", default="doc/vco_cover_points.csv",
                        help="the cover bench's factors from the last run, on the chosen tank")
    args = parser.parse_args()

    data = sizing.read_table(args.table)
    measured = read_large_signal(args.large_signal)
    runs = [line[len("# run: "):].strip() for line in open(args.table) if line.startswith("# run: ")]
    crossings = tuple(c for c in data if c not in LOCKED)
    locked = sizing.Case("locked", LOCKED, L_BAND, Q_RANGE)
    every = sizing.Case("every", LOCKED + crossings, L_BAND, Q_RANGE)

    # search variants
    first = sizing.search(data, [every], L_GRID, N_GRID, couples=(10,), large_signal=measured)[1]
    second = sizing.search(data, [every], L_GRID, N_GRID, couples=(10, 12, 15, 20, 30), large_signal=measured)[1]
    chosen = sizing.search(data, [locked], L_GRID, N_GRID, couples=(10,), large_signal=measured)[1]

    lines = [
        ".. Generated by flow/tiling.py from " + args.table + ", do not edit.",
        ".. Capacitances from: " + "; ".join(runs) + ".",
        "",
        "===================",
        "VCO band tiling",
        "===================",
        "",
        "1 Tank",
        "======",
        "",
        "The sizing code places eight bands, one for each band code, from the differential",
        "capacitances of the extracted cells at 2.44 GHz (hbt_pair_nx8, the bank units and",
        "varactor_array_vb_n16, scaled to the device count at a coupling ratio chosen here).",
        "The varactor's bases are biased from VB, which varactor_bias_r1k5 makes from the tail",
        "reference at each corner and supply (the VB column of the tables).",
        f"The load is {chosen.load_ff:g} fF, and the wiring ({chosen.wiring_ff:g} fF) and spiral",
        f"({chosen.spiral_ff:g} fF) capacitances are estimates, all differential.",
        f"The total tank inductance is taken at its value and at both ends of a stated error band of",
        f"{100 * L_BAND:g} %, with an inductor Q from {Q_RANGE[0]} to {Q_RANGE[1]}, whose series loss",
        "pulls the resonance down by sqrt(1 - 1/Q^2).",
        "",
        "The total inductance holds the two leads from the spiral's ports to the capacitors. Until",
        f"the VCO is drawn, the floor plan puts them at {sizing.LEAD_LENGTH_UM:g} um of TopMetal2,"
        f" {sizing.LEAD_WIDTH_UM:g} um wide and",
        f"{sizing.LEAD_THICK_UM:g} um thick, at a pitch of {sizing.LEAD_PITCH_UM:g} um. Their loop"
        " inductance is twice the",
        "difference of each lead's partial self inductance and the mutual inductance of the pair,",
        "each from Grover's expression for two parallel filaments,",
        "M = mu0 l / (2 pi) (asinh(l / d) - sqrt(1 + d^2 / l^2) + d / l), with d = 0.2235 (w + t)",
        f"for the self term. It gives {1000 * sizing.lead_inductance_nh():.1f} pH, which the tank's"
        " L includes.",
        "",
        large_signal_text(measured),
        "",
        f"A band is accepted when its width is at least {sizing.MIN_TILE} times the step to its",
        "neighbour, and the span around 2.44175 GHz must reach past 2.400 GHz and 2.4835 GHz.",
        "",
        f"The chosen tank is {tank_text(chosen)}.",
        "",
        "2 Locked corners",
        "================",
        "",
        "The following table gives the chosen tank at the five locked corners, worst over the",
        "inductance band and Q range.",
        "",
    ]
    corner_table(lines, sizing.evaluate(chosen, data, LOCKED, L_BAND, Q_RANGE, measured), data)

    lines += ["The bands of the chosen tank at tt, nominal inductance and Q, are listed below.", ""]
    values = sizing.corner_values(data, "tt", chosen.unit, large_signal=measured)
    band_list = sizing.bands(chosen, values)
    ratios = sizing.tile_ratios(band_list) + [None]
    rows = []
    for code, (low, high) in enumerate(band_list):
        step = band_list[code - 1][0] - low if code else None
        rows.append((code, f"{low:.4f}", f"{high:.4f}", f"{1000 * (high - low):.1f}",
                     "" if step is None else f"{1000 * step:.1f}",
                     "" if code == 0 else f"{ratios[code - 1]:.3f}"))
    table(lines, ("Code", "f at 0 V (GHz)", "f at 1.08 V (GHz)", "Width (MHz)",
                  "Step from code above (MHz)", "Width/step"), rows)

    lines += ["The bands at every locked corner, nominal inductance and Q, are listed below",
              "(f at 0 V to f at 1.08 V, GHz).", ""]
    rows = []
    per_corner = {c: sizing.bands(chosen, sizing.corner_values(data, c, chosen.unit,
                                                                    large_signal=measured))
                  for c in LOCKED}
    for code in range(sizing.CODES):
        rows.append((code,) + tuple(f"{per_corner[c][code][0]:.4f} to {per_corner[c][code][1]:.4f}"
                                    for c in LOCKED))
    table(lines, ("Code",) + LOCKED, rows)

    lines += ["3 Crossings", "===========", "",
              "The chosen tank at the crossing corners, over the same inductance band and Q range,",
              "is given below. A corner that does not close is an open item.", ""]
    corner_table(lines, sizing.evaluate(chosen, data, crossings, L_BAND, Q_RANGE, measured), data)
    lines += ["The same corners at the nominal inductance, over the Q range alone, are given below.", ""]
    corner_table(lines, sizing.evaluate(chosen, data, crossings, 0.0, Q_RANGE, measured), data)

    lines += ["4 Search variants", "=================", "",
              "Each variant below is a search over L from 1.5 nH to 3.0 nH, 60 to 400 devices a",
              "side, both unit sizes and an LSB of one to three units, on the same capacitances.",
              "The tank chosen in section 1 is variant C.", ""]
    rows = []
    for label, tank in (("A, every corner, coupling 10", first),
                        ("B, every corner, coupling 10 to 30", second),
                        ("C, locked corners, coupling 10", chosen)):
        for check in (locked, every):
            results = sizing.evaluate(tank, data, check.corners, check.l_band, check.q_range,
                                       measured)
            rows.append((label, tank_text(tank), check.name,
                         f"{min(r.worst_ratio for r in results):.3f}",
                         f"{min(r.low_margin_mhz for r in results):.1f}",
                         f"{min(r.high_margin_mhz for r in results):.1f}"))
    table(lines, ("Variant", "Best tank", "Corners", "Worst width/step", "Low margin (MHz)",
                  "High margin (MHz)"), rows)

    lines += ["5 Inductance band", "=================", "",
              "The best tank at the locked corners for narrower inductance bands, over the same Q",
              "range and at a coupling ratio of 10, is given below.", ""]
    rows = []
    for band in (0.0, 0.01, 0.02, L_BAND):
        case = sizing.Case("band", LOCKED, band, Q_RANGE)
        tank = chosen if band == L_BAND else sizing.search(data, [case], L_GRID, N_GRID,
                                                           couples=(10,), large_signal=measured)[1]
        results = sizing.evaluate(tank, data, LOCKED, band, Q_RANGE, measured)
        rows.append((f"{100 * band:g} %", tank_text(tank), f"{min(r.worst_ratio for r in results):.3f}",
                     f"{min(r.low_margin_mhz for r in results):.1f}",
                     f"{min(r.high_margin_mhz for r in results):.1f}",
                     "yes" if all(r.closes for r in results) else "no"))
    table(lines, ("Band", "Best tank", "Worst width/step", "Low margin (MHz)", "High margin (MHz)",
                  "Closes"), rows)
    lines += cover_section(data, measured, chosen, args.cover, args.latest)
    Path(args.out).write_text("\n".join(lines).rstrip() + "\n")
    print(f"tiling: {args.out}; {tank_text(chosen)}")


def cover_tank(data, measured, factors, cell=14):
    """The best tank at the locked corners with the cover bench's factors, the 1 % margin at
    each ISM edge, the 3 % band on L and Q from 8 to 15, and whole varactor cells of cell
    devices a side, at a coupling ratio of 10."""
    locked = sizing.Case("locked", LOCKED, L_BAND, Q_RANGE)
    n_values = [n for n in N_GRID if n % cell == 0]
    return sizing.search(data, [locked], L_GRID, n_values, couples=(10,), large_signal=measured,
                         factors=factors, margin=sizing.EDGE_MARGIN)[1]


def cover_section(data, measured, chosen, cover_path, latest_path):
    """Section 6: the VCO's tank, at the inductance of the cover bench's re-size, with the
    large-signal factor of each point that the cover bench measured, and the 1 % margin."""
    factors = sizing.read_cover_factors(cover_path)
    missing = [c for c in LOCKED if c not in factors]
    if missing:
        raise SystemExit(f"tiling: {cover_path}: no points at {', '.join(missing)}")
    tank = cover_tank(data, measured, factors)
    margin_low = 1000 * sizing.EDGE_MARGIN * sizing.ISM_LOW_GHZ
    margin_high = 1000 * sizing.EDGE_MARGIN * sizing.ISM_HIGH_GHZ
    lines = ["6 The VCO's tank with the cover bench's factors", "=" * 47, "",
             "The cover bench on the pre-layout view (doc/vco_cover.rst) runs each point above its",
             "small-signal resonance. Here the search of section 1 takes at each point the factor that",
             f"the bench measured ({cover_path}), linear over the codes between measured points and",
             "held at the nearest measured code beyond them, asks a margin of "
             f"{100 * sizing.EDGE_MARGIN:g} % at each ISM edge",
             f"({margin_low:.1f} MHz and {margin_high:.1f} MHz), worst over the inductance band and Q range,",
             "and takes whole varactor cells of 14 devices a side. The VCO's sizing code takes its",
             f"tank: {tank_text(tank)}.",
             ""]
    results = sizing.evaluate(tank, data, LOCKED, L_BAND, Q_RANGE, measured, factors)
    rows = []
    for c, ratio, low, high, lm, hm, ok in summary_rows(results):
        margin_ok = ok and lm >= margin_low and hm >= margin_high
        rows.append((c, f"{ratio:.3f}", f"{low:.4f}", f"{high:.4f}", f"{lm:.1f}", f"{hm:.1f}",
                     "yes" if margin_ok else "no"))
    table(lines, ("Corner", "Worst width/step", "Span low (GHz)", "Span high (GHz)",
                  "Low margin (MHz)", "High margin (MHz)", "Closes with the margin"), rows)
    nominal = sizing.evaluate(tank, data, LOCKED, 0.0, (1e9,), measured, factors)
    rows = [(c, f"{ratio:.3f}", f"{low:.4f}", f"{high:.4f}", f"{lm:.1f}", f"{hm:.1f}",
             "yes" if ok and lm >= margin_low and hm >= margin_high else "no")
            for c, ratio, low, high, lm, hm, ok in summary_rows(nominal)]
    lines += ["At the nominal inductance and no series loss, beside the cover bench's own spans",
              "(doc/vco_cover.rst), the same tank gives the following.", ""]
    table(lines, ("Corner", "Worst width/step", "Span low (GHz)", "Span high (GHz)",
                  "Low margin (MHz)", "High margin (MHz)", "Closes with the margin"), rows)

    # closed again with the factors that the cover bench measured on this tank
    latest = sizing.read_cover_factors(latest_path)
    missing = [c for c in LOCKED if c not in latest]
    if missing:
        raise SystemExit(f"tiling: {latest_path}: no points at {', '.join(missing)}")
    again = sizing.evaluate(tank, data, LOCKED, L_BAND, Q_RANGE, measured, latest)
    rows = [(c, f"{ratio:.3f}", f"{low:.4f}", f"{high:.4f}", f"{lm:.1f}", f"{hm:.1f}",
             "yes" if ok and lm >= margin_low and hm >= margin_high else "no")
            for c, ratio, low, high, lm, hm, ok in summary_rows(again)]
    lines += ["The tiling closed again after the re-size, with the factors that the cover bench",
              f"measured on this tank ({latest_path}), over the inductance band and Q range:", ""]
    table(lines, ("Corner", "Worst width/step", "Span low (GHz)", "Span high (GHz)",
                  "Low margin (MHz)", "High margin (MHz)", "Closes with the margin"), rows)
    return lines


if __name__ == "__main__":
    main()
