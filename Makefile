KIT ?= sky130
BUILD ?= build
VENV ?= .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

.PHONY: all venv size views build test signoff clean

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

build: views

test: $(PYTHON)
	$(PYTHON) -m pytest -q

signoff: build
	$(SIGNOFF) run signoff/sense_$(KIT).toml

clean:
	rm -rf $(BUILD)
