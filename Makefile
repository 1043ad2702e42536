PYTHON ?= python3
CONFIG := signoff/var_bank.toml
CORNER ?= tt

.PHONY: all netlists layout test verilog-test check signoff sim-% bist-flow yield-curves chip-samples model-check clean

all: netlists

netlists:
	$(PYTHON) circuits/generate.py
	$(PYTHON) benches/generate.py

layout: build/column.gds build/sense_delay.gds

build/column.mag: build/column.gds

# magic exits 0 after an error in a script, so a missing GDS is the failure
build/column.gds: layout/column.tcl layout/draw.tcl
	mkdir -p build
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/column.tcl
	test -f $@

build/sense_delay.gds: layout/sense_delay.tcl layout/draw.tcl
	mkdir -p build
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sense_delay.tcl
	test -f $@

# the slice-load tests extract the drawn column, so the layouts come first
test: netlists layout
	$(PYTHON) -m pytest -q tests

verilog-test:
	mkdir -p build/verilog
	iverilog -g2012 -Wall -s tb_var_bank -o build/verilog/tb_var_bank.vvp verilog/var_bank.v tests/verilog/tb_var_bank.sv
	vvp -n build/verilog/tb_var_bank.vvp

# the typical write and read-back of the whole macro, on the drawn layouts
check: netlists layout
	signoff sim $(CONFIG) macro_rw --corner tt --at temp=27

# every configuration reads the drawn column and sense delay from build/
signoff: netlists layout
	signoff run $(CONFIG)

sim-%: netlists layout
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

# chip samples: the whole macro with every device its own mismatch draw, checkerboard and inverse
# at ss_cold at the nominal code and both neighbours, three samples each, about 3 GB a run
CHIP_CODES := 2,3,4
chip-samples: netlists layout
	signoff sim $(CONFIG) chip_rw --corner ss_cold --samples 3 --at code=$(CHIP_CODES) -j 3 --out build/chip_samples

# the yield model against 50 capture samples at ss_cold: margin at its Vmin, wrong reads where it
# predicts 0.1 to 0.5 a read
model-check: netlists layout
	$(PYTHON) benches/model_check.py --out build/model_check

clean:
	rm -rf build
