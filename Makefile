# ============================================================================
# Makefile                    build, sign-off and tests of lcosc
# ============================================================================

SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

export PDK          ?= ihp-sg13g2
export PDK_ROOT     ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# hdl21 7.0.0 needs a Python older than 3.13
PYTHON_BASE ?= $(shell for p in python3.11 python3.12 \
                   $${PYENV_ROOT:-/root/.pyenv}/versions/3.11*/bin/python3.11 \
                   $${PYENV_ROOT:-/root/.pyenv}/versions/3.12*/bin/python3.12; do \
                   command -v $$p >/dev/null 2>&1 && { command -v $$p; break; }; done)
VENV   := .venv
PY     := $(VENV)/bin/python
CELLS  := hbt_pair_nx4 hbt_pair_nx8 tail_mirror_1x8 tail_mirror_1x40 \
          capbank_unit_c200 capbank_unit_c400 varactor_array_n8 varactor_array_n16 \
          varactor_array_vb_n8 varactor_array_vb_n16 varactor_array_vb_n14 varactor_bias_r1k5 varactor_bias_r3k \
          guard_ring_w05 guard_ring_w10
SPIRALS := spiral_n2 spiral_n3 spiral_n4 spiral_p2 spiral_p3 spiral_p3_shield \
           spiral_sq3 spiral_two_n3 spiral_vco
# the fixed sizes of lcosc/primitives/sizes.py, signed off by signoff/sizes.toml
SZ_CELLS = $(shell python3 -c "import sys; sys.path.insert(0, '.'); from lcosc.primitives.sizes import CASES; print(*CASES)")

.PHONY: all venv netlist layout layout-primitives build prelayout prelayout-extract sizes sizes-rules geometry rules signoff-vco \
        signoff-primitives signoff-sizes \
        signoff-primitives_crossings signoff-spirals spiral-datasheet vco-cover-doc lc-check spiral-inductance spiral-resistance spiral-check \
        spiral-check-solve large-signal tiling table2 benchmark test unit \
        pending clean

# ----------------------------------------------------------------------------
# Main job: build from source and sign off the VCO
# ----------------------------------------------------------------------------

all: build signoff-primitives prelayout signoff-vco

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	@test -n "$(PYTHON_BASE)" || { echo "make: no Python 3.11 or 3.12 found for hdl21"; exit 1; }
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

netlist: venv
	$(PY) flow/netlist.py --out netlist $(CELLS) $(SPIRALS)
	$(PY) flow/netlist.py --out netlist vco

# the spirals' extracted netlists come from the model, not from Magic
build/netlist/.done: venv $(wildcard lcosc/*.py lcosc/primitives/*.py lcosc/spiral/*.py lcosc/vco/*.py) flow/netlist.py
	$(PY) flow/netlist.py --out build/netlist --extracted build/spiral $(CELLS) $(SPIRALS)
	$(PY) flow/netlist.py --out build/netlist vco
	touch $@

layout:
	klayout -zz -r flow/layout.py -rd out=build/gds -rd cells="$(CELLS) $(SPIRALS)"

# the primitives alone, as the ring_spacing_cut fault remakes them
layout-primitives:
	klayout -zz -r flow/layout.py -rd out=build/gds -rd cells="$(CELLS)"

build: build/netlist/.done layout

# the VCO's pre-layout view (lcosc/vco/prelayout.py): netlist/vco.spice with the extracted
# netlists of its primitives from the last `signoff run signoff/primitives.toml`
EXTRACTED ?= build/signoff/primitives/netlists
prelayout: venv
	$(PY) flow/prelayout.py --extracted $(EXTRACTED) --out build/prelayout/vco.spice

# the same from a fresh layout and extraction of the VCO's primitives, which a fault
# whose patch touches a primitive needs
prelayout-extract: venv
	cells="$$($(PY) flow/prelayout.py --cells)"; \
	klayout -zz -r flow/layout.py -rd out=build/gds -rd cells="$$cells"; \
	signoff extract signoff/primitives.toml $$cells
	$(MAKE) --no-print-directory prelayout EXTRACTED=build/extracted

# the fixed sizes, netlists and GDS, into build/sizes
sizes: venv
	$(PY) flow/netlist.py --out build/sizes/netlist $(SZ_CELLS) > /dev/null
	klayout -zz -r flow/layout.py -rd out=build/sizes/gds -rd cells="$(SZ_CELLS)" > /dev/null

# spiral GDS against the generator's parameters
geometry: layout
	klayout -zz -r flow/spiral_geometry.py -rd dir=build/gds -rd cells="$(SPIRALS)"

# the project's layout rules on every cell: ring closure, LU.b, wide-metal spacing
rules: layout
	klayout -zz -r flow/layout_rules.py -rd dir=build/gds -rd cells="$(CELLS) $(SPIRALS)" \
	    -rd out=build/layout_rules.txt

# the same rules on the fixed sizes
sizes-rules: sizes
	klayout -zz -r flow/layout_rules.py -rd dir=build/sizes/gds -rd cells="$(SZ_CELLS)" \
	    -rd out=build/sizes/layout_rules.txt

# ----------------------------------------------------------------------------
# Sign-off runs, timed
# ----------------------------------------------------------------------------

signoff-sizes: sizes

signoff-primitives signoff-primitives_crossings signoff-spirals signoff-sizes signoff-vco: signoff-%:
	@start=$$(date +%s); \
	rc=0; signoff run signoff/$*.toml || rc=$$?; \
	echo "signoff $*: $$(( $$(date +%s) - start )) s wall on $$(nproc) cores, exit $$rc"; \
	exit $$rc

# ----------------------------------------------------------------------------
# Band tiling: outside CI, from the extracted cells at every corner
# ----------------------------------------------------------------------------

# the runs record their figures even where a row fails; capacitance.py stops on a gap
tiling: build
	signoff run signoff/primitives.toml || true
	signoff run signoff/primitives_crossings.toml || true
	$(PY) flow/capacitance.py signoff/primitives.toml signoff/primitives_crossings.toml
	$(PY) flow/tiling.py

# biased varactor array driven at 2.44 GHz for 2 us at the hot corners, on its
# extracted netlist with its own VB generator; twelve runs of about 13 minutes each
LS_CELLS := varactor_array_vb_n8 varactor_bias_r1k5 tail_mirror_1x40
JOBS     ?= 6

large-signal: build
	signoff extract signoff/primitives.toml $(LS_CELLS)
	$(PY) flow/large_signal.py $(foreach c,$(LS_CELLS),--netlist build/extracted/$(c).spice) \
	    --jobs $(JOBS) --out doc/varactor_large_signal.csv

# spiral model on the paper's geometry, beside its Table 2
table2: venv
	$(PY) flow/spiral_table2.py

# spiral datasheet from the last spirals sign-off, which its test case records
spiral-datasheet: venv
	$(PY) flow/spiral_datasheet.py build/signoff/spirals doc/spirals.rst tests/cases/spiral_run

# frequency against 1 / (2 pi sqrt(L C)) at tt, code 7, vtune_hi, C summed from the operating
# point of the last VCO sign-off's pre-layout view (flow/lc_check.py); CI runs it
lc-check: venv
	$(PY) flow/lc_check.py --run build/signoff/vco/spec/cover/tt --out build/vco_lc_check.csv

# the cover bench's figures from the last VCO sign-off, which its test case records
vco-cover-doc: venv
	$(PY) flow/vco_cover_doc.py build/signoff/vco/spec/cover doc/vco_cover.rst doc/vco_cover_points.csv \
	    tests/cases/vco_cover_run

# spiral L by the model against the partial-inductance sum, for the cells and over a grid
spiral-inductance: venv
	$(PY) flow/spiral_partial.py --rst doc/spiral_inductance.rst --grid doc/spiral_inductance_grid.rst

# spiral Rs by the project's filament solve beside the model, the cells and the paper's geometry
spiral-resistance: venv
	$(PY) flow/spiral_solve.py --sweep --paper --rst doc/spiral_resistance.rst --csv doc/spiral_solve.csv

# spiral L by the model against the filament solve, the cells and a grid over the
# sizing code's search; the solve itself takes about 10 minutes on 7 cores, outside CI
spiral-check-solve: venv
	$(PY) flow/spiral_check.py --solve --jobs $(JOBS) --rst doc/spiral_inductance_check.rst

# the same check on the committed solve, every miss listed in signoff/pending; CI runs it
spiral-check: venv
	$(PY) flow/spiral_check.py --pending signoff/pending

# time of the spiral model over 1000 geometries, a report
benchmark: venv
	$(PY) flow/spiral_benchmark.py

# ----------------------------------------------------------------------------
# Tests: CI calls this
# ----------------------------------------------------------------------------

test: venv
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory unit build geometry rules spiral-check signoff-primitives signoff-spirals sizes-rules signoff-sizes \
	    prelayout signoff-vco lc-check pending; \
	echo "make test: $$(( $$(date +%s) - start )) s wall on $$(nproc) cores"

unit: venv
	$(PY) -m pytest -q -n $$(nproc) tests

pending:
	@echo "open items (signoff/pending):"
	@grep -v -E '^\s*(#|$$)' signoff/pending | sed 's/^/  /'
	@echo "$$(grep -c -v -E '^\s*(#|$$)' signoff/pending) open items"

clean:
	rm -rf build
