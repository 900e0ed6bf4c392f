# GOLAR channel: layout, benches, tests and sign-off

SHELL := /bin/bash
ifneq ($(abspath $(dir $(lastword $(MAKEFILE_LIST)))),$(CURDIR))
$(error run make in the project's root, $(abspath $(dir $(lastword $(MAKEFILE_LIST)))), or with make -C there)
endif
SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL := signoff/golar.toml
PACKAGES := build/packages.stamp

.PHONY: channel check layout plot-layout signoff results clean

# Python packages, installed again whenever requirements.txt changes
$(PACKAGES): requirements.txt
	@mkdir -p $(@D)
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# every bench of the channel configuration at the typical corner, figures printed.
# signoff sim exits 0 when only stretch rows are missed, so those are read from its row lines.
channel: layout $(PACKAGES)
	@mkdir -p build/logs
	@benches=$$($(PYTHON) -m crossings.run --config $(CHANNEL) --list-benches) || exit 1; \
	failed=""; stretch=""; count=0; \
	for bench in $$benches; do \
	  count=$$((count + 1)); log=build/logs/channel_$$bench.log; \
	  $(SIGNOFF) sim $(CHANNEL) $$bench --corner tt 2>&1 | tee $$log; \
	  [ "$${PIPESTATUS[0]}" = 0 ] || failed="$$failed $$bench"; \
	  stretch="$$stretch $$(sed -n 's/^row \([^,]*\), missed.*/\1/p' $$log | tr '\n' ' ')"; \
	done; \
	if [ -n "$$failed" ]; then echo "channel: not met or not run at tt:$$failed"; exit 1; fi; \
	stretch=$$(echo $$stretch); \
	echo "channel: all $$count benches met at tt$${stretch:+, stretch rows missed: $$stretch}"

check: layout $(PACKAGES)
	$(PYTHON) -m pytest -q

# drawn blocks, one Magic script each, into build/layout as GDS and LEF
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/golar_*.tcl)))
layout: $(foreach cell,$(LAYOUT_CELLS),build/layout/$(cell).gds)

build/layout/%.gds: layout/%.tcl layout/primitives.tcl
	@mkdir -p build/layout
	rm -f $@ build/layout/$*.lef
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: magic wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# pictures of the drawn blocks for the datasheet, with KLayout's Python module
plot-layout: $(foreach cell,$(LAYOUT_CELLS),doc/$(cell)_layout.png)

doc/%_layout.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# Each configuration's last line is its verdict, and only SIGNOFF PASS is signed off.
# SIGNOFF OPEN exits 0, so the verdict lines are read rather than the exit status.
signoff: layout $(PACKAGES)
	@mkdir -p build/logs
	@verdicts=(); status=0; \
	for config in $(CONFIGS); do \
	  log=build/logs/signoff_$$(basename $$config .toml).log; \
	  $(SIGNOFF) run $$config 2>&1 | tee $$log; \
	  code=$${PIPESTATUS[0]}; \
	  verdict=$$(grep -v '^[[:space:]]*$$' $$log | tail -n 1); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*) [ "$$code" = 0 ] || { verdict="$$verdict (exit $$code)"; status=1; } ;; \
	    "SIGNOFF "*) status=1 ;; \
	    *) verdict="no verdict line (exit $$code), see $$log"; status=1 ;; \
	  esac; \
	  verdicts+=("$$config: $$verdict"); \
	done; \
	echo; printf '%s\n' "$${verdicts[@]}"; exit $$status

# the README's results block, from what make signoff left in build/signoff
results: $(PACKAGES)
	$(PYTHON) -m datasheet.rows --readme README.md $(CONFIGS)

# every bench once at each crossing corner, outside CI; the table goes to doc/ and the summary to the README
CROSSING_WORKERS ?= 4

# the model and the extracted channel over the light range at every corner, outside CI
MODEL_WORKERS ?= 3

.PHONY: model-sweep
model-sweep: layout $(PACKAGES)
	$(PYTHON) -m model.sweep --workers $(MODEL_WORKERS) --signoff "$(SIGNOFF)"

# compared with signoff's table of the CI corners, so make signoff comes first
.PHONY: crossings
crossings: layout $(PACKAGES)
	@status=0; $(PYTHON) -m crossings.run --workers $(CROSSING_WORKERS) --signoff "$(SIGNOFF)" --readme README.md || status=$$?; \
	if [ -s build/crossings/table.md ]; then cp build/crossings/table.md doc/crossings.md; fi; exit $$status

# flicker depth, ramp limit and re-arm pulse at every corner, outside CI, into doc/characterisation.md.
# The table is copied into doc/ only when every run gave its figures.
CHARACTERISE_WORKERS ?= 3

.PHONY: characterise
characterise: layout $(PACKAGES)
	@status=0; $(PYTHON) -m characterise.run --workers $(CHARACTERISE_WORKERS) --signoff "$(SIGNOFF)" || status=$$?; \
	if [ $$status = 0 ]; then cp build/characterise/table.md doc/characterisation.md; \
	else echo "characterise: doc/characterisation.md left as it was, see build/characterise/table.md"; fi; exit $$status

clean:
	rm -rf build .pytest_cache

# datasheet: overshoot, events and memory runs of the extracted core into build/datasheet, then the curves,
# the row tables and the detector figures. It reads what make signoff and make model-sweep left in build/
# and runs neither, and the detector's characterisation block needs make characterise as well.
DATASHEET_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
DATASHEET_CONFIG := datasheet/golar_datasheet.toml
EVENT_CORNERS := ss_hot ff_cold
MEMORY_CORNER := tt
MEMORY_TEMPS := 0,27,70
MODEL_RECORD := build/signoff/golar/spec/model/tt/light_0.1n/parameters.json
DATASHEET_INPUTS := build/layout/golar_core.gds build/model/sweep.csv build/model/noise_tt_100p.csv $(MODEL_RECORD) \
	$(foreach config,$(CONFIGS),$(addprefix build/signoff/$(basename $(notdir $(config)))/,spec/table.md spec/values.csv report.json))

.PHONY: datasheet datasheet-inputs datasheet-steps datasheet-events datasheet-memory
datasheet: datasheet-steps datasheet-events datasheet-memory
	$(PYTHON) -m datasheet.curves steps --runs build/datasheet --corners "$(DATASHEET_CORNERS)" --out doc/golar_steps.png
	$(PYTHON) -m datasheet.curves light --sweep build/model/sweep.csv --config $(CHANNEL) --out doc/golar_vs_light.png
	$(PYTHON) -m datasheet.curves noise --noise build/model/noise_tt_100p.csv --out doc/golar_noise_spectrum.png
	$(PYTHON) -m datasheet.rows --doc doc/datasheet.md --readme README.md $(CONFIGS)
	$(PYTHON) -m datasheet.detector --doc doc/datasheet.md --config $(CHANNEL) --memory build/datasheet/memory_curve
	$(PYTHON) -m model.table --doc doc/datasheet.md --run $(MODEL_RECORD)

datasheet-inputs: $(PACKAGES)
	@missing=""; for file in $(DATASHEET_INPUTS); do test -s $$file || missing="$$missing $$file"; done; \
	if [ -n "$$missing" ]; then echo "datasheet: missing$$missing (run make signoff and make model-sweep first)"; exit 1; fi

# One datasheet run of bench $(3) of configuration $(1) at each corner of $(2), into build/datasheet.
# Corners only: the curves leave the mismatch samples out.
define corner_runs
	@mkdir -p build/datasheet
	@for corner in $(2); do \
	  log=build/datasheet/$(3)_$$corner.log; start=$$SECONDS; \
	  if $(SIGNOFF) sim $(1) $(3) --corner $$corner --samples 0 -j 1 --out build/datasheet/$(3)_$$corner > $$log 2>&1; \
	  then echo "$(3)  $$corner  ok  $$((SECONDS - start)) s"; \
	  else echo "$(3)  $$corner  failed  $$((SECONDS - start)) s, see $$log"; tail -20 $$log; exit 1; fi; \
	done
endef

datasheet-steps: datasheet-inputs
	$(call corner_runs,$(CHANNEL),$(DATASHEET_CORNERS),overshoot)

# the events sequence at a hot and a cold corner, with out - ref and adapt written, and its picture
datasheet-events: layout $(PACKAGES)
	$(call corner_runs,$(DATASHEET_CONFIG),$(EVENT_CORNERS),events_curve)
	$(PYTHON) -m datasheet.curves events --runs build/datasheet --corners "$(EVENT_CORNERS)" --out doc/golar_events.png

# out - ref after a +-40 % step in each mode, one run of both benches swept over temperature, and its picture
datasheet-memory: layout $(PACKAGES)
	@mkdir -p build/datasheet
	@log=build/datasheet/memory_curve.log; start=$$SECONDS; \
	if $(SIGNOFF) sim $(DATASHEET_CONFIG) memory_curve memory_curve_slow --corner $(MEMORY_CORNER) --at temp=$(MEMORY_TEMPS) --samples 0 -j 1 --out build/datasheet/memory_curve > $$log 2>&1; \
	then echo "memory_curve  $(MEMORY_CORNER) at $(MEMORY_TEMPS) C  ok  $$((SECONDS - start)) s"; \
	else echo "memory_curve  $(MEMORY_CORNER)  failed  $$((SECONDS - start)) s, see $$log"; tail -20 $$log; exit 1; fi
	$(PYTHON) -m datasheet.curves memory --runs build/datasheet/memory_curve --corner $(MEMORY_CORNER) --temps "$(MEMORY_TEMPS)" --out doc/golar_memory.png
