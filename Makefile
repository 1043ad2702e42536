PYTHON ?= python3
CONFIG := signoff/var_bank.toml
CORNER ?= tt

.PHONY: all netlists layout test verilog-test check signoff sim-% bist-flow yield-curves clean

all: netlists

netlists:
	$(PYTHON) circuits/generate.py
	$(PYTHON) benches/generate.py

layout: build/column.gds

build/column.mag: build/column.gds

build/column.gds: layout/column.tcl layout/draw.tcl
	mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/column.tcl

test: netlists
	$(PYTHON) -m pytest -q tests

verilog-test:
	mkdir -p build/verilog
	iverilog -g2012 -Wall -s tb_var_bank -o build/verilog/tb_var_bank.vvp verilog/var_bank.v tests/verilog/tb_var_bank.sv
	vvp -n build/verilog/tb_var_bank.vvp

# the typical whole-macro runs, one at a time for memory
check: netlists
	signoff sim $(CONFIG) macro_rw macro_words --corner tt -j 1

signoff: netlists
	signoff run $(CONFIG)

sim-%: netlists
	signoff sim $(CONFIG) $* --corner $(CORNER)

# the self-test through the stock OpenROAD flow, into build/flow
bist-flow:
	$(MAKE) -f flow/Makefile

# the yield model with mismatch at every corner, two samples each, for the datasheet's curves;
# CI runs the samples at ss_cold only
YIELD_CORNERS := tt ss_cold ff_hot fs_cold sf_hot
yield-curves: netlists layout
	for corner in $(YIELD_CORNERS); do \
		signoff sim $(CONFIG) yield_model --corner $$corner --samples 2 --out build/ym_$$corner || exit 1; \
	done

clean:
	rm -rf build
