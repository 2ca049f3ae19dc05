# Suclor build and sign-off

PYTHON ?= python3
VENV := build/venv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/suclor.limits.toml,$(CONFIGS))

.PHONY: all setup rtl sizing pytest signoff test loop-tt loop-long clean

all: rtl

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

rtl: build/rtl/suclor_ctrl.vvp

build/rtl/suclor_ctrl.vvp: rtl/suclor_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

sizing: setup
	$(VENV)/bin/python sizing/gmid.py
	$(VENV)/bin/python sizing/hbt.py
	$(VENV)/bin/python sizing/cml.py

pytest: setup rtl
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest

# Each configuration is run whole; SIGNOFF OPEN exits 0 while every failure is on signoff/pending.
signoff: setup rtl
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || exit 1; \
	done

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

loop-tt: setup rtl
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/suclor.toml loop --corner tt

# The 400 ns lock run of the whole transistor loop at tt, outside CI (about 2.5 CPU hours).
loop-long: setup rtl
	LOOP_MINUTES=200 $(VENV)/bin/python benches/loop.py --corner tt

clean:
	rm -rf build
