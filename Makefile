# Layouts and netlists are built from source; only the small views are committed.

PYTHON ?= python3
HASMIR ?= $(PYTHON) -m hasmir.cli
CELL ?= prims
SOURCES := $(shell find hasmir -name '*.py') pyproject.toml

PRIM_CELLS := hbt_pair_e4_abba_ptap hbt_pair_e4_abba_nwell hbt_pair_e4_abba_nwell_d1 ring_ptap_10x10 ring_nwell_10x10 \
	mirror_hvn_1_2_2_cc_d1 mirror_hvp_1_2_2_cc_d1 resistor_rppd_1_1_s8_d1 sign_switch \
	cmim_array_u16_spiral
PRIM_GDS := $(PRIM_CELLS:%=build/prims/%.gds)
# A lone ring holds no device, so the centroid check has nothing to compare there.
MATCHED_CELLS := $(filter-out ring_%,$(PRIM_CELLS))
CELL_SPICE := build/cells/frcnn_state.spice build/cells/frcnn_cell.spice build/cells/frcnn_bias.spice

.PHONY: all prims cells frcnn_cell decks views cell-views centroid rings signoff test clean

all: prims cells

prims: $(PRIM_GDS)

cells: $(CELL_SPICE)

# signoff's configuration for the cell is named after the cell; it holds the cell and its state node
frcnn_cell: cells

build/cells/frcnn_state.spice: $(SOURCES)
	$(HASMIR) cell state-node -o $@

build/cells/frcnn_cell.spice: $(SOURCES)
	$(HASMIR) cell frcnn --weights 3x3 -o build/cells/frcnn_cell

build/cells/frcnn_bias.spice: $(SOURCES)
	$(HASMIR) cell bias -o build/cells/frcnn_bias

decks: benches/clamp_decks.py benches/stack_decks.py benches/weight_decks.py benches/tau_supply_decks.py \
	benches/bound_decks.py benches/bias_decks.py
	$(PYTHON) benches/clamp_decks.py
	$(PYTHON) benches/stack_decks.py
	$(PYTHON) benches/weight_decks.py
	$(PYTHON) benches/tau_supply_decks.py
	$(PYTHON) benches/bound_decks.py
	$(PYTHON) benches/bias_decks.py

build/prims/hbt_pair_e4_abba_ptap.gds: $(SOURCES)
	$(HASMIR) prim hbt-pair --emitters 4 --pattern ABBA --ring ptap -o $@

build/prims/hbt_pair_e4_abba_nwell.gds: $(SOURCES)
	$(HASMIR) prim hbt-pair --emitters 4 --pattern ABBA --ring nwell -o $@

build/prims/hbt_pair_e4_abba_nwell_d1.gds: $(SOURCES)
	$(HASMIR) prim hbt-pair --emitters 4 --pattern ABBA --ring nwell --dummies 1 -o $@

build/prims/mirror_hvn_1_2_2_cc_d1.gds: $(SOURCES)
	$(HASMIR) prim mirror --dev sg13_hv_nmos --ratio 1:2:2 --centroid --dummies 1 -o $@

build/prims/mirror_hvp_1_2_2_cc_d1.gds: $(SOURCES)
	$(HASMIR) prim mirror --dev sg13_hv_pmos --ratio 1:2:2 --centroid --dummies 1 -o $@

build/prims/resistor_rppd_1_1_s8_d1.gds: $(SOURCES)
	$(HASMIR) prim resistor --dev rppd --ratio 1:1 --segments 8 -o $@

build/prims/cmim_array_u16_spiral.gds: $(SOURCES)
	$(HASMIR) prim cmim-array --units 16 --pattern spiral -o $@

build/prims/sign_switch.gds: $(SOURCES)
	$(HASMIR) prim sign-switch -o $@

build/prims/ring_%_10x10.gds: $(SOURCES)
	$(HASMIR) prim ring --type $* --around 10 10 -o $@

# The committed SPICE and LEF views are copies of the built ones; signoff's rebuilt check compares them.
# The cell configuration reads the committed schematics, so a fault on the cell copies its build there.
cell-views: cells
	mkdir -p views/cells
	cp $(CELL_SPICE) views/cells/

views: prims cells
	mkdir -p views/prims views/cells
	cp $(PRIM_GDS:.gds=.spice) $(PRIM_GDS:.gds=.lef) views/prims/
	cp $(CELL_SPICE) views/cells/

centroid: prims
	@status=0; for cell in $(MATCHED_CELLS); do \
		echo "== $$cell"; $(HASMIR) check centroid build/prims/$$cell.gds || status=1; \
	done; exit $$status

rings: prims
	@status=0; for cell in $(PRIM_CELLS); do \
		echo "== $$cell"; $(HASMIR) check ring build/prims/$$cell.gds build/prims/$$cell.spice || status=1; \
	done; exit $$status

signoff: $(CELL)
	signoff run signoff/$(CELL).toml

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
