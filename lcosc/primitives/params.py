# ============================================================================
# params.py                   parameter objects of the primitive cells
# ============================================================================
# Standard library only: the same objects drive the Hdl21 netlist generator
# (venv Python) and the layout generator (KLayout's Python).

from dataclasses import dataclass

from .. import kit


class ParameterError(ValueError):
    pass


def _need(condition, message):
    if not condition:
        raise ParameterError(message)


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
        _need(isinstance(self.nx, int) and not isinstance(self.nx, bool),
              f"{self.name}: nx must be a whole number, got {self.nx!r}")
        _need(1 <= self.nx <= kit.NPN13G2_MAX_NX,
              f"{self.name}: nx = {self.nx} is outside the npn13G2 range 1 to "
              f"{kit.NPN13G2_MAX_NX}")

    # emitter area of one device, um2 (le 0.9 um, we 0.07 um a stripe)
    @property
    def emitter_area_um2(self):
        return self.nx * 0.9 * 0.07


# ----------------------------------------------------------------------------
# Common-centroid tail mirror
# ----------------------------------------------------------------------------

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
        for field in ("n_ref", "n_out", "unit_ng"):
            value = getattr(self, field)
            _need(isinstance(value, int) and not isinstance(value, bool) and value >= 1,
                  f"{self.name}: {field} must be a whole number of at least 1, got {value!r}")
        finger_um = self.unit_w_um / self.unit_ng
        _need(finger_um >= kit.NMOS_MIN_W_UM,
              f"{self.name}: finger width {finger_um:.3f} um is under the kit minimum "
              f"{kit.NMOS_MIN_W_UM} um")
        _need(_on_grid(finger_um),
              f"{self.name}: finger width {finger_um:.4f} um is not a multiple of 10 nm")
        _need(self.l_um >= kit.NMOS_MIN_L_UM,
              f"{self.name}: L = {self.l_um} um is under the kit minimum {kit.NMOS_MIN_L_UM} um")
        _need(_on_grid(self.l_um),
              f"{self.name}: L = {self.l_um} um is not a multiple of 10 nm")
        _need(self.n_ref % 2 == 0 and self.n_out % 2 == 0,
              f"{self.name}: an ABBA row needs an even number of reference and output "
              f"units, got {self.n_ref} and {self.n_out}")
        _need(self.n_out % self.n_ref == 0,
              f"{self.name}: {self.n_out} output units are no whole multiple of "
              f"{self.n_ref} reference units")

    @property
    def ratio(self):
        return self.n_out // self.n_ref

    @property
    def finger_w_um(self):
        return self.unit_w_um / self.unit_ng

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
# Built sizes
# ----------------------------------------------------------------------------

SIZES = {
    "hbt_pair_nx4":     HbtPair("hbt_pair_nx4", nx=4),
    "hbt_pair_nx8":     HbtPair("hbt_pair_nx8", nx=8),
    "tail_mirror_1x8":  TailMirror("tail_mirror_1x8", n_ref=2, n_out=16,
                                   unit_w_um=40.0, unit_ng=8, l_um=1.0),
    "tail_mirror_1x40": TailMirror("tail_mirror_1x40", n_ref=2, n_out=80,
                                   unit_w_um=8.0, unit_ng=2, l_um=1.0),
}


def size(name):
    if name not in SIZES:
        raise ParameterError(f"no cell named {name!r}; built cells are {', '.join(SIZES)}")
    return SIZES[name]
