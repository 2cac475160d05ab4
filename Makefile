PYTHON ?= python3
SIZES ?= design/rectifier.sizes.toml
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup views schematic layout test acceptance signoff study hand pending clean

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

# Both benches on the schematic at the 18 row points, held by the margin reader to the rows that the
# plan names for it. signoff sim exits 1 when a row misses, which the reader judges against the
# pending list, so only a higher status stops here.
acceptance: schematic
	status=0; signoff sim signoff/rectifier.toml steady startup --schematic --samples 0 --at vdd=2.5,3.0,3.3 --out build/signoff/schematic || status=$$?; \
	if [ $$status -gt 1 ]; then echo "signoff sim stopped with status $$status"; exit 1; fi
	$(PYTHON) -m ottsize.margins schematic build/signoff/schematic/spec/values.csv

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
