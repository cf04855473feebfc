# Datasheet curves: the LO sweep is a long run whose results are committed, the plots are made from records

.PHONY: lo-sweep datasheet-plots

lo-sweep: all
	python3 tools/lo_sweep.py

datasheet-plots:
	python3 tools/datasheet_plots.py
