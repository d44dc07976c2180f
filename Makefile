PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/goringtripler.toml

.PHONY: all test clean

all:

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

include $(wildcard mk/*.mk)
