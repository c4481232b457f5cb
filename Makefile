KIT ?= sky130
BUILD ?= build
VENV ?= .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

.PHONY: all venv size views layout build test signoff clean

all: build

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $(PYTHON)

venv: $(PYTHON)

size: $(PYTHON)
	$(PYTHON) -m ambra.cli size --kit $(KIT) --build $(BUILD)

views: size
	$(PYTHON) -m ambra.cli views --kit $(KIT) --build $(BUILD)

layout: size
	$(PYTHON) -m ambra.cli layout --kit $(KIT) --build $(BUILD)

build: views layout

test: $(PYTHON)
	$(PYTHON) -m pytest -q

signoff: build
	$(SIGNOFF) run signoff/sense_$(KIT).toml

.PHONY: check-prediction
check-prediction: views
	$(PYTHON) -m ambra.cli check-prediction --kit $(KIT) --build $(BUILD)

# the sizing's read energy against the last sign-off run
.PHONY: check-energy
check-energy: $(PYTHON)
	$(PYTHON) -m ambra.cli check-energy --kit $(KIT) --build $(BUILD)

# the sizing's bitline voltages, VCLAMP kick and t_CE against the last sign-off run's benches on sense_top
.PHONY: check-ladder
check-ladder: $(PYTHON)
	$(PYTHON) -m ambra.cli check-ladder --kit $(KIT) --build $(BUILD)

# wiring allowances of the sizing from the last extraction of the drawn amplifier
.PHONY: allowances
allowances: layout
	$(SIGNOFF) extract signoff/sense_$(KIT).toml sense_amp
	$(PYTHON) -m ambra.cli allowances --kit $(KIT) --netlist build/extracted/sense_amp.spice

.PHONY: check-layout
check-layout: layout
	$(PYTHON) -m ambra.cli check-layout --kit $(KIT) --build $(BUILD) --cell sa_latch
	$(PYTHON) -m ambra.cli check-layout --kit $(KIT) --build $(BUILD) --cell sense_amp

# signoff keeps its runs under build/ whatever BUILD is. signoff sim exits 1 when a row is missed, as the
# energy row is, and the split still needs that run's deck, so only a higher status stops here.
.PHONY: energy-split
energy-split: build
	$(SIGNOFF) sim signoff/sense_$(KIT).toml read --corner tt --samples 0 || [ $$? -eq 1 ]
	$(PYTHON) -m ambra.cli energy-split --kit $(KIT) --build $(BUILD) \
		--run build/signoff/sense_$(KIT).sim.read/spec/read/tt

clean:
	rm -rf $(BUILD)
