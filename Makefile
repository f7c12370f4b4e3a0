# cutwater-echo build and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON = build/venv/bin/python

.PHONY: all venv test measure-tests signoff typical crossings model model-fit model-thd model-echo schematic-run datasheet clean

all: build/sequencer.spice layout venv

venv: build/venv/.installed

# The system python3 refuses pip outside a virtual environment, so the project's
# packages live in a venv of its own.
build/venv/.installed: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

include rtl/sequencer.mk
include layout/layout.mk
include flow/flow.mk

measure-tests: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/core.toml
	signoff run signoff/lna.toml

test: all measure-tests signoff

typical: all
	signoff sim signoff/lna.toml function --corner tt

# Run once outside CI. The table in doc/ records the last run, missed rows too, and the
# target then fails if the run did.
crossings: all
	status=0; signoff sim bench/crossings.toml ac noise thd headroom reset loop -j $(JOBS) \
	  --out build/signoff/crossings || status=$$?; \
	$(PYTHON) doc/crossings.py build/signoff/crossings/spec doc/crossings.rst \
	  "make crossings (signoff sim bench/crossings.toml) on commit $$(git describe --always --dirty)" && exit $$status

# Verilog-A model, and its records at tt from the fit that the model bench makes there
MODEL_RUN = build/signoff/model-tt/spec/model/tt
RECORD_SOURCE = make $@ on commit $$(git describe --always --dirty), fitted by signoff sim signoff/lna.toml model --corner tt

model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	mkdir -p build/model
	openvaf model/lna.va -o $@

model-fit: all
	signoff sim signoff/lna.toml model --corner tt --out build/signoff/model-tt

model-thd: model model-fit
	$(PYTHON) model/records.py thd --run $(MODEL_RUN) --osdi build/model/lna.osdi --folder build/model/thd \
	  --png doc/model_thd.png --summary doc/model_thd.md --source "$(RECORD_SOURCE)"

model-echo: model model-fit
	$(PYTHON) model/records.py echo --run $(MODEL_RUN) --osdi build/model/lna.osdi --folder build/model/echo \
	  --png doc/model_echo.png --summary doc/model_echo.md --source "$(RECORD_SOURCE)"

# The datasheet names its runs by these labels. SWEEPS holds the ac.txt and noise.txt
# records, which a full run of signoff/lna.toml writes into its own spec folder.
SPEC ?= build/signoff/lna/spec
SCHEMATIC ?= build/signoff/schem
SWEEPS ?= $(SPEC)
RUN ?= signoff run signoff/lna.toml on commit $(shell git describe --always --dirty)
SCHEMATIC_RUN ?= $(shell cat $(SCHEMATIC)/made_by.txt 2>/dev/null)
SWEEPS_RUN ?= $(RUN)

# Schematic run for the datasheet's schematic columns, without the whole-channel benches
# JOBS simulations at a time
JOBS ?= 2
schematic-run: all
	signoff sim signoff/lna.toml ac noise noise_parts thd reset drift headroom loop sleep \
	  --corner tt,ss_cold,ss_hot,ff_hot --schematic -j $(JOBS) --out $(SCHEMATIC)
	echo "make schematic-run (signoff sim --schematic) on commit $$(git describe --always --dirty)" > $(SCHEMATIC)/made_by.txt

datasheet: venv
	$(PYTHON) doc/datasheet.py --spec $(SPEC) --schematic $(SCHEMATIC) --sweeps $(SWEEPS) \
	  --run "$(RUN)" --schematic-run "$(SCHEMATIC_RUN)" --sweeps-run "$(SWEEPS_RUN)"

clean:
	rm -rf build spec
