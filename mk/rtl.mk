# mk/rtl.mk: builds the sequencer for the benches into build/rtl/.
# Included by the top Makefile; also runs alone from the project root:
#   make -f mk/rtl.mk rtl
# build/rtl/tacora_seq_p4.vvp is the Icarus image that ngspice's d_cosim loads
# (simulation="ivlng"): top module tacora_seq_cosim, PERIODS = 4 as the transistor
# benches count, with the product's WAKE and TEST_WAIT. ngspice's ivlng.so and ivlng.vpi
# come with the installed ngspice (its lib/ngspice folder), so nothing else is built here.

IVERILOG      ?= iverilog
RTL_DIR       := rtl
RTL_BUILD     := build/rtl
RTL_SRC       := $(RTL_DIR)/tacora_seq.sv
RTL_COSIM_SRC := $(RTL_SRC) $(RTL_DIR)/tacora_seq_cosim.sv
RTL_PERIODS   := 4

.PHONY: rtl rtl-clean

rtl: $(RTL_BUILD)/tacora_seq_p$(RTL_PERIODS).vvp

$(RTL_BUILD)/tacora_seq_p$(RTL_PERIODS).vvp: $(RTL_COSIM_SRC) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tacora_seq_cosim \
	  -P tacora_seq_cosim.PERIODS=$(RTL_PERIODS) -o $@ $(RTL_COSIM_SRC)

$(RTL_BUILD):
	mkdir -p $@

rtl-clean:
	rm -rf $(RTL_BUILD)
