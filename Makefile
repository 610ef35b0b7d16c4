# KAIPRA receive slice

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kaipra.toml
LANE_RUN := build/signoff/kaipra.sim.lane/spec/lane/tt
MODEL_RUN := build/signoff/kaipra.sim.model/spec/model/tt
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

.PHONY: setup cells lane test pytest signoff tables plots model-case clean

# Python packages the benches, model and tests import
setup: build/setup.stamp
build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Main job: the whole lane at typical, trained on the model, with its eye, bathtub and training plots.
# signoff sim exits 1 while a row the lane prints is still pending, so its status is not used;
# a lane that did not run leaves no bits, errors or eye.npz, and the grep or a plot then fails.
lane: setup cells
	-$(SIGNOFF) sim $(CONFIG) lane --corner tt
	grep -E '^(bits|errors|bw_code_trained|bits_trained|errors_trained|energy_pj) = ' $(LANE_RUN)/command.log
	$(PYTHON) doc/plots/lane_eye.py $(LANE_RUN)/top/eye.npz doc/img/lane_eye_tt.png
	$(PYTHON) doc/plots/bathtub.py $(LANE_RUN)/model/bathtub.npz doc/img/bathtub_tt.png
	$(PYTHON) doc/plots/training_trace.py $(LANE_RUN)/model/training_trace.csv doc/img/training_trace_tt.png

# The logic bench's typical-corner case, written by the model bench at tt
model-case: setup cells
	-$(SIGNOFF) sim $(CONFIG) model --corner tt
	$(PYTHON) -m kaipra.model_bench --case $(MODEL_RUN)/model/ber_table.json tests/cases/model_typical.json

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
