SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps lane test signoff channel delay-line layout plots results review-r4 review-r5 lane-step crossed flow ibis clean

all: test lane

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# MAIN JOB
# The slice simulates the drawn delay line and select driver, so every bench target builds the layout first.
lane: deps layout
	signoff sim signoff/slice.toml lane --corner $(CORNER)

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# The byte logic through the stock OpenROAD flow on four threads, into build/flow. The flow bench runs
# the same script in signoff's run folder.
flow:
	$(PYTHON) -m flow.run

# GENERATED FILES
channel: deps
	$(PYTHON) -m channel.build

delay-line:
	$(PYTHON) circuits/generate_delay_line.py
	$(PYTHON) benches/generate_delay_bench.py

# The committed IBIS file, simulated under build/ibis. The ibis bench writes its own copy in its run
# folder and fails where it differs from this one.
ibis: deps
	$(PYTHON) -m ibis.build_ibis build/ibis ibis/burlap_strobe.ibs
	$(PYTHON) -m ibis.check ibis/burlap_strobe.ibs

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
plots: deps layout
	$(PYTHON) -m channel.plot
	$(PYTHON) -m lane.plots build/signoff/slice.sim.lane/spec/lane/$(CORNER) $(CORNER) build/signoff/slice.sim.delay/spec/delay/$(CORNER)
	$(PYTHON) -m model.plots build/signoff/slice.sim.train/spec/train/ss/model ss
	$(PYTHON_EXE) layout/plot_layout.py build/layout/dqs_delay_line.gds doc/img/dqs_delay_line_layout.png
	$(PYTHON) layout/plot_delay.py build/signoff/dqs_delay_line/spec/delay doc/img/delay_code_extracted.png

# The results table of the datasheet and the README, from the reports that `make signoff` (or CI's
# clone) leaves in BUILD; RUN names that run in the text.
BUILD ?= build
results:
	test -n "$(RUN)" || { echo "make results needs RUN, the run that made the reports"; exit 1; }
	$(PYTHON) doc/make_results.py $(BUILD) "$(RUN)"

# Model parameter files of every corner, outside sign-off
.PHONY: params
params: deps layout
	for corner in tt ss ff; do \
	  $(PYTHON) -m train.params $$corner build/params/$$corner build/params/runs || exit 1; \
	done

# REVIEW FINDINGS
review-r4: deps layout
	for corner in ss ff; do signoff sim signoff/slice.toml pairing --corner $$corner || exit 1; done | tee doc/records/review_r4.txt

review-r5: deps layout
	for corner in ss ff; do signoff sim signoff/slice.toml ctle --corner $$corner || echo "exit status $$?"; done | tee doc/records/review_r5.txt
	@# The boost row belongs to ss, so signoff sim reports it missed at ff; the target checks that both
	@# corners printed their large-signal figures instead of taking the exit status.
	test $$(grep -c 'r5_delay_diff_ps=' doc/records/review_r5.txt) -eq 2

# The lane's time step against a reference run at 5 ps and reltol 1e-4
lane-step: deps layout
	{ echo "signoff sim benches/records.toml lanestep --corner $(CORNER)"; \
	  signoff sim benches/records.toml lanestep --corner $(CORNER); } | tee doc/records/lane_step_$(CORNER).txt

# The fill's delay table from the line's load states, against the full sweep of the same run at every
# code
DELAY_STRUCTURE_CORNERS := tt ss
.PHONY: delay-structure $(addprefix delay-structure-,$(DELAY_STRUCTURE_CORNERS))

delay-structure: $(addprefix delay-structure-,$(DELAY_STRUCTURE_CORNERS))

$(addprefix delay-structure-,$(DELAY_STRUCTURE_CORNERS)): delay-structure-%: deps layout
	{ command="signoff sim signoff/slice.toml delay --corner $* --samples 0 --out build/signoff/delay_structure/$*"; \
	  echo "$$command"; \
	  $$command && \
	  echo "$(PYTHON) -m train.delay_record build/signoff/delay_structure/$*/spec/delay/$*" && \
	  $(PYTHON) -m train.delay_record build/signoff/delay_structure/$*/spec/delay/$*; } | tee doc/records/delay_structure_$*.txt

# The delay bench on the schematics of the drawn line and its select driver, for the design notes'
# comparison with the extracted line. The schematic has no wire loads and misses the fine step at ff,
# so signoff's exit status is recorded and the record is checked for its figures instead.
DELAY_SCHEMATIC_CORNERS := tt ss ff
.PHONY: delay-schematic $(addprefix delay-schematic-,$(DELAY_SCHEMATIC_CORNERS))

delay-schematic: $(addprefix delay-schematic-,$(DELAY_SCHEMATIC_CORNERS))

$(addprefix delay-schematic-,$(DELAY_SCHEMATIC_CORNERS)): delay-schematic-%: deps
	{ folder=build/signoff/delay_schematic/$*; \
	  command="signoff sim signoff/slice.toml delay --corner $* --schematic --samples 0 --out $$folder"; \
	  echo "$$command"; \
	  $$command || echo "exit status $$?"; } | tee doc/records/delay_schematic_$*.txt
	test $$(grep -c -E '^delay $*: fine_step_ps=' doc/records/delay_schematic_$*.txt) -eq 1

# Block benches at the crossed corners
# A row of another corner (ctle's boost belongs to ss) is reported missed here and signoff exits
# non-zero, so each record is checked for the bench's figures at both corners instead.
CROSSED_BENCHES := legs legmerge ctle slicer pairing delay
.PHONY: $(addprefix crossed-,$(CROSSED_BENCHES))

crossed: $(addprefix crossed-,$(CROSSED_BENCHES))

$(addprefix crossed-,$(CROSSED_BENCHES)): crossed-%: deps layout
	for corner in ss_cold ff_hot; do \
	  command="signoff sim benches/records.toml $* --corner $$corner --samples 0 --out build/signoff/crossed/$*/$$corner"; \
	  echo "$$command"; \
	  $$command || echo "exit status $$?"; \
	done | tee doc/records/crossed_$*.txt
	test $$(grep -c -E '^$* (ss_cold|ff_hot): [a-z0-9_]+=' doc/records/crossed_$*.txt) -eq 2

# The train bench at the crossed corners, one record each because a run takes 10 to 15 minutes. The
# record keeps what signoff printed, a failure included, and the target then fails on a missing figure
# or a non-zero exit status.
CROSSED_TRAIN_CORNERS := ss_cold ff_hot
.PHONY: crossed-train $(addprefix crossed-train-,$(CROSSED_TRAIN_CORNERS))

crossed-train: $(addprefix crossed-train-,$(CROSSED_TRAIN_CORNERS))

$(addprefix crossed-train-,$(CROSSED_TRAIN_CORNERS)): crossed-train-%: deps layout
	{ command="signoff sim benches/records.toml train --corner $* --out build/signoff/crossed/train/$*"; \
	  echo "$$command"; \
	  $$command || echo "exit status $$?"; } | tee doc/records/crossed_train_$*.txt
	test $$(grep -c -E '^train $*: [a-z0-9_]+=' doc/records/crossed_train_$*.txt) -eq 1
	! grep -q '^exit status' doc/records/crossed_train_$*.txt

clean:
	rm -rf build
