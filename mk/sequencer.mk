# Sequencer bench with the element models, run from the project root

SEQUENCER_WORK ?= build/sequencer

.PHONY: sequencer

sequencer:
	SIGNOFF_DIR=$(SEQUENCER_WORK) bash benches/sequencer.sh
