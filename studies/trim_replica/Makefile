# Held trim code at the extreme corners, run once outside CI after `make render` in the project's root
PYTHON ?= python3
ROOT := $(abspath ../..)
JOBS ?= 3

.PHONY: all
all:
	cd $(ROOT) && PYTHONPATH=$(ROOT) $(PYTHON) studies/trim_replica/replica.py --jobs $(JOBS)
