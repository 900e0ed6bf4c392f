# GOLAR channel: layout, benches, tests and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function gain bandwidth overshoot noise range supply stability startup

.PHONY: channel check layout plot-layout signoff clean

# every bench of the whole channel at the typical corner, figures printed
channel:
	@for bench in $(BENCHES); do $(SIGNOFF) sim signoff/golar.toml $$bench --corner tt || exit 1; done

check:
	$(PYTHON) -m pytest -q

# drawn core, from the Magic script into build/layout
layout: build/layout/golar_core.gds

build/layout/golar_core.gds: $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/golar_core.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "layout: magic wrote no $@"; tail -20 build/layout/magic.log; exit 1; }

# picture of the drawn core for the datasheet, with KLayout's Python module
plot-layout: doc/golar_core_layout.png

doc/golar_core_layout.png: build/layout/golar_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

signoff: layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# every bench once at each crossing corner, outside CI; the table goes to doc/ with any failures
CROSSING_WORKERS ?= 4

# the model and the extracted channel over the light range at every corner, outside CI
MODEL_WORKERS ?= 3

.PHONY: model-sweep
model-sweep: layout
	$(PYTHON) -m model.sweep --workers $(MODEL_WORKERS) --signoff "$(SIGNOFF)"

.PHONY: crossings
crossings: layout
	@status=0; $(PYTHON) -m crossings.run --workers $(CROSSING_WORKERS) --signoff "$(SIGNOFF)" || status=$$?; \
	if [ -s build/crossings/table.md ]; then cp build/crossings/table.md doc/crossings.md; fi; exit $$status

clean:
	rm -rf build .pytest_cache

# datasheet: overshoot runs of the extracted core into build/datasheet, then the curves and the row table.
# It reads what make signoff and make model-sweep left in build/ and runs neither.
DATASHEET_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
DATASHEET_INPUTS := build/layout/golar_core.gds build/model/sweep.csv build/model/noise_tt_100p.csv \
	$(foreach config,$(CONFIGS),$(addprefix build/signoff/$(basename $(notdir $(config)))/spec/,table.md values.csv))

.PHONY: datasheet datasheet-inputs datasheet-steps
datasheet: datasheet-steps
	$(PYTHON) -m datasheet.curves steps --runs build/datasheet --corners "$(DATASHEET_CORNERS)" --out doc/golar_steps.png
	$(PYTHON) -m datasheet.curves light --sweep build/model/sweep.csv --out doc/golar_vs_light.png
	$(PYTHON) -m datasheet.curves noise --noise build/model/noise_tt_100p.csv --out doc/golar_noise_spectrum.png
	$(PYTHON) -m datasheet.rows --doc doc/datasheet.md $(CONFIGS)

datasheet-inputs:
	@missing=""; for file in $(DATASHEET_INPUTS); do test -s $$file || missing="$$missing $$file"; done; \
	if [ -n "$$missing" ]; then echo "datasheet: missing$$missing (run make signoff and make model-sweep first)"; exit 1; fi

# corners only: the curves leave the mismatch samples out
datasheet-steps: datasheet-inputs
	@mkdir -p build/datasheet
	@for corner in $(DATASHEET_CORNERS); do \
	  echo "overshoot at $$corner"; \
	  $(SIGNOFF) sim signoff/golar.toml overshoot --corner $$corner --samples 0 -j 1 --out build/datasheet/overshoot_$$corner \
	    > build/datasheet/overshoot_$$corner.log 2>&1 || { tail -20 build/datasheet/overshoot_$$corner.log; exit 1; }; \
	done
