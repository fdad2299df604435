# mk/logic.mk: the conversion control logic (included by the project's Makefile).
#   make cosim        Icarus build of the d_cosim wrapper, build/logic/ossrac_cosim.vvp, which the
#                     co-simulated decks load as d_cosim sim_args (simulation="ivlng")
#   make logic-bench  the self-checking bench and the reset test (prints failures, unknown_outputs)

LOGIC_RTL := rtl/ossrac_ctrl.sv
COSIM_VVP := build/logic/ossrac_cosim.vvp

.PHONY: cosim logic-bench

cosim: $(COSIM_VVP)

$(COSIM_VVP): rtl/ossrac_cosim.sv $(LOGIC_RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s ossrac_cosim -o $@ rtl/ossrac_cosim.sv $(LOGIC_RTL)

logic-bench:
	bash scripts/logic_bench.sh
