# mainboost

PYTHON ?= /usr/bin/python3
export TMPDIR ?= /tmp

CODE ?= 8
VEP ?= 80m
RELEC ?= 1meg
L ?= 47u

.PHONY: all search xlogic tables typ test unit logic-sim signoff corners core core-layout core-netlists model logic datasheet clean

all: search xlogic

# generated netlist of the search logic, committed
search:
	$(PYTHON) scripts/gen_search.py

# the search logic as the whole-converter benches run it: its RTL synthesised to XSPICE gates
xlogic: build/xspice/zcs_search.cir

build/xspice/zcs_search.cir: rtl/zcs_search.sv scripts/gen_xspice.py
	$(PYTHON) scripts/gen_xspice.py

tables:
	$(PYTHON) scripts/tables.py

typ:
	@$(PYTHON) scripts/typ.py --check --code '$(CODE)' --vep '$(VEP)' --relec '$(RELEC)' --inductor '$(L)'
	@$(MAKE) --no-print-directory xlogic core-netlists
	$(PYTHON) scripts/typ.py --code '$(CODE)' --vep '$(VEP)' --relec '$(RELEC)' --inductor '$(L)'

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

logic-sim:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb.vvp rtl/zcs_search.sv rtl/tb_zcs_search.sv
	vvp -n build/logic/tb.vvp

signoff:
	signoff run signoff/mainboost.toml

test: search xlogic unit logic-sim core
	git diff --exit-code -- cells/mb_search.sp
	signoff run signoff/mainboost.toml
	@echo "pending (signoff/pending):"
	@cat signoff/pending

# drawn core: layout, DRC, LVS, extraction and each block's row on the extracted netlist
# (the script needs the klayout module and gdstk)
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CORE_BLOCKS = mb_lshift mb_doubler mb_highside
# e.g. SIGNOFF_FLAGS="-j 2" to share the machine
SIGNOFF_FLAGS ?=

# every block is signed off even after one fails, and make stops after the last
core: core-netlists
	status=0; for block in $(CORE_BLOCKS); do signoff run $(SIGNOFF_FLAGS) signoff/$$block.toml || status=1; done; exit $$status

# the extracted netlists that the whole-design benches simulate: Magic's, with the parallel
# fingers of each device merged
core-netlists: core-layout
	mkdir -p build/merged
	for block in $(CORE_BLOCKS); do \
	  signoff extract signoff/$$block.toml $$block || exit 1; \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$block.spice build/merged/$$block.spice || exit 1; \
	done

# the faults planted in the block configurations redraw through this target
core-layout:
	$(LAYOUT_PYTHON) layout/core.py $(CORE_BLOCKS)

# every bench at each corner and the samples, then the block benches at crossed corners,
# into doc/corners.md
corners: xlogic core-netlists
	$(PYTHON) scripts/corners.py

# the search logic: its RTL bench, its reset test and the kit's OpenROAD flow (routed in build/flow)
logic: logic-sim
	iverilog -g2012 -o build/logic/reset.vvp rtl/zcs_search.sv rtl/tb_zcs_reset.sv
	vvp -n build/logic/reset.vvp
	$(PYTHON) scripts/flow.py

model datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
