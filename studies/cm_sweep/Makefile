# Design review R3, run once outside CI after `make benches` in the project's root
PYTHON ?= python3
ROOT := $(abspath ../..)
JOBS ?= $(shell nproc)

.PHONY: all
all:
	cd $(ROOT) && PYTHONPATH=$(ROOT) $(PYTHON) studies/cm_sweep/sweep.py --jobs $(JOBS)
