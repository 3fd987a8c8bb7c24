# mainboost

PYTHON ?= /usr/bin/python3
export TMPDIR ?= /tmp

CODE ?= 8
VEP ?= 80m
RELEC ?= 1meg
L ?= 47u

.PHONY: all search tables typ test unit logic-sim signoff corners core model logic datasheet clean

all: search

# generated netlist of the search logic, committed
search:
	$(PYTHON) scripts/gen_search.py

tables:
	$(PYTHON) scripts/tables.py

typ:
	$(PYTHON) scripts/typ.py --code '$(CODE)' --vep '$(VEP)' --relec '$(RELEC)' --inductor '$(L)'

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

logic-sim:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb.vvp rtl/zcs_search.sv rtl/tb_zcs_search.sv
	vvp -n build/logic/tb.vvp

signoff:
	signoff run signoff/mainboost.toml

test: search unit logic-sim
	git diff --exit-code -- cells/mb_search.sp
	signoff run signoff/mainboost.toml
	@echo "pending (signoff/pending):"
	@cat signoff/pending

corners core model logic datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
