PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup test layout signoff sweeps crossings node_caps q_window sizing datasheet datasheet_plots clean model_parameters model_spreads model_mismatch model_tuning

all: signoff

setup:
	$(PYTHON) -m pip install --no-cache-dir -r requirements.txt

test:
	$(PYTHON) -m pytest -p no:cacheprovider tests

layout: build/gds/lpf_core.gds

build/gds/lpf_core.gds: layout/lpf_core.py cells/lpf_core.spice cells/ota.spice cells/tgate.spice
	$(PYTHON) layout/lpf_core.py $@

signoff: layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

sweeps:
	$(PYTHON) sweeps/device_table.py
	$(PYTHON) sweeps/switch.py
	$(PYTHON) sweeps/regulator_loop.py

crossings:
	$(PYTHON) sweeps/crossings.py

node_caps: layout
	$(PYTHON) sweeps/node_caps.py

q_window:
	$(PYTHON) sweeps/q_window.py --record doc/records/q_window.txt

sizing:
	$(PYTHON) sweeps/sizing.py

datasheet:
	$(PYTHON) sweeps/datasheet.py $(if $(RUN),--run $(RUN))

datasheet_plots: layout
	$(PYTHON) sweeps/datasheet_plots.py $(if $(RUN),--run $(RUN))

clean:
	rm -rf build

model_parameters: layout
	$(PYTHON) sweeps/model_records.py parameters

model_spreads:
	$(PYTHON) sweeps/model_records.py spreads

model_mismatch:
	$(PYTHON) sweeps/model_records.py mismatch

model_tuning: layout
	$(PYTHON) sweeps/model_records.py tuning
