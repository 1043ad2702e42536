FLOW_HOME ?= /opt/orfs/flow
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
WORK ?= $(PROJECT_DIR)/build/flow
NUM_CORES ?= 2

.PHONY: all clean

# run from the work folder, because the final report writes scratch files into the current one
all:
	mkdir -p $(WORK)
	cd $(WORK) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(PROJECT_DIR)/flow/config.mk WORK_HOME=$(WORK) \
		NUM_CORES=$(NUM_CORES) finish

clean:
	rm -rf $(WORK)
