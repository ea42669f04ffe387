# ============================================================================
# params.py                   parameter objects of the primitive cells
# ============================================================================
# Standard library only: the same objects drive the Hdl21 netlist generator
# (venv Python) and the layout generator (KLayout's Python).

import dataclasses
from dataclasses import dataclass

from .. import kit


class ParameterError(ValueError):
    pass


class Checks:
    """Every violated constraint of one parameter object, refused together by done()."""

    def __init__(self, name):
        self.name, self.problems = name, []

    def need(self, condition, message):
        if not condition:
            self.problems.append(message)
        return bool(condition)

    def count(self, p, *fields, least=1):
        """Each field a whole number of at least least; bool is an int to Python."""
        good = True
        for field in fields:
            value = getattr(p, field)
            good &= self.need(isinstance(value, int) and not isinstance(value, bool) and value >= least,
                              f"{field} must be a whole number of at least {least}, got {value!r}")
        return good

    def number(self, p, *fields):
        """Each field a real number, so that the checks after it can compare it."""
        good = True
        for field in fields:
            value = getattr(p, field)
            good &= self.need(isinstance(value, (int, float)) and not isinstance(value, bool),
                              f"{field} must be a number, got {value!r}")
        return good

    def done(self):
        if self.problems:
            raise ParameterError(f"{self.name}: " + "; ".join(self.problems))


def _check_cmim(checks, side_um, label, field):
    checks.need(side_um >= kit.CMIM_MIN_UM,
                f"{label} side {field} = {side_um} um is under the kit minimum {kit.CMIM_MIN_UM} um, "
                f"the least whose area meets MIM.f ({kit.CMIM_MIN_AREA_UM2:.2f} um2)")
    checks.need(side_um ** 2 * kit.CMIM_F_PER_UM2 <= kit.CMIM_MAX_F,
                f"{label} side {field} = {side_um} um is over the PCell maximum of "
                f"{kit.CMIM_MAX_F * 1e12:.0f} pF")
    checks.need(_on_grid(side_um, 5), f"{label} side {field} = {side_um} um is not on the 5 nm grid")


def _check_rppd(checks, p):
    checks.need(p.res_l_um >= kit.RPPD_MIN_UM,
                f"rppd length res_l_um = {p.res_l_um} um is under the kit minimum {kit.RPPD_MIN_UM} um")
    checks.need(_on_grid(p.res_l_um), f"rppd length res_l_um = {p.res_l_um} um is not a multiple of 10 nm")
    checks.count(p, "res_bends", least=0)


def _check_finger(checks, label, width_um, fields):
    checks.need(width_um >= kit.NMOS_MIN_W_UM,
                f"{label} width {width_um:.3f} um ({fields}) is under the kit minimum {kit.NMOS_MIN_W_UM} um")
    checks.need(_on_grid(width_um), f"{label} width {width_um:.4f} um ({fields}) is not a multiple of 10 nm")


def _check_length(checks, label, length_um, field):
    checks.need(length_um >= kit.NMOS_MIN_L_UM,
                f"{label} = {length_um} um ({field}) is under the kit minimum {kit.NMOS_MIN_L_UM} um")
    checks.need(_on_grid(length_um), f"{label} = {length_um} um ({field}) is not a multiple of 10 nm")


def _on_grid(value_um, grid_nm=10):
    return abs(round(value_um * 1000 / grid_nm) * grid_nm - value_um * 1000) < 1e-6


# ----------------------------------------------------------------------------
# Cross-coupled HBT pair
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class HbtPair:
    name: str
    nx:   int

    ports = ("CP", "CN", "TAIL", "VSS")

    def __post_init__(self):
        checks = Checks(self.name)
        if checks.need(isinstance(self.nx, int) and not isinstance(self.nx, bool),
                       f"nx must be a whole number, got {self.nx!r}"):
            checks.need(1 <= self.nx <= kit.NPN13G2_MAX_NX,
                        f"nx = {self.nx} is outside the npn13G2 range 1 to {kit.NPN13G2_MAX_NX}")
        checks.done()

    # emitter area of one device, um2 (le 0.9 um, we 0.07 um a stripe)
    @property
    def emitter_area_um2(self):
        return self.nx * 0.9 * 0.07


# ----------------------------------------------------------------------------
# Common-centroid tail mirror
# ----------------------------------------------------------------------------

# Latch-up reach of the mirror's drawing (nm). The substrate ring lies MIRROR_RING_NM from the
# row's Activ, below and above together, so that it reaches every point of a finger within the
# kit's LU.b distance up to a finger of LU_B_NM * 2 - MIRROR_RING_NM. Taller fingers get a
# substrate tie MIRROR_TIE_GAP_NM beside each unit, which reaches the middle of a unit's Activ
# (MOS_END_NM + unit_ng * (l + MOS_FINGER_NM), as the kit's nmos PCell draws fingers of 0.3 um
# and more).
LU_B_NM            = kit.LU_DISTANCE
MIRROR_RING_NM     = 12140
MIRROR_TIE_GAP_NM  = 500
MOS_END_NM         = 300
MOS_FINGER_NM      = 380


def _nm(value_um):
    return int(round(value_um * 1000))


@dataclass(frozen=True)
class TailMirror:
    name:      str
    n_ref:     int      # reference units (A)
    n_out:     int      # output units (B)
    unit_w_um: float    # total width of one unit
    unit_ng:   int      # gate fingers of one unit
    l_um:      float

    ports = ("IREF", "GATE", "OUT", "VSS")

    def __post_init__(self):
        checks = Checks(self.name)
        counts = checks.count(self, "n_ref", "n_out")
        fingers = checks.count(self, "unit_ng")
        numbers = checks.number(self, "unit_w_um", "l_um")
        if fingers and numbers:
            _check_finger(checks, "finger", self.unit_w_um / self.unit_ng, "unit_w_um / unit_ng")
        if numbers:
            _check_length(checks, "L", self.l_um, "l_um")
        if counts:
            checks.need(self.n_ref % 2 == 0 and self.n_out % 2 == 0,
                        f"an ABBA row needs an even number of reference and output units, got "
                        f"n_ref = {self.n_ref} and n_out = {self.n_out}")
            checks.need(self.n_out % self.n_ref == 0,
                        f"n_out = {self.n_out} output units are no whole multiple of n_ref = "
                        f"{self.n_ref} reference units")
        if fingers and numbers and self.tied:
            reach = self.unit_activ_nm // 2 + MIRROR_TIE_GAP_NM
            checks.need(reach <= LU_B_NM,
                        f"a unit of fingers {self.finger_w_um:.2f} um tall (unit_w_um / unit_ng) needs "
                        f"substrate ties beside it, and its Activ of {self.unit_activ_nm / 1000:.2f} um "
                        f"(unit_ng = {self.unit_ng}, l_um = {self.l_um}) puts its middle "
                        f"{reach / 1000:.2f} um from them, over the kit's LU.b distance of "
                        f"{LU_B_NM / 1000:.0f} um")
        checks.done()

    @property
    def ratio(self):
        return self.n_out // self.n_ref

    @property
    def finger_w_um(self):
        return self.unit_w_um / self.unit_ng

    @property
    def unit_activ_nm(self):
        return MOS_END_NM + self.unit_ng * (_nm(self.l_um) + MOS_FINGER_NM)

    @property
    def tied(self):
        """Substrate ties beside every unit, where a finger is too tall for the ring's LU.b reach."""
        return _nm(self.finger_w_um) + MIRROR_RING_NM > 2 * LU_B_NM

    def pattern(self):
        """Unit order along the row, dummies included: D, A (reference), B (output)."""
        half_a, half_b = self.n_ref // 2, self.n_out // 2
        left = []
        per_gap = half_b / half_a
        placed_b = 0
        for i in range(half_a):
            before = round(per_gap * (i + 0.5)) - placed_b
            left += ["B"] * before + ["A"]
            placed_b += before
        left += ["B"] * (half_b - placed_b)
        return ["D"] + left + left[::-1] + ["D"]


# ----------------------------------------------------------------------------
# Band bank unit
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class CapbankUnit:
    name:        str
    cap_w_um:    float   # each cap_cmim, square
    switch_w_um: float
    switch_ng:   int
    pull_w_um:   float   # the two pull-down devices
    res_l_um:    float   # one segment of each rppd pull-up, 0.5 um wide
    res_bends:   int     # bends of each pull-up, between res_bends + 1 segments

    ports = ("P", "N", "BIT", "BITB", "VSS")
    switch_l_um = 0.13
    res_w_um = 0.5

    def __post_init__(self):
        checks = Checks(self.name)
        numbers = checks.number(self, "cap_w_um", "switch_w_um", "pull_w_um", "res_l_um")
        fingers = checks.count(self, "switch_ng")
        if numbers:
            _check_cmim(checks, self.cap_w_um, "cap_cmim", "cap_w_um")
            _check_finger(checks, "pull-down", self.pull_w_um, "pull_w_um")
            _check_rppd(checks, self)
        else:
            checks.count(self, "res_bends", least=0)
        if numbers and fingers:
            _check_finger(checks, "switch finger", self.switch_w_um / self.switch_ng,
                          "switch_w_um / switch_ng")
        checks.done()

    @property
    def cap_area_um2(self):
        return self.cap_w_um ** 2


# ----------------------------------------------------------------------------
# HBT varactor array
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class VaractorArray:
    name:        str
    n_per_side:  int
    couple_w_um: float   # coupling cap_cmim of each side, square
    res_l_um:    float   # one segment of each base bias rppd, 0.5 um wide
    res_bends:   int     # bends of each base bias rppd

    ports = ("P", "N", "VTUNE", "VSS")
    nx = 10
    res_w_um = 0.5

    def __post_init__(self):
        checks = Checks(self.name)
        count = checks.count(self, "n_per_side")
        numbers = checks.number(self, "couple_w_um", "res_l_um")
        if numbers:
            _check_cmim(checks, self.couple_w_um, "coupling cap", "couple_w_um")
            _check_rppd(checks, self)
        else:
            checks.count(self, "res_bends", least=0)
        if count and numbers:
            checks.need(self.coupling_ratio >= 10,
                        f"coupling ratio {self.coupling_ratio:.1f} is under 10 (Cc over the junction "
                        f"capacitance, couple_w_um against n_per_side)")
        checks.done()

    @property
    def coupling_ratio(self):
        return self.couple_w_um ** 2 * kit.CMIM_F_PER_UM2 / (self.n_per_side * kit.NPN13G2_NX10_CBC_F)


@dataclass(frozen=True)
class BiasedVaractorArray(VaractorArray):
    """The varactor array with each base group fed from a port VB through its rppd."""

    ports = ("P", "N", "VTUNE", "VB", "VSS")


# ----------------------------------------------------------------------------
# Varactor base bias: a resistor fraction of a junction voltage
# ----------------------------------------------------------------------------

# The PMOS row has n+ ties only above and below its fingers: a finger over this leaves
# its middle more than 20 um from both (LU.a).
BIAS_PMOS_MAX_FINGER_UM = 35.0


@dataclass(frozen=True)
class VaractorBias:
    name:       str
    copies:     int      # PMOS units feeding the junction, each one like the diode unit
    pmos_w_um:  float    # one PMOS unit
    pmos_ng:    int
    pmos_l_um:  float
    nmos_w_um:  float    # mirror of the tail reference
    nmos_ng:    int
    nmos_l_um:  float
    npn_nx:     int      # the junction
    res_w_um:   float    # divider rppd, straight
    top_l_um:   float    # junction to VB
    bottom_l_um: float   # VB to VSS

    ports = ("NB", "VB", "VDD", "VSS")

    def __post_init__(self):
        checks = Checks(self.name)
        checks.count(self, "copies")
        fingers = checks.count(self, "pmos_ng", "nmos_ng")
        numbers = checks.number(self, "pmos_w_um", "pmos_l_um", "nmos_w_um", "nmos_l_um", "res_w_um",
                                "top_l_um", "bottom_l_um")
        checks.need(isinstance(self.npn_nx, int) and not isinstance(self.npn_nx, bool)
                    and 1 <= self.npn_nx <= kit.NPN13G2_MAX_NX,
                    f"npn_nx = {self.npn_nx!r} is outside the npn13G2 range 1 to {kit.NPN13G2_MAX_NX}")
        if numbers:
            for label, width, ng, length in (("pmos", self.pmos_w_um, self.pmos_ng, self.pmos_l_um),
                                             ("nmos", self.nmos_w_um, self.nmos_ng, self.nmos_l_um)):
                if fingers:
                    _check_finger(checks, f"{label} finger", width / ng, f"{label}_w_um / {label}_ng")
                _check_length(checks, f"{label} L", length, f"{label}_l_um")
            if fingers:
                finger = self.pmos_w_um / self.pmos_ng
                checks.need(finger <= BIAS_PMOS_MAX_FINGER_UM,
                            f"pmos finger {finger:.3f} um (pmos_w_um / pmos_ng) is over "
                            f"{BIAS_PMOS_MAX_FINGER_UM} um, which leaves its middle more than 20 um "
                            f"from the n+ ties at its ends (LU.a)")
            for label, value in (("res_w_um", self.res_w_um), ("top_l_um", self.top_l_um),
                                 ("bottom_l_um", self.bottom_l_um)):
                checks.need(value >= kit.RPPD_MIN_UM,
                            f"{label} = {value} um is under the rppd minimum {kit.RPPD_MIN_UM} um")
                checks.need(_on_grid(value), f"{label} is not a multiple of 10 nm")
        checks.done()

    @property
    def ratio(self):
        """VB over the junction voltage, from the drawn lengths alone."""
        return self.bottom_l_um / (self.top_l_um + self.bottom_l_um)


# ----------------------------------------------------------------------------
# Guard ring test cell: one NMOS inside a substrate ring
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class GuardRing:
    name:       str
    nmos_w_um:  float
    nmos_l_um:  float
    nmos_ng:    int
    spacing_um: float    # ring Activ to the enclosed rectangle
    width_um:   float    # ring Activ width

    ports = ("D", "G", "S", "VSS")

    def __post_init__(self):
        checks = Checks(self.name)
        fingers = checks.count(self, "nmos_ng")
        numbers = checks.number(self, "nmos_w_um", "nmos_l_um", "spacing_um", "width_um")
        if numbers:
            if fingers:
                _check_finger(checks, "finger", self.nmos_w_um / self.nmos_ng, "nmos_w_um / nmos_ng")
            _check_length(checks, "L", self.nmos_l_um, "nmos_l_um")
            checks.need(self.spacing_um * 1000 >= kit.RING_SPACE_MIN,
                        f"ring spacing_um = {self.spacing_um} um is under the kit minimum "
                        f"{kit.RING_SPACE_MIN / 1000} um")
            checks.need(self.width_um * 1000 >= kit.RING_WIDTH_MIN,
                        f"ring width_um = {self.width_um} um is under {kit.RING_WIDTH_MIN / 1000} um, "
                        f"which one contact needs")
            for label, value in (("spacing_um", self.spacing_um), ("width_um", self.width_um)):
                checks.need(_on_grid(value, 5), f"ring {label} = {value} um is not on the 5 nm grid")
        checks.done()


# ----------------------------------------------------------------------------
# Kinds, for a cell of any accepted size
# ----------------------------------------------------------------------------

KINDS = {"hbt_pair": HbtPair, "tail_mirror": TailMirror, "capbank_unit": CapbankUnit,
         "varactor_array": VaractorArray, "varactor_array_vb": BiasedVaractorArray,
         "varactor_bias": VaractorBias, "guard_ring": GuardRing}


def make(kind, name, values):
    """A parameter object of a kind from text values (key=value from a command line or a
    file): each converted to its field's type, every unknown, missing or garbled one named."""
    if kind not in KINDS:
        raise ParameterError(f"no kind named {kind!r}; kinds are {', '.join(KINDS)}")
    fields = {f.name: f.type for f in dataclasses.fields(KINDS[kind]) if f.name != "name"}
    problems = [f"{key} is no parameter of {kind}" for key in values if key not in fields]
    problems += [f"{key} is missing" for key in fields if key not in values]
    converted = {}
    for key, kind_of in fields.items():
        if key not in values:
            continue
        text = values[key]
        convert = int if kind_of in (int, "int") else float
        try:
            converted[key] = convert(text) if isinstance(text, str) else text
        except ValueError:
            problems.append(f"{key} = {text!r} is not {'a whole number' if convert is int else 'a number'}")
    if problems:
        raise ParameterError(f"{name}: " + "; ".join(problems))
    return KINDS[kind](name, **converted)


def kind_of(p):
    """The kind name of a parameter object."""
    for kind, cls in KINDS.items():
        if type(p) is cls:
            return kind
    raise ParameterError(f"{p!r} is of no kind")


# ----------------------------------------------------------------------------
# Built sizes
# ----------------------------------------------------------------------------

SIZES = {
    "hbt_pair_nx4":     HbtPair("hbt_pair_nx4", nx=4),
    "hbt_pair_nx8":     HbtPair("hbt_pair_nx8", nx=8),
    "tail_mirror_1x8":  TailMirror("tail_mirror_1x8", n_ref=2, n_out=16,
                                   unit_w_um=40.0, unit_ng=8, l_um=1.0),
    "tail_mirror_1x40": TailMirror("tail_mirror_1x40", n_ref=2, n_out=80,
                                   unit_w_um=8.0, unit_ng=2, l_um=1.0),
    "capbank_unit_c200": CapbankUnit("capbank_unit_c200", cap_w_um=11.5, switch_w_um=40.0,
                                     switch_ng=8, pull_w_um=1.0, res_l_um=20.0, res_bends=4),
    "capbank_unit_c400": CapbankUnit("capbank_unit_c400", cap_w_um=16.3, switch_w_um=80.0,
                                     switch_ng=16, pull_w_um=1.0, res_l_um=20.0, res_bends=4),
    "varactor_array_n8":  VaractorArray("varactor_array_n8", n_per_side=8,
                                        couple_w_um=33.0, res_l_um=40.0, res_bends=0),
    "varactor_array_n16": VaractorArray("varactor_array_n16", n_per_side=16,
                                        couple_w_um=46.5, res_l_um=40.0, res_bends=0),
    "varactor_array_vb_n8":  BiasedVaractorArray("varactor_array_vb_n8", n_per_side=8,
                                                 couple_w_um=33.0, res_l_um=40.0, res_bends=0),
    "varactor_array_vb_n16": BiasedVaractorArray("varactor_array_vb_n16", n_per_side=16,
                                                 couple_w_um=46.5, res_l_um=40.0, res_bends=0),
    # the VCO's varactor cell (lcosc/vco/chosen.py), signed off here before the VCO uses it
    "varactor_array_vb_n14": BiasedVaractorArray("varactor_array_vb_n14", n_per_side=14,
                                                 couple_w_um=41.67, res_l_um=40.0, res_bends=0),
    "varactor_bias_r1k5":  VaractorBias("varactor_bias_r1k5", copies=8, pmos_w_um=40.0, pmos_ng=4,
                                        pmos_l_um=2.0, nmos_w_um=16.0, nmos_ng=2, nmos_l_um=2.0,
                                        npn_nx=4, res_w_um=2.0, top_l_um=28.0, bottom_l_um=20.0),
    "varactor_bias_r3k":   VaractorBias("varactor_bias_r3k", copies=4, pmos_w_um=40.0, pmos_ng=4,
                                        pmos_l_um=2.0, nmos_w_um=16.0, nmos_ng=2, nmos_l_um=2.0,
                                        npn_nx=4, res_w_um=2.0, top_l_um=56.0, bottom_l_um=40.0),
    "guard_ring_w05":     GuardRing("guard_ring_w05", nmos_w_um=2.0, nmos_l_um=0.13, nmos_ng=1,
                                    spacing_um=0.5, width_um=0.5),
    "guard_ring_w10":     GuardRing("guard_ring_w10", nmos_w_um=10.0, nmos_l_um=1.0, nmos_ng=4,
                                    spacing_um=2.0, width_um=1.0),
}


def size(name):
    if name not in SIZES:
        raise ParameterError(f"no cell named {name!r}; built cells are {', '.join(SIZES)}")
    return SIZES[name]
