# LO generator's frequency sweep, on both of the kit's model sets, run from the project root

.PHONY: clock-sweep

# The schematic clock_gen is swept until its layout is drawn
clock-sweep: all
	python3 tools/clock_sweep.py $(if $(wildcard build/gds/clock_gen.gds),,--schematic) $(if $(JOBS),--jobs $(JOBS))
