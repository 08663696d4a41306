SHELL := /bin/bash

.PHONY: setup rtl test netlists convert cubic check signoff clean layout layout-plot

setup:
	@bash scripts/setup.sh

include rtl.mk

rtl: setup ctrl ctrl-gates

test: setup rtl build/tsen_ctrl_tb.vvp build/tsen_ctrl_gates_tb.vvp
	bash tests/run.sh

# the generated netlists typed out again from their scripts
netlists:
	tclsh circuit/tsen_r2.tcl
	tclsh circuit/tsen_cap.tcl

# one conversion at the typical corner and 27 C
convert: setup rtl layout
	set -o pipefail; signoff sim signoff/tsen.toml convert --corner tt --at temp=27 | tee build/convert.log
	@grep -h -E '^(count|reading_c|error_c|cycles) = ' build/signoff/tsen.sim.convert/spec/convert/*/post.log 2>/dev/null || true

# the fixed cubic, fitted again from the typical front-end sweep
cubic: setup layout
	signoff sim signoff/tsen.toml tempsweep --corner tt
	tclsh data/fit_cubic.tcl build/signoff/tsen.sim.tempsweep/spec/tempsweep/tt/counts.txt > data/cubic.txt.new
	mv data/cubic.txt.new data/cubic.txt

# mismatch shares at tt, 27 C, and at -20 and 110 C for their gain and offset, typed into
# doc/mismatch.rst
.PHONY: shares crossings current-discharge convert-avg model-check
SHARES := build/shares/spec/shares/tt_temp
shares: setup layout
	@mkdir -p build
	set -o pipefail; signoff sim signoff/tsen.toml shares --corner tt --at temp=-20,27,110 --out build/shares | tee build/shares.log
	tclsh doc/mismatch.tcl $(SHARES)_27.0/shares.txt build/shares.log $(SHARES)_-20.0/shares.txt $(SHARES)_110.0/shares.txt > build/mismatch.rst
	mv build/mismatch.rst doc/mismatch.rst

# each block's shortest bench at the crossed corners, typed into doc/crossings.rst
crossings: setup ctrl layout
	bash doc/crossings.sh

# the current bench run on into DISCHARGE, 25 us more at gate level
current-discharge: setup rtl layout
	tclsh benches/current_discharge.tcl
	set -o pipefail; signoff sim build/current_discharge.toml current_discharge --corner tt --out build/current_discharge | tee build/current_discharge.log

# an averaged reading of four conversions at the typical corner and 27 C, against the front-end
# ratio of the tempsweep bench
convert-avg: setup rtl layout
	tclsh benches/convert_avg.tcl
	set -o pipefail; signoff sim build/convert_avg.toml convert_avg --corner tt --at temp=27 --out build/convert_avg | tee build/convert_avg.log
	set -o pipefail; signoff sim signoff/tsen.toml tempsweep --corner tt --out build/convert_avg_tempsweep | tee build/convert_avg_tempsweep.log
	tclsh benches/average_check.tcl build/convert_avg/spec/convert_avg/tt_temp_27*/post.log build/convert_avg_tempsweep/spec/tempsweep/tt/counts.txt 27

# the real-number model with the controller, then its tests
model-check: setup build/model/tsen_model.vvp
	tclsh tests/all.tcl model.test

build/model/tsen_model.vvp: model/tsen_model.sv rtl/tsen_ctrl.sv model/tsen_model_tb.sv
	@mkdir -p build/model
	$(IVERILOG) -o $@ $^

signoff: setup rtl layout
	@status=0; bash scripts/signoff.sh || status=1; \
	echo "open items in signoff/pending:"; cat signoff/pending; exit $$status

check: test signoff

# the controller around the model with the reset test, and the controller through the stock flow
.PHONY: logic flow
logic: setup
	tclsh tests/logic/logic_bench.tcl

flow: setup
	bash flow/run.sh

# drawn blocks, from the kit's device generators
BLOCKS := tsen_core tsen_vamp tsen_r2 tsen_steer tsen_comp tsen_cap
DRAWN := $(foreach block,$(BLOCKS),$(if $(wildcard layout/$(block).tcl),$(block)))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/paint.tcl layout/rows.tcl
	rm -f $@
	mkdir -p build/layout
	$(MAGIC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@test -f $@ || (tail -20 build/layout/$*.log; exit 1)

# the drawn blocks side by side, drawn from the built GDS
layout-plot: layout
	mkdir -p build/layout/plot
	$(PYTHON_EXE) layout/plot.py build/layout/plot/tsen_blocks.png $(DRAWN:%=build/layout/%.gds)
	cp build/layout/plot/tsen_blocks.png doc/tsen_blocks_layout.png

clean:
	rm -rf build
