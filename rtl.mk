IVERILOG ?= iverilog -g2012
VVP ?= vvp

CELL_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: ctrl ctrl-test ctrl-gates ctrl-gates-test

ctrl: build/tsen_ctrl.vvp

build/tsen_ctrl.vvp: rtl/tsen_ctrl.sv
	@mkdir -p build
	$(IVERILOG) -o $@ $<

build/tsen_ctrl_tb.vvp: rtl/tsen_ctrl.sv tests/ctrl/tsen_ctrl_tb.sv
	@mkdir -p build
	$(IVERILOG) -o $@ $^

ctrl-test: build/tsen_ctrl_tb.vvp
	$(VVP) -n $<

ctrl-gates: build/tsen_ctrl_gates.spice

build/tsen_ctrl_gates.spice build/tsen_ctrl_cells.spice build/tsen_ctrl_gates.v &: rtl/tsen_ctrl.sv scripts/ctrl_gates.tcl
	tclsh scripts/ctrl_gates.tcl

# the same testbench on the synthesised netlist, with the kit's functional cell models
build/tsen_ctrl_gates_tb.vvp: build/tsen_ctrl_gates.v tests/ctrl/tsen_ctrl_tb.sv
	$(IVERILOG) -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v $^

ctrl-gates-test: build/tsen_ctrl_gates_tb.vvp
	$(VVP) -n $<
