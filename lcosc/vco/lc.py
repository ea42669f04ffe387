# ============================================================================
# lc.py                       the tank's frequency from L and C, by hand
# ============================================================================
# The project check "frequency against LC" (architecture, section 7): at one
# point the oscillator's frequency is set beside 1 / (2 pi sqrt(L C)), with L the
# spiral's and the leads' from the model and C summed part by part from the
# operating point: the devices' junction capacitances, the MIM values and the
# extracted wiring. The two must agree within 5 %, and the AC resonance of the
# same point is printed beside both. Standard library only.

import math
import re
from dataclasses import dataclass

AGREE = 0.05


class LcError(ValueError):
    """A sum that cannot be made from what was given."""


def series(*caps):
    """Capacitors in series; all must be positive."""
    if not caps or any(not (c > 0 and math.isfinite(c)) for c in caps):
        raise LcError(f"capacitors in series must be positive, got {caps}")
    return 1 / sum(1 / c for c in caps)


def frequency_ghz(l_h, c_f):
    if not (l_h > 0 and c_f > 0):
        raise LcError(f"L {l_h} H and C {c_f} F must be positive")
    return 1e-9 / (2 * math.pi * math.sqrt(l_h * c_f))


# ----------------------------------------------------------------------------
# Extracted wiring
# ----------------------------------------------------------------------------

def net_of(node):
    """The schematic net of an extracted node: Magic names a net's pieces NET__...; the
    ports keep their names."""
    return node.split("__")[0]


def wiring(block_text, ports):
    """{(net, other net): fF} of the C elements of one extracted subcircuit, each net named
    as net_of gives it, summed; only capacitors with a net among ports on one side. A line
    that is not a two-node capacitor with a number fails."""
    found = {}
    for number, line in enumerate(block_text.splitlines(), 1):
        words = line.split()
        if not words or not words[0][0] in "cC" or words[0].lower().startswith(".c"):
            continue
        if len(words) != 4:
            raise LcError(f"line {number}: '{line.strip()}' is not a two-node capacitor")
        try:
            value = float(words[3])
        except ValueError:
            raise LcError(f"line {number}: '{words[3]}' is not a number") from None
        a, b = net_of(words[1]), net_of(words[2])
        for near, far in ((a, b), (b, a)):
            if near in ports:
                found[near, far] = found.get((near, far), 0.0) + value * 1e15
    return found


def subcircuit(text, name):
    """The text of one .subckt block of a netlist, by name."""
    match = re.search(rf"^\.subckt {re.escape(name)}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise LcError(f"the netlist holds no subcircuit {name}")
    return match.group(0)


# ----------------------------------------------------------------------------
# The tank, one side to AC ground
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Parts:
    """What one tank node carries, fF, at the operating point of the point."""
    load:          float    # the locked cload_f
    estimate:      float    # the pre-layout view's wiring estimate on the node
    spiral_end:    float    # the spiral's own capacitance at one port
    bank_mims:     tuple    # MIM of each bank unit on that side, switch on (code 7)
    var_couple:    float    # coupling MIM of one varactor cell side, with its P-to-base wiring
    var_devices:   int      # junctions on one base node
    var_junction:  float    # one junction from its base, collector at VTUNE (AC ground)
    var_base_wire: float    # base node wiring to AC ground, one cell side
    var_cells:     int
    pair_bc:       float    # collector-base of one pair device, between the tank nodes
    pair_be:       float    # base-emitter of one device, base to the tail (AC ground)
    pair_cs:       float    # collector-substrate of one device
    wire_ground:   float    # extracted wiring from the node to AC ground, every cell
    wire_across:   float    # extracted wiring from the node to the other tank node

    def side(self):
        """Capacitance of one tank node to AC ground, fF. A capacitor across the two nodes
        counts twice, because the other node moves the other way."""
        varactor = series(self.var_couple, self.var_devices * self.var_junction + self.var_base_wire)
        return (self.load + self.estimate + self.spiral_end + sum(self.bank_mims)
                + self.var_cells * varactor + self.pair_be + self.pair_cs
                + 2 * (2 * self.pair_bc + self.wire_across) + self.wire_ground)

    def differential(self):
        """Capacitance across the two tank nodes, fF: half of one side's."""
        return self.side() / 2


def compare(f_tran_ghz, f_lc_ghz, f_ac_ghz, agree=AGREE):
    """(transient over LC less 1, AC over LC less 1, within agree)."""
    for name, value in (("transient", f_tran_ghz), ("LC", f_lc_ghz), ("AC", f_ac_ghz)):
        if not (value > 0 and math.isfinite(value)):
            raise LcError(f"the {name} frequency {value!r} GHz is not a positive number")
    off = f_tran_ghz / f_lc_ghz - 1
    return off, f_ac_ghz / f_lc_ghz - 1, abs(off) <= agree
