PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_27C_1v80
SIGNOFF_RUNS = status=0; for config in $(CONFIGS); do signoff run -j 8 $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

.PHONY: test pytest signoff signoff-jobs lane lane-step cosim tables channel plots crossed clean

# pytest takes one core for about three minutes, so it runs beside the sign-off jobs
test: cosim
	$(MAKE) -j 2 --output-sync=target pytest signoff-jobs

pytest:
	$(PYTHON) -m pytest -q tests

# No bench holds more than about 3.1 GB (a lane, or a model bench's two decks at once), and only the
# three lanes and three model benches are that large, so eight jobs fit in 24 GB.
signoff: cosim
	@$(SIGNOFF_RUNS)

signoff-jobs:
	@$(SIGNOFF_RUNS)

lane: cosim
	signoff sim signoff/hebtime_rx.toml lane --corner $(CORNER)

# time-step check of the lane, outside CI
lane-step: cosim
	signoff sim benches/lane_step.toml lane_step --corner $(CORNER)

cosim:
	bash benches/cosim/build.sh

tables:
	$(PYTHON) model/sizing.py

channel:
	$(PYTHON) model/channel.py --spice build/channel/interposer.spice

# block benches at crossed corners, outside CI
crossed:
	sh benches/crossed/run.sh

plots:
	$(PYTHON) model/plot_channel.py
	$(PYTHON) benches/plot_eye.py

clean:
	rm -rf build
