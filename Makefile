# mainboost

PYTHON ?= /usr/bin/python3
export TMPDIR ?= /tmp

CODE ?= 8
VEP ?= 80m
RELEC ?= 1meg
L ?= 47u

.PHONY: all search cosim tables typ test unit logic-sim signoff corners core model logic datasheet clean

all: search cosim

# generated netlist of the search logic, committed
search:
	$(PYTHON) scripts/gen_search.py

# the search logic as the whole-converter benches run it, through d_cosim
# (zcs_search_preset63 starts the zcs bench from code 63)
cosim: build/cosim/zcs_search_cosim build/cosim/zcs_search_preset63

build/cosim/zcs_search_cosim: rtl/zcs_search.sv benches/zcs_search_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -s zcs_search_cosim -o $@ benches/zcs_search_cosim.sv rtl/zcs_search.sv

build/cosim/zcs_search_preset63: rtl/zcs_search.sv benches/zcs_search_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -DPRESET=63 -s zcs_search_cosim -o $@ benches/zcs_search_cosim.sv rtl/zcs_search.sv

tables:
	$(PYTHON) scripts/tables.py

typ:
	@$(PYTHON) scripts/typ.py --check --code '$(CODE)' --vep '$(VEP)' --relec '$(RELEC)' --inductor '$(L)'
	@$(MAKE) --no-print-directory cosim
	$(PYTHON) scripts/typ.py --code '$(CODE)' --vep '$(VEP)' --relec '$(RELEC)' --inductor '$(L)'

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

logic-sim:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb.vvp rtl/zcs_search.sv rtl/tb_zcs_search.sv
	vvp -n build/logic/tb.vvp

signoff:
	signoff run signoff/mainboost.toml

test: search cosim unit logic-sim
	git diff --exit-code -- cells/mb_search.sp
	signoff run signoff/mainboost.toml
	@echo "pending (signoff/pending):"
	@cat signoff/pending

# every bench at each corner and the samples, then the block benches at crossed corners,
# into doc/corners.md
corners: cosim
	$(PYTHON) scripts/corners.py

core model logic datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
