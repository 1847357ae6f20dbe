# cahow-front

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := sparam noise bias function p1db iip3 inductors wake

.PHONY: all deps sim design layout rules plot model rtl flow test pytest signoff mismatch crossings modes datasheet clean

# the kit's stdcell models, for the clock gate cells in the control logic
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_MODELS := $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v
# Icarus cannot read the models' specify blocks
CELL_FLAGS := -gno-specify

all: test

# install the Python packages that the measurement code imports
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# run every bench at the typical corner, then the source-point selection
sim: deps layout rtl
	@for bench in $(TT_BENCHES); do \
	  echo "== $$bench at tt"; \
	  $(SIGNOFF) sim signoff/cahow.toml $$bench --corner tt --samples 0 || exit 1; \
	done
	$(MAKE) design

# draw and extract the core, then choose the source point on it
design: deps layout
	$(SIGNOFF) extract signoff/cahow_core.toml
	$(PYTHON) design/select_source.py

# draw the core into build/gds/cahow_core.gds
layout:
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/cahow_core.py

# measure LU.b and the wide-metal spacing on the drawn core
rules: deps layout
	$(PYTHON) layout/rules.py build/gds/cahow_core.gds

# draw doc/cahow_core.png from the drawn core
plot: deps layout
	$(PYTHON) layout/plot_core.py

# compile the IP model with the real control logic and run its testbench
model: $(CELL_MODELS)
	mkdir -p build/model
	iverilog -g2012 -Wall $(CELL_FLAGS) -I model -s cahow_ip_tb -o build/model/cahow_ip_tb.vvp rtl/cahow_ctrl.sv model/cahow_lna.sv model/cahow_ip.sv model/cahow_ip_tb.sv $(CELL_MODELS)
	vvp -n build/model/cahow_ip_tb.vvp

# compile the control logic for the wake bench's d_cosim instance
rtl: build/rtl/cahow_ctrl_wake.vvp

build/rtl/cahow_ctrl_wake.vvp: rtl/cahow_ctrl.sv benches/wake_ctrl.sv $(CELL_MODELS)
	mkdir -p build/rtl
	iverilog -g2012 -Wall $(CELL_FLAGS) -s cahow_ctrl_wake -o $@ rtl/cahow_ctrl.sv benches/wake_ctrl.sv $(CELL_MODELS)

# harden the control logic with the OpenROAD flow into build/flow, and time it
flow:
	@start=$$(date +%s); \
	  flow/run.sh build/flow || exit 1; \
	  echo "== flow took $$(( $$(date +%s) - start )) s"

# flow and pytest each take about one core, so they run side by side
test: layout rules model rtl
	$(MAKE) -j 2 flow pytest
	$(MAKE) signoff

pytest: deps
	$(PYTHON) -m pytest -v tests

# sign off every configuration, whole, and time each one
# The configurations run side by side, because the whole circuit's last wake runs leave cores
# idle that the core and the logic can use. Each one's log is printed when all have ended.
SIGNOFF_LOGS := build/signoff-logs
signoff: deps rtl
	@echo "== pending"; test -f signoff/pending || { echo "signoff/pending: no such file"; exit 1; }; \
	  if [ -s signoff/pending ]; then cat signoff/pending; else echo "nothing is pending"; fi
	@rm -rf $(SIGNOFF_LOGS); mkdir -p $(SIGNOFF_LOGS); \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config, started $$(date -u '+%H:%M:%S')"; \
	  ( start=$$(date +%s); \
	    $(SIGNOFF) run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
	    echo $$? > $(SIGNOFF_LOGS)/$$name.status; \
	    echo $$(( $$(date +%s) - start )) > $(SIGNOFF_LOGS)/$$name.seconds ) & \
	done; \
	wait; \
	failed=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat $(SIGNOFF_LOGS)/$$name.log; \
	  status=$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null || echo missing); \
	  echo "== $$config took $$(cat $(SIGNOFF_LOGS)/$$name.seconds 2>/dev/null || echo an unknown number of) s, status $$status"; \
	  [ "$$status" = 0 ] || failed=1; \
	done; \
	[ $$failed -eq 0 ]

# 300 mismatch samples of the bias at the default code, outside CI
# --at code=4 holds the code rows there too, so that they share the samples
mismatch: deps
	$(SIGNOFF) sim signoff/cahow.toml bias --corner tt --samples 300 --at code=4 -j 2 --out build/mismatch
	$(PYTHON) benches/mismatch_summary.py build/mismatch/spec/values.csv

# bias, sparam and noise once at the crossings of the specification's ranges, outside CI
crossings: deps
	$(SIGNOFF) sim benches/crossings.toml bias sparam noise --corner fast_hot_low,slow_cold_high,rc_slow_hbt_fast,rc_fast_hbt_slow --samples 0 -j 2 --out build/crossings

# the RF benches at each bias code and the model fit at tt, then doc/modes.rst, outside CI
# Each row keeps its own corners, so iip3 runs at tt alone.
MODES_CONFIG ?= benches/modes.toml
MODES_BENCHES := sparam noise bias p1db iip3
MODES_CODES := 0 1 2 3 4 5 6 7
empty :=
space := $(empty) $(empty)
comma := ,
MODES_SWEEP := $(subst $(space),$(comma),$(MODES_CODES))
# ngspice runs at once in each code's signoff sim, one thread each; the eight codes run side by side
MODES_JOBS ?= 1
# model runs at once, the eight codes at tt
MODES_MODEL_JOBS ?= 8
# SCHEMATIC=1 runs the schematics in place of the extracted core
SCHEMATIC ?=
MODES_NETLIST := $(if $(SCHEMATIC),--schematic)

# run signoff sim into $(1) with $(3) runs at once, logging its output to $(1).log and its status to $(1).status
# A missed row is a result (status 1). Any other status, no verdict at all, or a row that was
# not measured stops make.
define modes_sim
{ $(SIGNOFF) sim $(MODES_CONFIG) $(2) --samples 0 -j $(3) $(MODES_NETLIST) --out $(1) 2>&1; \
  echo $$? > $(1).status; } | tee $(1).log; \
case "$$(cat $(1).status)" in 0|1) ;; *) false ;; esac && grep -q '^row ' $(1).log \
  && ! grep -q '^row [^ ]*, not measured' $(1).log \
  || { echo "== failed with status $$(cat $(1).status), see $(1).log"; exit 1; }
endef

modes: deps $(if $(SCHEMATIC),,layout)
	rm -rf build/modes
	mkdir -p $(addprefix build/modes/,$(MODES_BENCHES))
	@{ echo "commit $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain)" || echo +changes)"; \
	  echo "date $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  echo "config $(MODES_CONFIG)"; \
	  echo "schematic $(if $(SCHEMATIC),yes,no)"; } > build/modes/run.txt
	@cat build/modes/run.txt
	@for bench in $(MODES_BENCHES); do \
	  echo "== $$bench at codes $(MODES_CODES), one signoff sim a code at once"; \
	  for code in $(MODES_CODES); do \
	    ( $(call modes_sim,build/modes/$$bench/code_$$code,$$bench --at code=$$code,$(MODES_JOBS)) ) \
	      > build/modes/$$bench/code_$$code.out 2>&1 || touch build/modes/$$bench/code_$$code.failed & \
	  done; \
	  wait; \
	  for code in $(MODES_CODES); do \
	    tail -n 3 build/modes/$$bench/code_$$code.out; \
	    if [ -e build/modes/$$bench/code_$$code.failed ]; then echo "== $$bench at code $$code failed"; exit 1; fi; \
	  done; \
	done
	@echo "== model at tt, codes $(MODES_CODES)"; \
	$(call modes_sim,build/modes/model,model --corner tt --at code=$(MODES_SWEEP),$(MODES_MODEL_JOBS))
	$(PYTHON) -m measure.model_codes build/modes/model
	$(PYTHON) doc/make_modes.py build/modes

# the datasheet's benches at every corner, then its plots and tables, outside CI
DATASHEET_BENCHES := sparam noise bias p1db function iip3 wake model
# ngspice runs at once, one thread each
DATASHEET_JOBS ?= 6
datasheet: deps layout rtl
	@for bench in $(DATASHEET_BENCHES); do \
	  echo "== $$bench"; \
	  $(SIGNOFF) sim signoff/cahow.toml $$bench --corner tt,slow_hot,fast_cold,slow_cold --samples 0 -j $(DATASHEET_JOBS) --out build/datasheet/$$bench || exit 1; \
	done
	$(PYTHON) doc/make_plots.py build/datasheet

clean:
	rm -rf build
