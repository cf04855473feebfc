# Piquad: build, tests and sign-off, run from the project root

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup benches check-generated test unit signoff element clean
.DEFAULT_GOAL := all

# Each block's rules add to BUILD_TARGETS and TEST_TARGETS
BUILD_TARGETS :=
TEST_TARGETS  :=
include $(sort $(wildcard mk/*.mk))

all: setup rtl-cosim benches $(BUILD_TARGETS)

setup: build/setup.stamp

build/setup.stamp: tools/setup.sh
	bash tools/setup.sh
	mkdir -p build && touch $@

benches: benches/element_sel.inc benches/phase_sel.inc

benches/element_sel.inc benches/phase_sel.inc &: benches/schedule.py benches/measure.py
	python3 benches/schedule.py benches

# The select schedules are committed, so a stale copy must fail here.
check-generated: setup
	mkdir -p build/generated
	python3 benches/schedule.py build/generated
	diff -u benches/element_sel.inc build/generated/element_sel.inc
	diff -u benches/phase_sel.inc build/generated/phase_sel.inc

unit: setup
	python3 -m unittest discover -s tests -p 'test_*.py'

test: unit rtl-test check-generated $(TEST_TARGETS)
	@echo "make test: passed (unit tests, sequencer bench and reset test, model tests, select schedules)"

element: all
	signoff sim signoff/piquad.toml element --corner tt

signoff: all
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
