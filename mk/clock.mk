# LO generator's frequency sweep, on both of the kit's model sets, run from the project root

.PHONY: clock-sweep

# The schematic clock_gen is swept while the element simulates its schematic
clock-sweep: all
	python3 tools/clock_sweep.py --schematic $(if $(JOBS),--jobs $(JOBS))
