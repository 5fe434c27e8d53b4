# Configuration register through the stock ORFS flow
FLOW_DIR  := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
WORK_HOME ?= $(abspath $(FLOW_DIR)/../build/flow)

.PHONY: finish clean

finish:
	mkdir -p $(WORK_HOME)
	cd $(WORK_HOME) && $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(FLOW_DIR)config.mk WORK_HOME=$(WORK_HOME) finish

clean:
	rm -rf $(WORK_HOME)/results $(WORK_HOME)/logs $(WORK_HOME)/reports $(WORK_HOME)/objects
