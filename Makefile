PYTHON ?= python3
SIZES ?= design/rectifier.sizes.toml
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all views schematic layout test signoff pending clean

all: signoff

views: schematic layout

schematic:
	$(PYTHON) -m ottsize.schematic $(SIZES) build/xschem

layout:
	$(PYTHON) -m ottsize.layout $(SIZES) build/layout

signoff: views
	signoff run signoff/rectifier.toml

test:
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

clean:
	rm -rf build
