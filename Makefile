PYTHON ?= python3
CONFIG := signoff/var_bank.toml
CORNER ?= tt

.PHONY: all netlists test check signoff sim-% clean

all: netlists

netlists:
	$(PYTHON) circuits/generate.py
	$(PYTHON) benches/generate.py

test: netlists
	$(PYTHON) -m pytest -q tests

# the typical whole-macro runs, one at a time for memory
check: netlists
	signoff sim $(CONFIG) macro_rw macro_words --corner tt -j 1

signoff: netlists
	signoff run $(CONFIG)

sim-%: netlists
	signoff sim $(CONFIG) $* --corner $(CORNER)

clean:
	rm -rf build
