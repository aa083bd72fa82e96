PYTHON ?= python3
VENV := build/venv
KLAYOUT ?= klayout
DESIGN := designs/bgr.toml
GDS := build/gds/bgr_cell.gds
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

# The default trim code is a design choice, so CI does not rewrite it
centre: install
	$(VENV)/bin/pavrefsizer centre --design $(DESIGN)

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
$(GDS): layout/bgr_cell.py $(DESIGN)
	TMPDIR=$$(mktemp -d) $(KLAYOUT) -zz -r layout/bgr_cell.py -rd design=$(DESIGN) -rd out=$@

check-layout: $(GDS)
	$(KLAYOUT) -zz -r layout/array_check.py -rd gds=$(GDS) -rd design=$(DESIGN)

# KIT LVS IN KLAYOUT
LVS_RUNNER := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
LVS_DIR := build/lvs_klayout

# The kit deck reads only element lines and compares the fixed emitter size,
# so the schematic is rewritten in the form of the kit's xschem lvs_format.
# The deck drops devices with every terminal on one net from the layout only,
# so the rewrite drops the same dummies from the schematic, as signoff's LVS does.
# The runner exits 0 on a mismatch, so the verdict is read from the deck log.
lvs-klayout: layout netlist
	rm -rf $(LVS_DIR)
	mkdir -p $(LVS_DIR)
	sed -E -e '/^X\S+ vss vss vss (vss )?(npn13G2|rppd) /d' \
		-e 's/^X(Q\S* \S+ \S+ \S+ \S+) npn13G2 Nx=([0-9]+)/\1 npn13G2 le=900e-9 we=70.0n m=\2/' \
		-e 's/^X(R\S* )/\1/' cells/bgr_cell.spice > $(LVS_DIR)/bgr_cell.cdl
	! grep -n '^X' $(LVS_DIR)/bgr_cell.cdl
	$(or $(PYTHON_EXE),python3) $(LVS_RUNNER) --layout=$(GDS) --netlist=$(LVS_DIR)/bgr_cell.cdl \
		--topcell=bgr_cell --run_dir=$(LVS_DIR)/run
	test -s $(LVS_DIR)/run/bgr_cell.lvsdb
	grep -q 'Congratulations! Netlists match.' $(LVS_DIR)/run/bgr_cell.log

# SIGN-OFF
signoff: netlist layout
	signoff run signoff/bgr.toml

report-cell: install
	$(VENV)/bin/pavrefsizer report cell

test: install
	$(VENV)/bin/pytest -q tests

clean:
	rm -rf build/gds build/signoff build/lvs_klayout build/check build/fit build/trim build/centre
