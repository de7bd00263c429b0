# Builds what ngspice's d_cosim needs to run the logic in Icarus, and runs the smoke decks.
#   make -C benches/cosim               build/cosim/ditmo_track.vvp and ditmo_ampcal.vvp
#                                       (compiled RTL, loaded by ivlng)
#   make -C benches/cosim smoke         and run track_smoke.sp in build/cosim/smoke (ngspice, no -b)
#   make -C benches/cosim smoke-ampcal  and run ampcal_smoke.sp in build/cosim/smoke_ampcal
#   make -C benches/cosim ctrl-short    build/cosim/ditmo_ctrl_short.vvp: ditmo_ctrl with the short
#                                       tracking timing of ctrl_short.mk (no deck runs it yet)
#   make -C benches/cosim clean         remove build/cosim
# ditmo_ampcal is built with the short timing of ampcal_short.mk (compiled in with -P: d_cosim
# cannot pass parameters); the decks clock it at 250 MHz.
# The RTL carries no `timescale; timescale.f gives it 1 ps / 1 ps here (the Icarus shim of
# d_cosim counts time in the simulation precision). Build products go under build/cosim.

TOPDIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
HERE   := $(TOPDIR)/benches/cosim
BUILD  := $(TOPDIR)/build/cosim
RTL    := $(TOPDIR)/rtl/ditmo_track.sv
VVP    := $(BUILD)/ditmo_track.vvp
AMPCAL_RTL := $(TOPDIR)/rtl/ditmo_ampcal.sv
AMPCAL_VVP := $(BUILD)/ditmo_ampcal.vvp

CTRL_RTL   := $(addprefix $(TOPDIR)/rtl/,ditmo_pkg.sv ditmo_sync.sv ditmo_count.sv ditmo_acq.sv \
              ditmo_dtc_search.sv ditmo_track_skip.sv ditmo_ampcal.sv ditmo_seq.sv ditmo_ctrl.sv)
CTRL_VVP   := $(BUILD)/ditmo_ctrl_short.vvp

include $(HERE)/ampcal_short.mk
include $(HERE)/ctrl_short.mk

.PHONY: all smoke smoke-ampcal ctrl-short clean
all: $(VVP) $(AMPCAL_VVP)

$(VVP): $(RTL) $(HERE)/timescale.f
	@mkdir -p $(BUILD)
	iverilog -g2012 -f $(HERE)/timescale.f -s ditmo_track -o $@ $(RTL)

# One run folder: the deck reads ditmo_track.vvp from the folder it runs in.
smoke: $(VVP)
	@rm -rf $(BUILD)/smoke && mkdir -p $(BUILD)/smoke
	cp $(VVP) $(BUILD)/smoke/
	cd $(BUILD)/smoke && ngspice $(HERE)/track_smoke.sp < /dev/null > smoke.log 2>&1; \
	rc=$$?; grep -E '^[a-z_0-9]+ = |^SMOKE' smoke.log; \
	grep -q '^SMOKE PASS' smoke.log && [ $$rc -eq 0 ]

$(AMPCAL_VVP): $(AMPCAL_RTL) $(HERE)/timescale.f $(HERE)/ampcal_short.mk
	@mkdir -p $(BUILD)
	iverilog -g2012 -f $(HERE)/timescale.f $(AMPCAL_SHORT) -s ditmo_ampcal -o $@ $(AMPCAL_RTL)

# One run folder: the deck reads ditmo_ampcal.vvp from the folder it runs in.
smoke-ampcal: $(AMPCAL_VVP)
	@rm -rf $(BUILD)/smoke_ampcal && mkdir -p $(BUILD)/smoke_ampcal
	cp $(AMPCAL_VVP) $(BUILD)/smoke_ampcal/
	cd $(BUILD)/smoke_ampcal && ngspice $(HERE)/ampcal_smoke.sp < /dev/null > smoke.log 2>&1; \
	rc=$$?; grep -E '^[a-z_0-9]+ = |^SMOKE' smoke.log; \
	grep -q '^SMOKE PASS' smoke.log && [ $$rc -eq 0 ]

ctrl-short: $(CTRL_VVP)

$(CTRL_VVP): $(CTRL_RTL) $(HERE)/timescale.f $(HERE)/ctrl_short.mk
	@mkdir -p $(BUILD)
	iverilog -g2012 -f $(HERE)/timescale.f $(CTRL_SHORT) -s ditmo_ctrl -o $@ $(CTRL_RTL)

clean:
	rm -rf $(BUILD)
