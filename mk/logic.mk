# Logic: the readout controller for ngspice's d_cosim, and its Icarus bench.
# Included by the project's Makefile; paths are relative to the project root.
#
#   make rtl-cosim   compiles rtl/readout.sv for d_cosim into build/rtl/readout.vvp
#                    (Icarus, top module "readout").  A deck finds it as
#                    "$ROOT/build/rtl/readout.vvp": benches/lib/readout_cosim.sp
#                    names it in sim_args, and signoff puts the project's root
#                    in $ROOT for every deck it runs in its own folder.
#   make logic-test  self-checking bench tests/logic/tb_readout.sv; prints
#                    "failures = N" and "unknown_after_reset = N" and fails
#                    unless both are 0.

IVERILOG ?= iverilog
VVP      ?= vvp
LOGIC_BUILD := build/rtl

.PHONY: rtl-cosim logic-test

rtl-cosim: $(LOGIC_BUILD)/readout.vvp

$(LOGIC_BUILD)/readout.vvp: rtl/readout.sv
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -s readout -o $@ $<

$(LOGIC_BUILD)/tb_readout.vvp: rtl/readout.sv tests/logic/tb_readout.sv
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -s tb_readout -o $@ $^

logic-test: $(LOGIC_BUILD)/tb_readout.vvp
	$(VVP) -n $< | tee $(LOGIC_BUILD)/tb_readout.log
	@grep -q '^failures = 0$$' $(LOGIC_BUILD)/tb_readout.log
	@grep -q '^unknown_after_reset = 0$$' $(LOGIC_BUILD)/tb_readout.log
