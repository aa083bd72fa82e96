PYTHON ?= python3
VENV := build/venv
KLAYOUT ?= klayout
DESIGN := designs/bgr.toml
GDS := build/gds/bgr_cell.gds
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all install netlist check-netlist layout check-layout signoff test clean

all: install netlist layout check-layout signoff

# PYTHON ENVIRONMENT
install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# VIEWS FROM THE DESIGN POINT
netlist: install
	$(VENV)/bin/pavrefsizer netlist --design $(DESIGN) --out cells

check-netlist: netlist
	$(VENV)/bin/pavrefsizer check netlist --cells cells

layout: $(GDS)

$(GDS): layout/bgr_cell.py $(DESIGN)
	$(KLAYOUT) -zz -r layout/bgr_cell.py -rd design=$(DESIGN) -rd out=$@

check-layout: $(GDS)
	$(KLAYOUT) -zz -r layout/array_check.py -rd gds=$(GDS) -rd design=$(DESIGN)

# SIGN-OFF
signoff: netlist layout
	signoff run signoff/bgr.toml

test: install
	$(VENV)/bin/pytest -q tests

clean:
	rm -rf build/gds build/signoff
