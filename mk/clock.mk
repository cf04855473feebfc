# LO generator's frequency sweep, on both of the kit's model sets, run from the project root

.PHONY: clock-sweep clock-wiring lo-align-sweep

# The drawn clock_gen, extracted
clock-sweep: all
	python3 tools/clock_sweep.py $(if $(JOBS),--jobs $(JOBS))

# The extracted clock_gen at LO 800 MHz with its wiring scaled, the margin that a redrawing may take
clock-wiring: all
	python3 tools/clock_sweep.py --wiring 1,1.5,2 --corners tt,ss_cold $(if $(JOBS),--jobs $(JOBS))

# LO start alignment at ss_cold on the discrete models and on mismatch samples of the sign-off models
lo-align-sweep: all
	python3 tools/lo_align_sweep.py
