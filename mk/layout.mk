# Drawn blocks, run from the project root

LAYOUT_GDS := build/gds/slice_array.gds build/gds/clock_gen.gds build/gds/lna_bias.gds
PYTHON_EXE ?= python3
ROW_SCHEME := layout/rows.py layout/drawing.py layout/netlist.py layout/line_budget.py

.PHONY: layout clock-gen-wiring

BUILD_TARGETS += $(LAYOUT_GDS)

layout: $(LAYOUT_GDS)

build/gds/slice_array.gds: layout/slice_array.py layout/drawing.py layout/line_budget.py
	$(PYTHON_EXE) layout/slice_array.py

build/gds/clock_gen.gds: layout/clock_gen.py layout/drawing.py layout/netlist.py layout/line_budget.py layout/wiring.py circuits/clock_gen.sp
	$(PYTHON_EXE) layout/clock_gen.py

build/gds/lna_bias.gds: layout/lna_bias.py $(ROW_SCHEME) circuits/lna_bias.sp
	$(PYTHON_EXE) layout/lna_bias.py

# After signoff extract signoff/clock_gen.toml clock_gen
clock-gen-wiring:
	$(PYTHON_EXE) layout/clock_gen.py --wiring
