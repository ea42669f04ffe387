# ============================================================================
# vco_cover.py                cover bench: band ends, AC resonance and the span
# ============================================================================
# Run by signoff once a corner, as the command of bench cover (signoff/vco.toml),
# from the project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
# SIGNOFF_VDD, SIGNOFF_VTUNE_LO and SIGNOFF_VTUNE_HI set. Every ngspice run has
# its own folder under SIGNOFF_DIR, one thread, and the kit's .spiceinit.
#
# 1 One run of a single npn13G2 (Nx = 10, the varactor's device) and one rppd of
#   the varactor cell's base resistor at the corner: the junction's forward
#   current, fitted as Is and n VT, and the resistor's value.
# 2 One run of the VCO with EN high: at each code and VTUNE end the operating
#   point (VB and a base node) and the AC impedance across the tank, whose
#   imaginary part falls through zero at the small-signal resonance; and VB's
#   output resistance, from a 10 uA test current at VB.
# 3 Codes outward from the one whose AC band centre lies nearest 2.44 GHz, until
#   the chain of measured bands joined to that code's band passes each ISM edge
#   by one band (the code after the one that passes it), or a point gives no
#   frequency, or no code is left on that side. A
#   point at vtune_hi is one transient. A point at vtune_lo is a short first run,
#   whose base swing sets the settled base and VB voltages (lcosc.vco.bases),
#   and a transient that starts from them by .ic. Every transient starts with a
#   differential current kick sized to the tank's capacitance, so that the
#   amplitude settles early, and gives the frequency of its last 20 periods
#   (lcosc.vco.cover.frequency), which must agree within 0.1 % with the 20
#   before them.
#
# It writes bands.csv (code, f_lo_ghz, f_hi_ghz) and points.csv in SIGNOFF_DIR,
# and prints, as "name = number":
#     span_low_ghz, span_high_ghz   the span of the band table (read back from bands.csv)
#     kvco_min_mhz_v                least band width over the VTUNE window
#     f_C_lo_ghz, f_C_hi_ghz        each measured band's two ends
#     ac_C_lo_ghz, ac_C_hi_ghz      the AC resonance of the same points
#     lsf_C_lo_pct, lsf_C_hi_pct    the large-signal factor, transient over AC, less 1
#     base_C_lo_v                   the settled base voltage that the .ic set
#     points, core_s                transients run, and their ngspice seconds
# A point that gives no frequency ends the chain on its side, with its reason on
# stderr; the span then covers only what was measured. Exit 1 where no figure
# can be given or a run fails.

import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lcosc.ngspice import NgspiceError, run_deck
from lcosc.vco.bases import BasesError, Group, fit_junction, settle
from lcosc.vco.chosen import CHOSEN
from lcosc.vco.cover import (ISM_HIGH_GHZ, ISM_LOW_GHZ, Band, CoverError, chain_ends, frequency,
                             kvco_min, read_bands, resonance, span)
from lcosc.vco.sizing import CENTRE_GHZ

CODES      = 8
STEP_PS    = 5            # with KLU; see doc/vco_cover.rst for the comparison with 2 ps
RUN_NS     = 22.0         # each transient
SHORT_NS   = 8.0          # first run of a vtune_lo point
SWING_NS   = 2.0          # end of the first run whose base swing is taken
KICK_NS    = 0.1          # start of the kick
KICK_PS    = 100          # its width
KICK_V     = 0.5          # differential peak that the kick gives the tank at once
AC_GHZ     = (1.6, 3.8, 441)
JUNCTION_V = (0.35, 0.40, 0.45, 0.50, 0.55, 0.60)
TEST_A     = 10e-6


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "SIGNOFF_VTUNE_LO", "SIGNOFF_VTUNE_HI")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {n: os.environ[n] for n in names}


def environment_of(run, work, vdd, vtune_lo, vtune_hi):
    """The environment of one corner's run outside signoff: header.spice and cells.spice of a
    cover bench folder of a sign-off run, and a work folder of its own."""
    run, work = Path(run).resolve(), Path(work).resolve()
    for name in ("header.spice", "cells.spice"):
        if not (run / name).is_file():
            raise BenchError(f"no {run / name}")
    work.mkdir(parents=True, exist_ok=True)
    return {"SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(run / "cells.spice"),
            "SIGNOFF_DIR": str(work), "SIGNOFF_VDD": str(vdd), "SIGNOFF_VTUNE_LO": str(vtune_lo),
            "SIGNOFF_VTUNE_HI": str(vtune_hi)}


class Runner:
    def __init__(self, env):
        self.header = Path(env["SIGNOFF_HEADER"]).read_text()
        self.netlist = env["SIGNOFF_NETLIST"]
        self.dir = Path(env["SIGNOFF_DIR"])
        self.seconds = 0.0
        self.transients = 0
        self.count = 0

    def run(self, name, body, with_vco=True, transient=False):
        """One ngspice run in its own folder; its stdout and the folder."""
        self.count += 1
        folder = self.dir / f"{self.count:02d}_{name}"
        include = f'.include "{self.netlist}"\n' if with_vco else ""
        try:
            stdout, seconds = run_deck(f"* cover bench: {name}\n{self.header}\n{include}{body}\n.end\n",
                                       folder)
        except NgspiceError as error:
            raise BenchError(str(error)) from None
        self.seconds += seconds
        self.transients += transient
        return stdout, folder


def printed(stdout, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", stdout, re.M)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times, not once")
    return float(found[0])


def columns(path, count):
    """wrdata columns (time, value pairs) as arrays of time and each value."""
    if not path.is_file():
        raise BenchError(f"{path}: no waveform file")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise BenchError(f"{path}: {data.shape[1]} columns, not {2 * count}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


# ----------------------------------------------------------------------------
# The VCO in a deck
# ----------------------------------------------------------------------------

def sources(vdd, code, vtune, extra=""):
    """The VCO with EN high, its band bits from the code (or the parameters b0 to b2 where
    the code is None) and VTUNE at vtune (a number or a parameter in braces)."""
    bits = "\n".join(f"vb{k} b{k} 0 " + ("{b%d}" % k if code is None else f"{vdd if code >> k & 1 else 0}")
                     for k in range(3))
    return f"""vdd vdd 0 {vdd}
ib vdd ibias {CHOSEN.ibias_a:.6g}
ven en 0 {vdd}
vtune vtune 0 {vtune}
{bits}
xvco vdd 0 outp outn vtune b0 b1 b2 en ibias vco
cp outp 0 {{cload_f}}
cn outn 0 {{cload_f}}
{extra}"""


def bases():
    cells = range(1, CHOSEN.varactor_cells + 1)
    return [f"xvco.xcore.xvar{k}.{side}" for k in cells for side in ("bp", "bn")]


# ----------------------------------------------------------------------------
# 1 Junction and base resistor at the corner
# ----------------------------------------------------------------------------

def base_resistor(netlist_text):
    """l and w of the base rppd in the varactor cell's netlist."""
    name = CHOSEN.varactor.name
    block = re.search(rf"^\.subckt {name} .*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not block:
        raise BenchError(f"the netlist holds no {name}")
    found = re.findall(r"^\S+ bp \S+ \S+ rppd (.*)$", block.group(0), re.M | re.I)
    if not found:
        raise BenchError(f"{name}: no rppd on bp")
    return found[0].strip()


def characterise(runner, netlist_text):
    resistor = base_resistor(netlist_text)
    lines = [f"xq{k} 0 j{k} j{k} 0 npn13G2 Nx=10\nvj{k} j{k} 0 {v}" for k, v in enumerate(JUNCTION_V)]
    body = "\n".join(lines) + f"""
xr r 0 0 rppd {resistor}
vr r 0 1
.control
op
""" + "\n".join(f"let ij{k} = i(vj{k})\necho ij{k} = $&ij{k}" for k in range(len(JUNCTION_V))) + """
let irr = i(vr)
echo ir = $&irr
.endc"""
    stdout, _ = runner.run("junction", body, with_vco=False)
    # a source's branch current flows into its + node: the junction's current is its negative
    amps = [-printed(stdout, f"ij{k}") for k in range(len(JUNCTION_V))]
    r_ohm = -1 / printed(stdout, "ir")
    return fit_junction(JUNCTION_V, amps), r_ohm


# ----------------------------------------------------------------------------
# 2 Operating points and AC resonances
# ----------------------------------------------------------------------------

def small_signal(runner, vdd, vlo, vhi):
    f0, f1, n = AC_GHZ
    body = sources(vdd, None, "{vt}", "iac outn outp dc 0 ac 1\nitest xvco.xcore.vb 0 dc 0\n")
    params = ".param vt = 0\n" + "".join(f".param b{k} = 0\n" for k in range(3))
    control = ["set wr_singlescale=false", "set wr_vecnames=false"]
    for code in range(CODES):
        for end, vt in (("lo", vlo), ("hi", vhi)):
            control += [f"alterparam vt = {vt}"] + [f"alterparam b{k} = {vdd if code >> k & 1 else 0}"
                                                      for k in range(3)]
            control += ["reset", "op",
                        "let vbx = v(xvco.xcore.vb)", f"echo vb_{code}_{end} = $&vbx",
                        "let bpx = v(xvco.xcore.xvar1.bp)", f"echo bp_{code}_{end} = $&bpx",
                        f"ac lin {n} {f0}g {f1}g",
                        f"wrdata ac_{code}_{end}.txt imag(v(outp) - v(outn))"]
    # VB's output resistance at code 0, vtune_lo
    control += [f"alterparam vt = {vlo}"] + [f"alterparam b{k} = 0" for k in range(3)]
    control += ["reset", "op", "let vba = v(xvco.xcore.vb)", "echo vb_test_0 = $&vba",
                f"alter itest dc = {TEST_A}", "op", "let vbb = v(xvco.xcore.vb)",
                "echo vb_test_1 = $&vbb"]
    stdout, folder = runner.run("small_signal", params + body + "\n.control\n" + "\n".join(control)
                                + "\n.endc")
    points = {}
    for code in range(CODES):
        for end in ("lo", "hi"):
            f, (zi,) = columns(folder / f"ac_{code}_{end}.txt", 1)
            points[code, end] = {"ac_ghz": resonance(f, zi) / 1e9,
                                 "vb": printed(stdout, f"vb_{code}_{end}"),
                                 "bp": printed(stdout, f"bp_{code}_{end}")}
    r_out = (printed(stdout, "vb_test_0") - printed(stdout, "vb_test_1")) / TEST_A
    return points, r_out


# ----------------------------------------------------------------------------
# 3 Transients
# ----------------------------------------------------------------------------

def kick(f_ac_ghz):
    """Differential current pulse that puts a peak of KICK_V across the tank at once, about
    the settled swing that the core bench measures (1.0 Vpp to 1.3 Vpp)."""
    c_diff = 1 / ((2 * math.pi * f_ac_ghz * 1e9) ** 2 * tank_l_h())
    amps = KICK_V * c_diff / (KICK_PS * 1e-12)
    return f"ikick outn outp pulse(0 {amps:.6g} {KICK_NS}n 10p 10p {KICK_PS - 10}p 1 2)"


def tank_l_h():
    from lcosc.spiral import model
    return model.inductance(CHOSEN.spiral, model.read_stack())


def transient(runner, name, vdd, code, vtune, f_ac, stop_ns, ic=None):
    ic_lines = ""
    if ic:
        ic_lines = ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in ic.items()) + "\n"
    body = sources(vdd, code, vtune, kick(f_ac) + "\n" + ic_lines) + f"""
.control
set wr_singlescale=false
set wr_vecnames=false
tran {STEP_PS}p {stop_ns}n
wrdata wave.txt v(outp) v(outn) v(xvco.xcore.xvar1.bp) v(xvco.xcore.vb)
.endc"""
    _, folder = runner.run(name, body, transient=True)
    t, (p, n, bp, vb) = columns(folder / "wave.txt", 4)
    return t * 1e9, p - n, bp, vb


def base_swing(t, bp):
    """Half the peak to peak of the base over the last SWING_NS of the first run."""
    last = t >= t[-1] - SWING_NS
    if np.count_nonzero(last) < 10:
        raise BenchError("the first run holds too few samples at its end")
    return float((bp[last].max() - bp[last].min()) / 2)


def measure_point(runner, vdd, code, end, vtune, ss, junction, r_base, r_out):
    name = f"{code}_{end}"
    ic, settled = None, None
    if end == "lo":
        t, _, bp, _ = transient(runner, f"first_{name}", vdd, code, vtune, ss["ac_ghz"], SHORT_NS)
        amplitude = base_swing(t, bp)
        groups = 2 * CHOSEN.varactor_cells
        state = settle(junction, Group(CHOSEN.varactor.n_per_side, r_base), groups, vtune, amplitude,
                       ss["vb"], ss["bp"], r_out)
        ic = {node: state.base_v for node in bases()}
        ic["xvco.xcore.vb"] = state.vb_v
        settled = state.base_v
    t, diff, _, _ = transient(runner, name, vdd, code, vtune, ss["ac_ghz"], RUN_NS, ic)
    f = frequency(t, diff)
    return f, settled


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    vlo, vhi = float(env["SIGNOFF_VTUNE_LO"]), float(env["SIGNOFF_VTUNE_HI"])
    runner = Runner(env)
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()

    junction, r_base = characterise(runner, netlist_text)
    small, r_out = small_signal(runner, vdd, vlo, vhi)
    print(f"junction: Is {junction.is_a:.4g} A, n VT {junction.nvt_v * 1000:.3f} mV; base rppd "
          f"{r_base:.1f} ohm; VB output {r_out:.1f} ohm", file=sys.stderr)

    centre = min(range(CODES), key=lambda c: abs((small[c, "lo"]["ac_ghz"] + small[c, "hi"]["ac_ghz"]) / 2
                                                - CENTRE_GHZ))
    measured, rows, ended = {}, [], {"low": False, "high": False}

    def measure(code):
        band = {}
        for end, vt in (("lo", vlo), ("hi", vhi)):
            try:
                f, base = measure_point(runner, vdd, code, end, vt, small[code, end], junction,
                                        r_base, r_out)
            except (CoverError, BasesError) as error:
                print(f"cover: code {code} at vtune_{end}: {error}", file=sys.stderr)
                return False
            band[end] = f
            rows.append({"code": code, "end": end, "f_ghz": f, "ac_ghz": small[code, end]["ac_ghz"],
                         "base_v": base})
        measured[code] = Band(code, band["lo"], band["hi"])
        return True

    if not measure(centre):
        print(f"cover: the centre code {centre} gives no band", file=sys.stderr)
    else:
        # each side runs outward until its chain passes the ISM edge, and then one code more,
        # so that the span shows the margin beyond the edge; a point with no frequency, or no
        # code left, ends the side
        code_of = {"low": centre + 1, "high": centre - 1}      # a higher code is lower in f
        past = {"low": 0, "high": 0}
        while True:
            reach_low, reach_high = chain_ends(list(measured.values()), centre)
            passed = {"low": reach_low < ISM_LOW_GHZ, "high": reach_high > ISM_HIGH_GHZ}
            side = next((s for s in ("low", "high") if not ended[s] and past[s] < 1
                         and 0 <= code_of[s] < CODES), None)
            if side is None:
                break
            if passed[side]:
                past[side] += 1
            ended[side] = not measure(code_of[side])
            code_of[side] += 1 if side == "low" else -1

    # the band table, and the span read back from it
    table = runner.dir / "bands.csv"
    with table.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "f_lo_ghz", "f_hi_ghz"])
        for code in sorted(measured):
            writer.writerow([code, f"{measured[code].f_lo_ghz:.6f}", f"{measured[code].f_hi_ghz:.6f}"])
    with (runner.dir / "points.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, ["code", "end", "f_ghz", "ac_ghz", "base_v"])
        writer.writeheader()
        writer.writerows(rows)

    for row in rows:
        key = f"{row['code']}_{row['end']}"
        print(f"f_{key}_ghz = {row['f_ghz']:.6f}")
        print(f"ac_{key}_ghz = {row['ac_ghz']:.6f}")
        print(f"lsf_{key}_pct = {100 * (row['f_ghz'] / row['ac_ghz'] - 1):.4f}")
        if row["base_v"] is not None:
            print(f"base_{key}_v = {row['base_v']:.5f}")
    print(f"points = {runner.transients}")
    print(f"core_s = {runner.seconds:.1f}")
    if not measured:
        return 1
    bands = read_bands(table)
    low, high = span(bands)
    if math.isnan(low):
        print("cover: no measured band holds 2.44175 GHz; the span is not a number", file=sys.stderr)
    else:
        print(f"span_low_ghz = {low:.6f}")
        print(f"span_high_ghz = {high:.6f}")
    print(f"kvco_min_mhz_v = {kvco_min(bands, vlo, vhi):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, CoverError, BasesError, OSError) as error:
        print(f"cover: {error}", file=sys.stderr)
        sys.exit(1)
