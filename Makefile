# cutwater-echo build and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON = build/venv/bin/python

.PHONY: all venv test measure-tests signoff typical crossings clean

all: build/sequencer.spice venv

venv: build/venv/.installed

# The system python3 refuses pip outside a virtual environment, so the project's
# packages live in a venv of its own.
build/venv/.installed: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

include rtl/sequencer.mk
include layout/layout.mk

measure-tests: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/lna.toml

test: all measure-tests signoff

typical: all
	signoff sim signoff/lna.toml function --corner tt

# Run once outside CI; the table in doc/ records the last run.
crossings: all
	signoff sim signoff/crossings.toml ac noise thd reset loop --out build/signoff/crossings
	$(PYTHON) doc/crossings.py build/signoff/crossings/spec/values.csv doc/crossings.rst "make crossings (signoff sim signoff/crossings.toml)"

clean:
	rm -rf build spec
