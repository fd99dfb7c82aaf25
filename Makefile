PYTHON ?= /usr/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test typical signoff long clean

all: venv

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

test: venv
	python3 -m pytest -q tests

typical: venv
	signoff sim signoff/jolt_trickle.toml frame_fast --corner tt

signoff: venv
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

long: venv
	JT_LONG=1 signoff run signoff/jolt_trickle.toml --only spec

clean:
	rm -rf build
