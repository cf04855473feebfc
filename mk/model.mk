# Real-number element model: its three reproduced results in Icarus, run from the project root

MODEL_BUILD   := build/model
MODEL_SOURCES := rtl/model/piquad_element.sv rtl/model/piquad_array.sv
MODEL_TESTS   := array_factor outer_ring null_depth

.PHONY: model-test $(addprefix model-,$(MODEL_TESTS))

TEST_TARGETS += model-test

model-test: $(addprefix model-,$(MODEL_TESTS))

$(MODEL_BUILD):
	mkdir -p $@

$(MODEL_BUILD)/%_tb.vvp: tests/model/%_tb.sv $(MODEL_SOURCES) | $(MODEL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -s $*_tb -o $@ $< $(MODEL_SOURCES)

# As for the RTL tests, a crash before the summary line fails.
$(addprefix model-,$(MODEL_TESTS)): model-%: $(MODEL_BUILD)/%_tb.vvp
	$(VVP) -n $< > $(MODEL_BUILD)/$*_tb.log; status=$$?; \
	cat $(MODEL_BUILD)/$*_tb.log; \
	test $$status -eq 0 && grep -q '^failures = 0$$' $(MODEL_BUILD)/$*_tb.log
