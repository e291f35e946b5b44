# kranpath: `make` builds the default band and signs it off, `make test` runs the tests.

PYTHON ?= python3
VENV := .venv
BAND ?= npath_gm
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all kit setup size build signoff prediction test accuracy gmid bankcheck loadcheck parasitics losssplit startupbranch lef pending clean

all: build signoff

kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "make: $(PDK_ROOT)/ihp-sg13g2 does not exist" >&2; exit 1; }

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

# The sizing flow alone: build/BAND/sizing.json, exit 1 on a predicted miss
size: kit setup
	kranpath size designs/$(BAND).toml

build: kit setup
	kranpath build designs/$(BAND).toml

signoff: kit setup
	signoff run signoff/$(BAND).toml

# The sizing flow's predictions against the last sign-off run, written as a report
prediction: setup
	$(VENV)/bin/python -m kranpath.prediction build/$(BAND)/sizing.json build/signoff/$(BAND)/spec/values.csv \
		--markdown doc/prediction.md --label "signoff run signoff/$(BAND).toml at commit $$(git rev-parse --short HEAD)"

test: kit setup
	$(VENV)/bin/python -m pytest -q

# Twotone bench against a finer run on the extracted block, outside CI:
# ten runs of 2 to 13 CPU minutes, one core each
accuracy: kit setup build
	signoff run signoff/$(BAND).toml --only pex
	$(VENV)/bin/python -m kranpath.accuracy designs/$(BAND).toml build/signoff/$(BAND)/netlists/$(BAND).spice build/accuracy

# gm/ID tables under data/gmid, outside CI: ten ngspice sweeps, three at a time
gmid: kit setup
	$(VENV)/bin/python -m kranpath.gmid sweep --work build/gmid

# Both bank models against transients of one bank alone, outside CI:
# 28 transients of 14 to 31 CPU seconds, three at a time
bankcheck: kit setup
	$(VENV)/bin/python -m kranpath.bankcheck build/bankcheck --jobs 3

# The article's load check and the bank's three forms, numbers only
loadcheck: setup
	$(VENV)/bin/python -m kranpath.loadcheck

# Per-net parasitics of the last extraction (signoff run ... --only pex), written as a report
parasitics: setup
	$(VENV)/bin/python -m kranpath.parasitics build/signoff/$(BAND)/netlists/$(BAND).spice build/$(BAND)/$(BAND).spice \
		--json data/parasitics/$(BAND).json --markdown doc/parasitics.md \
		--label "extracted by signoff run signoff/$(BAND).toml --only pex at commit $$(git rev-parse --short HEAD)"

# Extraction loss split by cause, outside CI: 20 twotone runs of 0.5 to 3 CPU minutes, one core each
losssplit: kit setup parasitics
	$(VENV)/bin/python -m kranpath.losssplit designs/$(BAND).toml build/$(BAND)/$(BAND).spice data/parasitics/$(BAND).json \
		build/signoff/$(BAND)/netlists/$(BAND).spice build/losssplit

# Start-up branch with test resistors on the last extraction, outside CI:
# 40 startup runs of one to five CPU seconds, two at a time
startupbranch: kit setup
	$(VENV)/bin/python -m kranpath.startupbranch build/$(BAND)/sizing.json build/startupbranch \
		--netlist build/signoff/$(BAND)/netlists/$(BAND).spice --markdown doc/startup.md \
		--label "extracted by signoff run signoff/$(BAND).toml, record build/$(BAND)/sizing.json, at commit $$(git rev-parse --short HEAD)"

# Refresh the committed LEF from the last build
lef:
	cp build/$(BAND)/$(BAND).lef lef/$(BAND).lef

pending:
	@cat signoff/pending

clean:
	rm -rf build
