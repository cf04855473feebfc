# Drawn slice array, run from the project root

LAYOUT_GDS := build/gds/slice_array.gds
PYTHON_EXE ?= python3

.PHONY: layout

BUILD_TARGETS += $(LAYOUT_GDS)

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/slice_array.py layout/line_budget.py
	$(PYTHON_EXE) layout/slice_array.py
