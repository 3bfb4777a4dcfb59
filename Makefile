# Imsub build

PYTHON ?= python3
VENV = .venv
VENV_PYTHON = $(VENV)/bin/python
STAGE = $(PYTHON) tools/stage.py
PENDING = signoff/pending

# routed block
SLICES = tap_1 tap_cfg_1 cfg_latch_1 mux2_tg fill_2 fill_3 fill_4
KIT = $(PDK_ROOT)/sky130A
TECH_LEF = $(KIT)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
LAYER_MAP = $(KIT)/libs.tech/klayout/tech/sky130A.map
LAYER_PROPS = $(KIT)/libs.tech/klayout/tech/sky130A.lyp
BLOCK_NETLIST = block/column.v
BLOCK_LEFS = build/lef/slice_site.lef $(SLICES:%=build/lef/%.lef)
BLOCK_OUT = build/block
BLOCK_THREADS = 2
BLOCK_SEED = 1
BLOCK_CORE_SITES = 81
BLOCK_COLUMN_SITE = 20
BLOCK_MARGIN = 2.72

# gate-level simulation of the routed block
GATESIM_OUT = build/gatesim
GATESIM_LIB = lib/imsub__tt_027C_1v80.lib
GATESIM_RCX = $(KIT)/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre
GATESIM_MODELS = $(SLICES:%=verilog/%.v)
GATESIM_FUNCTION = block/column_function.v
GATESIM_SDF = $(GATESIM_OUT)/column.sdf

# characterisation
CHAR_CELLS = cfg_latch_1 mux2_tg
CHAR_JOBS = $(shell nproc)

.PHONY: all gds lib block gatesim imsub views test signoff bench pending check clean

all: gds lib block imsub views

# Imsub
IMSUB = $(VENV)/bin/imsub
TILE_NETS = cells/tile12/nets.toml
TILE_SLICES = tap_1 tap_cfg_1 cfg_latch_1 mux2_tg fill_3
BLOCK_NETS = block/nets.toml
IMSUB_CHECKS = wells,grounds,grid,abutment
KIT_CELLS = dlxtp_1 mux2_1 mux4_1

# Create the venv and install the package in editable form, so that the imsub
# command follows the tree. A plain install would also write setuptools' own
# build/lib into the project's build folder.
$(VENV)/done: pyproject.toml
	test -x $(VENV_PYTHON) || $(PYTHON) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV_PYTHON) -m pip install --quiet -e . pytest
	touch $@

# draw every slice, tile the arrays from the built slices, and check their implants
gds: $(VENV)/done
	$(STAGE) gds -- $(VENV_PYTHON) -m gen.build --out build
	$(STAGE) tile -- $(VENV_PYTHON) -m gen.tile --out build
	$(STAGE) implants -- $(VENV_PYTHON) -m tools.implants $(SLICES:%=build/gds/%.gds) \
		build/gds/tile12.gds

# characterise the slices on the netlists that signoff extracts
lib: gds
	@if [ -z "$(PDK_ROOT)" ]; then echo "lib: PDK_ROOT is not set" >&2; exit 1; fi
	$(STAGE) extract -- signoff extract signoff/imsub.toml $(CHAR_CELLS)
	$(STAGE) lib -- $(VENV_PYTHON) -m char --netlists build/extracted --lef build/lef \
		--out build/char --lib build/lib --verilog build/verilog --jobs $(CHAR_JOBS)

# place and route the block, then merge its GDS, check its implants and draw it
block: gds
	@if [ -z "$(PDK_ROOT)" ]; then echo "block: PDK_ROOT is not set" >&2; exit 1; fi
	mkdir -p $(BLOCK_OUT)
	BLOCK_TECH_LEF=$(TECH_LEF) BLOCK_LEFS="$(BLOCK_LEFS)" BLOCK_NETLIST=$(BLOCK_NETLIST) \
		BLOCK_OUT=$(BLOCK_OUT) BLOCK_THREADS=$(BLOCK_THREADS) BLOCK_SEED=$(BLOCK_SEED) \
		BLOCK_CORE_SITES=$(BLOCK_CORE_SITES) BLOCK_COLUMN_SITE=$(BLOCK_COLUMN_SITE) \
		BLOCK_MARGIN=$(BLOCK_MARGIN) \
		$(STAGE) block -- openroad -no_init -no_splash -exit -log $(BLOCK_OUT)/flow.log block/flow.tcl
	$(STAGE) merge -- $(VENV_PYTHON) block/merge.py --def $(BLOCK_OUT)/column.def \
		--lef $(TECH_LEF) $(BLOCK_LEFS) --gds $(SLICES:%=build/gds/%.gds) --map $(LAYER_MAP) \
		--out $(BLOCK_OUT)/column.gds
	$(STAGE) implants-block -- $(VENV_PYTHON) -m tools.implants $(BLOCK_OUT)/column.gds
	$(STAGE) picture -- klayout -zz -r block/picture.py -rd gds=$(BLOCK_OUT)/column.gds \
		-rd lyp=$(LAYER_PROPS) -rd png=$(BLOCK_OUT)/column.png

# simulate the routed block at gate level, at zero delay and with its SDF
gatesim: $(VENV)/done
	@if [ -z "$(PDK_ROOT)" ]; then echo "gatesim: PDK_ROOT is not set" >&2; exit 1; fi
	mkdir -p $(GATESIM_OUT)
	GATESIM_ODB=$(BLOCK_OUT)/column.odb GATESIM_LIB=$(GATESIM_LIB) GATESIM_RCX=$(GATESIM_RCX) \
		GATESIM_OUT=$(GATESIM_OUT) \
		$(STAGE) gatesim-views -- openroad -no_init -no_splash -exit -threads 1 \
		-log $(GATESIM_OUT)/views.log block/gatesim.tcl
	$(STAGE) gatesim-zero -- $(VENV_PYTHON) block/gatesim.py --netlist $(GATESIM_OUT)/column.v \
		--models $(GATESIM_MODELS) --function $(GATESIM_FUNCTION) --out $(GATESIM_OUT)/zero
	$(STAGE) gatesim-sdf -- $(VENV_PYTHON) block/gatesim.py --netlist $(GATESIM_OUT)/column.v \
		--models $(GATESIM_MODELS) --function $(GATESIM_FUNCTION) --sdf $(GATESIM_SDF) \
		--out $(GATESIM_OUT)/sdf

# check the acceptance array and the routed block with Imsub
imsub: block
	$(STAGE) imsub -- $(IMSUB) check build/gds/tile12.gds --nets $(TILE_NETS) \
		$(TILE_SLICES:%=--lef build/lef/%.lef) --lef build/lef/slice_site.lef \
		--checks $(IMSUB_CHECKS) --json build/imsub/tile12.json
	$(STAGE) imsub-block -- $(IMSUB) check $(BLOCK_OUT)/column.gds --nets $(BLOCK_NETS) \
		$(SLICES:%=--lef build/lef/%.lef) --lef build/lef/slice_site.lef \
		--checks $(IMSUB_CHECKS) --json build/imsub/column.json

# run the pins and views checks on every slice and on the kit's cells beside them
views: gds
	$(STAGE) views -- $(VENV_PYTHON) -m tools.views --slices $(SLICES) --kit $(KIT_CELLS) \
		--pending $(PENDING) --out build/views

# run the unit tests
test: $(VENV)/done
	$(STAGE) test -- $(VENV_PYTHON) -m pytest -q

# judge the built library
signoff:
	$(STAGE) signoff -- signoff run signoff/imsub.toml -j $$(nproc)

# time imsub check against signoff LVS on arrays of about 100, 1,000 and 10,000 slices
bench: gds
	$(VENV_PYTHON) -m tools.bench --jobs $$(nproc)

# list open items
pending:
	@if [ -f $(PENDING) ]; then \
		rows=$$(grep -c -v -e '^[[:space:]]*$$' -e '^#' $(PENDING) || true); \
		echo "pending items in $(PENDING): $$rows"; \
		cat $(PENDING); \
	else \
		echo "pending items in $(PENDING): 0 (no file)"; \
	fi

# Run signoff and pending in one shell, so the open items print even when signoff fails.
check:
	$(MAKE) --no-print-directory lib
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory block
	$(MAKE) --no-print-directory gatesim
	$(MAKE) --no-print-directory imsub
	$(MAKE) --no-print-directory views
	status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
		$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
