PYTHON ?= python3
VENV := build/venv
KLAYOUT ?= klayout
DESIGN := designs/bgr.toml
CELLS := bgr_cell bgr_core bgr
GDS := $(CELLS:%=build/gds/%.gds)
LAYOUT_HELPERS := layout/draw.py layout/blocks.py layout/route.py
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all install fit size centre check-relations check-trim netlist check-netlist layout check-layout lvs-klayout signoff report-cell test clean

all: install netlist layout check-layout signoff

# PYTHON ENVIRONMENT
install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# HAND SIZING BESIDE SIMULATION
# CI fits into build/ and leaves the committed fit to `pavrefsizer fit` by hand,
# since a test compares the two.
fit: install
	$(VENV)/bin/pavrefsizer fit --out build/fit/vbe_fit.toml

size: install
	$(VENV)/bin/pavrefsizer size --design $(DESIGN)

check-relations: install
	$(VENV)/bin/pavrefsizer check --design $(DESIGN) --pending signoff/pending

# The default trim code is a design choice, so CI does not rewrite it. It is
# chosen on the extracted bgr_core, which signoff's pex writes.
centre: install layout
	signoff run signoff/bgr.toml --only drc,lvs,pex
	$(VENV)/bin/pavrefsizer centre --design $(DESIGN) --extracted build/signoff/bgr/netlists/bgr_core.spice

# VIEWS FROM THE DESIGN POINT
netlist: install
	$(VENV)/bin/pavrefsizer netlist --design $(DESIGN) --out cells

check-netlist: netlist
	$(VENV)/bin/pavrefsizer check netlist --cells cells

check-trim: netlist
	$(VENV)/bin/pavrefsizer check trim

layout: $(GDS)

# The kit's PCell library preprocesses into a fixed file name in the temporary
# folder, so two builds at once (signoff's faults) each get a folder of their own
build/gds/bgr_cell.gds: layout/bgr_cell.py layout/draw.py $(DESIGN)
	TMPDIR=$$(mktemp -d) $(KLAYOUT) -zz -r layout/bgr_cell.py -rd design=$(DESIGN) -rd out=$@

build/gds/bgr_core.gds: layout/bgr_core.py layout/bgr_cell.py $(LAYOUT_HELPERS) $(DESIGN) cells/bgr_core.spice
	TMPDIR=$$(mktemp -d) $(KLAYOUT) -zz -r layout/bgr_core.py -rd design=$(DESIGN) -rd netlist=cells/bgr_core.spice -rd out=$@

build/gds/bgr.gds: layout/bgr.py layout/bgr_core.py layout/bgr_cell.py $(LAYOUT_HELPERS) $(DESIGN) cells/bgr_core.spice cells/bgr.spice
	TMPDIR=$$(mktemp -d) $(KLAYOUT) -zz -r layout/bgr.py -rd design=$(DESIGN) -rd cells=cells -rd out=$@

# The array is checked alone and once more inside the product block.
# signoff's DRC runs the kit's LU.b, which passes an N+Activ shape that
# reaches a tie anywhere, so each part of it is judged here.
check-layout: $(GDS)
	$(KLAYOUT) -zz -r layout/array_check.py -rd gds=build/gds/bgr_cell.gds -rd design=$(DESIGN)
	$(KLAYOUT) -zz -r layout/array_check.py -rd gds=build/gds/bgr.gds -rd cell=bgr_cell -rd design=$(DESIGN)
	for cell in $(CELLS); do $(KLAYOUT) -zz -r layout/latchup_check.py -rd gds=build/gds/$$cell.gds || exit 1; done

# KIT LVS IN KLAYOUT
LVS_RUNNER := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
LVS_DIR := build/lvs_klayout

# The kit deck reads only element lines and compares the fixed emitter size,
# so the schematic is rewritten in the form of the kit's xschem lvs_format.
# The deck drops devices with every terminal on one net from the layout only,
# so the rewrite drops the same dummies from the schematic, as signoff's LVS does.
# The runner exits 0 on a mismatch, so the verdict is read from the deck log.
# The layout draws the mirror and cascode halves and many fingers where the
# schematic has one device, so the runner combines parallel devices, as
# signoff's LVS does.
KIT_CDL := sed -E -e '/^X\S+ vss vss vss (vss )?(npn13G2|rppd) /d' \
	-e 's/^X(Q\S* \S+ \S+ \S+ \S+) npn13G2 Nx=([0-9]+)/\1 npn13G2 le=900e-9 we=70.0n m=\2/' \
	-e '/ (sg13_hv_nmos|sg13_hv_pmos|rppd|rhigh|cap_cmim) /s/^X//'
KIT_DEVICES := (npn13G2|sg13_hv_nmos|sg13_hv_pmos|rppd|rhigh|cap_cmim)

lvs-klayout: netlist layout
	rm -rf $(LVS_DIR)
	mkdir -p $(LVS_DIR)
	$(KIT_CDL) cells/bgr_cell.spice > $(LVS_DIR)/bgr_cell.cdl
	$(KIT_CDL) cells/bgr_cell.spice cells/bgr_core.spice > $(LVS_DIR)/bgr_core.cdl
	$(KIT_CDL) cells/bgr_cell.spice cells/bgr_core.spice cells/bgr.spice > $(LVS_DIR)/bgr.cdl
	! grep -nE '^X.* $(KIT_DEVICES) ' $(LVS_DIR)/*.cdl
	for cell in $(CELLS); do \
		$(or $(PYTHON_EXE),python3) $(LVS_RUNNER) --layout=build/gds/$$cell.gds --netlist=$(LVS_DIR)/$$cell.cdl \
			--topcell=$$cell --run_dir=$(LVS_DIR)/$$cell --combine_devices > $(LVS_DIR)/$$cell.out 2>&1 || { echo "kit LVS: $$cell runner failed"; exit 1; }; \
		test -s $(LVS_DIR)/$$cell/$$cell.lvsdb || { echo "kit LVS: $$cell wrote no database"; exit 1; }; \
		grep -q 'Congratulations! Netlists match.' $(LVS_DIR)/$$cell/$$cell.log || { echo "kit LVS: $$cell does not match"; exit 1; }; \
		echo "kit LVS: $$cell matches"; \
	done

# SIGN-OFF
signoff: netlist layout
	signoff run signoff/bgr.toml

report-cell: install
	$(VENV)/bin/pavrefsizer report cell

test: install
	$(VENV)/bin/pytest -q tests

clean:
	rm -rf build/gds build/signoff build/lvs_klayout build/check build/fit build/trim build/centre
