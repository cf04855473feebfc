# Datasheet curves: the LO sweep and the linearity runs are long, so their results are committed,
# and the plots are made from the records

.PHONY: lo-sweep phase-band linearity power-sweep product level-sweep datasheet-plots

lo-sweep: all
	python3 tools/lo_sweep.py

# PHASE_BAND_FLAGS picks some of the runs, for example --corners tt --lo-mhz 800
phase-band: all
	python3 tools/phase_band.py $(PHASE_BAND_FLAGS)

linearity: all
	python3 tools/linearity.py

power-sweep: all
	python3 tools/power_sweep.py

product: all
	python3 tools/product_sweep.py --schematic

level-sweep: all
	python3 tools/level_sweep.py

datasheet-plots:
	python3 tools/datasheet_plots.py
