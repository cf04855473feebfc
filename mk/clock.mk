# LO generator's frequency sweep, on both of the kit's model sets, run from the project root

.PHONY: clock-sweep clock-wiring lo-align-sweep lo-align-drawn element-drawn

# The drawn clock_gen, extracted
clock-sweep: all
	python3 tools/clock_sweep.py $(if $(JOBS),--jobs $(JOBS))

# The extracted clock_gen at LO 800 MHz with its wiring scaled, the margin that a redrawing may take
clock-wiring: all
	python3 tools/clock_sweep.py --wiring 1,1.5,2 --corners tt,ss_cold $(if $(JOBS),--jobs $(JOBS))

# LO start alignment at ss_cold on the discrete models and on mismatch samples of the sign-off models
lo-align-sweep: all
	python3 tools/lo_align_sweep.py

# The same mismatch samples with clock_gen drawn and extracted
lo-align-drawn: all
	python3 tools/lo_align_sweep.py --config sweeps/lo_align_drawn.toml --target "make lo-align-drawn" \
		--models continuous --runs build/lo_align_drawn --output doc/data/lo_align_drawn.csv

# The element with clock_gen drawn and extracted, at ss, 1.62 V, 85 C and LO 800 MHz
element-drawn: all
	python3 tools/lo_sweep.py --config sweeps/element_drawn.toml --target "make element-drawn" --corners ss_hot \
		--lo-mhz 800 --output doc/data/element_drawn_ss_hot.csv $(if $(JOBS),--jobs $(JOBS))
