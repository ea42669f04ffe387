# ============================================================================
# lc_check.py                 frequency against LC at one point of the cover bench
# ============================================================================
# Run as: python flow/lc_check.py --run DIR --out doc/vco_lc_check.csv
#             [--code 7] [--vdd 1.2]
# DIR is the cover bench's folder of the tt corner of a sign-off run of
# signoff/vco.toml (header.spice and cells.spice). At the code and vtune_hi
# (the junctions reverse biased, so that the operating point holds over the
# swing) it takes the operating point of the pre-layout view, the junction
# capacitances of the varactor and pair devices and the MIM values from it, and
# the extracted wiring from the view's netlist, sums one tank node's capacitance
# part by part (lcosc/vco/lc.py), and sets 1 / (2 pi sqrt(L C)) beside the
# transient's frequency and the AC resonance of the same point, run as the
# cover bench runs them. The transient must lie within 5 % of the LC figure.

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import vco_cover as bench  # noqa: E402
from lcosc.spiral import model  # noqa: E402
from lcosc.vco import lc  # noqa: E402
from lcosc.vco.chosen import CHOSEN  # noqa: E402
from lcosc.vco.cover import frequency  # noqa: E402
from lcosc.vco.prelayout import WIRING_FF  # noqa: E402
from lcosc.vco.sizing import lead_inductance_nh  # noqa: E402

JUNCTION = ("cbc", "cbcx", "cbep")       # base to collector, VBIC's intrinsic, extrinsic and parasitic
EMITTER = ("cbe", "cbex")
SUBSTRATE = ("cbcp",)


def overlap_ff(parameter, nx):
    """A fixed overlap capacitance of npn13G2 (cbco, base to collector; cbeo, base to
    emitter), fF, from its expression in the kit's model of the device: VBIC reports the
    junctions' charges at the operating point, not these linear parts."""
    lib = (model_dir() / "sg13g2_hbt_mod.lib").read_text(encoding="latin-1")
    block = lib[lib.index(".subckt npn13G2 "):lib.index(".ends npn13G2")]
    found = re.search(rf"^\+\s*{parameter}\s*=\s*'([^']+)'", block, re.M | re.I)
    if not found:
        raise SystemExit(f"lc_check: no {parameter} in the kit's npn13G2")
    expression = found.group(1).replace("Nx", f"({nx})")
    if not re.fullmatch(r"[0-9.eE+\-*/() ]+", expression):
        raise SystemExit(f"lc_check: {parameter} = {found.group(1)} is not a plain expression")
    return eval(expression) * 1e15   # numbers and operators alone, checked above


def model_dir():
    import os
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def devices_on(block, node, device="npn13g2"):
    """Instance names of the devices of the extracted block whose base is node."""
    names = []
    for line in block.splitlines():
        words = line.split()
        if len(words) >= 6 and words[5].lower() == device and lc.net_of(words[2]) == node:
            names.append(words[0].lower())
    return names


def main():
    parser = argparse.ArgumentParser(description="frequency against LC at one point")
    parser.add_argument("--run", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--code", type=int, default=7)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--vtune", type=float, default=1.08)
    parser.add_argument("--cload-ff", type=float, default=50.0)
    parser.add_argument("--work", default="build/lc_check")
    args = parser.parse_args()
    env = bench.environment_of(args.run, args.work, args.vdd, 0.0, args.vtune)
    runner = bench.Runner(env)
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()

    # extracted wiring of each primitive on the tank nodes and the bases
    var = lc.subcircuit(netlist, CHOSEN.varactor.name)
    pair = lc.subcircuit(netlist, CHOSEN.pair.name)
    unit = lc.subcircuit(netlist, CHOSEN.bank_unit.name)
    w_var = lc.wiring(var, {"P", "bp"})
    w_pair = lc.wiring(pair, {"CP"})
    w_unit = lc.wiring(unit, {"P"})
    on_base = devices_on(var, "bp")
    if len(on_base) != CHOSEN.varactor.n_per_side:
        raise SystemExit(f"lc_check: {len(on_base)} devices on bp, not {CHOSEN.varactor.n_per_side}")
    units = sum(2 ** k for k in range(3))
    mim_var = re.search(r"^(\S+) bp P cap_cmim", var, re.M | re.I)
    mim_unit = re.search(r"^(\S+) \S+ P\S* cap_cmim", unit, re.M | re.I)
    if not (mim_var and mim_unit):
        raise SystemExit("lc_check: no coupling or bank MIM on P in the extracted cells")

    # operating point: device capacitances and MIM values
    q_var = f"q.xvco.xcore.xvar1.{on_base[0]}.qnpn13g2"
    q_pair = "q.xvco.xcore.xpair.xq1.qnpn13g2"
    names = {f"var_{p}": f"@{q_var}[{p}]" for p in JUNCTION}
    names.update({f"pair_{p}": f"@{q_pair}[{p}]" for p in JUNCTION + EMITTER + SUBSTRATE})
    names["mim_var"] = f"@c.xvco.xcore.xvar1.{mim_var.group(1).lower()}.c1[capacitance]"
    names["mim_unit"] = f"@c.xvco.xcore.xbank2_1.{mim_unit.group(1).lower()}.c1[capacitance]"
    lines = ["op"] + [f"let {k} = {v}\necho {k} = $&{k}" for k, v in names.items()]
    stdout, _ = runner.run("op", bench.sources(args.vdd, args.code, args.vtune)
                           + "\n.control\n" + "\n".join(lines) + "\n.endc")
    op = {k: bench.printed(stdout, k) * 1e15 for k in names}

    parts = lc.Parts(
        load=args.cload_ff, estimate=WIRING_FF["OUTP"],
        spiral_end=spiral_end_ff(),
        bank_mims=(op["mim_unit"],) * units,
        var_couple=op["mim_var"] + w_var.get(("P", "bp"), 0.0),
        var_devices=len(on_base),
        var_junction=sum(op[f"var_{p}"] for p in JUNCTION) + overlap_ff("cbco", 10),
        var_base_wire=sum(v for (near, far), v in w_var.items() if near == "bp" and far != "P"),
        var_cells=CHOSEN.varactor_cells,
        pair_bc=sum(op[f"pair_{p}"] for p in JUNCTION) + overlap_ff("cbco", CHOSEN.pair.nx),
        pair_be=sum(op[f"pair_{p}"] for p in EMITTER) + overlap_ff("cbeo", CHOSEN.pair.nx),
        pair_cs=sum(op[f"pair_{p}"] for p in SUBSTRATE),
        wire_ground=(CHOSEN.varactor_cells * sum(v for (n, f), v in w_var.items() if n == "P" and f not in ("bp", "N"))
                     + units * sum(v for (n, f), v in w_unit.items() if n == "P" and f != "N")
                     + sum(v for (n, f), v in w_pair.items() if n == "CP" and f != "CN")),
        wire_across=(CHOSEN.varactor_cells * w_var.get(("P", "N"), 0.0) + units * w_unit.get(("P", "N"), 0.0)
                     + w_pair.get(("CP", "CN"), 0.0)),
    )
    l_h = model.inductance(CHOSEN.spiral, model.read_stack()) + lead_inductance_nh() * 1e-9
    f_lc = lc.frequency_ghz(l_h, parts.differential() * 1e-15)

    # the same point as the cover bench runs it
    small, _ = bench.small_signal(runner, args.vdd, 0.0, args.vtune)
    f_ac = small[args.code, "hi"]["ac_ghz"]
    t, diff, _, _ = bench.transient(runner, "tran", args.vdd, args.code, args.vtune, f_ac, bench.RUN_NS)
    f_tran = frequency(t, diff)
    off, ac_off, agree = lc.compare(f_tran, f_lc, f_ac)

    rows = [("corner", "tt"), ("code", args.code), ("vtune_v", args.vtune),
            ("l_nh", f"{l_h * 1e9:.4f}"), ("c_side_ff", f"{parts.side():.2f}"),
            ("c_diff_ff", f"{parts.differential():.2f}"),
            ("bank_ff", f"{sum(parts.bank_mims):.2f}"),
            ("varactor_ff", f"{parts.var_cells * lc.series(parts.var_couple, parts.var_devices * parts.var_junction + parts.var_base_wire):.2f}"),
            ("junction_ff", f"{parts.var_junction:.3f}"), ("couple_ff", f"{parts.var_couple:.2f}"),
            ("pair_bc_ff", f"{parts.pair_bc:.2f}"), ("pair_be_ff", f"{parts.pair_be:.2f}"),
            ("pair_cs_ff", f"{parts.pair_cs:.2f}"), ("wire_ground_ff", f"{parts.wire_ground:.2f}"),
            ("wire_across_ff", f"{parts.wire_across:.2f}"), ("spiral_end_ff", f"{parts.spiral_end:.2f}"),
            ("f_lc_ghz", f"{f_lc:.5f}"), ("f_ac_ghz", f"{f_ac:.5f}"), ("f_tran_ghz", f"{f_tran:.5f}"),
            ("tran_over_lc_pct", f"{100 * off:.2f}"), ("ac_over_lc_pct", f"{100 * ac_off:.2f}"),
            ("limit_pct", f"{100 * lc.AGREE:g}"), ("agree", "yes" if agree else "no")]
    with open(args.out, "w", newline="") as handle:
        handle.write("# generated by flow/lc_check.py, do not edit\n")
        handle.write(f"# python flow/lc_check.py --run {args.run} --out {args.out} --code {args.code}\n")
        csv.writer(handle).writerows([("quantity", "value")] + rows)
    for name, value in rows:
        print(f"{name} = {value}")
    return 0 if agree else 1


def spiral_end_ff():
    """The spiral's own capacitance at one port, fF: each end's oxide and substrate network
    at 2.44 GHz as one capacitor, as the model's netlist holds it."""
    return model.evaluate(CHOSEN.spiral, model.read_stack()).cp * 1e15


if __name__ == "__main__":
    sys.exit(main())
