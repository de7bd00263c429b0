# cocotb tests of the Ditmo logic, Icarus Verilog, cocotb 2.x.
#   make -C tb          build and run every bench below, write build/tb/results_BENCH.xml each
#                       and build/tb/results.xml (JUnit, all of them), print "N passed, N failed";
#                       exits non-zero if a test fails, a simulation fails or results are missing.
#   make -C tb clean    remove build/tb
# Benches (TB=NAME runs one: make -C tb sim TB=ampcal):
#   track         rtl/ditmo_track.sv, test_track.py, default parameters
#   ampcal        rtl/ditmo_ampcal.sv, test_ampcal.py, default parameters, 62.5 MHz clock
#   ampcal_short  the same tests on the short-timing build that the transistor decks load
#                 (benches/cosim/ampcal_short.mk), at the decks' 250 MHz clock
#   track_skip    rtl/ditmo_track_skip.sv, test_track_skip.py, default parameters
#   ctrl          rtl/ditmo_ctrl.sv and its modules, test_ctrl.py, default (real) timing, the
#                 loops closed around model/edge.py (fit: DITMO_FIT, figures: DITMO_RESULTS)
#   ctrl_short    the same build with the short tracking timing of benches/cosim/ctrl_short.mk
#                 (the transistor loop's tracking run), test_ctrl_short.py
# Build products go under build/tb (not committed).

TOPDIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD  := $(TOPDIR)/build/tb
PYTHON ?= python3
BENCHES := track ampcal ampcal_short track_skip ctrl ctrl_short

include $(TOPDIR)/benches/cosim/ampcal_short.mk
include $(TOPDIR)/benches/cosim/ctrl_short.mk

TB ?= track
SIM                 ?= icarus
TOPLEVEL_LANG       ?= verilog
ifeq ($(TB),track)
  VERILOG_SOURCES     := $(TOPDIR)/rtl/ditmo_track.sv
  COCOTB_TOPLEVEL     := ditmo_track
  COCOTB_TEST_MODULES := test_track
else ifeq ($(TB),ampcal)
  VERILOG_SOURCES     := $(TOPDIR)/rtl/ditmo_ampcal.sv
  COCOTB_TOPLEVEL     := ditmo_ampcal
  COCOTB_TEST_MODULES := test_ampcal
  export AMPCAL_T_CLK_NS := 16
else ifeq ($(TB),ampcal_short)
  VERILOG_SOURCES     := $(TOPDIR)/rtl/ditmo_ampcal.sv
  COCOTB_TOPLEVEL     := ditmo_ampcal
  COCOTB_TEST_MODULES := test_ampcal
  COMPILE_ARGS        += $(AMPCAL_SHORT)
  CUSTOM_COMPILE_DEPS := $(TOPDIR)/benches/cosim/ampcal_short.mk
  export AMPCAL_T_CLK_NS := $(AMPCAL_SHORT_T_CLK_NS)
else ifeq ($(TB),track_skip)
  VERILOG_SOURCES     := $(TOPDIR)/rtl/ditmo_track_skip.sv
  COCOTB_TOPLEVEL     := ditmo_track_skip
  COCOTB_TEST_MODULES := test_track_skip
else ifeq ($(TB),ctrl)
  CTRL_MODULES        := sync count acq dtc_search track_skip ampcal seq ctrl
  VERILOG_SOURCES     := $(TOPDIR)/rtl/ditmo_pkg.sv $(CTRL_MODULES:%=$(TOPDIR)/rtl/ditmo_%.sv)
  COCOTB_TOPLEVEL     := ditmo_ctrl
  COCOTB_TEST_MODULES := test_ctrl
  CUSTOM_SIM_DEPS     := $(TOPDIR)/tb/ditmo_env.py $(TOPDIR)/model/edge.py
else ifeq ($(TB),ctrl_short)
  CTRL_MODULES        := sync count acq dtc_search track_skip ampcal seq ctrl
  VERILOG_SOURCES     := $(TOPDIR)/rtl/ditmo_pkg.sv $(CTRL_MODULES:%=$(TOPDIR)/rtl/ditmo_%.sv)
  COCOTB_TOPLEVEL     := ditmo_ctrl
  COCOTB_TEST_MODULES := test_ctrl_short
  COMPILE_ARGS        += $(CTRL_SHORT)
  CUSTOM_COMPILE_DEPS := $(TOPDIR)/benches/cosim/ctrl_short.mk
  CUSTOM_SIM_DEPS     := $(TOPDIR)/tb/ditmo_env.py $(TOPDIR)/model/edge.py $(TOPDIR)/tb/test_ctrl.py
else
  $(error unknown TB=$(TB); one of: $(BENCHES))
endif
SIM_BUILD           := $(BUILD)/sim_build_$(TB)
COCOTB_RESULTS_FILE := $(BUILD)/results_$(TB).xml
export COCOTB_RANDOM_SEED := 20261221
export PYTHONPATH   := $(TOPDIR)/tb$(if $(PYTHONPATH),:$(PYTHONPATH))
export PYTHONDONTWRITEBYTECODE := 1

# Merges the benches' JUnit files into the first argument and counts its test cases. A missing,
# unreadable or empty file enters as one test case in error, so it counts as a failure.
define SUMMARY
import sys, xml.etree.ElementTree as ET
out, parts = sys.argv[1], sys.argv[2:]
merged = ET.Element("testsuites", name="ditmo logic")
for part in parts:
    try:
        suites = list(ET.parse(part).getroot().iter("testsuite"))
        if not any(s.iter("testcase") for s in suites):
            raise ValueError("no test case")
    except (OSError, ET.ParseError, ValueError) as e:
        print(f"no readable results in {part}: {e}", file=sys.stderr)
        suite = ET.SubElement(merged, "testsuite", name=part)
        case = ET.SubElement(suite, "testcase", name="results", classname=part)
        ET.SubElement(case, "error", message=f"no readable results: {e}")
        continue
    bench = part.rsplit("/", 1)[-1].removeprefix("results_").removesuffix(".xml")
    for suite in suites:
        suite.set("name", bench)
        for case in suite.iter("testcase"):
            case.set("classname", f"{bench}.{case.get('classname', '')}")
    merged.extend(suites)
ET.ElementTree(merged).write(out, encoding="unicode")
cases = list(merged.iter("testcase"))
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
	@rm -f $(BUILD)/results.xml $(foreach b,$(BENCHES),$(BUILD)/results_$(b).xml)
	@rc=0; for b in $(BENCHES); do \
	  $(MAKE) --no-print-directory sim TB=$$b || rc=$$?; \
	done; \
	$(PYTHON) -c "$$SUMMARY" $(BUILD)/results.xml \
	  $(foreach b,$(BENCHES),$(BUILD)/results_$(b).xml) || rc=1; \
	exit $$rc

include $(shell $(PYTHON) -m cocotb_tools.config --makefiles)/Makefile.sim

clean::
	@$(RM) -r $(BUILD)
