SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps lane test signoff channel delay-line layout plots review-r4 review-r5 lane-step crossed ibis clean

all: test lane

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# MAIN JOB
lane: deps
	signoff sim signoff/slice.toml lane --corner $(CORNER)

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# GENERATED FILES
channel: deps
	$(PYTHON) -m channel.build

delay-line:
	$(PYTHON) circuits/generate_delay_line.py
	$(PYTHON) benches/generate_delay_bench.py

# The IBIS file is built under build/ and not committed. The ibis bench builds its own copy in its run
# folder.
ibis: deps
	$(PYTHON) -m ibis.build_ibis build/ibis
	$(PYTHON) -m ibis.check build/ibis/burlap_strobe.ibs

# The drawn strobe delay line and its select driver. The scripts need the klayout module, which
# $PYTHON_EXE has.
layout:
	$(PYTHON_EXE) layout/dqs_delay_line.py build/layout/dqs_delay_line.gds
	$(PYTHON_EXE) layout/sel_driver.py build/layout/sel_driver.gds

# The extracted line's delay curve reads the run folder that `signoff run signoff/dqs_delay_line.toml`
# leaves, and the layout picture the GDS of `make layout`.
# Lane plots read the run folder that `make lane` leaves and the delay curve the one that `signoff sim
# signoff/slice.toml delay --corner tt --samples 0` leaves, because the fill's table no longer sweeps the
# line. The bathtub and training trace read the one that `signoff sim signoff/slice.toml train --corner ss` leaves.
plots: deps
	$(PYTHON) -m channel.plot
	$(PYTHON) -m lane.plots build/signoff/slice.sim.lane/spec/lane/$(CORNER) $(CORNER) build/signoff/slice.sim.delay/spec/delay/$(CORNER)
	$(PYTHON) -m model.plots build/signoff/slice.sim.train/spec/train/ss/model ss
	$(PYTHON_EXE) layout/plot_layout.py build/layout/dqs_delay_line.gds doc/img/dqs_delay_line_layout.png
	$(PYTHON) layout/plot_delay.py build/signoff/dqs_delay_line/spec/delay doc/img/delay_code_extracted.png

# Model parameter files of every corner, outside sign-off
.PHONY: params
params: deps
	for corner in tt ss ff; do \
	  $(PYTHON) -m train.params $$corner build/params/$$corner build/params/runs || exit 1; \
	done

# REVIEW FINDINGS
review-r4: deps
	for corner in ss ff; do signoff sim signoff/slice.toml pairing --corner $$corner || exit 1; done | tee doc/records/review_r4.txt

review-r5: deps
	for corner in ss ff; do signoff sim signoff/slice.toml ctle --corner $$corner || echo "exit status $$?"; done | tee doc/records/review_r5.txt
	@# The boost row belongs to ss, so signoff sim reports it missed at ff; the target checks that both
	@# corners printed their large-signal figures instead of taking the exit status.
	test $$(grep -c 'r5_delay_diff_ps=' doc/records/review_r5.txt) -eq 2

# The lane's time step against a reference run at 5 ps and reltol 1e-4
lane-step: deps
	{ echo "signoff sim benches/records.toml lanestep --corner $(CORNER)"; \
	  signoff sim benches/records.toml lanestep --corner $(CORNER); } | tee doc/records/lane_step_$(CORNER).txt

# The fill's delay table from the line's all-on and all-off arrivals, against the full sweep of the
# same run at every code
DELAY_STRUCTURE_CORNERS := tt ss
.PHONY: delay-structure $(addprefix delay-structure-,$(DELAY_STRUCTURE_CORNERS))

delay-structure: $(addprefix delay-structure-,$(DELAY_STRUCTURE_CORNERS))

$(addprefix delay-structure-,$(DELAY_STRUCTURE_CORNERS)): delay-structure-%: deps
	{ command="signoff sim signoff/slice.toml delay --corner $* --samples 0 --out build/signoff/delay_structure/$*"; \
	  echo "$$command"; \
	  $$command && \
	  echo "$(PYTHON) -m train.delay_record build/signoff/delay_structure/$*/spec/delay/$*" && \
	  $(PYTHON) -m train.delay_record build/signoff/delay_structure/$*/spec/delay/$*; } | tee doc/records/delay_structure_$*.txt

# Block benches at the crossed corners
# A row of another corner (ctle's boost belongs to ss) is reported missed here and signoff exits
# non-zero, so each record is checked for the bench's figures at both corners instead.
CROSSED_BENCHES := legs legmerge ctle slicer pairing delay
.PHONY: $(addprefix crossed-,$(CROSSED_BENCHES))

crossed: $(addprefix crossed-,$(CROSSED_BENCHES))

$(addprefix crossed-,$(CROSSED_BENCHES)): crossed-%: deps
	for corner in ss_cold ff_hot; do \
	  command="signoff sim benches/records.toml $* --corner $$corner --samples 0 --out build/signoff/crossed/$*/$$corner"; \
	  echo "$$command"; \
	  $$command || echo "exit status $$?"; \
	done | tee doc/records/crossed_$*.txt
	test $$(grep -c -E '^$* (ss_cold|ff_hot): [a-z0-9_]+=' doc/records/crossed_$*.txt) -eq 2

clean:
	rm -rf build
