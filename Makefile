SHELL := /bin/bash
PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
# The loop and model benches run two ngspice decks at once. With as many jobs
# as cores the machine runs about twice as many decks as it has cores, which
# took the single-threaded spe bench past its 15 minutes. Two at the least.
JOBS ?= $(shell n=$$(nproc); echo $$(( n > 3 ? n / 2 : 2 )))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup sizing unit signoff pending cpu-table test lock ref100-settle noise-plot margins crossings bias-lpf sdm-synth clean

all: sizing

# TOOLS
setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

# BUILD
sizing: setup
	$(PY) sizing/build.py build/sizing

# TESTS
unit: setup
	$(PY) -m pytest -q tests

signoff: setup
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit $$?; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# each bench prints its own CPU time at exit, gathered here by bench and corner
cpu-table:
	@status=0; for config in $(CONFIGS); do \
	  $(PY) benches/cpu_table.py build/signoff/$$(basename $$config .toml) || status=1; \
	done; exit $$status

test: sizing unit
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	  $(MAKE) --no-print-directory pending; \
	  $(MAKE) --no-print-directory cpu-table || status=$$?; exit $$status

# MAIN JOB
# signoff sim exits non-zero while a row of the loop bench is missed or waits for
# the controller (see signoff/pending), so its status is not the job's. The
# bench writes settle.csv only after it has run through, and the plot step
# fails when the file is missing.
LOCK_RUN := build/signoff/saiga.sim.loop/spec/loop/tt

lock: setup
	rm -f $(LOCK_RUN)/settle.csv build/lock_tt.png
	-signoff sim signoff/saiga.toml loop --corner tt
	$(PY) benches/lockplot.py $(LOCK_RUN)/settle.csv build/lock_tt.png
	@echo "lock transient plot: build/lock_tt.png"

# 100 MHZ SETTLING RUN
# The loop bench runs the 100 MHz mode's settling run at ss, the corner of its
# row. This target runs that run alone (LOOP_ONLY=ref100) at the other corners.
# signoff sim reports the integer mode's rows as unmeasured there, so its status
# is not the job's, but the job fails when a corner prints no figure.
REF100_CORNERS := tt ff ss_wire2x

ref100-settle: setup
	@mkdir -p build/ref100
	@status=0; for corner in $(REF100_CORNERS); do \
	  LOOP_ONLY=ref100 signoff sim signoff/saiga.toml loop --corner $$corner --out build/ref100/$$corner \
	    > build/ref100/$$corner.log 2>&1; \
	  if figure=$$(grep '^ref100_settle_err_ps = ' build/ref100/$$corner/spec/loop/$$corner/command.log); then \
	    echo "$$corner: $$figure"; \
	  else echo "ref100-settle: no figure at $$corner (see build/ref100/$$corner.log)"; status=1; fi; \
	done; exit $$status

# PLOTS
# doc/phase_noise_ss.png is drawn by the model bench at ss
NOISE_RUN := build/signoff/saiga.sim.model/spec/model/ss

noise-plot: setup
	rm -f $(NOISE_RUN)/phase_noise.png
	-signoff sim signoff/saiga.toml model --corner ss
	cp $(NOISE_RUN)/phase_noise.png doc/phase_noise_ss.png

# MARGIN TABLE
# doc/margins.md is generated from the values of the last signoff run; name that run in RUN
RUN ?= the signoff run in build/signoff/saiga
margins: setup
	$(PY) doc/margins.py build/signoff/saiga/spec/values.csv "$(RUN)" > build/margins.md
	mv build/margins.md doc/margins.md

# CROSSINGS
# Process, temperature and passive corners that signoff does not pair. Each
# target keeps its log in build/crossings. crossings runs every block, even
# after one fails, and then fails itself. crossings-leadlag runs the PFD's lead
# and lag threshold at the signoff corners too, which no signoff bench measures.
CROSSING_BLOCKS := bias osc push pump div leadlag

crossings-%: setup
	@mkdir -p build/crossings
	set -o pipefail; OPENBLAS_NUM_THREADS=1 $(PY) benches/$*_crossings.py build/crossings/$* 2>&1 | tee build/crossings/$*.log

crossings:
	@failed=""; for block in $(CROSSING_BLOCKS); do \
	  $(MAKE) --no-print-directory crossings-$$block || failed="$$failed $$block"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings failed:$$failed"; exit 1; fi

# RING BIAS LOW-PASS
# The low-pass cell with the bias cell and the ring's gate load at the signoff
# corners and the crossings: drop, poles, bypass, charge injection, supply step
# and the ring's shift from bypass to filter. No signoff bench measures these.
bias-lpf: setup
	@mkdir -p build/crossings
	set -o pipefail; OPENBLAS_NUM_THREADS=1 $(PY) benches/bias_lpf_check.py build/crossings/bias_lpf 2>&1 | tee build/crossings/bias_lpf.log

# MODULATOR SYNTHESIS
# yosys on the slow ASAP7 cells and OpenSTA on its netlist, no place and route
sdm-synth:
	flow/sdm_synth.sh build/sdm_synth

clean:
	rm -rf build
