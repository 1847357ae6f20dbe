# cahow-front

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := sparam noise bias function p1db iip3

.PHONY: all deps sim design test pytest signoff mismatch clean

all: test

# install the Python packages that the measurement code imports
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# run every bench at the typical corner, then the source-point selection
sim: deps
	@for bench in $(TT_BENCHES); do \
	  echo "== $$bench at tt"; \
	  $(SIGNOFF) sim signoff/cahow.toml $$bench --corner tt --samples 0 || exit 1; \
	done
	$(MAKE) design

design: deps
	$(PYTHON) design/select_source.py

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -v tests

# sign off every configuration, whole, and time each one
signoff: deps
	@echo "== pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config; status=$$?; \
	  echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

# 300 mismatch samples of the bias, outside CI
mismatch: deps
	$(SIGNOFF) sim signoff/cahow.toml bias --corner tt --samples 300 -j 6 --out build/mismatch

clean:
	rm -rf build
