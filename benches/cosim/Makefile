# Builds what ngspice's d_cosim needs to run ditmo_track in Icarus, and runs the smoke deck.
#   make -C benches/cosim          build/cosim/ditmo_track.vvp (compiled RTL, loaded by ivlng)
#   make -C benches/cosim smoke    and run track_smoke.sp in build/cosim/smoke (ngspice, no -b)
#   make -C benches/cosim clean    remove build/cosim
# The RTL carries no `timescale; timescale.f gives it 1 ps / 1 ps here (the Icarus shim of
# d_cosim counts time in the simulation precision). Build products go under build/cosim.

TOPDIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
HERE   := $(TOPDIR)/benches/cosim
BUILD  := $(TOPDIR)/build/cosim
RTL    := $(TOPDIR)/rtl/ditmo_track.sv
VVP    := $(BUILD)/ditmo_track.vvp

.PHONY: all smoke clean
all: $(VVP)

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

clean:
	rm -rf $(BUILD)
