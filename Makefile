PYTHON ?= python3
SIZES ?= design/rectifier.sizes.toml
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup views schematic layout test signoff study hand pending clean

all: signoff

# python packages, as pyproject.toml lists them
setup:
	mkdir -p build
	$(PYTHON) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print("\n".join(p["dependencies"] + p["optional-dependencies"]["test"]))' > build/requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r build/requirements.txt

views: schematic layout

schematic:
	$(PYTHON) -m ottsize.schematic $(SIZES) build/xschem

layout:
	$(PYTHON) -m ottsize.layout $(SIZES) build/layout

signoff: setup views
	signoff run signoff/rectifier.toml

# size sets of the design review on the extracted netlist, in copies under build/study
study: setup
	$(PYTHON) -m ottsize.study $(SETS)

# sizing step 1, its sizes file and its report against the last whole sign-off run
hand: setup
	bin/ottsize size --step hand --sizes-out design/rectifier.hand.sizes.toml --report doc/sizing_step1.md

test: setup
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

clean:
	rm -rf build
