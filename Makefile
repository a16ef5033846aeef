PYTHON ?= python3
# the crossings run is no part of the sign-off
CONFIGS := $(filter-out signoff/crossings.toml,$(wildcard signoff/*.toml))
CONFIG ?= signoff/coldstart.toml
BENCH ?= top
CORNER ?= tt
APT_PACKAGES := make patch rsync git iverilog

.PHONY: setup main test pytest signoff bench layout crossings sweep savelist clean

setup:
	@if command -v apt-get >/dev/null 2>&1; then \
	  apt-get update -qq && apt-get install -y -qq $(APT_PACKAGES) >/dev/null; fi
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# whole circuit at the typical corner, with its plot
# --at gives one run, where each row variant at tt would otherwise run the bench again
# the plot is drawn even when a row misses, and the target then fails
main: setup layout
	signoff sim $(CONFIG) top --corner tt --at vdd=0.3; status=$$?; \
	$(PYTHON) -m measure.plot build/signoff/coldstart.sim.top/spec/top/tt_vdd_0.3/top.raw doc/top_tt.png \
	  && exit $$status

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config || status=1; done; exit $$status

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

layout:
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/cs_core.py

# block benches at the crossings of the operating ranges, into doc/crossings.rst
crossings: layout
	$(PYTHON) -m measure.crossings

# start-up time of the model against input and load at three corners, into doc/startup_sweep.csv and .png
# (not part of CI)
sweep: setup layout
	$(PYTHON) -m measure.sweep

savelist:
	$(PYTHON) -m measure.savelist cells > benches/stress_nodes.inc

clean:
	rm -rf build
