# KAIPRA receive slice

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kaipra.toml
LANE_RUN := build/signoff/kaipra.sim.lane/spec/lane/tt
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

.PHONY: setup cells lane test pytest signoff tables plots clean

# Python packages the benches, model and tests import
setup: build/setup.stamp
build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Main job: the whole lane at typical, with its eye plot.
# signoff sim exits 1 while the lane's trained-code rows are still pending, so its status is not used;
# a lane that did not run leaves no bits, errors or eye.npz, and the grep or the plot then fails.
lane: setup cells
	-$(SIGNOFF) sim $(CONFIG) lane --corner tt
	grep -E '^(bits|errors) = ' $(LANE_RUN)/command.log
	$(PYTHON) doc/plots/lane_eye.py $(LANE_RUN)/eye.npz doc/img/lane_eye_tt.png

# Generated cells
cells:
	$(PYTHON) cells/make_demux4.py

# What CI runs
test: setup cells pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG) -j $(shell nproc)
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# Sizing tables from the kit, committed with their generator
tables: setup
	$(PYTHON) tables/sweep.py

plots: setup
	$(PYTHON) doc/plots/channel_loss.py

clean:
	rm -rf build
