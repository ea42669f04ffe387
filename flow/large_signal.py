# ============================================================================
# large_signal.py             varactor array driven at 2.44 GHz in ngspice
# ============================================================================

import argparse
import csv
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lcosc.large_signal import MeasurementError, check_steps, fundamental, read_wrdata, settling
from lcosc import ngspice
from lcosc.spice import SpiceError, number

F0       = 2.44e9
IREF     = 50e-6
MAX_STEP = 1 / (40 * F0)

NETLISTS = ["netlist/varactor_array_vb_n8.spice", "netlist/varactor_bias_r1k5.spice",
            "netlist/tail_mirror_1x40.spice"]

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

#                mos       hbt        res        cap       temp  vdd
CORNERS = {
    "tt":      ("mos_tt", "hbt_typ", "res_typ", "cap_typ",   27, 1.20),
    "ss_cold": ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs",  -40, 1.08),
    "ss_hot":  ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs",  125, 1.08),
    "ff_cold": ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs",  -40, 1.32),
    "ff_hot":  ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs",  125, 1.32),
}

# ports by which each cell is told apart from the others
ROLES = {
    "array":  {"P", "N", "VTUNE", "VB", "VSS"},
    "bias":   {"NB", "VB", "VDD", "VSS"},
    "mirror": {"IREF", "GATE", "OUT", "VSS"},
}

COLUMNS = ["corner", "vtune_v", "amplitude_vpp", "c_ff", "rp_ohm", "q", "base_v", "tau_us",
           "ac_c_ff", "ac_q", "c_change_pct", "wall_s", "note"]


class RunError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def subckt_headers(path):
    """Name and ports of every .subckt in a netlist file."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    headers = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            headers.append((words[1], [word for word in words[2:] if "=" not in word]))
    return headers


def find_cells(paths):
    """The array, bias and mirror subcircuits among the netlists, by their ports."""
    cells = {}
    for path in paths:
        if not Path(path).is_file():
            raise RunError(f"{path}: no netlist file")
        for name, ports in subckt_headers(path):
            for role, wanted in ROLES.items():
                if {port.upper() for port in ports} == wanted and len(ports) == len(wanted):
                    if role in cells:
                        raise RunError(f"two {role} cells: {cells[role][0]} and {name}")
                    cells[role] = (name, ports)
    missing = [role for role in ROLES if role not in cells]
    if missing:
        raise RunError(f"no {', '.join(missing)} cell among {' '.join(map(str, paths))}")
    return cells


def instance(label, cell, nets):
    name, ports = cell
    return f"{label} {' '.join(nets[port.upper()] for port in ports)} {name}"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(corner, vtune, amplitude, stop, paths, cells, bases):
    mos, hbt, res, cap, temp, vdd = CORNERS[corner]
    probes = " ".join(f"v(xarray.{base.lower()})" for base in bases)
    lines = [
        f"* varactor array driven at {F0 / 1e9:g} GHz, {corner}, VTUNE {vtune:g} V, {amplitude:g} Vpp",
        f".param vdd = {vdd}",
        f".param amp = {amplitude}",
        f".temp {temp}",
        f".lib cornerHBT.lib {hbt}",
        f".lib cornerMOSlv.lib {mos}",
        f".lib cornerCAP.lib {cap}",
        f".lib cornerRES.lib {res}",
    ] + [f".include {Path(path).resolve()}" for path in paths] + [
        "",
        "vdd vdd 0 {vdd}",
        f"vtune vtune 0 {vtune}",
        f"iref vdd nb dc {IREF}",
        instance("xmirror", cells["mirror"], {"IREF": "nb", "GATE": "nb", "OUT": "vdd", "VSS": "0"}),
        instance("xbias", cells["bias"], {"NB": "nb", "VB": "vb", "VDD": "vdd", "VSS": "0"}),
        instance("xarray", cells["array"], {"P": "p", "N": "n", "VTUNE": "vtune", "VB": "vb", "VSS": "0"}),
        f"vp p vdd dc 0 ac 0.5 sin(0 {{amp / 2}} {F0:g})",
        f"vn vdd n dc 0 ac 0.5 sin(0 {{amp / 2}} {F0:g})",
        "",
        ".control",
        # ngspice 45 runs two OpenMP threads unless told here; OMP_NUM_THREADS is not read
        "set num_threads=1",
        f"save v(p) v(n) i(vp) {probes}",
        f"ac lin 1 {F0:g} {F0:g}",
        "let y = -i(vp) / (v(p) - v(n))",
        f"let cac = 1e15 * imag(y) / (2 * pi * {F0:g})",
        "let qac = imag(y) / real(y)",
        "echo ac_c_ff = $&cac",
        "echo ac_q = $&qac",
        # the maximum step goes on the tran line: ngspice ignores .options maxstep
        f"tran {MAX_STEP:.6e} {stop:.6e} 0 {MAX_STEP:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        f"wrdata waves.txt v(p) v(n) i(vp) {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(text, folder):
    """One ngspice run in its own folder, one thread; its stdout and wall time."""
    try:
        return ngspice.run_deck(text, folder, remove=("waves.txt",))
    except ngspice.NgspiceError as error:
        raise RunError(str(error)) from None


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def figure(stdout, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", stdout, re.M)
    if len(found) != 1:
        raise RunError(f"{name} not printed once by ngspice")
    return float(found[0])


def measure_run(job, args, cells):
    corner, vtune, amplitude = job
    folder = Path(args.runs) / f"{corner}_vt{vtune:.2f}_a{amplitude:.2f}".replace(".", "p")
    row = dict(corner=corner, vtune_v=vtune, amplitude_vpp=amplitude, note="")
    try:
        text = deck(corner, vtune, amplitude, args.stop, args.netlist, cells, args.bases)
        stdout, row["wall_s"] = run_deck(text, folder)
        row["ac_c_ff"], row["ac_q"] = figure(stdout, "ac_c_ff"), figure(stdout, "ac_q")

        names = ["time", "v(p)", "v(n)", "i(vp)"] + [f"v(xarray.{base.lower()})" for base in args.bases]
        waves = read_wrdata(folder / "waves.txt", names)
        check_steps(waves["time"], MAX_STEP)

        # ngspice counts i(vp) from P through the source, so the current into P is -i(vp)
        first = fundamental(waves["time"], waves["v(p)"], waves["v(n)"], -waves["i(vp)"],
                            F0, args.periods, args.stop)
        row.update(c_ff=first.c * 1e15, rp_ohm=first.rp, q=first.q,
                   c_change_pct=100 * (first.c * 1e15 - row["ac_c_ff"]) / row["ac_c_ff"])
        base = settling(waves["time"], [waves[name] for name in names[4:]], F0, args.periods, args.stop)
        row["base_v"] = base.settled
        if base.tau is None:
            row["tau_us"] = "flat"
            row["note"] = f"base drift {base.drift * 1e3:.3g} mV, no time constant"
        else:
            row["tau_us"] = base.tau * 1e6
    except (RunError, MeasurementError) as error:
        row["note"] = f"FAIL: {error}"
    return row


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def cell_text(value, digits):
    if value is None:
        return "-"
    if isinstance(value, float):
        return f"{value:.{digits}f}"
    return str(value)


FORMAT = {"vtune_v": 2, "amplitude_vpp": 2, "c_ff": 2, "rp_ohm": 0, "q": 1, "base_v": 4,
          "tau_us": 5, "ac_c_ff": 2, "ac_q": 1, "c_change_pct": 2, "wall_s": 1}


def table_rows(rows):
    return [[cell_text(row.get(column), FORMAT.get(column, 0)) for column in COLUMNS] for row in rows]


def print_table(rows):
    text = [COLUMNS] + table_rows(rows)
    widths = [max(len(line[i]) for line in text) for i in range(len(COLUMNS) - 1)]
    for line in text:
        print("  ".join(word.rjust(width) for word, width in zip(line, widths)) + "  " + line[-1])


def write_csv(path, rows, args):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by flow/large_signal.py, do not edit\n")
        handle.write(f"# netlists: {' '.join(str(p) for p in args.netlist)}\n")
        handle.write(f"# drive {F0 / 1e9:g} GHz for {args.stop * 1e6:g} us, fundamental over the "
                     f"last {args.periods} periods; ac_ figures from an AC run of the same deck\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(table_rows(rows))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="large-signal C and loss of the varactor array")
    parser.add_argument("--netlist", action="append", help="netlist file, repeatable")
    parser.add_argument("--corners", nargs="+", default=["ss_hot", "ff_hot"])
    parser.add_argument("--vtune", nargs="+", type=float, default=[0.0, 1.08])
    parser.add_argument("--amplitudes", nargs="+", type=float, default=[0.4, 0.8, 1.2],
                        help="differential peak-to-peak drive, V")
    parser.add_argument("--stop", default="2u", help="transient stop time, e.g. 2u")
    parser.add_argument("--periods", type=int, default=100, help="periods measured at the end")
    parser.add_argument("--bases", nargs="+", default=["BP", "BN"], help="base nodes inside the array")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--runs", default="build/large_signal", help="folder of the run folders")
    parser.add_argument("--out", help="CSV file for the table")
    args = parser.parse_args()

    args.netlist = args.netlist or [str(ROOT / path) for path in NETLISTS]
    unknown = [corner for corner in args.corners if corner not in CORNERS]
    if unknown:
        raise SystemExit(f"large_signal: unknown corner {', '.join(unknown)}; "
                         f"known are {', '.join(CORNERS)}")
    try:
        args.stop = number(args.stop)
    except SpiceError as error:
        raise SystemExit(f"large_signal: --stop: {error}") from None
    if args.jobs < 1 or args.periods < 1 or args.stop <= 0:
        raise SystemExit("large_signal: --jobs, --periods and --stop must be positive")
    if shutil.which("ngspice") is None:
        raise SystemExit("large_signal: ngspice is not on PATH")
    try:
        cells = find_cells(args.netlist)
    except RunError as error:
        raise SystemExit(f"large_signal: {error}") from None

    jobs = [(corner, vtune, amplitude) for corner in args.corners for vtune in args.vtune
            for amplitude in args.amplitudes]
    rows = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(measure_run, job, args, cells) for job in jobs]
        for future in futures:
            row = future.result()
            wall = row.get("wall_s")
            print(f"{row['corner']} VTUNE {row['vtune_v']:g} V {row['amplitude_vpp']:g} Vpp: "
                  f"{'-' if wall is None else f'{wall:.1f} s'} {row['note']}", flush=True)
            rows.append(row)

    print()
    print_table(rows)
    if args.out:
        write_csv(args.out, rows, args)
        print(f"large_signal: {args.out}")
    failed = [row for row in rows if row["note"].startswith("FAIL")]
    if failed:
        raise SystemExit(f"large_signal: {len(failed)} of {len(rows)} runs failed")


if __name__ == "__main__":
    main()
