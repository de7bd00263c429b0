# cocotb tests of the Ditmo logic, Icarus Verilog, cocotb 2.x.
#   make -C tb          build, run, write build/tb/results.xml (JUnit), print "N passed, N failed";
#                       exits non-zero if a test fails, the simulation fails or no results appear.
#   make -C tb clean    remove build/tb
# Build products go under build/tb (not committed).

TOPDIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD  := $(TOPDIR)/build/tb
PYTHON ?= python3

SIM                 ?= icarus
TOPLEVEL_LANG       ?= verilog
VERILOG_SOURCES     := $(TOPDIR)/rtl/ditmo_track.sv
COCOTB_TOPLEVEL     := ditmo_track
COCOTB_TEST_MODULES := test_track
SIM_BUILD           := $(BUILD)/sim_build
COCOTB_RESULTS_FILE := $(BUILD)/results.xml
export PYTHONPATH   := $(TOPDIR)/tb$(if $(PYTHONPATH),:$(PYTHONPATH))
export PYTHONDONTWRITEBYTECODE := 1

# Counts the JUnit file's test cases; a missing or empty file counts as one failure.
define SUMMARY
import sys, xml.etree.ElementTree as ET
try:
    cases = list(ET.parse(sys.argv[1]).getroot().iter("testcase"))
except (OSError, ET.ParseError) as e:
    print(f"no readable results: {e}", file=sys.stderr); cases = None
if not cases:
    print("0 passed, 1 failed"); sys.exit(1)
failed = sum(1 for c in cases if c.find("failure") is not None or c.find("error") is not None)
skipped = sum(1 for c in cases if c.find("skipped") is not None)
print(f"{len(cases) - failed - skipped} passed, {failed} failed")
sys.exit(1 if failed else 0)
endef
export SUMMARY

.DEFAULT_GOAL := test
.PHONY: test
test:
	@mkdir -p $(BUILD)
	@rc=0; $(MAKE) --no-print-directory sim || rc=$$?; \
	$(PYTHON) -c "$$SUMMARY" $(COCOTB_RESULTS_FILE) || rc=1; \
	exit $$rc

include $(shell $(PYTHON) -m cocotb_tools.config --makefiles)/Makefile.sim
